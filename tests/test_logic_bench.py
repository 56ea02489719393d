import sys

import numpy as np
import pytest

from kobus import logic

sys.path.insert(0, str(logic.ROOT / "benches"))
import logic_bench  # noqa: E402

CASES = logic.ROOT / "tests/cases"


@pytest.fixture(scope="module")
def table_4mm():
    return logic.read_table(CASES / "logic_table_4mm.memh")


def mission_result(**changes):
    """A clean mission run as the testbench reports it."""
    result = dict(trained=True, words_carried=1276, word_errors=0, bit_errors=0, valid_mismatches=0, retrains=0,
                  slip=False, pauses=0, paused_words=0, longest_pause=0, recentres=0, moves_without_grant=0,
                  windows_without_grant=0, max_transitions=4, over_limit=0, unchecked_at_ns=-1, drift_budget=2048,
                  update_request=False, words_after_step=0, errors_after_step=0, errors_after_retrain=0)
    result.update(changes)
    return result


# table variants

def test_vref_floor_fails_only_below_the_floor(table_4mm):
    table, info = table_4mm
    floored = logic.transform(table, info["delay_ps"], "vref_floor_12")
    assert np.all(floored[:, :12, :] > 0)
    assert np.array_equal(floored[:, 12:, :], table[:, 12:, :])


def test_pass_variant_opens_exactly_the_codes_named(table_4mm):
    table, info = table_4mm
    opened = logic.transform(table, info["delay_ps"], "pass_2_30_3_7")
    assert np.all(opened[1, 30, 3:8] == 0)
    changed = np.argwhere(opened != table)
    assert all(tuple(index[:2]) == (1, 30) and 3 <= index[2] <= 7 for index in changed)


def test_narrow_runs_keep_the_middle_three_tenths_of_a_ui():
    delays = np.arange(256) * 5.0
    table = np.full((4, 64, 256), 9)
    table[:, :, 20:100] = 0          # 400 ps wide, centre at 297.5 ps
    narrowed = logic.transform(table, delays, "narrow_runs")
    passing = np.flatnonzero(narrowed[0, 10] == 0)
    assert passing[0] == 45 and passing[-1] == 74          # 297.5 +- 75 ps
    assert np.all(narrowed[table > 0] > 0)


def test_unknown_variant_fails(table_4mm):
    table, info = table_4mm
    with pytest.raises(logic.LogicError):
        logic.transform(table, info["delay_ps"], "wider_everywhere")


# one program's own CPU

def test_measured_cpu_is_the_programs_own():
    busy = [sys.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"]
    text, cpu = logic.run_measured("busy", busy, logic.ROOT)
    assert 0.35 < cpu < 1.5
    idle = [sys.executable, "-c", "import time; time.sleep(0.5)"]
    assert logic.run_measured("idle", idle, logic.ROOT)[1] < 0.3


@pytest.mark.parametrize("command", [["/nonexistent/simulator"],
                                     [sys.executable, "-c", "raise SystemExit(3)"],
                                     [sys.executable, "-c", "print('error: no table')"]])
def test_a_run_that_fails_raises(command):
    with pytest.raises(logic.LogicError):
        logic.run_measured("run", command, logic.ROOT)


def test_a_run_past_its_limit_raises():
    with pytest.raises(logic.LogicError, match="ran past"):
        logic.run_measured("slow", [sys.executable, "-c", "import time; time.sleep(30)"], logic.ROOT, limit=1)


# the bench's judges

def test_mission_judge_checks_dbi_transitions_only_with_dbi():
    assert logic_bench.judge_mission(mission_result(), True)[0]
    assert not logic_bench.judge_mission(mission_result(max_transitions=5, over_limit=3), True)[0]
    assert logic_bench.judge_mission(mission_result(max_transitions=8, over_limit=900), False)[0]


@pytest.mark.parametrize("change", [dict(word_errors=1), dict(valid_mismatches=1), dict(retrains=1),
                                    dict(words_carried=999), dict(trained=False), dict(pauses=1, recentres=1)])
def test_mission_judge_fails_on_any_lost_word_or_pause(change):
    assert not logic_bench.judge_mission(mission_result(**change), False)[0]


def test_granted_judge_allows_a_run_that_ends_inside_a_pause():
    assert logic_bench.judge_granted(mission_result(pauses=5, recentres=4))[0]
    assert logic_bench.judge_granted(mission_result(pauses=4, recentres=4))[0]
    assert not logic_bench.judge_granted(mission_result(pauses=6, recentres=4))[0]
    assert not logic_bench.judge_granted(mission_result(pauses=4, recentres=4, moves_without_grant=1))[0]
    assert not logic_bench.judge_granted(mission_result(pauses=0, recentres=0))[0]


@pytest.mark.parametrize("at_ns, passed", [(8204, True), (8200, True), (8100, False), (8400, False), (-1, False)])
def test_refused_judge_wants_the_bit_one_word_past_the_budget(at_ns, passed):
    # 1024 words of 8 ns, and the bit rises on the 1025th
    result = mission_result(drift_budget=1024, unchecked_at_ns=at_ns, update_request=True)
    assert logic_bench.judge_refused(result)[0] is passed


def test_ramp_judge_takes_the_side_the_drift_uses(table_4mm):
    table, info = table_4mm
    # trained at code 53 of the 4 mm case: 0.294 UI (147 ps) each side, used up at 2 ps/us after 73.5 us
    base = dict(table=table, delays=np.asarray(info["delay_ps"]), centre=53, delay_code=53, strength=1, vref_code=32,
                insertion_shift_ps=0.0, drift_start_us=0.0)
    early = mission_result(**base, unchecked_at_ns=16400, drift_ps_sign=1)
    passed, text = logic_bench.judge_ramp_refused(early)
    assert passed and "margin=147ps" in text and "margin_used_at=73" in text
    late = mission_result(**base, unchecked_at_ns=74000, drift_ps_sign=-1)
    assert not logic_bench.judge_ramp_refused(late)[0]
    never = mission_result(**base, unchecked_at_ns=-1, drift_ps_sign=1)
    assert not logic_bench.judge_ramp_refused(never)[0]


def test_failure_judge_wants_its_own_code():
    judge = logic_bench.judge_failure("margin")
    assert judge(dict(failure_name="margin", trained=False, cycles=17759, unusable=0, narrow=15))[0]
    assert not judge(dict(failure_name="no_passing_point", trained=False, cycles=4538, unusable=15, narrow=0))[0]
    assert not judge(dict(failure_name="margin", trained=False, cycles=262144, unusable=0, narrow=15))[0]


# re-centring at the reset values

def at_reset(**changes):
    return mission_result(**dict(dict(words_carried=98358, pauses=3, pauses_ended=3, requests_made=3, recentres=3,
                                      paused_words=405, longest_pause=135, clocks_after_training=98763,
                                      unchecked=False, interval=32768, drift_budget=49152), **changes))


def test_paused_share_is_paused_clocks_over_clocks_after_training():
    assert logic_bench.paused_share_pct(at_reset()) == pytest.approx(0.41007, abs=1e-5)
    assert logic_bench.paused_share_pct(at_reset(paused_words=810)) == pytest.approx(0.82014, abs=1e-5)


@pytest.mark.parametrize("change", [dict(clocks_after_training=0), dict(paused_words=-1),
                                    dict(paused_words=100, clocks_after_training=99), dict(paused_words="x"),
                                    dict(clocks_after_training=None)])
def test_paused_share_of_a_garbled_run_fails(change):
    with pytest.raises(ValueError):
        logic_bench.paused_share_pct(at_reset(**change))


def test_paused_share_of_a_run_without_counts_fails():
    result = at_reset()
    del result["clocks_after_training"]
    with pytest.raises(ValueError):
        logic_bench.paused_share_pct(result)


def test_reset_judge_passes_three_clean_pauses():
    passed, text = logic_bench.judge_at_reset(at_reset())
    assert passed and "paused_share=0.410%" in text


@pytest.mark.parametrize("change", [dict(pauses_ended=2, pauses=3), dict(recentres=2), dict(unchecked=True),
                                    dict(unchecked_at_ns=400000), dict(word_errors=1), dict(retrains=1),
                                    dict(moves_without_grant=1), dict(windows_without_grant=1)])
def test_reset_judge_fails_short_of_three_pauses_or_unchecked(change):
    assert not logic_bench.judge_at_reset(at_reset(**change))[0]


def trained_result(table_4mm, strength):
    table, info = table_4mm
    return dict(trained=True, table=table, delays=np.asarray(info["delay_ps"]), insertion_shift_ps=0.0,
                strength=strength, vref_code=32, delay_code=53, centre=53, run_first=29, run_last=77,
                vref_first=18, vref_last=46, codes_per_ui=83, cycles=4000, latency_words=4, latency_changes=0,
                failure_name="none")


def test_quiet_eye_wants_the_minimum_strength(table_4mm):
    assert logic_bench.judge_weakest(trained_result(table_4mm, 1), 1)[0]
    # strength 2's run is wider than the stored edges, and a stronger strength than the minimum misses too
    stronger = trained_result(table_4mm, 2)
    run = logic_bench.margins(stronger)
    stronger.update(run_first=run["first"], run_last=run["last"])
    assert logic_bench.judge_trained(stronger)[0]
    assert not logic_bench.judge_weakest(stronger, 1)[0]
    assert not logic_bench.judge_weakest(dict(trained_result(table_4mm, 1), latency_words=5), 1)[0]

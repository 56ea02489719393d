from pathlib import Path

import numpy as np
import pytest

from kobus import logic
from kobus.prbs import prbs7

CASES = logic.ROOT / "tests/cases"
EDGES = np.arange(24) * 8e-9 + 10e-9


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return tmp_path_factory.mktemp("logic")


@pytest.fixture(scope="module")
def icarus_training(workdir):
    return logic.train(CASES / "logic_table_4mm.memh", workdir, simulator="icarus")


def test_training_finds_the_known_centre(icarus_training):
    result = icarus_training
    assert result["failure"] == 0 and result["failure_name"] == "none"
    assert (result["strength"], result["vref_code"]) == (1, 32)
    assert abs(result["delay_code"] - 53) <= 1
    # the run is 0.3 UI either side of the centre at 6 ps a code, and one UI is 83 codes
    assert abs(result["run_first"] - 29) <= 1 and abs(result["run_last"] - 77) <= 1
    assert abs(result["codes_per_ui"] - 83) <= 1
    assert 18 <= result["vref_first"] <= 20 and 44 <= result["vref_last"] <= 46
    assert result["latency_words"] == logic.FIXED_LATENCY
    assert 1000 < result["cycles"] < 20000
    trace = open(result["trace_path"]).read().splitlines()
    assert trace[0] == "cycle,strength,vref_code,delay_code,errors" and len(trace) > 50


def test_verilator_trains_as_icarus(workdir, icarus_training):
    result = logic.train(CASES / "logic_table_4mm.memh", workdir, simulator="verilator")
    for name in ("result.txt", "trace.csv"):
        assert (Path(result["run_dir"]) / name).read_text() == (Path(icarus_training["run_dir"]) / name).read_text()


def test_generators_keep_the_contract(workdir):
    streams = logic.sent_streams(workdir)
    base = prbs7(1200)
    length = streams.shape[1]
    assert np.array_equal(streams[0], base[:length])
    for pin in range(18):
        offset = logic.pin_offset(pin)
        assert np.array_equal(streams[pin], base[offset:offset + length]), pin
        assert min(abs(offset - logic.pin_offset(n)) % 127 for n in (pin - 1, pin + 1) if 0 <= n < 18) >= 20


def test_replay_of_a_clean_lane(workdir):
    result = logic.replay_rx(logic.lane_events(EDGES, 1.93e-9, 24), EDGES, workdir / "clean")
    assert (result["latency_words"], result["shift_words"], result["errors"]) == (4, 0, 0)
    assert result["bits_compared"] == 16 * result["words"] >= 240
    assert 11.0 < result["slack_ns"] < 14.0


def test_replay_counts_one_flipped_bit(workdir):
    events = logic.lane_events(EDGES, 1.93e-9, 24, flip_bits=(100,))
    result = logic.replay_rx(events, EDGES, workdir / "flip")
    assert result["errors"] == 1 and result["latency_words"] == 4


def test_replay_of_a_late_lane(workdir):
    # a byte later still fits the FIFO at the same latency, with 4 ns less slack
    clean = logic.replay_rx(logic.lane_events(EDGES, 1.93e-9, 24, divider_phase=2), EDGES, workdir / "ontime")
    late = logic.replay_rx(logic.lane_events(EDGES, 1.93e-9, 24, divider_phase=2, offset=8), EDGES,
                           workdir / "late")
    assert late["latency_words"] == 4 and late["errors"] == 0
    assert late["slack_ns"] == pytest.approx(clean["slack_ns"] - 4.0, abs=0.01)
    # four bytes later is beyond the fixed latency
    with pytest.raises(logic.LogicError):
        logic.replay_rx(logic.lane_events(EDGES, 1.93e-9, 24, divider_phase=2, offset=32), EDGES,
                        workdir / "too_late")


@pytest.mark.parametrize("change", ["phase", "bits", "spacing", "time", "edges"])
def test_replay_refuses_garbled_input(workdir, change):
    events = list(logic.lane_events(EDGES, 1.93e-9, 24))
    edges = EDGES
    if change == "phase":
        events[3] = (events[3][0], "x", events[3][2])
    elif change == "bits":
        events[3] = (events[3][0], events[3][1], (0, 1, 2, 0))
    elif change == "spacing":
        events = events[:6] + events[8:]
    elif change == "time":
        events[5] = (float("nan"), events[5][1], events[5][2])
    else:
        edges = np.concatenate([EDGES[:5], EDGES[6:]])
    with pytest.raises(logic.LogicError):
        logic.replay_rx(events, edges, workdir / "garbled")


def test_reset_leaves_no_unknown_output(workdir):
    result = logic.reset_test(workdir)
    assert result["unknown_outputs"] == 0 and result["checked_outputs"] == 473


def test_dbi_limits_transitions_and_decodes(workdir):
    result = logic.dbi_test(workdir / "dbi")
    assert result["mismatches"] == 0 and result["over_limit"] == 0
    assert result["max_transitions"] == 4 and result["words"] > 2000


def test_garbled_or_missing_tables_fail(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_table(tmp_path / "missing.memh")
    source = (CASES / "logic_table_4mm.memh").read_text().splitlines()
    (tmp_path / "short.memh").write_text("\n".join(source[:-1]) + "\n")
    (tmp_path / "short.json").write_text((CASES / "logic_table_4mm.json").read_text())
    with pytest.raises(logic.LogicError):
        logic.read_table(tmp_path / "short.memh")
    (tmp_path / "bad.memh").write_text("\n".join(source[:5] + ["zz"] + source[6:]) + "\n")
    (tmp_path / "bad.json").write_text((CASES / "logic_table_4mm.json").read_text())
    with pytest.raises(logic.LogicError):
        logic.read_table(tmp_path / "bad.memh")


def test_table_lookup_wraps_by_one_ui():
    table, info = logic.read_table(CASES / "logic_table_4mm.memh")
    delays = info["delay_ps"]
    assert logic.lookup(table, delays, 0.0, 1, 32, 53) == (0, 53)
    # half a UI later the strobe samples the crossing, and a whole UI later the same phase again
    assert logic.lookup(table, delays, 252.0, 1, 32, 53)[0] > 0
    assert logic.lookup(table, delays, 498.0, 1, 32, 53) == (0, 136)
    run = logic.passing_run(table, delays, 0.0, 1, 32, 53)
    assert (run["first"], run["last"]) == (29, 77)
    assert run["setup_ui"] == pytest.approx(0.294, abs=0.002) and run["hold_ui"] == pytest.approx(0.294, abs=0.002)


def test_rtl_lint_is_clean():
    import subprocess
    sources = [str(logic.RTL / name) for name in logic.RTL_FILES]
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "kobus_slice", *sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr


def test_delay_select_matches_the_line_controls(workdir):
    from kobus import delayline
    table, reset, jump = logic.delay_select_table(workdir)
    assert reset == delayline.controls(0)
    for code in range(256):
        assert table[code] == delayline.controls(code), code
    # one clock to take the code, then 255 steps
    assert jump == dict(clocks=256, largest_step=1, applied=0)


def test_training_finds_a_run_between_one_code_closures(workdir):
    # Vref codes 20 to 44 pass at strength 1 but for one code a UI (83 codes of 6 ps), each off the grid of
    # every coarser sweep, and nothing else passes
    table = np.full((logic.STRENGTHS, logic.VREF_CODES, logic.DELAY_CODES), 8)
    table[0, 20:45, :] = 0
    table[0, :, [43, 126, 209]] = 8
    path = workdir / "closures.memh"
    logic.write_table(path, table)
    path.with_suffix(".json").write_text((CASES / "logic_table_8mm.json").read_text())
    result = logic.train(path, workdir, run_name="closures")
    assert result["trained"] and result["strength"] == 1
    assert (result["run_first"], result["run_last"], result["codes_per_ui"]) == (44, 125, 83)
    assert result["centre"] == 84 and result["latency_words"] == logic.FIXED_LATENCY

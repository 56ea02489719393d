#!/usr/bin/env python3
"""kobus logic bench: kobus_slice trained in Verilator around an error table, with its disturbances."""

import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kobus import logic  # noqa: E402
from model import bench as model_bench  # noqa: E402

UI = logic.UI_PS
MARGIN_UI = 0.15
SUPPLY_SHIFT_PS = 350.0   # strobe path, 1.26 V to 1.14 V, about 0.7 UI
RAMP_PS_PER_US = 2.0
RECENTRE = dict(recentre=1, interval=32)


_tables = {}
CORNERS = ("tt", "ss", "ff")


def table_source(length_mm, workdir, neighbours="prbs", corner="tt", quiet=False):
    """The error table the bench trains on: the model's, from a committed characterisation,
    written once a bench run so that cases running side by side never see it half written."""
    key = (length_mm, str(workdir), neighbours, corner, quiet)
    if key not in _tables:
        _tables[key] = model_table(length_mm, workdir, neighbours, corner, quiet)
    return _tables[key]


def case_path(corner):
    return ROOT / f"tests/cases/model_{corner}.json"


def model_table(length_mm, workdir, neighbours="prbs", corner="tt", quiet=False):
    """The model's table at a corner, with the neighbours at their own PRBS phases, together or opposed, and
    with the training bands of the budget or, quiet, those left with no supply or thermal noise."""
    from model import table

    suffix = ("" if neighbours == "prbs" else f"_{neighbours}") + ("" if corner == "tt" else f"_{corner}")
    suffix += "_quiet" if quiet else ""
    Path(workdir).mkdir(parents=True, exist_ok=True)
    path = Path(workdir) / f"model_table_{length_mm}mm{suffix}.memh"
    errors, info = table.tables_from_case(case_path(corner), length_mm, neighbours, quiet=quiet)
    table.write_memh(path, errors, info)
    return path


def mean_step_ps(corner):
    """The delay line's mean step at a corner, from its committed characterisation."""
    from model import characterise

    rise, _ = characterise.delay_codes(characterise.read_case(case_path(corner)))
    return float((rise[-1] - rise[0]) / (len(rise) - 1))


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def case_line(name, passed, text):
    print(f"# case {name}: {'pass' if passed else 'MISS'} {text}", flush=True)


def margins(result, shift_ps=None):
    """The lane's passing run around the trained code, from the table the bench used."""
    shift = result["insertion_shift_ps"] if shift_ps is None else shift_ps
    code = result["centre"] if result["trained"] else result["delay_code"]
    return logic.passing_run(result["table"], result["delays"], shift, result["strength"], result["vref_code"], code)


def codes_text(result):
    return (f"strength={result['strength']} vref={result['vref_code']} delay={result['centre']} "
            f"run={result['run_first']}..{result['run_last']} vref_range={result['vref_first']}..{result['vref_last']} "
            f"codes_per_ui={result['codes_per_ui']} cycles={result['cycles']}")


def plot_trace(trace, path, title):
    """Codes and window error counts against word clocks, from a training trace."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    rows = np.genfromtxt(trace, delimiter=",", names=True)
    if rows.size < 2:
        raise ValueError(f"training trace {trace} has no rows")
    figure, axes = plt.subplots(4, 1, figsize=(7, 6), dpi=100, sharex=True)
    for axis, name, label in zip(axes, ("strength", "vref_code", "delay_code", "errors"),
                                 ("strength", "Vref code", "delay code", "window errors")):
        axis.step(rows["cycle"], rows[name], where="post", linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_yscale("symlog", linthresh=1)
    axes[-1].set_xlabel("word clocks from reset release (8 ns each)")
    axes[0].set_title(title)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


MISSION = dict(mission=1, run_us=10.0)
# re-centring on and PRBS traffic off, every other register at its reset value (interval=-1 leaves it unwritten)
RESET_PAUSES = 3
AT_RESET = dict(mission=1, recentre=1, interval=-1, dbi=0, grant=1, grant_delay=8, requests=RESET_PAUSES)
GROUPS = ("training", "quiet_eye", "drift", "mission", "failure_codes", "dbi")


def judge_edges(result, run):
    """The stored edges are those of the table's own passing run at the trained codes, within a code."""
    return abs(result["run_first"] - run["first"]) <= 1 and abs(result["run_last"] - run["last"]) <= 1


def judge_trained(result, extra=""):
    run = margins(result) if result["trained"] else None
    passed = bool(result["trained"] and run and min(run["setup_ui"], run["hold_ui"]) >= MARGIN_UI
                  and result["latency_words"] == logic.FIXED_LATENCY and result["latency_changes"] == 0
                  and judge_edges(result, run))
    if run:
        text = (f"setup={run['setup_ui']:.3f}UI hold={run['hold_ui']:.3f}UI "
                f"table_run={run['first']}..{run['last']} ")
    else:
        text = "chosen code outside the lane's passing region " if result["trained"] else ""
    return passed, (text + codes_text(result) + f" latency={result['latency_words']} "
                    f"failure={result['failure_name']} {extra}").strip()


def judge_weakest(result, minimum, extra=""):
    """Trained as judge_trained does, at the minimum strength, which a quiet eye always opens."""
    passed, text = judge_trained(result, extra)
    return passed and result["strength"] == minimum, f"min_strength={minimum} " + text


def mission_text(result):
    return (f"words={result['words_carried']} word_errors={result['word_errors']} bit_errors={result['bit_errors']} "
            f"valid_mismatches={result['valid_mismatches']} retrains={result['retrains']} slip={int(result['slip'])} "
            f"pauses={result['pauses']} paused_words={result['paused_words']} longest_pause={result['longest_pause']} "
            f"recentres={result['recentres']} moves_without_grant={result['moves_without_grant']} "
            f"windows_without_grant={result['windows_without_grant']} max_transitions={result['max_transitions']} "
            f"unchecked_at={result['unchecked_at_ns']}ns")


def carried_clean(result, words=1000):
    """At least `words` controller words back exactly 4 word clocks after they went in, none wrong or lost."""
    return (result["trained"] and result["words_carried"] >= words and result["word_errors"] == 0
            and result["valid_mismatches"] == 0 and result["retrains"] == 0 and not result["slip"])


def judge_mission(result, dbi):
    passed = carried_clean(result) and result["pauses"] == 0 and result["recentres"] == 0
    if dbi:
        passed = passed and result["max_transitions"] <= 4 and result["over_limit"] == 0
    return bool(passed), mission_text(result)


def judge_granted(result):
    # the run may end inside a pause, whose re-centring is not counted yet
    passed = (carried_clean(result) and result["recentres"] >= 1
              and result["pauses"] - result["recentres"] in (0, 1)
              and result["moves_without_grant"] == 0 and result["windows_without_grant"] == 0)
    return bool(passed), mission_text(result)


def judge_refused(result):
    """No probe without a grant, words still carried, and the unchecked bit once the budget is passed."""
    budget = result["drift_budget"]
    expected_ns = (budget + 1) * logic.WORD_PS / 1000.0
    passed = (carried_clean(result) and result["recentres"] == 0 and result["pauses"] == 0
              and result["moves_without_grant"] == 0 and result["windows_without_grant"] == 0
              and result["update_request"] and expected_ns <= result["unchecked_at_ns"] <= expected_ns + 80.0)
    return bool(passed), f"budget={budget}words expected_unchecked_at={expected_ns:.0f}ns " + mission_text(result)


def paused_share_pct(result):
    """Word clocks paused for re-centring, in percent of the word clocks since training ended."""
    try:
        paused, clocks = int(result["paused_words"]), int(result["clocks_after_training"])
    except (KeyError, TypeError, ValueError):
        raise ValueError("the run holds no paused or trained word clocks") from None
    if clocks <= 0 or not 0 <= paused <= clocks:
        raise ValueError(f"{paused} paused word clocks in {clocks} after training")
    return 100.0 * paused / clocks


def judge_at_reset(result):
    """Words carried clean through at least three granted pauses, and the codes never left unchecked."""
    passed = (carried_clean(result) and result["pauses_ended"] >= RESET_PAUSES
              and result["recentres"] >= RESET_PAUSES and result["unchecked_at_ns"] < 0 and not result["unchecked"]
              and result["moves_without_grant"] == 0 and result["windows_without_grant"] == 0)
    share = f"paused_share={paused_share_pct(result):.3f}% " if result.get("clocks_after_training", 0) > 0 else ""
    return bool(passed), (f"interval={result['interval']}words budget={result['drift_budget']}words "
                          f"requests={result['requests_made']} pauses_ended={result['pauses_ended']} "
                          f"after_training={result['clocks_after_training']}clocks {share}" + mission_text(result))


def judge_ramp_refused(result):
    """With the grant refused the unchecked bit must come before the drift uses up the trained margin."""
    run = margins(result, 0.0) if result["trained"] else None
    if not run:
        return False, "not trained " + mission_text(result)
    used_ps = run["hold_ui" if result["drift_ps_sign"] > 0 else "setup_ui"] * UI
    used_at_ns = (result["drift_start_us"] * 1000.0 + used_ps / RAMP_PS_PER_US * 1000.0)
    passed = (carried_clean(result) and result["recentres"] == 0 and 0 < result["unchecked_at_ns"] < used_at_ns)
    return bool(passed), (f"margin_used_at={used_at_ns:.0f}ns margin={used_ps:.0f}ps budget={result['drift_budget']}words "
                          + mission_text(result))


def judge_step_granted(result):
    """The step is found by the next granted probe, which retrains without waiting for another grant."""
    shift = result["strobe_ps_end"] - result["insertion_ps"]
    run = margins(result, shift) if result["trained"] else None
    passed = bool(result["trained"] and result["slip"] and result["retrains"] >= 1 and run
                  and min(run["setup_ui"], run["hold_ui"]) >= MARGIN_UI and result["errors_after_retrain"] == 0
                  and result["moves_without_grant"] == 0 and result["valid_mismatches"] == 0)
    return passed, (f"words_between_step_and_probe={result['words_after_step']} "
                    f"word_errors_before_retraining={result['errors_after_step']} "
                    f"errors_after_retraining={result['errors_after_retrain']} " + mission_text(result))


def judge_failure(expected):
    def judge(result):
        passed = result["failure_name"] == expected and not result["trained"] and result["cycles"] < 262144
        return passed, (f"failure={result['failure_name']} expected={expected} cycles={result['cycles']} "
                        f"unusable={result['unusable']:04b} narrow={result['narrow']:04b}")
    return judge


def judge_vref_floor(floor):
    def judge(result):
        passed, text = judge_trained(result)
        return passed and result["vref_first"] == floor, f"vref_first={result['vref_first']} floor={floor} " + text
    return judge


def case_list():
    """(group, name, length, settings, judge); settings may be a function of earlier results."""
    cases = []

    def add(group, name, length, settings, judge):
        cases.append((group, name, length, settings, judge))

    # training at both lengths
    for length in (4, 8):
        add("training", f"train_{length}mm", length, {}, judge_trained)

    # strobe insertion stepped through one UI
    for length in (4, 8):
        for step in range(8):
            shift = step * UI / 8
            add("training", f"insertion_{length}mm_{step}of8", length, dict(insertion_shift_ps=shift),
                lambda r, s=shift: judge_trained(r, f"shift={s:.1f}ps"))

    # divider phases after reset: alignment found, latency the same
    for phase in range(4):
        add("training", f"divider_phase_{phase}", 8, dict(divider_phase=phase),
            lambda r, p=phase: judge_trained(r, f"divider_phase={p} read_position={r['read_position']}"))

    # the DAC settles in about 120 ns and the search must still find the Vref range it finds with an instant DAC
    add("training", "vref_instant_8mm", 8, dict(vref_settle_ns=0.0), judge_trained)
    add("training", "vref_settling_8mm", 8, dict(vref_settle_ns=120.0),
        lambda r: judge_vref(r, finished.get("vref_instant_8mm")))

    # a Vref range that ends above code 0
    add("training", "vref_floor_8mm", 8, dict(table="vref_floor_12"), judge_vref_floor(12))

    # a run that widens by 7 codes at the Vref of the recheck: the stored edge must be the table's
    def widened():
        base = finished.get("train_8mm")
        if base is None or not base["trained"]:
            return None
        first = base["run_first"]
        return dict(table=f"pass_{base['strength']}_{base['vref_code']}_{first - 7}_{first - 1}")
    add("training", "recheck_widens_8mm", 8, widened, judge_trained)

    # neighbours switching with the victim and against it, from the model's tables for those patterns
    add("training", "neighbours_together_8mm", 8, dict(neighbours="together"),
        lambda r: judge_trained(r, "table=model, neighbours with the victim's bits"))
    add("training", "neighbours_opposed_8mm", 8, dict(neighbours="opposition"),
        lambda r: judge_trained(r, "table=model, neighbours with the victim's inverse"))

    # minimum-strength register above the weakest passing strength
    add("training", "min_strength_above_4mm", 4, dict(min_strength=3), lambda r: (
        judge_trained(r)[0] and r["strength"] == 3,
        f"min_strength=3 " + judge_trained(r)[1]))

    # A quiet supply and no thermal noise leave a closed region between eyes of a few codes, narrower than the
    # coarse sweep's step. The strobe is shifted by one code at a time across eight.
    for corner in CORNERS:
        step = mean_step_ps(corner)
        for length in (8, 4):
            for shift_codes in range(8):
                shift = shift_codes * step
                minimum = model_bench.MIN_STRENGTH[length]
                add("quiet_eye", f"quiet_{corner}_{length}mm_{shift_codes}of8", length,
                    dict(corner=corner, quiet=True, min_strength=minimum, insertion_shift_ps=shift),
                    lambda r, s=shift, m=minimum: judge_weakest(r, m, f"shift={s:.1f}ps"))

    # supply drift after training with PRBS traffic: a ramp re-centring follows, and a step that must slip
    ramp_us = SUPPLY_SHIFT_PS / RAMP_PS_PER_US
    add("drift", "drift_ramp_4mm", 4, dict(RECENTRE, drift_ps=SUPPLY_SHIFT_PS, drift_rate=RAMP_PS_PER_US,
                                           drift_start_us=5.0, run_us=ramp_us + 30.0), judge_ramp)
    add("drift", "drift_step_4mm", 4, dict(RECENTRE, step_ps=SUPPLY_SHIFT_PS, step_us=10.0, run_us=80.0),
        judge_step)

    # a passing run near either end of the delay range, then drift towards that end
    add("drift", "run_near_start_8mm", 8, dict(RECENTRE, delay_scale=2.13, centre_at=18, centre_strength=3,
                                               drift_ps=SUPPLY_SHIFT_PS, drift_rate=RAMP_PS_PER_US,
                                               drift_start_us=5.0, run_us=ramp_us + 30.0), judge_ramp)
    add("drift", "run_near_end_8mm", 8, dict(RECENTRE, delay_scale=0.72, centre_at=30, centre_strength=3,
                                             drift_ps=-SUPPLY_SHIFT_PS, drift_rate=RAMP_PS_PER_US,
                                             drift_start_us=5.0, run_us=ramp_us + 30.0), judge_ramp)

    # a controller's words after training, DBI off here and on in the DBI group
    add("mission", "mission_random_8mm", 8, dict(MISSION, dbi=0), lambda r: judge_mission(r, False))
    add("mission", "mission_worst_8mm", 8, dict(MISSION, dbi=0, pattern=1), lambda r: judge_mission(r, False))
    add("mission", "mission_recentre_granted_8mm", 8, dict(MISSION, recentre=1, interval=256, run_us=20.0,
                                                           grant=1, grant_delay=8), judge_granted)
    add("mission", "mission_recentre_refused_8mm", 8, dict(MISSION, recentre=1, interval=256, run_us=20.0,
                                                           grant=2, budget=1024), judge_refused)
    add("mission", "mission_ramp_refused_8mm", 8, dict(MISSION, recentre=1, grant=2, budget=2048,
                                                       drift_ps=SUPPLY_SHIFT_PS, drift_rate=RAMP_PS_PER_US,
                                                       drift_start_us=0.0, run_us=25.0),
        judge_ramp_refused)
    add("mission", "mission_step_granted_4mm", 4, dict(MISSION, recentre=1, interval=512, grant=1,
                                                       step_ps=SUPPLY_SHIFT_PS, step_us=9.0, run_us=70.0),
        judge_step_granted)
    add("mission", "mission_recentre_at_reset_8mm", 8, AT_RESET, judge_at_reset)

    # faults that must end in their own failure code, within bounded loops
    for name, settings, expected in (("stuck_low", dict(stuck_low=5), "stuck_low"),
                                     ("stuck_high", dict(stuck_high=12), "stuck_high"),
                                     ("no_strobe", dict(no_strobe=1), "no_strobe"),
                                     ("zero_seed", dict(seed=0), "zero_seed"),
                                     ("calibration_impossible", dict(table="fail_everywhere"), "no_passing_point"),
                                     ("runs_too_narrow", dict(table="narrow_runs"), "margin"),
                                     ("data_two_words_late", dict(data_late_words=2), "alignment"),
                                     ("watchdog_short", dict(timeout=32), "time_out")):
        add("failure_codes", name, 8, settings, judge_failure(expected))

    # bus inversion through the slice's pins
    add("dbi", "dbi_random_8mm", 8, dict(MISSION, dbi=1), lambda r: judge_mission(r, True))
    add("dbi", "dbi_worst_8mm", 8, dict(MISSION, dbi=1, pattern=1), lambda r: judge_mission(r, True))
    return cases


# results of the cases finished so far, for the cases that refer to another
finished = {}


def run_one(case, workdir):
    group, name, length, settings, judge = case
    if callable(settings):
        settings = settings()
        if settings is None:
            return dict(passed=False, text="its reference case did not train", cpu=0.0, result=None)
    settings = dict(settings)
    source = table_source(length, workdir, settings.pop("neighbours", "prbs"), settings.pop("corner", "tt"),
                          settings.pop("quiet", False))
    try:
        result = logic.train(source, workdir, case=settings, run_name=name)
    except logic.TrainingHang as hang:
        return dict(passed=False, text=f"sequencer hung: {hang}", cpu=0.0, result=None)
    except logic.LogicError as failure:
        return dict(passed=False, text=f"tool error: {failure}", cpu=0.0, result=None, tool_error=True)
    cpu = result["cpu_s"]
    result["drift_ps_sign"] = 1 if settings.get("drift_ps", 0.0) >= 0 else -1
    result["drift_start_us"] = float(settings.get("drift_start_us", 0.0))
    passed, text = judge(result)
    return dict(passed=bool(passed), text=text, cpu=cpu, result=result)


def run_cases(workdir, jobs):
    """Every case, independent ones side by side; a case that refers to another waits for it."""
    from concurrent.futures import ThreadPoolExecutor

    cases = case_list()
    for length in (4, 8):
        for neighbours in ("prbs", "together", "opposition"):
            table_source(length, workdir, neighbours)
        for corner in CORNERS:
            table_source(length, workdir, corner=corner, quiet=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    logic.build_verilator(workdir, "tb_train.sv")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    build_cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    finished.clear()
    outcomes = {}
    first = [case for case in cases if not callable(case[3]) and case[1] != "vref_settling_8mm"]
    later = [case for case in cases if case not in first]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for case, outcome in zip(first, pool.map(lambda c: run_one(c, workdir), first)):
            outcomes[case[1]] = outcome
            if outcome["result"] is not None:
                finished[case[1]] = outcome["result"]
        for case, outcome in zip(later, pool.map(lambda c: run_one(c, workdir), later)):
            outcomes[case[1]] = outcome
    results = finished

    failures = {group: 0 for group in GROUPS}
    tool_errors = 0
    for group, name, *_ in cases:
        outcome = outcomes[name]
        failures[group] += 0 if outcome["passed"] else 1
        tool_errors += 1 if outcome.get("tool_error") else 0
        case_line(name, outcome["passed"], f"[{group}] {outcome['text']} cpu={outcome['cpu']:.1f}s")
    cycles = {length: results[f"train_{length}mm"]["cycles"] for length in (4, 8) if f"train_{length}mm" in results}
    return cases, failures, tool_errors, cycles, build_cpu, sum(outcome["cpu"] for outcome in outcomes.values())


def judge_ramp(result):
    shift = result["insertion_shift_ps"] + (result["strobe_ps_end"] - result["insertion_ps"] - result["insertion_shift_ps"])
    run = margins(result, shift) if result["trained"] else None
    passed = bool(result["trained"] and run and result["traffic_errors"] == 0 and result["retrains"] == 0
                  and result["recentres"] > 0 and min(run["setup_ui"], run["hold_ui"]) >= MARGIN_UI
                  and result["latency_words"] == logic.FIXED_LATENCY and result["latency_changes"] == 0
                  and result["moves_without_grant"] == 0)
    text = (f"drift={result['strobe_ps_end'] - result['insertion_ps'] - result['insertion_shift_ps']:.0f}ps "
            f"at {RAMP_PS_PER_US}ps/us recentres={result['recentres']} traffic_errors={result['traffic_errors']} "
            f"retrains={result['retrains']} read_position={result['read_position']} "
            f"latency={result['latency_words']} ")
    if run:
        text += f"setup_after={run['setup_ui']:.3f}UI hold_after={run['hold_ui']:.3f}UI "
    return passed, text + codes_text(result)


def judge_step(result):
    shift = result["strobe_ps_end"] - result["insertion_ps"]
    run = margins(result, shift) if result["trained"] else None
    passed = bool(result["trained"] and result["retrains"] >= 1 and result["slip"] and run
                  and min(run["setup_ui"], run["hold_ui"]) >= MARGIN_UI
                  and result["latency_words"] == logic.FIXED_LATENCY and result["latency_changes"] == 0)
    return passed, (f"step={SUPPLY_SHIFT_PS:.0f}ps slip={int(result['slip'])} retrains={result['retrains']} "
                    f"traffic_errors={result['traffic_errors']} latency={result['latency_words']} " + codes_text(result))


def judge_vref(result, instant):
    """Trained, and the Vref range found as with an instant DAC on the same table."""
    passed, text = judge_trained(result)
    if instant is None:
        return False, "no instant-DAC training to compare with " + text
    found = (result["vref_first"], result["vref_last"])
    expected = (instant["vref_first"], instant["vref_last"])
    return passed and found == expected, f"vref_range_found={found} instant_dac={expected} settle=120ns " + text


def jobs_for_bench(cores=None):
    """Cases side by side: half the cores, at most four, since signoff runs the corners' benches beside it."""
    cores = cores or len(os.sched_getaffinity(0))
    return max(1, min(4, cores // 2))


def main():
    started = time.time()
    cpu = time.process_time()
    if len(sys.argv) > 1:
        workdir = Path(sys.argv[1]).resolve()
    elif "SIGNOFF_DIR" in os.environ:
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        workdir = ROOT / "build/logic/bench"
    try:
        reset = logic.reset_test(workdir)
        dbi = logic.dbi_test(workdir / "dbi")
    except logic.LogicError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    for name in reset["unknown_names"]:
        print(f"# unknown output after reset: {name}")

    jobs = jobs_for_bench()
    cases, failures, tool_errors, cycles, build_cpu, cases_cpu = run_cases(workdir, jobs)
    dbi_passed = dbi["mismatches"] == 0 and dbi["over_limit"] == 0
    case_line("dbi_encoder", dbi_passed,
              f"[dbi] words={dbi['words']} mismatches={dbi['mismatches']} max_transitions={dbi['max_transitions']}")
    failures["dbi"] += 0 if dbi_passed else 1

    say("failures", sum(failures.values()))
    for group in GROUPS:
        say(f"failures_{group}", failures[group])
    say("cases", len(cases) + 1)
    say("unknown_outputs", reset["unknown_outputs"])
    for length, value in sorted(cycles.items()):
        say(f"training_cycles_{length}mm", value)
    at_reset = finished.get("mission_recentre_at_reset_8mm")
    if at_reset is not None and at_reset["pauses_ended"] >= RESET_PAUSES:
        say("recentre_pause_words", at_reset["longest_pause"])
        say("recentre_paused_pct", paused_share_pct(at_reset))
    print(f"# logic bench wall time {time.time() - started:.0f} s with {jobs} case(s) at a time: Verilator build "
          f"{build_cpu:.1f} CPU s, training runs {cases_cpu:.1f} CPU s, Python {time.process_time() - cpu:.1f} CPU s, "
          f"most cores held at once {logic.cores.most_held_here()} of a pool of {logic.cores.size()}",
          flush=True)
    if tool_errors:
        print(f"error: {tool_errors} case(s) could not run", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""kobus logic bench: kobus_slice trained in Verilator around an error table, with its disturbances."""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kobus import logic  # noqa: E402

UI = logic.UI_PS
MARGIN_UI = 0.15
SUPPLY_SHIFT_PS = 350.0   # strobe path, 1.26 V to 1.14 V, about 0.7 UI
RAMP_PS_PER_US = 2.0
RECENTRE = dict(recentre=1, interval=32)


def table_source(length_mm, workdir, neighbours="prbs"):
    """The error table the bench trains on: the model's, from the committed typical-corner characterisation."""
    return model_table(length_mm, workdir, neighbours)


def model_table(length_mm, workdir, neighbours="prbs"):
    """The model's table at the typical corner, with the neighbours at their own PRBS phases, together or opposed."""
    from model import table

    suffix = "" if neighbours == "prbs" else f"_{neighbours}"
    path = Path(workdir) / f"model_table_{length_mm}mm{suffix}.memh"
    errors, info = table.tables_from_case(ROOT / "tests/cases/model_tt.json", length_mm, neighbours)
    table.write_memh(path, errors, info)
    return path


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


def judge_trained(result, extra=""):
    run = margins(result) if result["trained"] else None
    passed = bool(result["trained"] and run and min(run["setup_ui"], run["hold_ui"]) >= MARGIN_UI
                  and result["latency_words"] == logic.FIXED_LATENCY)
    if run:
        text = f"setup={run['setup_ui']:.3f}UI hold={run['hold_ui']:.3f}UI "
    else:
        text = "chosen code outside the lane's passing region " if result["trained"] else ""
    return passed, (text + codes_text(result) + f" latency={result['latency_words']} "
                    f"failure={result['failure_name']} {extra}").strip()


traces = {}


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


def run_cases(workdir):
    cases = []

    def add(name, length, settings, judge):
        cases.append((name, length, settings, judge))

    # training at both lengths
    for length in (4, 8):
        add(f"train_{length}mm", length, {}, judge_trained)

    # strobe insertion stepped through one UI
    for length in (4, 8):
        for step in range(8):
            shift = step * UI / 8
            add(f"insertion_{length}mm_{step}of8", length, dict(insertion_shift_ps=shift),
                lambda r, s=shift: judge_trained(r, f"shift={s:.1f}ps"))

    # divider phases after reset: alignment found, latency the same
    for phase in range(4):
        add(f"divider_phase_{phase}", 8, dict(divider_phase=phase),
            lambda r, p=phase: judge_trained(r, f"divider_phase={p} read_position={r['read_position']}"))

    # faults that must end in their own failure code, within bounded loops
    for name, settings, expected in (("stuck_low", dict(stuck_low=5), "stuck_low"),
                                     ("stuck_high", dict(stuck_high=12), "stuck_high"),
                                     ("no_strobe", dict(no_strobe=1), "no_strobe"),
                                     ("zero_seed", dict(seed=0), "zero_seed"),
                                     ("calibration_impossible", dict(table="fail_everywhere"), "no_passing_point")):
        add(name, 8, settings, lambda r, e=expected: (
            r["failure_name"] == e and not r["trained"] and r["cycles"] < 262143,
            f"failure={r['failure_name']} expected={e} cycles={r['cycles']} unusable={r['unusable']:04b}"))

    # supply drift after training: a ramp re-centring follows, and a step that must slip and retrain
    ramp_us = SUPPLY_SHIFT_PS / RAMP_PS_PER_US
    add("drift_ramp_4mm", 4, dict(RECENTRE, drift_ps=SUPPLY_SHIFT_PS, drift_rate=RAMP_PS_PER_US, drift_start_us=5.0,
                                  run_us=ramp_us + 30.0), judge_ramp)
    add("drift_step_4mm", 4, dict(RECENTRE, step_ps=SUPPLY_SHIFT_PS, step_us=10.0, run_us=80.0), judge_step)

    # the DAC settles in about 120 ns and the search must still find the Vref range it finds with an instant DAC
    add("vref_instant_8mm", 8, dict(vref_settle_ns=0.0), judge_trained)
    add("vref_settling_8mm", 8, dict(vref_settle_ns=120.0), lambda r: judge_vref(r, results.get("vref_instant_8mm")))

    # neighbours switching with the victim and against it, from the model's tables for those patterns
    add("neighbours_together_8mm", 8, dict(neighbours="together"),
        lambda r: judge_trained(r, "table=model, neighbours with the victim's bits"))
    add("neighbours_opposed_8mm", 8, dict(neighbours="opposition"),
        lambda r: judge_trained(r, "table=model, neighbours with the victim's inverse"))

    # minimum-strength register above the weakest passing strength
    add("min_strength_above_4mm", 4, dict(min_strength=3), lambda r: (
        judge_trained(r)[0] and r["strength"] == 3,
        f"min_strength=3 " + judge_trained(r)[1]))

    # a passing run near either end of the delay range, then drift towards that end
    add("run_near_start_8mm", 8, dict(RECENTRE, delay_scale=2.13, centre_at=18, centre_strength=3,
                                      drift_ps=SUPPLY_SHIFT_PS, drift_rate=RAMP_PS_PER_US, drift_start_us=5.0,
                                      run_us=ramp_us + 30.0), judge_ramp)
    add("run_near_end_8mm", 8, dict(RECENTRE, delay_scale=0.72, centre_at=30, centre_strength=3,
                                    drift_ps=-SUPPLY_SHIFT_PS, drift_rate=RAMP_PS_PER_US, drift_start_us=5.0,
                                    run_us=ramp_us + 30.0), judge_ramp)

    failures = 0
    tool_errors = 0
    cycles = {}
    results = {}
    traces.clear()
    for name, length, settings, judge in cases:
        started = time.time()
        try:
            settings = dict(settings)
            neighbours = settings.pop("neighbours", "prbs")
            result = logic.train(table_source(length, workdir, neighbours), workdir, case=settings)
        except logic.TrainingHang as error:
            failures += 1
            case_line(name, False, f"sequencer hung: {error}")
            continue
        except logic.LogicError as error:
            tool_errors += 1
            failures += 1
            case_line(name, False, f"tool error: {error}")
            continue
        results[name] = result
        passed, text = judge(result)
        failures += 0 if passed else 1
        case_line(name, passed, f"{text} wall={time.time() - started:.0f}s")
        if name.startswith("train_"):
            cycles[length] = result["cycles"]
            traces[length] = result["trace_path"]
    return cases, failures, tool_errors, cycles


def judge_ramp(result):
    shift = result["insertion_shift_ps"] + (result["strobe_ps_end"] - result["insertion_ps"] - result["insertion_shift_ps"])
    run = margins(result, shift) if result["trained"] else None
    passed = bool(result["trained"] and run and result["traffic_errors"] == 0 and result["retrains"] == 0
                  and result["recentres"] > 0 and min(run["setup_ui"], run["hold_ui"]) >= MARGIN_UI)
    text = (f"drift={result['strobe_ps_end'] - result['insertion_ps'] - result['insertion_shift_ps']:.0f}ps "
            f"at {RAMP_PS_PER_US}ps/us recentres={result['recentres']} traffic_errors={result['traffic_errors']} "
            f"retrains={result['retrains']} read_position={result['read_position']} ")
    if run:
        text += f"setup_after={run['setup_ui']:.3f}UI hold_after={run['hold_ui']:.3f}UI "
    return passed, text + codes_text(result)


def judge_step(result):
    shift = result["strobe_ps_end"] - result["insertion_ps"]
    run = margins(result, shift) if result["trained"] else None
    passed = bool(result["trained"] and result["retrains"] >= 1 and result["slip"] and run
                  and min(run["setup_ui"], run["hold_ui"]) >= MARGIN_UI)
    return passed, (f"step={SUPPLY_SHIFT_PS:.0f}ps slip={int(result['slip'])} retrains={result['retrains']} "
                    f"traffic_errors={result['traffic_errors']} " + codes_text(result))


def judge_vref(result, instant):
    """Trained, and the Vref range found as with an instant DAC on the same table."""
    passed, text = judge_trained(result)
    if instant is None:
        return False, "no instant-DAC training to compare with " + text
    found = (result["vref_first"], result["vref_last"])
    expected = (instant["vref_first"], instant["vref_last"])
    return passed and found == expected, f"vref_range_found={found} instant_dac={expected} settle=120ns " + text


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

    cases, failures, tool_errors, cycles = run_cases(workdir)
    dbi_passed = dbi["mismatches"] == 0 and dbi["over_limit"] == 0
    case_line("dbi_random_and_worst", dbi_passed,
              f"words={dbi['words']} mismatches={dbi['mismatches']} max_transitions={dbi['max_transitions']}")
    failures += 0 if dbi_passed else 1

    say("failures", failures)
    say("cases", len(cases) + 1)
    say("unknown_outputs", reset["unknown_outputs"])
    for length, value in sorted(cycles.items()):
        say(f"training_cycles_{length}mm", value)
    if "SIGNOFF_DIR" not in os.environ and 8 in traces:
        plot_trace(traces[8], ROOT / "doc/plots/training_trace.png",
                   "Training over 8 mm on the model's typical-corner table (RTL in Verilator)")
    print(f"# logic bench wall time {time.time() - started:.0f} s, Python CPU {time.process_time() - cpu:.1f} s "
          f"(the simulators run in child processes)", flush=True)
    if tool_errors:
        print(f"error: {tool_errors} case(s) could not run", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

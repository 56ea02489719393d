#!/usr/bin/env python3
"""kobus benches: `blocks` characterises every block at the corner, `lane` runs the whole transistor lane,
`delay` measures the drawn strobe delay line alone, `dac` the Vref DAC's static levels alone, and the
`*_mc` benches run one mismatch sample each."""

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kobus import channel, cores, lane, sim  # noqa: E402
from model import bench as model_bench  # noqa: E402


# Block runs report from their own threads, so every line goes out in one write.

def say(name, value):
    print(f"{name} = {value:.6g}\n", end="", flush=True)


def note(text):
    print(f"# {text}\n", end="", flush=True)


def run_folder(mode, corner_name):
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder = ROOT / "build/bench" / mode / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def leaf_netlist(folder):
    """$SIGNOFF_NETLIST under signoff, else the leaf cells gathered here, strobe_delay extracted (make extract)."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    path = folder / "cells.spice"
    sim.write_leaf_netlist(path, extracted=("strobe_delay",))
    return path


def setup(mode):
    corner_name, corner = sim.corner_from_env()
    folder = run_folder(mode, corner_name)
    header = sim.header_path(folder, corner)
    netlists = [leaf_netlist(folder), ROOT / "circuits/tx_ser8.spice"]
    return corner_name, corner, folder, header, netlists


def jobs():
    """ngspice runs a bench starts at once: as many as the pool has cores.

    Every run waits for its core in the machine's pool (kobus.cores), which the whole check shares,
    so a bench may start all its independent runs and use whatever cores the others leave free.
    The pool serves the lanes' runs first (lane_rank), so their long runs are not starved.
    """
    return cores.size()


def lane_rank(rank):
    """Rank in the pool of the lane benches' runs that follow. Their own block runs go ahead of the other
    benches' runs, and their transistor runs further still, since those set the check's wall time."""
    os.environ["KOBUS_RANK"] = str(rank)


def sub(folder, name):
    path = folder / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def blocks():
    from kobus import delayline, driver

    corner_name, corner, folder, header, netlists = setup("blocks")
    started = time.process_time()

    # channel model at the corner's temperature
    for length in (4, 8):
        say(f"channel_loss_{length}mm_db", channel.loss_db(length, 1e9, corner["temp"]))

    # every block run side by side: delay line, Vref DAC, strobe_rx, clock tree, driver history and the
    # model's own runs
    from model import characterise

    measured, cpu = characterise.block_runs(sub(folder, "runs"), header, netlists, corner_name, corner, jobs=jobs(),
                                            note=note)
    measured["cpu_s"] = cpu

    # strobe delay line at every code
    figures = delayline.figures(measured["delay_table"])
    for name in ("delay_range_ps", "delay_max_step_ps", "delay_min_step_ps", "delay_rise_fall_ps",
                 "delay_insertion_ps"):
        say(name, figures[name])
    if corner_name == "tt" and "SIGNOFF_DIR" not in os.environ:
        delayline.plot_delay(measured["delay_table"], ROOT / "doc/plots/delay_line.png")

    # Vref DAC at every code, and its settling
    for name in ("vref_low_pct", "vref_high_pct", "vref_max_step_mv", "vref_min_step_mv", "vref_settle_ns",
                 "vref_ripple_mv"):
        say(name, measured["vref"][name])

    # strobe receiver, clock tree and demux
    for key in ("strobe_rx", "tree"):
        for name, value in measured[key].items():
            if isinstance(value, (int, float)):
                say(name, value)

    # driver edge responses through 4 mm and 8 mm at each strength, from the settled steps of the history run
    result = characterise.history_step_responses(measured["history"], corner_name)
    measured["steps"] = result
    for (length, strength), edges in sorted(driver.edge_figures(result).items()):
        for name, value in edges.items():
            say(f"driver_{length}mm_{strength}seg_{name}_ps", value * 1e12)
    for strength, sides in sorted(result["impedance"].items()):
        for name, value in sides.items():
            say(f"driver_{strength}seg_{name}_ohm", value)
    if corner_name == "tt" and "SIGNOFF_DIR" not in os.environ:
        driver.plot_step_responses(result, ROOT / "doc/plots/driver_steps.png")

    # the model on these runs and its own, the budget, the error tables and training
    from functools import partial

    from kobus.logic import train

    model_bench.run(sub(folder, "model"), header, netlists, corner_name, corner, say, note,
                    train=partial(train, build_dir=sub(folder, "logic")), measured=measured, jobs=jobs())

    note(f"blocks bench CPU time in Python {time.process_time() - started:.1f} s")


def slicer_bench():
    """rx_slicer alone: decisions, delay and energy at the corner, and at ss the cold crossing its own rows name."""
    from kobus import slicer

    corner_name, corner, folder, header, netlists = setup("slicer")
    for name, value in slicer.characterise(sub(folder, "slicer"), header, netlists, corner).items():
        if isinstance(value, (int, float)):
            say(name, value)

    # ss at its low supply and -40 C, where both input pairs are weakest at mid-rail
    if corner_name == "ss":
        figures = slicer.cold_decision(sub(folder, "slicer_cold"), header, netlists, corner)
        for name, value in figures.items():
            say(name, value)
        note(f"slicer at {corner['process']}, {corner['vdd']:g} V and {slicer.COLD_TEMP} C, ref at half the supply, "
             "5 mV either side")


EYE_HEIGHT_MV = 500.0
EYE_WIDTH_UI = 0.55


def minimum_strength(char, length):
    """Weakest usable strength whose worst-case eye at the RX bump meets the eye rows, from the model."""
    from model import characterise, margins

    for strength in characterise.usable_strengths(char, length):
        height, width = margins.pda_eyes(char, length, strength, char["vdd"] / 2)["bump"]
        if height >= EYE_HEIGHT_MV and width >= EYE_WIDTH_UI:
            return strength
    return 4


def lane_bench():
    """What training needs, training on the model, both transistor lanes at the trained codes, then the gearbox."""
    lane_rank(cores.LANE_BLOCKS_RANK)
    corner_name, corner, folder, header, netlists = setup("lane")
    vdd = corner["vdd"]

    # block runs and the model's error tables
    char = model_bench.prepare(sub(folder, "model"), header, netlists, corner_name, corner, note,
                               jobs=jobs())
    tables = model_bench.write_tables(char, sub(folder, "model"))

    # the RTL sequencer trains each channel on its table
    codes = {}
    for length in (8, 4):
        result = train_length(char, tables, folder, length, note)
        if result["failure"]:
            raise lane.LaneError(f"{length} mm: training ended in {result['failure_name']}")
        codes[length] = (result["strength"], result["vref_code"], result["delay_code"])

    # both transistor lanes at the trained codes, margins read at the slicer's sampling instant
    lane_rank(cores.LANE_RUN_RANK)
    runs = lane.run(folder, header, netlists, corner_name, corner, say, note, codes, sampling_instant(char, note))
    replay_words(runs, folder, vdd, say, note)

    # the model's slicer clocks against the lane's, at the clock pin
    clock_agreement(char, runs, codes, vdd, say, note)

    # the model's eye against the 8 mm lane's, same bits
    waves = runs[8]["waves"]
    threshold = float(waves["vref"][waves["time"] >= lane.SETTLE].mean())
    try:
        model_bench.agreement_figures(char, waves, runs[8]["sent"], threshold, codes[8][0], lane.SETTLE, say)
    except ValueError as error:
        note(f"no model agreement: {error}")


def lane16_bench():
    """The 16 mm stretch lane: its own block runs, training on the model, the transistor lane at the codes found,
    then the gearbox, with the model's eye, margins and BER at the same codes."""
    lane_rank(cores.LANE_BLOCKS_RANK)
    corner_name, corner, folder, header, netlists = setup("lane16")
    vdd = corner["vdd"]
    say("channel_loss_16mm_db", channel.loss_db(16, 1e9, corner["temp"]))

    # block runs over 16 mm and the model's error table
    char = model_bench.prepare(sub(folder, "model"), header, netlists, corner_name, corner, note,
                               jobs=jobs(), lengths=(16,))
    tables = model_bench.write_tables(char, sub(folder, "model"), lengths=(16,))

    # A training that fails is printed as such, and the lane still runs, at the codes with
    # the fewest errors in the model's table, so that its errors stand as the row's figure.
    from model import margins, table

    result = train_length(char, tables, folder, 16, note)
    say("training_failure_16mm", result["failure"])
    if result["failure"]:
        found_table, _ = table.read_memh(tables[16])
        vref_code, delay_code = margins.fewest_errors(found_table, 4)
        codes = {16: (4, vref_code, delay_code)}
        note(f"16 mm: training ended in {result['failure_name']}; the lane runs at strength 4, Vref {vref_code} and "
             f"delay {delay_code}, the model's codes with the fewest errors")
    else:
        codes = {16: (result["strength"], result["vref_code"], result["delay_code"])}

    # the model at those codes
    model_bench.length_margins(char, 16, codes[16], say, note)
    model_bench.length_ber(char, 16, codes[16], say, note)

    # the transistor lane, one PRBS7 period and the start-up
    lane_rank(cores.LANE_RUN_RANK)
    runs = lane.run(folder, header, netlists, corner_name, corner, say, note, codes, sampling_instant(char, note),
                    bits=lane.LANE16_BITS)
    replay_words(runs, folder, vdd, say, note)
    clock_agreement(char, runs, codes, vdd, say, note)


def train_length(char, tables, folder, length, note):
    """The RTL sequencer trained on one channel's table, its minimum strength the larger of the model's eye's and
    the controller's setting for the length, which the charged margins chose."""
    from kobus import logic

    minimum = max(minimum_strength(char, length), model_bench.MIN_STRENGTH.get(length, 1))
    result = logic.train(tables[length], sub(folder, f"train{length}"), case=dict(min_strength=minimum),
                         build_dir=sub(folder, "logic"))
    if not result["failure"]:
        note(f"{length} mm: trained in {result['cycles']} word clocks, minimum strength {minimum} (the model's "
             f"eye at the bump and the controller's setting), passing run {result['run_first']} to {result['run_last']}, "
             f"Vref {result['vref_first']} to {result['vref_last']}, {result['cpu_s']:.2f} CPU s in Verilator")
    return result


def sampling_instant(char, note):
    note(f"lane margins at the sampling instant, {char['aperture']['sampling_ps']:.1f} ps after the slicer clock's "
         f"mid-swing (the middle of its aperture from {char['aperture']['overdrives_mv'][0]:g} mV)")
    return char["aperture"]["sampling_ps"] * 1e-12


def replay_words(runs, folder, vdd, say, note):
    """Bits and latency through rx_gearbox at the alignment the RTL finds.

    A lane whose words cannot be aligned at the fixed latency prints no bits or latency, so
    those rows fail, while its eye and energy still print.
    """
    from kobus import logic

    for length, run in runs.items():
        words = len(run["sent"]) // 16
        try:
            events = lane.demux_events(run["waves"], vdd)
            replay = logic.replay_rx(events, lane.word_edges(words + 6), sub(folder, f"replay{length}"),
                                     sent_words=words - 1)
        except (lane.LaneError, logic.LogicError) as error:
            note(f"{length} mm: no words at the trained alignment: {error}")
            continue
        say(f"errors_{length}mm", replay["errors"])
        say(f"bits_{length}mm", replay["bits_compared"])
        say(f"latency_{length}mm_words", replay["latency_words"])
        say(f"latency_{length}mm_shift_words", replay["shift_words"])
        say(f"write_to_read_slack_{length}mm_ns", replay["slack_ns"])


def clock_agreement(char, runs, codes, vdd, say, note):
    """The model's slicer clocks against the lane's, at the clock pin."""
    from model import agreement

    for length, run in runs.items():
        strength, _, delay_code = codes[length]
        try:
            found = agreement.clock_offsets(char, run["waves"]["time"], run["waves"]["ck_even"], run["waves"]["ck_odd"],
                                            vdd, length, strength, delay_code, lane.SETTLE)
        except ValueError as error:
            note(f"{length} mm: no clock comparison: {error}")
            continue
        for phase, value in found.items():
            say(f"model_{phase}_clock_error_{length}mm_ps", value)


def delay_sweep():
    """All 256 codes of the extracted delay line (make extract first), too long for CI."""
    from kobus import delayline

    corner_name, corner, folder, header, netlists = setup("delay-sweep")
    figures = delayline.characterise(sub(folder, "delay"), header, netlists, corner, codes=range(256), parts=4)
    for name in ("delay_range_ps", "delay_max_step_ps", "delay_min_step_ps", "delay_rise_fall_ps",
                 "delay_insertion_ps"):
        say(name, figures[name])
    driver = "strobe_rx" if delayline.defines(netlists, "strobe_rx") else "a kit inverter"
    note(f"all 256 codes at {corner_name}, strobe_delay extracted from its layout, driven by {driver} and loaded by "
         f"rx_clktree's input inverter")


def delay():
    """The strobe delay line alone, driven by a kit inverter: its ends and three tap changes."""
    from kobus import delayline

    corner_name, corner, folder, header, netlists = setup("delay")
    figures = delayline.characterise(sub(folder, "delay"), header, netlists, corner,
                                     codes=delayline.ENDS_AND_TAP_CHANGES)
    for name in ("delay_range_ps", "delay_max_step_ps", "delay_min_step_ps", "delay_rise_fall_ps",
                 "delay_insertion_ps"):
        say(name, figures[name])
    note(f"codes {', '.join(map(str, delayline.ENDS_AND_TAP_CHANGES))} at {corner_name}")


def dac():
    """The Vref DAC's static sweep alone: its ends and its steps between adjacent codes."""
    from kobus import vref

    corner_name, corner, folder, header, netlists = setup("dac")
    figures = vref.static_sweep(sub(folder, "vref"), header, netlists, corner)
    for name in ("vref_low_pct", "vref_high_pct", "vref_max_step_mv", "vref_min_step_mv"):
        say(name, figures[name])
    note(f"all {vref.CODES} codes at {corner_name}, {figures['cpu_s']:.1f} CPU s in ngspice")


def code_step():
    """The extracted delay line stepped across tap changes while the strobe runs (make extract first)."""
    from concurrent.futures import ThreadPoolExecutor

    from kobus import delayline

    corner_name, corner, folder, header, netlists = setup("code-step")

    def one(pair):
        schedule = delayline.code_step_schedule(*pair, phases=delayline.STEP_PHASES)
        parts = delayline.code_step_parts(header, netlists, corner, schedule)
        log = sim.run_testbench(delayline.STEP_BENCH, sub(folder, f"step_{pair[0]}_{pair[1]}"), parts)
        return delayline.code_step_figures(log)

    with ThreadPoolExecutor(max_workers=len(delayline.STEP_PAIRS)) as pool:
        results = list(pool.map(one, delayline.STEP_PAIRS))
    for pair, result in zip(delayline.STEP_PAIRS, results):
        note(f"{pair[0]} <-> {pair[1]}: " + ", ".join(f"{name} {value:.1f}" for name, value in result.items()))
    for name in ("narrowest_high_ps", "narrowest_low_ps"):
        say(f"code_step_{name}", min(result[name] for result in results))
    for name in ("widest_high_ps", "widest_low_ps", "partial_swings"):
        say(f"code_step_{name}", max(result[name] for result in results))
    note(f"{corner_name}, strobe_delay extracted from its layout and driven by a kit inverter, pulses at its output")


# mismatch benches: signoff runs each once a sample, its seed in the header

def sample_setup(mode, cells):
    """Corner, folder, header and the bench's own cells: $SIGNOFF_NETLIST, or those cells gathered here."""
    corner_name, corner = sim.corner_from_env()
    folder = run_folder(mode, corner_name)
    header = sim.header_path(folder, corner)
    if "SIGNOFF_NETLIST" in os.environ:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    else:
        netlist = sim.write_leaf_netlist(folder / "cells.spice", extracted=("strobe_delay",), cells=cells)
    return corner_name, corner, folder, header, [netlist]


def sample_name():
    return f"seed {os.environ['SIGNOFF_SEED']}" if "SIGNOFF_SEED" in os.environ else "no mismatch"


def delay_mc():
    """Steps of the drawn line at the codes where mismatch could turn one negative."""
    from kobus import delayline

    corner_name, corner, folder, header, netlists = sample_setup("delay_mc", ("strobe_delay",))
    figures = delayline.characterise(sub(folder, "delay"), header, netlists, corner, codes=delayline.MISMATCH_CODES)
    say("min_step_ps", figures["delay_min_step_ps"])
    say("max_step_ps", figures["delay_max_step_ps"])
    say("range_ps", figures["delay_range_ps"])

    # rise less fall where one mux carries every leg, and from each such code to the next
    for name, value in delayline.rise_fall_figures(figures["table"]).items():
        say(name, value)

    rise_steps, fall_steps = delayline.steps(figures["table"])
    codes = [code for code, later in zip(figures["table"]["code"], figures["table"]["code"][1:]) if later == code + 1]
    smallest = codes[int(np.argmin(np.minimum(rise_steps, fall_steps)))]
    driver = "strobe_rx" if delayline.defines(netlists, "strobe_rx") else "a kit inverter"
    note(f"{len(delayline.MISMATCH_CODES)} codes at {corner_name}, {sample_name()}, smallest step {smallest} to "
         f"{smallest + 1}, driven by {driver}, {figures['cpu_s']:.0f} CPU s in ngspice")


def dac_mc():
    """The Vref DAC's static sweep under one mismatch sample."""
    from kobus import vref

    corner_name, corner, folder, header, netlists = sample_setup("dac_mc", ("vref_dac",))
    figures = vref.static_sweep(sub(folder, "vref"), header, netlists, corner)
    say("max_step_mv", figures["vref_max_step_mv"])
    say("min_step_mv", figures["vref_min_step_mv"])
    say("low_pct", figures["vref_low_pct"])
    say("high_pct", figures["vref_high_pct"])
    note(f"all {vref.CODES} codes at {corner_name}, {sample_name()}, {figures['cpu_s']:.1f} CPU s in ngspice")


def slicer_mc():
    """One slicer's offset at three reference levels and its sampling instant about its own threshold."""
    from kobus import slicer
    from model import budget

    corner_name, corner, folder, header, netlists = sample_setup("slicer_mc", ("rx_slicer",))

    # The Vref ripple comes from the DAC's transient, which this bench does not run, so the overdrive is
    # the budget's at the eye's edge without it (26.5 mV, 28.6 mV with the ripple at tt).
    overdrive = budget.edge_overdrive_mv(0.0)
    figures = slicer.offsets(sub(folder, "slicer"), header, netlists, corner, overdrive)
    say("offset_mv", figures["offset_50pct_mv"])
    say("offset_low_mv", figures["offset_29pct_mv"])
    say("offset_high_mv", figures["offset_71pct_mv"])
    say("sampling_rise_ps", figures["sampling_rise_ps"])
    say("sampling_fall_ps", figures["sampling_fall_ps"])
    note(f"ref at 50, 29 and 71 % of {corner['vdd']:g} V, instants at {overdrive:g} mV about the threshold at "
         f"50 %, {corner_name}, {sample_name()}, {figures['cpu_s']:.1f} CPU s in ngspice")


def clock_mc():
    """strobe_rx's duty error and the even against odd skew of rx_clktree under one mismatch sample."""
    from concurrent.futures import ThreadPoolExecutor

    from kobus import rxclock, strobe

    corner_name, corner, folder, header, netlists = sample_setup(
        "clock_mc", ("strobe_rx", "rx_clktree", "rx_slicer", "rx_demux4"))

    # both runs side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        receiver = pool.submit(strobe.rx_cases, sub(folder, "strobe_rx"), header, netlists, corner)
        tree = pool.submit(rxclock.characterise, sub(folder, "rxclock"), header, netlists, corner)
        cases, tree = receiver.result(), tree.result()
    for name, (rising, falling) in zip(("inn_short", "inp_short"), cases):
        say(f"strobe_rx_duty_{name}_ps", 1e12 * strobe.signed_duty_error(rising, falling))
    say("even_odd_skew_ps", tree["clktree_duty_error_ps"])
    note(f"strobe_rx with one leg 10 % short either way, rx_clktree with the clock load of 18 slicers and 18 "
         f"demuxes a phase, {corner_name}, {sample_name()}")


def tx_mc():
    """One data pin's launch and bit widths at its pad, and at the far pad, under one mismatch sample, at strength
    1 and at strength 2 (which stands for 2 to 4 in the budget), one ngspice run each, side by side."""
    from concurrent.futures import ThreadPoolExecutor

    from kobus import txmc
    from kobus.waves import read_wrdata
    from model import characterise

    corner_name, corner, folder, header, netlists = sample_setup("tx_mc", txmc.CELLS)

    def one(strength):
        run = sub(folder, f"tx_s{strength}")
        log = sim.run_testbench("tx_mc", run, txmc.parts(header, netlists, corner, strength=strength))
        return read_wrdata(run / "tx_mc.data", txmc.VECTORS), characterise.cpu_seconds(log)

    with ThreadPoolExecutor(max_workers=len(txmc.STRENGTHS)) as pool:
        results = dict(zip(txmc.STRENGTHS, pool.map(one, txmc.STRENGTHS)))
    for strength, (waves, cpu) in results.items():
        for node, prefix in (("v(pad)", ""), ("v(core)", "far_")):
            figures = txmc.launch_figures(waves["time"], waves["v(ck1)"], waves["v(ck1b)"], waves[node],
                                          txmc.PATTERN, corner["vdd"])
            for name, value in figures.items():
                say(f"s{strength}_{prefix}{name}", value)
        note(f"{txmc.PATTERN.size} bits at strength {strength} over {txmc.LENGTH} mm, {corner_name}, "
             f"{sample_name()}, {cpu:.1f} CPU s in ngspice for {txmc.stop_time(txmc.PATTERN.size) * 1e9:.1f} ns")


# plain testbenches in benches/ and the function that writes each one's generated parts at a corner
HAND_RUNS = {
    "tb_delay_codes": "kobus.delayline:codes_parts",
    "tb_delay_code_step": "kobus.delayline:code_step_parts",
    "tb_strobe_flight": "model.characterise:strobe_flight_parts",
    "tb_supply_step": "model.characterise:supply_step_parts",
    "tb_slicer_decision": "kobus.slicer:decision_parts",
    "tb_slicer_cold": "kobus.slicer:cold_parts",
    "tb_slicer_aperture": "model.characterise:aperture_parts",
    "tb_slicer_offset": "kobus.slicer:offset_parts",
    "tb_driver_steps": "kobus.driver:steps_parts",
    "tb_driver_crosstalk": "kobus.driver:crosstalk_parts",
    "tb_launch": "model.characterise:launch_parts",
    "tb_pulse_history": "model.characterise:history_parts",
    "tb_strobe_rx": "kobus.strobe:rx_parts",
    "tb_clock_tree": "kobus.rxclock:clock_tree_parts",
    "tb_clock_tree_overdrive": "kobus.rxclock:overdrive_parts",
    "tb_vref_levels": "kobus.vref:levels_parts",
    "tb_vref_settle": "kobus.vref:settle_parts",
    "tx_mc": "kobus.txmc:parts",
}


def hand_run(name):
    """One testbench at the corner, its parts written with their default arguments, the log printed."""
    import importlib

    if name not in HAND_RUNS:
        raise SystemExit(f"unknown testbench {name}; known: {', '.join(sorted(HAND_RUNS))}")
    module, function = HAND_RUNS[name].split(":")
    corner_name, corner, folder, header, netlists = setup(f"tb/{name}")
    parts = getattr(importlib.import_module(module), function)(header, netlists, corner)
    log = sim.run_testbench(name, folder, parts)
    print(log)
    note(f"{name} at {corner_name} in {folder}")


STARTED = time.time()


def cpu_minutes():
    """CPU of this bench and every simulation it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(argv):
    modes = {"blocks": blocks, "lane": lane_bench, "lane16": lane16_bench, "slicer": slicer_bench, "dac": dac, "delay": delay,
             "delay-sweep": delay_sweep, "code-step": code_step, "delay_mc": delay_mc, "dac_mc": dac_mc,
             "slicer_mc": slicer_mc, "clock_mc": clock_mc, "tx_mc": tx_mc}
    if len(argv) == 3 and argv[1] == "tb":
        hand_run(argv[2])
        return 0
    if len(argv) != 2 or argv[1] not in modes:
        print("usage: kobus_bench.py blocks|lane|lane16|slicer|dac|delay|delay-sweep|code-step|delay_mc|dac_mc|slicer_mc|"
              "clock_mc|tx_mc|tb NAME", file=sys.stderr)
        return 2
    try:
        modes[argv[1]]()
    except Exception as error:  # any failed run must fail the bench
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        note(f"bench CPU {argv[1]} {os.environ.get('SIGNOFF_CORNER', 'tt')}: {cpu_minutes():.2f} min, "
             f"wall {(time.time() - STARTED) / 60:.1f} min, most ngspice runs at once {cores.most_held_here()} "
             f"of a pool of {cores.size()} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

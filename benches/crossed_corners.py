#!/usr/bin/env python3
"""Each block's short characterisation at the crossings of the specification's ranges, outside CI."""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from kobus import delayline, driver, rxclock, sim, slicer, strobe, vref  # noqa: E402

# 1.2 V +-5 %, -40 to 110 C, passives against transistors
CROSSINGS = {
    "ss_cold": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "ff_hot_low": dict(process="ff", vdd=1.14, temp=110, res="bcs", cap="bcs", hbt="bcs"),
    "ss_fast_passives": dict(process="ss", vdd=1.14, temp=110, res="bcs", cap="bcs", hbt="bcs"),
    "ff_slow_passives": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
}

# first fine steps, the first coarse wraps and the last step
DELAY_CODES = (0, 1, 2, 3, 15, 16, 17, 31, 32, 47, 48, 239, 240, 254, 255)

DELAY_MARGIN = 2.5e-9
VREF_SEGMENT = 300e-9

FIGURES = {
    "delay": ("delay_range_ps", "delay_max_step_ps", "delay_min_step_ps", "delay_rise_fall_ps", "delay_insertion_ps"),
    "vref": ("vref_low_pct", "vref_high_pct", "vref_max_step_mv", "vref_min_step_mv", "vref_settle_ns",
             "vref_ripple_mv"),
}


def say(crossing, name, value):
    print(f"{crossing} {name} = {value:.6g}", flush=True)


def delay_figures(folder, header, netlists, corner):
    """The delay line at a few codes; a long margin, since a crossing can be slower than every locked corner."""
    parts = delayline.codes_parts(header, netlists, corner, codes=DELAY_CODES, margin=DELAY_MARGIN)
    table = delayline.parse_rows(sim.run_testbench(delayline.CODES_BENCH, folder, parts), DELAY_CODES)
    codes = np.asarray(table["code"])
    middle = (np.asarray(table["rise_ps"]) + np.asarray(table["fall_ps"])) / 2
    adjacent = np.diff(codes) == 1
    steps = np.diff(middle)[adjacent]
    return dict(delay_range_ps=float(middle[-1] - middle[0]), delay_max_step_ps=float(steps.max()),
                delay_min_step_ps=float(steps.min()), delay_rise_fall_ps=delayline.rise_fall_mismatch(table),
                delay_insertion_ps=float(middle[0]))


def run(name, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    header = sim.header_path(folder, corner)
    cells = folder / "cells.spice"
    sim.write_leaf_netlist(cells)
    netlists = [cells, ROOT / "circuits/tx_ser8.spice"]
    failed = []

    def block(label, call):
        started = time.time()
        try:
            figures = call()
        except Exception as error:  # one block's failure is a finding, not the end of the run
            failed.append(label)
            print(f"{name} {label} FAILED: {type(error).__name__}: {error}", flush=True)
            return
        for key, value in figures.items():
            if isinstance(value, (int, float)):
                say(name, key, value)
        print(f"# {name} {label} took {time.time() - started:.0f} s", flush=True)

    block("slicer", lambda: slicer.characterise(folder / "slicer", header, netlists, corner))
    block("strobe_rx", lambda: strobe.characterise_rx(folder / "strobe", header, netlists, corner))
    block("delay", lambda: delay_figures(folder / "delay", header, netlists, corner))
    block("vref", lambda: vref.characterise(folder / "vref", header, netlists, corner, segment=VREF_SEGMENT))
    block("rx_clktree", lambda: rxclock.characterise(folder / "rxclock", header, netlists, corner))
    block("driver", lambda: {f"driver_{length}mm_{strength}seg_{edge}_ps": value * 1e12
                             for (length, strength), edges in driver.edge_figures(driver.step_responses(
                                 folder / "driver", header, netlists, (name, corner), lengths=(8,),
                                 strengths=(1, 4))).items() for edge, value in edges.items()})
    return failed


def main(argv):
    names = argv[1:] or list(CROSSINGS)
    unknown = [name for name in names if name not in CROSSINGS]
    if unknown:
        print(f"unknown crossing {unknown}; known: {', '.join(CROSSINGS)}", file=sys.stderr)
        return 2
    failed = {}
    for name in names:
        failed[name] = run(name, CROSSINGS[name], ROOT / "build/crossed" / name)
    for name, blocks in failed.items():
        print(f"# {name}: {'blocks that failed to run: ' + ', '.join(blocks) if blocks else 'every block ran'}")
    return 1 if any(failed.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

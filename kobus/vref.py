"""Vref DAC characterisation: per-code levels, steps, settling and kickback ripple."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kobus import sim
from kobus.slicer import corner_values, read_columns
from kobus.waves import crossings

CODES = 64
BITS = 6
BAND_MV = 4.0
SLICERS_PER_PHASE = 18
PERIOD = 1e-9
EDGE = 50e-12
STEP_UP = 5e-9
# Each step gets 120 ns, so a step that takes longer than about 115 ns to settle is reported as
# never settling (a failure) rather than measured.
SEGMENT = 120e-9
RIPPLE_WINDOW = 15e-9
CODE_SOURCE_OHMS = 1000.0
DATA_SOURCE_OHMS = 100.0
LEVELS_FILE = "vref_levels.txt"


# reductions

def steps_mv(levels):
    """Steps between adjacent codes in mV, from levels in volts."""
    levels = np.asarray(levels, float)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise ValueError("need a finite level for every code")
    return 1000 * np.diff(levels)


def is_monotonic(levels):
    return bool(np.all(steps_mv(levels) > 0))


def settle_time(t, v, start, final, band):
    """Time from start until v stays within band of final; raises if it never settles."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise ValueError("waveform is empty or garbled")
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise ValueError("no samples after the step")
    ta, va = t[after], v[after]
    outside = np.nonzero(np.abs(va - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == ta.size - 1:
        raise ValueError("waveform never settles within the band")
    return float(ta[last + 1] - start)


def ripple(t, v, start, stop):
    """Peak-to-peak of v in a window after a straight-line fit is taken out.

    The fit removes the tail of the settling, which the settling figure already covers.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3 or not np.all(np.isfinite(v[inside])):
        raise ValueError("no samples in the window")
    ts, vs = t[inside], v[inside]
    slope, offset = np.polyfit(ts - ts[0], vs, 1)
    return float(np.ptp(vs - (offset + slope * (ts - ts[0]))))


def worst_of(rising, falling):
    """Worse (larger) of the rising and falling figures; a missing one fails."""
    values = [rising, falling]
    if any(value is None or not np.isfinite(value) for value in values):
        raise ValueError("missing settling figure")
    return max(values)


# benches

def code_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} out of range")
    return [(code >> bit) & 1 for bit in range(BITS)]


def dc_deck(header, netlists, vdd):
    lines = ["* vref_dac static levels", f".include {Path(header).resolve()}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += [f"Vdd vdd 0 {vdd}"]
    for bit in range(BITS):
        lines += [f"Vcode{bit} cs{bit} 0 0", f"Rcode{bit} cs{bit} code{bit} {CODE_SOURCE_OHMS}"]
    lines += ["Xdac code0 code1 code2 code3 code4 code5 vref vdd 0 vref_dac", ".control"]
    for code in range(CODES):
        for bit, value in enumerate(code_bits(code)):
            lines.append(f"alter Vcode{bit} dc = {vdd * value}")
        lines += ["op", "let level = v(vref)", "let supply = -i(Vdd)", f"echo {code} $&level $&supply >> {LEVELS_FILE}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_dc(text):
    """Levels and supply currents in code order, from lines of code, level and current."""
    rows = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\s*(\d+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*", line)
        if not found:
            raise sim.SimulationError(f"garbled level line: {line!r}")
        rows[int(found.group(1))] = (float(found.group(2)), float(found.group(3)))
    if sorted(rows) != list(range(CODES)):
        raise sim.SimulationError(f"DC run gave {len(rows)} of {CODES} codes")
    levels = np.array([rows[code][0] for code in range(CODES)])
    currents = np.array([rows[code][1] for code in range(CODES)])
    return levels, currents


def square_pwl(vdd, stop, delay):
    low, high = 0.0, vdd
    points = [(0.0, low)]
    time = delay
    while time + PERIOD <= stop:
        points += [(time, low), (time + EDGE, high), (time + PERIOD / 2, high), (time + PERIOD / 2 + EDGE, low)]
        time += PERIOD
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def code_pwl(vdd, bit, first, second, step_times):
    """Code bit through both full-scale steps: first code, then second, then first again."""
    levels = [code_bits(first)[bit], code_bits(second)[bit], code_bits(first)[bit]]
    points = [(0.0, vdd * levels[0])]
    for k, time in enumerate(step_times):
        points += [(time, vdd * levels[k]), (time + EDGE, vdd * levels[k + 1])]
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def transient_deck(header, netlists, vdd, output, segment=SEGMENT):
    step_down = STEP_UP + segment
    stop = STEP_UP + 2 * segment
    lines = ["* vref_dac settling and ripple with 36 slicers on vref", f".include {Path(header).resolve()}",
             f".include {sim.STDCELLS}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += [f"Vdd vdd 0 {vdd}"]
    for bit in range(BITS):
        lines += [f"Vcode{bit} cs{bit} 0 PWL({code_pwl(vdd, bit, 0, CODES - 1, [STEP_UP, step_down])})",
                  f"Xcode{bit} code{bit} cs{bit} vdd 0 sg13g2_buf_1"]
    lines += ["Xdac code0 code1 code2 code3 code4 code5 vref vdd 0 vref_dac",
              f"Vck cks 0 PWL({square_pwl(vdd, stop, 0.5e-9)})",
              "Xckeven ck_even cks vdd 0 sg13g2_buf_16",
              "Xckodd ck_odd cks vdd 0 sg13g2_inv_16",
              f"Rhigh vdd in_high {DATA_SOURCE_OHMS}",
              f"Rlow in_low 0 {DATA_SOURCE_OHMS}",
              "* Each phase carries 18 slicers, half with a data 1 and half with a data 0. Slicers that share",
              "* data and phase have identical waveforms, so each group is one instance with a multiplier."]
    group = SLICERS_PER_PHASE // 2
    for clock in ("ck_even", "ck_odd"):
        for data in ("in_high", "in_low"):
            name = f"{clock[3:]}_{data[3:]}"
            lines += [f"Xslicer_{name} {data} vref {clock} q_{name} qb_{name} vdd 0 rx_slicer m={group}",
                      f"Xloadq_{name} lq_{name} q_{name} vdd 0 sg13g2_inv_2 m={group}",
                      f"Xloadqb_{name} lqb_{name} qb_{name} vdd 0 sg13g2_inv_2 m={group}"]
    lines += [f".tran 20p {stop:.5e}", ".control", "option maxstep=50p", "run", "set wr_singlescale",
              "set wr_vecnames", f"wrdata {output} v(vref) v(code5) v(ck_even)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reduce_transient(waves, vdd, low, high):
    """Settling of both full-scale steps and the ripple at either end, from one transient."""
    t, vref = waves["time"], waves["v(vref)"]
    moves_up = crossings(t, waves["v(code5)"], vdd / 2, True)
    moves_down = crossings(t, waves["v(code5)"], vdd / 2, False)
    if moves_up.size != 1 or moves_down.size != 1:
        raise ValueError("code steps missing from the transient")
    up, down = moves_up[0], moves_down[0]
    band = BAND_MV / 1000
    rising = settle_time(t[t < down], vref[t < down], up, high, band)
    falling = settle_time(t, vref, down, low, band)
    worst_ripple = max(ripple(t, vref, down - RIPPLE_WINDOW, down), ripple(t, vref, t[-1] - RIPPLE_WINDOW, t[-1]))
    return dict(vref_settle_rise_ns=1e9 * rising, vref_settle_fall_ns=1e9 * falling,
                vref_settle_ns=1e9 * worst_of(rising, falling), vref_ripple_mv=1000 * worst_ripple)


def characterise(folder, header, netlists, corner, transient=True, segment=SEGMENT):
    """Per-code levels from one DC run and settling from one transient, at one corner."""
    values = corner_values(corner)
    vdd = values["vdd"]
    netlists = list(netlists)
    if not netlists:
        raise ValueError("no netlists given")
    for path in [header, *netlists]:
        if not Path(path).exists():
            raise FileNotFoundError(path)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # the DC sweep and the transient run side by side
    deck = folder / "vref_dc.spice"
    deck.write_text(dc_deck(header, netlists, vdd))
    level_file = folder / LEVELS_FILE
    if level_file.exists():
        level_file.unlink()
    output = folder / "vref_waves.txt"
    if transient:
        if output.exists():
            output.unlink()
        tran_deck = folder / "vref_tran.spice"
        tran_deck.write_text(transient_deck(header, netlists, vdd, output.name, segment))
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(sim.run, deck, folder)] + ([pool.submit(sim.run, tran_deck, folder)] if transient else [])
        for run in runs:
            run.result()

    if not level_file.exists():
        raise sim.SimulationError(f"no level file {level_file}")
    levels, currents = parse_dc(level_file.read_text())
    steps = steps_mv(levels)
    figures = dict(vref_low_pct=100 * levels[0] / vdd, vref_high_pct=100 * levels[-1] / vdd,
                   vref_max_step_mv=float(np.max(steps)), vref_min_step_mv=float(np.min(steps)),
                   vref_monotonic=int(is_monotonic(levels)),
                   vref_supply_ua=1e6 * float(np.max(currents)),
                   vref_table=[(code, float(level)) for code, level in enumerate(levels)])
    if transient:
        figures.update(reduce_transient(read_columns(output), vdd, levels[0], levels[-1]))
    return figures

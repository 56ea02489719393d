"""StrongARM slicer characterisation: clock-to-q, resolution, loads, kickback and energy."""

from pathlib import Path

import numpy as np

from kobus import sim
from kobus.waves import crossings

PERIOD = 1e-9
FIRST_EDGE = 0.3e-9
CYCLES = 5
EDGE = 50e-12
REF_PCT = (29, 50, 71)
OVERDRIVE_MV = (5, 300)
# sense resistors, as written in the testbenches
DATA_SOURCE_OHMS = 100.0
REF_SENSE_OHMS = 100.0
CLOCK_SENSE_OHMS = 10.0
DATA_DELAY = 200e-12

# cold crossing check
COLD_REF_PCT = 50
COLD_OVERDRIVE_MV = 5
COLD_TEMP = -40


def cases():
    return [(ref_pct, overdrive_mv) for ref_pct in REF_PCT for overdrive_mv in OVERDRIVE_MV]


def case_name(ref_pct, overdrive_mv):
    return f"ref{ref_pct}_od{overdrive_mv}"


def expected_bits(cycles):
    """Input sign per decision: above ref on even cycles, below on odd ones."""
    return [1 - k % 2 for k in range(cycles)]


def corner_values(corner):
    if isinstance(corner, str):
        if corner not in sim.CORNERS:
            raise ValueError(f"unknown corner {corner}")
        corner = sim.CORNERS[corner]
    if "vdd" not in corner:
        raise ValueError("corner has no vdd")
    return corner


# waveform reductions

def clock_to_q(t, ck, q, vdd, bits, skip=1):
    """Delay from each rising ck edge to q crossing vdd/2 towards its bit, and whether q held that bit.

    Returns a list of (delay or None, correct) for each decision after the first skip.
    q is judged correct when it sits beyond 20/80 % of vdd just before the next rising edge.
    """
    edges = crossings(t, ck, vdd / 2, True)
    if len(edges) < len(bits):
        raise ValueError(f"clock has {len(edges)} rising edges, {len(bits)} decisions expected")
    t = np.asarray(t, float)
    q = np.asarray(q, float)
    results = []
    for k in range(skip, len(bits)):
        start = edges[k]
        stop = edges[k + 1] if k + 1 < len(edges) else t[-1]
        if stop - start < 0.5 * (edges[1] - edges[0]):
            raise ValueError("waveform ends before the last decision settles")
        moves = crossings(t, q, vdd / 2, bits[k] == 1)
        moves = moves[(moves > start) & (moves < stop)]
        level = np.interp(stop - 0.02 * (stop - start), t, q)
        correct = level > 0.8 * vdd if bits[k] else level < 0.2 * vdd
        delay = float(moves[0] - start) if moves.size else None
        results.append((delay, bool(correct)))
    return results


def charge(t, current, start, stop):
    """Charge delivered by a current between two times, trapezoidal."""
    t = np.asarray(t, float)
    current = np.asarray(current, float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("no samples between the two times")
    return float(np.trapezoid(current[inside], t[inside]))


def peak_charge(t, current, start, stop):
    """Largest excursion of the running charge from start, either sign."""
    t = np.asarray(t, float)
    current = np.asarray(current, float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("no samples between the two times")
    ts, cs = t[inside], current[inside]
    running = np.concatenate([[0.0], np.cumsum(0.5 * (cs[1:] + cs[:-1]) * np.diff(ts))])
    return float(running[np.argmax(np.abs(running))])


def worst(values):
    """Largest value; raises on an empty or missing set."""
    values = list(values)
    if not values or any(v is None or not np.isfinite(v) for v in values):
        raise ValueError("missing value in worst case")
    return max(values)


# bench

def data_change(k):
    """Time at which the data source moves to the level for decision k."""
    return FIRST_EDGE + (k - 1) * PERIOD + PERIOD / 2 + DATA_DELAY


def data_pwl(low, high, bits):
    """Data source levels per cycle, moved in the middle of each precharge."""
    points = [(0.0, high if bits[0] else low)]
    for k in range(1, len(bits)):
        change = data_change(k)
        before = high if bits[k - 1] else low
        after = high if bits[k] else low
        points += [(change, before), (change + EDGE, after)]
    return " ".join(f"{time:.4e} {level:.5f}" for time, level in points)


def clock_pwl(vdd, cycles):
    points = [(0.0, 0.0)]
    for k in range(cycles + 1):
        rise = FIRST_EDGE + k * PERIOD - EDGE / 2
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{time:.4e} {level:.4f}" for time, level in points)


def cells_text(header, netlists, temp=None):
    """The corner header, the kit cells and the given netlists; temp replaces the header's temperature."""
    netlists = list(netlists)
    if not netlists:
        raise ValueError("no netlists given")
    for path in [header, *netlists]:
        if not Path(path).exists():
            raise FileNotFoundError(path)
    if temp is None:
        return sim.include_text("kobus.slicer: corner and cells", header, netlists, [sim.STDCELLS])
    lines = sim.header_at_temperature(header, temp).splitlines()
    included = sim.include_text("kobus.slicer: cells", netlists[0], netlists[1:], [sim.STDCELLS])
    return "\n".join([f"* generated by kobus.slicer: corner at {temp:g} C", *lines]) + "\n" + included


def stop_time():
    return FIRST_EDGE + CYCLES * PERIOD + 0.2e-9


def stimulus_text(vdd, chosen):
    """The clock and each case's data source, in the order of the testbench's cases."""
    bits = expected_bits(CYCLES)
    lines = ["* generated by kobus.slicer: clock and data sources", f"Vck ckin 0 PWL({clock_pwl(vdd, CYCLES)})"]
    for k, (ref_pct, overdrive_mv) in enumerate(chosen):
        ref = ref_pct / 100 * vdd
        low, high = ref - overdrive_mv / 1000, ref + overdrive_mv / 1000
        lines.append(f"Vin{k} ins{k} 0 PWL({data_pwl(low, high, bits)})")
    return "\n".join(lines) + "\n"


def decision_parts(header, netlists, corner):
    """Generated parts of tb_slicer_decision at a corner."""
    vdd = corner_values(corner)["vdd"]
    return {"slicer_cells.spice": cells_text(header, netlists),
            "slicer_params.spice": f"* generated by kobus.slicer\n.param stop={stop_time():.4e}\n",
            "slicer_stimulus.spice": stimulus_text(vdd, cases())}


def cold_parts(header, netlists, corner, temp=COLD_TEMP):
    """Generated parts of tb_slicer_cold: the corner's supply at temp."""
    vdd = corner_values(corner)["vdd"]
    return {"slicer_cold_cells.spice": cells_text(header, netlists, temp),
            "slicer_cold_params.spice": f"* generated by kobus.slicer\n.param stop={stop_time():.4e}\n",
            "slicer_cold_stimulus.spice": stimulus_text(vdd, [(COLD_REF_PCT, COLD_OVERDRIVE_MV)])}


def read_columns(path):
    path = Path(path)
    if not path.exists():
        raise sim.SimulationError(f"no waveform file {path}")
    # ngspice lowers the case of names on continued lines
    with open(path) as handle:
        names = handle.readline().lower().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 10:
        raise sim.SimulationError(f"garbled waveform file {path}")
    return {name: data[:, column] for column, name in enumerate(names)}


def reduce(waves, vdd):
    """Figures from the waveforms of one corner's bench."""
    bits = expected_bits(CYCLES)
    t = waves["time"]
    figures = {}
    delays = []
    failing = []
    period_starts = crossings(t, waves["v(ckin)"], vdd / 2, True)
    for k, (ref_pct, overdrive_mv) in enumerate(cases()):
        name = case_name(ref_pct, overdrive_mv)
        results = clock_to_q(t, waves[f"v(ck{k})"], waves[f"v(q{k})"], vdd, bits)
        case_delays = [delay for delay, correct in results if correct and delay is not None]
        if len(case_delays) < len(results):
            failing.append(name)
        else:
            figures[f"clk_to_q_{name}_ps"] = 1e12 * max(case_delays)
            delays += case_delays

        edges = crossings(t, waves[f"v(ck{k})"], vdd / 2, True)
        kick = [peak_charge(t, (waves[f"v(refs{k})"] - waves[f"v(ref{k})"]) / REF_SENSE_OHMS,
                            edges[j] - 0.1 * PERIOD, edges[j] + 0.5 * PERIOD) for j in range(1, CYCLES)]
        figures[f"kickback_{name}_fc"] = 1e15 * max(kick, key=abs)

        if overdrive_mv == 300:
            clock_current = (waves[f"v(ckd{k})"] - waves[f"v(ck{k})"]) / CLOCK_SENSE_OHMS
            rise = [charge(t, clock_current, edges[j] - 0.15 * PERIOD, edges[j] + 0.3 * PERIOD)
                    for j in range(1, CYCLES)]
            figures[f"clock_cap_{name}_ff"] = 1e15 * np.mean(rise) / vdd
            data_current = (waves[f"v(ins{k})"] - waves[f"v(in{k})"]) / DATA_SOURCE_OHMS
            moved = [charge(t, data_current, data_change(j), data_change(j) + 0.25 * PERIOD)
                     for j in range(1, CYCLES)]
            swing = 2 * overdrive_mv / 1000
            figures[f"input_cap_{name}_ff"] = 1e15 * np.mean(np.abs(moved)) / swing
            # an even number of whole periods, so that decisions either way count alike
            periods = 2 * ((CYCLES - 2) // 2)
            supply = -waves[f"i(vsup{k})"]
            whole = charge(t, supply, period_starts[1], period_starts[1 + periods]) * vdd / periods
            figures[f"energy_{name}_fj"] = 1e15 * whole
            figures[f"clock_energy_{name}_fj"] = 1e15 * np.mean(rise) * vdd
    if failing:
        figures["slicer_failing_cases"] = failing
    figures["slicer_resolves"] = 0 if failing else 1
    if delays:
        figures["slicer_clk_to_q_ps"] = 1e12 * worst(delays)
    else:
        figures["slicer_clk_to_q_ps"] = float("nan")
    clock_caps = [value for key, value in figures.items() if key.startswith("clock_cap_")]
    figures["slicer_clock_cap_ff"] = worst(clock_caps)
    figures["slicer_input_cap_ff"] = worst([v for key, v in figures.items() if key.startswith("input_cap_")])
    figures["slicer_kickback_fc"] = worst([abs(v) for key, v in figures.items() if key.startswith("kickback_")])
    return figures


def reduce_cold(waves, vdd):
    """Whether every judged decision of the one-slicer cold deck is right, and the slowest of them."""
    for name in ("time", "v(ck0)", "v(q0)"):
        if name not in waves:
            raise ValueError(f"no {name} in the cold waveforms")
    results = clock_to_q(waves["time"], waves["v(ck0)"], waves["v(q0)"], vdd, expected_bits(CYCLES))
    if not all(correct and delay is not None for delay, correct in results):
        return {"slicer_cold_resolves": 0}
    return {"slicer_cold_resolves": 1, "slicer_cold_5mv_ps": 1e12 * worst(delay for delay, _ in results)}


def _run(name, parts_of, folder, header, netlists, corner, data_file):
    parts = parts_of(header, netlists, corner)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sim.run_testbench(name, folder, parts)
    return read_columns(folder / data_file), corner_values(corner)["vdd"]


def characterise(folder, header, netlists, corner):
    """Run tb_slicer_decision at one corner and return its figures."""
    waves, vdd = _run("tb_slicer_decision", decision_parts, folder, header, netlists, corner, "slicer.data")
    return reduce(waves, vdd)


def cold_decision(folder, header, netlists, corner):
    """tb_slicer_cold: one slicer at mid-rail with 5 mV either side of ref, the corner's supply at COLD_TEMP."""
    waves, vdd = _run("tb_slicer_cold", cold_parts, folder, header, netlists, corner, "slicer_cold.data")
    return reduce_cold(waves, vdd)

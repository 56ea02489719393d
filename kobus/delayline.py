"""Strobe delay line: delay of every code, on transistors, and its figures."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kobus import sim

CODES = 256
EVEN_TAPS = 9
ODD_TAPS = 8
LEGS = 16
PERIOD = 1e-9
STEP_RAMP = 50e-12
EDGE = 100e-12
SOURCE_OHMS = 74.0
ROUNDING_FARADS = 0.8e-12
FIRST_EDGE = 0.1e-9

# bounds that size the pauses of a run: from the source's edge to dout at code 0 and the largest step
# at any corner, with room
FIRST_BOUND = 1.7e-9
BOUND_PER_CODE = 15e-12

# longest jump between codes in one transient, at most half a period at BOUND_PER_CODE
LONGEST_JUMP = 32


CODES_BENCH = "tb_delay_codes"
STEP_BENCH = "tb_delay_code_step"

# Both ends, every tap change, and the first, the largest and the last fine steps. The largest steps
# come just after the odd taps' tap changes (16 to 21 and every 32 codes on) and the smallest at the tap
# changes; the steps repeat every 32 codes within 0.2 ps.
SUBSET = (0, 1, 15, 16, 17, 18, *(code for tap in range(2, 16) for code in (16 * tap - 1, 16 * tap)), 254, 255)


# control lines of the line, in port order
CONTROL_PINS = ([f"esel{i}" for i in range(EVEN_TAPS)] + [f"osel{i}" for i in range(ODD_TAPS)]
                + [f"wsel{j}" for j in range(LEGS)])


def legs_on_odd(code):
    """Legs driven from the odd tap: code 32m + f puts f legs on it, 32m + 16 + f puts 16 - f."""
    position = code % 32
    return position if position <= 16 else 32 - position


def controls(code):
    """Level of every control line for a code, 0 or 1, in CONTROL_PINS order.

    Code 16k + f sits f/16 of the way from tap k to tap k + 1. The even mux holds the even
    one of the pair and the odd mux the odd one, so each mux moves only when no leg uses it.
    """
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"delay code {code!r} is not 0 to {CODES - 1}")
    coarse = int(code) // 16
    even = [int(i == (coarse + 1) // 2) for i in range(EVEN_TAPS)]
    odd = [int(i == coarse // 2) for i in range(ODD_TAPS)]
    legs = [int(j < legs_on_odd(int(code))) for j in range(LEGS)]
    return even + odd + legs


# codes of the mismatch run
# A fine step moves one leg to the later tap whatever its strength, so under mismatch only a step that
# also moves a mux can lose its sign: the 15 tap changes (16k - 1 to 16k), every one of them. The
# first interval's steps (0 to 16) move each leg once, and they cost the least of any interval
# because its delays are the shortest. Codes 0 and 255 give the range.
MISMATCH_CODES = (*range(17), *(code for tap in range(2, 16) for code in (16 * tap - 1, 16 * tap)), 255)


# both ends and the tap changes of the first two intervals and of the middle
ENDS_AND_TAP_CHANGES = (0, 1, 15, 16, 31, 32, 127, 128, 254, 255)


def check_table(table):
    """Increasing codes from 0 with finite rising and falling delays; returns the three arrays."""
    try:
        codes = np.asarray(table["code"], dtype=float)
        rise = np.asarray(table["rise_ps"], dtype=float)
        fall = np.asarray(table["fall_ps"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"delay table is not usable: {error!r}") from None
    if codes.ndim != 1 or codes.size < 2:
        raise ValueError("delay table needs at least two codes")
    if rise.shape != codes.shape or fall.shape != codes.shape:
        raise ValueError("delay table columns differ in length")
    if codes[0] != 0 or np.any(np.diff(codes) <= 0) or np.any(codes != np.round(codes)):
        raise ValueError("delay table codes are not whole numbers rising from 0")
    if not np.any(np.diff(codes) == 1):
        raise ValueError("delay table holds no pair of adjacent codes")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise ValueError("delay table holds a missing or non-finite delay")
    return codes.astype(int), rise, fall


def delay_range(table):
    """Last code minus first, the smaller of the rising and falling ranges."""
    _, rise, fall = check_table(table)
    return min(rise[-1] - rise[0], fall[-1] - fall[0])


def steps(table):
    """Steps of the rising and the falling delay between adjacent codes of the table."""
    codes, rise, fall = check_table(table)
    adjacent = np.diff(codes) == 1
    return np.diff(rise)[adjacent], np.diff(fall)[adjacent]


def max_step(table):
    rise_steps, fall_steps = steps(table)
    return max(rise_steps.max(), fall_steps.max())


def min_step(table):
    """Smallest step over both edges; zero or less means the line is not monotonic."""
    rise_steps, fall_steps = steps(table)
    return min(rise_steps.min(), fall_steps.min())


def rise_fall_mismatch(table):
    """Largest |rising delay - falling delay| over the codes."""
    _, rise, fall = check_table(table)
    return np.max(np.abs(rise - fall))


def mux_path(code):
    """The mux that carries every leg at a code, "even" at 32m and "odd" at 32m + 16, else None."""
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"delay code {code!r} is not 0 to {CODES - 1}")
    return {0: "even", 16: "odd"}.get(int(code) % 32)


def rise_fall(table):
    """Rising less falling delay at each code of the table, ps."""
    codes, rise, fall = check_table(table)
    return dict(zip(codes.tolist(), (rise - fall).tolist()))


def rise_fall_by_path(table):
    """Rise less fall at each code of the table that one mux carries whole, by mux path.

    Both paths must be in the table, since the odd slicer's clock can come through either.
    """
    found = {"even": {}, "odd": {}}
    for code, value in rise_fall(table).items():
        path = mux_path(code)
        if path:
            found[path][code] = value
    if not (found["even"] and found["odd"]):
        raise ValueError("delay table lacks the codes of one mux path (32m and 32m + 16)")
    return found


def rise_fall_changes(table, span=16):
    """Change of rise less fall from each code a of the table to a + span, where both are in it."""
    values = rise_fall(table)
    found = {(code, code + span): values[code + span] - values[code] for code in values if code + span in values}
    if not found:
        raise ValueError(f"delay table holds no two codes {span} apart")
    return found


def rise_fall_figures(table):
    """Rise less fall at every code of the table that one mux carries whole, and its change to the next such code."""
    found = {f"rise_fall_{path}_{code}_ps": value
             for path, values in rise_fall_by_path(table).items() for code, value in values.items()}
    for (first, second), value in rise_fall_changes(table).items():
        if mux_path(first):
            found[f"rise_fall_change_{first}_{second}_ps"] = value
    return found


def insertion(table):
    """Delay at code 0, the later of the two edges."""
    _, rise, fall = check_table(table)
    return max(rise[0], fall[0])


def figures(table):
    return {
        "delay_range_ps": float(delay_range(table)),
        "delay_max_step_ps": float(max_step(table)),
        "delay_min_step_ps": float(min_step(table)),
        "delay_rise_fall_ps": float(rise_fall_mismatch(table)),
        "delay_insertion_ps": float(insertion(table)),
    }


def parse_rows(log, codes=CODES):
    """Rows `ROW code rise fall` (seconds) printed by the deck, as a table in ps; codes is a count or a list."""
    codes = list(range(codes)) if isinstance(codes, int) else list(codes)
    found = {}
    for line in log.splitlines():
        if not line.startswith("ROW"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"delay row with a missing value: {line!r}")
        try:
            code, rise, fall = int(float(fields[1])), float(fields[2]), float(fields[3])
        except ValueError:
            raise ValueError(f"unparsable delay row: {line!r}") from None
        found[code] = (rise * 1e12, fall * 1e12)
    if sorted(found) != sorted(codes):
        missing = sorted(set(codes) - set(found))
        raise ValueError(f"delay rows missing for codes {missing[:8]} or extra rows")
    table = {
        "code": codes,
        "rise_ps": [found[code][0] for code in codes],
        "fall_ps": [found[code][1] for code in codes],
    }
    check_table(table)
    return table


def corner_values(corner):
    return sim.CORNERS[corner] if isinstance(corner, str) else corner


def clock_source(name, node, low, high):
    """Strobe wire at a pad, a 1 GHz push-pull edge behind the line's impedance and rounded."""
    width = PERIOD / 2 - EDGE
    return [
        f"V{name} {name}_src 0 pulse({low:.4f} {high:.4f} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {width:g} {PERIOD:g})",
        f"R{name} {name}_src {node} {SOURCE_OHMS:g}",
        f"C{name} {node} 0 {ROUNDING_FARADS:g}",
    ]


def differential_strobe(vdd, imbalance, prefix="s"):
    """inp and inn full swing at mid-rail, one of them smaller by `imbalance` (positive: inn smaller)."""
    mid = vdd / 2
    swing_p = vdd * (1 - max(-imbalance, 0))
    swing_n = vdd * (1 - max(imbalance, 0))
    lines = clock_source(f"{prefix}p", f"{prefix}_inp", mid - swing_p / 2, mid + swing_p / 2)
    lines += clock_source(f"{prefix}n", f"{prefix}_inn", mid + swing_n / 2, mid - swing_n / 2)
    return lines


def defines(netlists, cell):
    """Whether one of the netlists is the cell's own file or a file that holds its subcircuit."""
    return any(Path(path).stem == cell or (Path(path).is_file() and f".subckt {cell} " in Path(path).read_text().lower())
               for path in netlists)


def driver_kind(netlists, driver=None):
    """strobe_rx whenever one of the netlists defines it, else a kit inverter; or the driver asked for."""
    if driver is None:
        driver = "strobe_rx" if defines(netlists, "strobe_rx") else "inverter"
    if driver not in ("strobe_rx", "inverter"):
        raise ValueError(f"unknown line driver {driver!r}")
    return driver


def line_driver(netlists, node, vdd, driver=None):
    """strobe_rx on a rounded differential strobe, or a kit inverter on a clock (driver "inverter").

    The inverter needs the kit's standard cells included beside the cells.
    """
    if driver_kind(netlists, driver) == "strobe_rx":
        return [*differential_strobe(vdd, 0.0), f"Xrx s_inp s_inn {node} vdd 0 strobe_rx"]
    return [*clock_source("s", "s_inb", vdd, 0.0), f"Xrx {node} s_inb vdd 0 sg13g2_inv_2"]


def line_load(netlists, node):
    """rx_clktree when its netlist is given, else its input inverter as drawn there, behind 20 um of Metal2.

    The 30 fF on the inverter's output stands for the phase splitter. With it the inverter alone gives
    the delays of the whole tree within 0.2 ps at codes 0, 1, 16, 128 and 255 (tt, extracted line), for
    about a quarter less CPU.
    """
    wire = ["* 20 um of Metal2 at 0.2 fF/um to rx_clktree", f"Cwload {node} 0 4f"]
    if any(Path(path).stem == "rx_clktree" for path in netlists):
        return [*wire, f"Xtree {node} 0 ck_even ck_odd ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob vdd 0 rx_clktree"]
    return [
        *wire,
        "* rx_clktree input inverter x0, 2/4 um, and the phase splitter it drives",
        f"XMloadn tree_x0 {node} 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        f"XMloadp tree_x0 {node} vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "Cwtree tree_x0 0 30f",
    ]


def first_bound(code):
    """A delay from the source to dout that no code reaches at any corner, to size the run of a part's first code."""
    return FIRST_BOUND + BOUND_PER_CODE * code


def line_parts(prefix, title, header, netlists, vdd, driver=None):
    """Cells, driver and load of the line, the parts every delay line testbench includes."""
    kind = driver_kind(netlists, driver)
    extra = [sim.STDCELLS] if kind == "inverter" else []
    return {
        f"{prefix}_cells.spice": sim.include_text(title, header, netlists, extra),
        f"{prefix}_driver.spice": "\n".join([f"* generated by {title}: {kind} into din",
                                             *line_driver(netlists, "din", vdd, kind)]) + "\n",
        f"{prefix}_load.spice": "\n".join([f"* generated by {title}: load at dout",
                                           *line_load(netlists, "dout")]) + "\n",
    }


def codes_parts(header, netlists, corner, codes=SUBSET, step=10e-12, margin=0.1e-9, driver=None):
    """Parts of tb_delay_codes: every code in one transient, which pauses for each change of code."""
    vdd = corner_values(corner)["vdd"]
    codes = [int(code) for code in codes]
    if not codes or any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise ValueError(f"delay codes {codes} do not rise")
    levels = [controls(code) for code in codes]
    title = "kobus.delayline for tb_delay_codes"
    parts = line_parts("delay_codes", title, header, netlists, vdd, driver)

    # numbers for the control section, through .csparam
    # The run ends at its last pause; its stop time only needs to lie beyond.
    longest = 2 * PERIOD + first_bound(CODES - 1) + margin
    numbers = {"supply": f"{vdd:g}", "step": f"{step:g}", "margin": f"{margin:g}", "period": f"{PERIOD:g}",
               "first_rise": f"{FIRST_EDGE + PERIOD:g}", "first_bound": f"{FIRST_BOUND:g}",
               "bound_per_code": f"{BOUND_PER_CODE:g}", "jump": f"{LONGEST_JUMP}",
               "run_end": f"{FIRST_EDGE + len(codes) * longest:g}"}
    parts["delay_codes_params.spice"] = "\n".join(
        [f"* generated by {title}: supply, time step and run bounds",
         ".param " + " ".join(f"{name}={value}" for name, value in numbers.items()),
         *(f".csparam {name}={{{name}}}" for name in numbers)]) + "\n"

    # One spare entry keeps a single code a vector.
    parts["delay_codes_list.spice"] = "\n".join(
        [f"* generated by {title}: codes and the level of each control line at each code",
         f"compose codes values {' '.join(str(code) for code in codes + codes[-1:])}",
         *(f"compose {pin}_levels values " + " ".join(str(level[index]) for level in levels + levels[-1:])
           for index, pin in enumerate(CONTROL_PINS))]) + "\n"
    return parts


def cpu_seconds(log):
    """CPU time of every analysis of a run, from the `rusage all` report at its end."""
    found = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.MULTILINE)
    if not found:
        raise ValueError("no CPU time in the ngspice log")
    return float(found[-1])


def characterise(folder, header, netlists, corner, codes=SUBSET, parts=1, **options):
    """Delay figures of strobe_delay driven by strobe_rx, the codes split over parts ngspice runs at once.

    Every part pays for an operating point and a first cycle, so one part costs the least CPU.
    options go to codes_parts (step, margin, driver).
    """
    folder = Path(folder)
    codes = list(codes)
    chunks = [chunk for chunk in (codes[k * len(codes) // parts:(k + 1) * len(codes) // parts]
                                  for k in range(parts)) if chunk]

    def one(k):
        files = codes_parts(header, netlists, corner, codes=chunks[k], **options)
        return sim.run_testbench(CODES_BENCH, folder / f"part{k}", files)

    with ThreadPoolExecutor(max_workers=len(chunks)) as pool:
        logs = list(pool.map(one, range(len(chunks))))
    table = parse_rows("\n".join(logs), codes)
    result = figures(table)
    result["table"] = table
    result["cpu_s"] = sum(cpu_seconds(log) for log in logs)
    return result


def step_sources(vdd, schedule):
    """Control lines following schedule, pairs (time, code) from time 0; each change ramps over STEP_RAMP."""
    lines = []
    for index, pin in enumerate(CONTROL_PINS):
        level = vdd * controls(schedule[0][1])[index]
        points = [(0.0, level)]
        for time, code in schedule[1:]:
            new = vdd * controls(code)[index]
            if new != level:
                points += [(time, level), (time + STEP_RAMP, new)]
                level = new
        if len(points) == 1:
            lines.append(f"V{pin} {pin} 0 dc {level:g}")
        else:
            lines.append(f"V{pin} {pin} 0 pwl({' '.join(f'{time:g} {value:g}' for time, value in points)})")
    return lines


def code_step_schedule(first, second, phases, settle=3e-9, start=3e-9 + FIRST_EDGE):
    """first to second and back at each phase (a fraction of the strobe period), settle apart."""
    schedule = [(0.0, first)]
    time = start
    for phase in phases:
        for code in (second, first):
            schedule.append((time + phase * PERIOD, code))
            time += settle
    return schedule


# code steps across the tap changes of both muxes and the middle, at four phases of the strobe
STEP_PAIRS = ((15, 16), (31, 32), (127, 128))
STEP_PHASES = (0.0, 0.125, 0.25, 0.375)


def code_step_parts(header, netlists, corner, schedule=None, step=2e-12, settle=3e-9, driver="inverter"):
    """Parts of tb_delay_code_step: the strobe running through the line while the code follows schedule.

    schedule holds pairs (time, code) from time 0; by default 15 to 16 and back at STEP_PHASES.
    """
    vdd = corner_values(corner)["vdd"]
    if schedule is None:
        schedule = code_step_schedule(*STEP_PAIRS[0], phases=STEP_PHASES, settle=settle)
    schedule = sorted((float(time), int(code)) for time, code in schedule)
    if len(schedule) < 2 or schedule[0][0] != 0:
        raise ValueError("a code step schedule needs the first code at time 0 and at least one change")
    title = "kobus.delayline for tb_delay_code_step"
    parts = line_parts("code_step", title, header, netlists, vdd, driver)

    numbers = {"supply": f"{vdd:g}", "step": f"{step:g}", "start": f"{schedule[1][0]:g}",
               "stop": f"{schedule[-1][0] + settle:g}", "period": f"{PERIOD:g}"}
    parts["code_step_params.spice"] = "\n".join(
        [f"* generated by {title}: supply, time step, first change and stop time",
         ".param " + " ".join(f"{name}={value}" for name, value in numbers.items()),
         *(f".csparam {name}={{{name}}}" for name in numbers)]) + "\n"
    parts["code_step_controls.spice"] = "\n".join(
        [f"* generated by {title}: control lines following the codes "
         + ", ".join(f"{code} at {time * 1e9:g} ns" for time, code in schedule),
         *step_sources(vdd, schedule)]) + "\n"
    return parts


def code_step_figures(log):
    """Narrowest and widest high and low pulse at out (ps), and the partial swings, from a tb_delay_code_step log.

    A swallowed strobe pulse shows as a widest pulse of about three half periods.
    """
    counts, edges, done = {}, [], False
    for line in log.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "COUNT" and len(fields) == 4:
                counts[fields[1]] = (int(float(fields[2])), int(float(fields[3])))
            elif fields[0] == "EDGE" and len(fields) == 3 and fields[1] in ("rise", "fall"):
                edges.append((float(fields[2]), fields[1]))
            elif fields[0] == "DONE":
                done = True
        except ValueError:
            raise ValueError(f"unparsable line in the code step log: {line!r}") from None
    if not done or sorted(counts) != ["high", "low", "mid"]:
        raise ValueError("code step log is incomplete")
    if len(edges) != sum(counts["mid"]):
        raise ValueError("code step log holds a different number of edges than it counted")
    edges.sort()
    kinds = [kind for _, kind in edges]
    if len(edges) < 3 or any(a == b for a, b in zip(kinds, kinds[1:])):
        raise ValueError("out does not alternate between rising and falling edges")
    widths = {"rise": [], "fall": []}
    for (time, kind), (after, _) in zip(edges, edges[1:]):
        widths[kind].append((after - time) * 1e12)
    partial = sum(abs(sum(counts[name]) - sum(counts["mid"])) for name in ("low", "high"))
    return {"narrowest_high_ps": min(widths["rise"]), "narrowest_low_ps": min(widths["fall"]),
            "widest_high_ps": max(widths["rise"]), "widest_low_ps": max(widths["fall"]),
            "partial_swings": partial}


def plot_delay(table, path):
    """Rising and falling delay against code, about 600 x 400 px."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes, rise, fall = check_table(table)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(codes, rise, label="rising edge", linewidth=1)
    axes.plot(codes, fall, label="falling edge", linewidth=1, linestyle="--")
    axes.set_xlabel("delay code")
    axes.set_ylabel("delay (ps)")
    axes.set_xlim(0, codes[-1])
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

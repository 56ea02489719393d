"""Strobe delay line: delay of every code, on transistors, and its figures."""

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

# bounds on the delay that size each run: code 0 and the largest step at any corner, with room
FIRST_BOUND = 1.2e-9
BOUND_PER_CODE = 15e-12


# every fine step of the first two tap intervals, every tap change, and the last step
SUBSET = (*range(18), *(code for group in range(2, 16) for code in (16 * group - 1, 16 * group)), 254, 255)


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


def line_driver(netlists, node, vdd, driver=None):
    """strobe_rx on a rounded differential strobe, or a kit inverter on a clock (driver "inverter").

    By default strobe_rx drives whenever one of the netlists defines it.
    """
    if driver is None:
        driver = "strobe_rx" if defines(netlists, "strobe_rx") else "inverter"
    if driver == "strobe_rx":
        return [*differential_strobe(vdd, 0.0), f"Xrx s_inp s_inn {node} vdd 0 strobe_rx"]
    if driver != "inverter":
        raise ValueError(f"unknown line driver {driver!r}")
    return [
        f".include {sim.STDCELLS}",
        *clock_source("s", "s_inb", vdd, 0.0),
        f"Xrx {node} s_inb vdd 0 sg13g2_inv_2",
    ]


def line_load(netlists, node):
    """rx_clktree when its netlist is given, else its input inverter as drawn there."""
    if any(Path(path).stem == "rx_clktree" for path in netlists):
        return [f"Xtree {node} 0 ck_even ck_odd ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob vdd 0 rx_clktree"]
    return [
        "* rx_clktree input inverter, 1.0/1.6 um, with 20 um of Metal2 at 0.2 fF/um",
        f"XMloadn tree_x0 {node} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        f"XMloadp tree_x0 {node} vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u",
        f"Cwload {node} 0 4f",
        "Cwtree tree_x0 0 10f",
    ]


def first_bound(code):
    """A delay no code can reach at any corner, to size the run of a part's first code."""
    return FIRST_BOUND + BOUND_PER_CODE * code


def line_deck(title, header, netlists, vdd, driver=None):
    """Title, includes, supply, the line from din to dout with its driver and its load."""
    lines = [f"* {title}", f".include {header}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += [f"Vdd vdd 0 {vdd}"]
    lines += line_driver(netlists, "din", vdd, driver)
    lines += [f"Xline din {' '.join(CONTROL_PINS)} dout vdd 0 strobe_delay"]
    lines += line_load(netlists, "dout")
    return lines


def deck_text(header, netlists, corner, codes=range(CODES), step="10p", margin=0.6e-9):
    values = corner_values(corner)
    vdd = values["vdd"]
    half = vdd / 2
    codes = list(codes)
    lines = line_deck("strobe delay line, every code", header, netlists, vdd)
    lines += [f"V{pin} {pin} 0 dc 0" for pin in CONTROL_PINS]

    # The operating point leaves the cap nodes of the line in a state that no running strobe
    # reaches, so the first cycle only prepares the line, and the second rising and falling
    # edges are measured. Each run stops once the second falling edge has left the line: the
    # previous code's delay, a bound on the steps between the two codes and a margin.
    falling_in = FIRST_EDGE + PERIOD + PERIOD / 2
    lines += [
        ".control",
        "save din dout",
        # one spare entry, so a single code still makes a vector
        f"compose codes values {' '.join(str(code) for code in codes + codes[-1:])}",
        *(f"compose {pin}_levels values "
          + " ".join(f"{vdd * controls(code)[index]:g}" for code in codes + codes[-1:])
          for index, pin in enumerate(CONTROL_PINS)),
        "let index = 0",
        f"let previous = {first_bound(codes[0]):g}",
        f"let previous_code = {codes[0]}",
        "option noinit",
        "option klu",
        f"while index < {len(codes)}",
        "  let code = codes[index]",
    ]
    for pin in CONTROL_PINS:
        lines += [f"  let level = {pin}_levels[index]", f"  alter v{pin} dc = $&level"]
    lines += [
        f"  let stop = {falling_in + margin:g} + previous + {BOUND_PER_CODE:g}*(code - previous_code)",
        f"  tran {step} $&stop",
        f"  meas tran rise trig v(din) val={half} rise=2 targ v(dout) val={half} rise=2",
        f"  meas tran fall trig v(din) val={half} fall=2 targ v(dout) val={half} fall=2",
        "  echo ROW $&code $&rise $&fall",
        "  let previous = (rise + fall)/2 + abs(rise - fall)/2",
        "  let previous_code = code",
        "  destroy all",
        "  let index = index + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def characterise(folder, header, netlists, corner, codes=SUBSET, parts=4):
    """Delay figures of strobe_delay driven by strobe_rx, the codes split over parts ngspice runs at once."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = list(codes)
    chunks = [chunk for chunk in (codes[k * len(codes) // parts:(k + 1) * len(codes) // parts]
                                  for k in range(parts)) if chunk]

    decks = []
    for k, chunk in enumerate(chunks):
        deck = folder / f"strobe_delay_codes_{k}.spice"
        deck.write_text(deck_text(header, netlists, corner, codes=chunk))
        decks.append(deck)
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        logs = list(pool.map(lambda deck: sim.run(deck, folder), decks))
    table = parse_rows("\n".join(logs), codes)
    result = figures(table)
    result["table"] = table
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


def code_step_deck(header, netlists, corner, steps, step="2p", settle=3e-9, driver="inverter"):
    """Strobe running through the line while the code follows steps, pairs (time, code).

    Prints every crossing of out at mid-rail after the first change, and how often out
    crosses 20 % and 80 % of the supply, so a partial swing shows up. The window opens a
    quarter period after an edge of out and spans whole half periods, so no edge straddles
    either end of it.
    """
    values = corner_values(corner)
    vdd = values["vdd"]
    steps = sorted((float(time), int(code)) for time, code in steps)
    if steps[0][0] != 0 or len(steps) < 2:
        raise ValueError("steps need the first code at time 0 and at least one change")
    start = steps[1][0]
    stop = steps[-1][0] + settle
    lines = line_deck("strobe delay line, code steps under a running strobe", header, netlists, vdd, driver)
    lines += step_sources(vdd, steps)
    lines += [
        ".control",
        "save din dout",
        "option klu",
        f"tran {step} {stop:g}",
        "let last = length(time) - 1",
        f"meas tran first when v(dout)={vdd / 2:g} cross=1 td={start:g}",
        f"let begin = first + {PERIOD / 4:g}",
        f"let finish = begin + {PERIOD / 2:g} * floor(({stop - PERIOD / 2:g} - begin) / {PERIOD / 2:g})",
        "let late = (time[1,last] gt begin) * (time[1,last] lt finish)",
    ]
    for name, level in (("low", 0.2 * vdd), ("mid", 0.5 * vdd), ("high", 0.8 * vdd)):
        lines += [
            f"let above = v(dout) gt {level:g}",
            "let up = (above[1,last] gt above[0,last - 1]) * late",
            "let down = (above[1,last] lt above[0,last - 1]) * late",
            f"let {name}_rises = floor(mean(up) * length(up) + 0.5)",
            f"let {name}_falls = floor(mean(down) * length(down) + 0.5)",
            f"echo COUNT {name} $&{name}_rises $&{name}_falls",
        ]
    for edge in ("rise", "fall"):
        lines += [
            "let k = 1",
            f"while k <= mid_{edge}s",
            f"  meas tran at when v(dout)={vdd / 2:g} {edge}=$&k td=$&begin",
            f"  echo EDGE {edge} $&at",
            "  let k = k + 1",
            "end",
        ]
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_step_figures(log):
    """Narrowest and widest high and low pulse at out (ps), and the partial swings, from a code_step_deck log.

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

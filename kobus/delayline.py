"""Strobe delay line: delay of every code, on transistors, and its figures."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kobus import sim

CODES = 256
PERIOD = 1e-9
EDGE = 100e-12
SOURCE_OHMS = 74.0
ROUNDING_FARADS = 0.8e-12
FIRST_EDGE = 0.1e-9


# Every fine step with the first coarse group off and on, every coarse wrap, and the last step.
SUBSET = (*range(18), *(code for group in range(2, 16) for code in (16 * group - 1, 16 * group)), 254, 255)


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


def deck_text(header, netlists, corner, codes=range(CODES), step="10p", margin=0.6e-9, previous=2.5e-9):
    values = corner_values(corner)
    vdd = values["vdd"]
    half = vdd / 2
    codes = list(codes)
    lines = ["* strobe delay line, every code", f".include {header}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += [f"Vdd vdd 0 {vdd}"]
    lines += differential_strobe(vdd, 0.0)
    lines += ["Xrx s_inp s_inn din vdd 0 strobe_rx"]
    code_pins = " ".join(f"code{bit}" for bit in range(8))
    lines += [f"Xline din {code_pins} dout vdd 0 strobe_delay"]
    lines += [f"Vcode{bit} code{bit} 0 dc 0" for bit in range(8)]
    lines += line_load(netlists, "dout")

    # The off units of a node that sits high at the operating point have their plates at
    # ground, and its first falling edge drives them below ground. At heavy codes the
    # loaded nodes also remember the previous edge. So the first cycle only prepares the
    # line, and the second rising and falling edges are measured. Each run stops once the
    # second falling edge has left the line, by the previous code's delay plus a margin,
    # so short codes cost short runs.
    falling_in = FIRST_EDGE + PERIOD + PERIOD / 2
    lines += [
        ".control",
        "save din dout",
        # one spare entry, so a single code still makes a vector
        f"compose codes values {' '.join(str(code) for code in codes + codes[-1:])}",
        "let index = 0",
        f"let previous = {previous:g}",
        "option noinit",
        "option klu",
        f"while index < {len(codes)}",
        "  let code = codes[index]",
    ]
    for bit in range(8):
        lines += [
            f"  let level = {vdd}*(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))",
            f"  alter vcode{bit} dc = $&level",
        ]
    lines += [
        f"  let stop = {falling_in + margin:g} + previous",
        f"  tran {step} $&stop",
        f"  meas tran rise trig v(din) val={half} rise=2 targ v(dout) val={half} rise=2",
        f"  meas tran fall trig v(din) val={half} fall=2 targ v(dout) val={half} fall=2",
        "  echo ROW $&code $&rise $&fall",
        "  let previous = (rise + fall)/2 + abs(rise - fall)/2",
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

    # The first code of a part has no previous code to size its run, so it is given a bound
    # of 25 ps a code on top of the 2.5 ns that code 0 starts from.
    decks = []
    for k, chunk in enumerate(chunks):
        deck = folder / f"strobe_delay_codes_{k}.spice"
        deck.write_text(deck_text(header, netlists, corner, codes=chunk, previous=2.5e-9 + 25e-12 * chunk[0]))
        decks.append(deck)
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        logs = list(pool.map(lambda deck: sim.run(deck, folder), decks))
    table = parse_rows("\n".join(logs), codes)
    result = figures(table)
    result["table"] = table
    return result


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

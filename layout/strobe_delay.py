# strobe_delay layout: klayout -zz -r layout/strobe_delay.py [-rd png=1]

import os

import klayout.db as db

# device sizes (um), one entry a subcircuit of circuits/strobe_delay.spice; the enable device of a
# tristate stack may differ from its data device (wn_enable, wp_enable)
SIZES = {
    "inverter": {"wn": 1.0, "wp": 2.0, "fingers": 2},
    "driver": {"wn": 2.0, "wp": 4.0, "fingers": 4},
    "stage": {"wn": 4.0, "wp": 9.0, "fingers": 5},
    "stage_rppd": {"w": 0.6, "l": 0.5},
    # a 1.14 um square MIM fails MIM.f (1.30 um2 at least), so the stage cap is drawn 1.15 um long;
    # LVS accepts the 0.9% of extra area
    "stage_cap": {"w": 1.14, "l": 1.15},
    "tristate": {"wn": 3.0, "wp": 8.0, "wn_enable": 2.0, "wp_enable": 5.0},
    "tristate_inverter": {"wn": 0.3, "wp": 0.3},
    "leg": {"wn": 0.3, "wp": 0.55},
    "leg_inverter": {"wn": 0.3, "wp": 0.3},  # select to selb
    "leg_buffer": {"wn": 0.3, "wp": 0.3},  # selb to selt
    "mix_cap": {"w": 6.0, "l": 6.0},
}
INPUT = ["inverter", "driver", "driver"]
MUX_BUFFER = ["inverter", "driver"]
OUTPUT = ["driver"]
LENGTH = 0.13
TOP_PLATE = "node"  # which plate of every cap_cmim is on its signal node (the schematic names the top plate first)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "strobe_delay.gds")
PNG = os.path.join(ROOT, "doc", "plots", "strobe_delay_layout.png")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


# row bands: NMOS sit on the band's floor, PMOS hang from its ceiling, and gates are contacted on three rows
# (low, mid, high) of the gap between them
GAP = 1.6
Y_N = 0.59


def fingers(size):
    count = size.get("fingers", 1)
    return (max(size["wn"], size.get("wn_enable", 0)) / count, max(size["wp"], size.get("wp_enable", 0)) / count)


def use_band(*names):
    """Row geometry for the cells of SIZES[names]: the widest NMOS and PMOS fingers set the height. Returns it."""
    global FINGER_N, FINGER_P, Y_N_TOP, Y_P_BOTTOM, Y_P, HEIGHT, Y_LOW, Y_HIGH, Y_MID, Y_WELL
    FINGER_N = max(fingers(SIZES[name])[0] for name in names)
    FINGER_P = max(fingers(SIZES[name])[1] for name in names)
    Y_N_TOP = Y_N + FINGER_N
    Y_P_BOTTOM = Y_N_TOP + GAP
    Y_P = Y_P_BOTTOM + FINGER_P
    HEIGHT = round(Y_P + 0.59, 3)
    Y_LOW = Y_N_TOP + 0.33
    Y_HIGH = Y_P_BOTTOM - 0.33
    Y_MID = (Y_LOW + Y_HIGH) / 2
    Y_WELL = (Y_N_TOP + Y_P_BOTTOM) / 2
    return HEIGHT


layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, lower, upper, pad=0.3):
    """Stacked vias at (x, y) from METALS[lower] to METALS[upper]."""
    for level in range(lower, upper):
        if CUTS[level] == "TopVia1":
            square(cell, "TopVia1", x, y, 0.42)
            square(cell, "Metal5", x, y, 0.62)
            square(cell, "TopMetal1", x, y, 1.64)
            continue
        square(cell, CUTS[level], x, y, 0.19)
        # inner pads are larger for the 0.144 um2 minimum area of Metal2 to Metal5
        for metal in (level, level + 1):
            inner = lower < metal < upper
            square(cell, METALS[metal], x, y, 0.4 if inner else pad)


def contacts(cell, x, y1, y2):
    """A column of contacts between y1 and y2 with its Metal1 strip."""
    count = int((y2 - y1 - 0.16) / 0.34 + 1e-6) + 1
    start = (y1 + y2) / 2 - (count - 1) * 0.17
    for n in range(count):
        square(cell, "Cont", x, start + n * 0.34, 0.16)
    rect(cell, "Metal1", x - 0.08, start - 0.13, x + 0.08, start + (count - 1) * 0.34 + 0.13)


def strip_width(pattern, widths=None, length=LENGTH):
    return strip(None, 0, 0, widths or [1] * pattern.count("g"), pattern, True, length)[1]


def strip(cell, x, anchor, widths, pattern, up, length=LENGTH):
    """One diffusion with gates, c a contacted column, u a bare one between gates, g a gate of widths[n].
    NMOS grow up from anchor, PMOS hang down from it. Returns the column centres and the right edge."""
    def span(width):
        return (anchor, anchor + width) if up else (anchor - width, anchor)

    def diffusion(x1, x2, width):
        if cell:
            rect(cell, "Activ", x1, span(width)[0], x2, span(width)[1])

    centres, left = [], x
    for n, kind in enumerate(pattern):
        before = pattern[:n].count("g")
        previous, following = widths[max(before - 1, 0)], widths[min(before, len(widths) - 1)]
        if kind == "g":
            low, high = span(following)
            if cell:
                rect(cell, "GatPoly", left, low - 0.18, left + length, high + 0.18)
            diffusion(left, left + length, following)
            size = length
        elif kind == "u":
            # a step in width keeps the 0.23 um source/drain extension on both sides
            size = 0.18 if abs(following - previous) < 1e-9 else 0.46
            diffusion(left, left + size / 2, previous)
            diffusion(left + size / 2, left + size, following)
        else:
            size = 0.34 if n in (0, len(pattern) - 1) else 0.38
            width = previous if before else following
            if cell:
                contacts(cell, left + (0.15 if n == 0 else 0.19), span(width)[0] + 0.07, span(width)[1] - 0.07)
            diffusion(left, left + size, width)
        centres.append(left + (length / 2 if kind == "g" else size / 2 if kind == "u" else 0.15 if n == 0 else 0.19))
        left += size
    return centres, left


def poly_contact(cell, x, y):
    square(cell, "GatPoly", x, y, 0.3)
    square(cell, "Cont", x, y, 0.16)
    square(cell, "Metal1", x, y, 0.3)


def to_rail(cell, x, nmos, width):
    if nmos:
        rect(cell, "Metal1", x - 0.08, 0, x + 0.08, Y_N + width / 2)
    else:
        rect(cell, "Metal1", x - 0.08, Y_P - width / 2, x + 0.08, HEIGHT)


def wells(cell, x1, x2):
    """NWell and pSD over the PMOS of a cell whose diffusions run from x1 to x2."""
    rect(cell, "NWell", x1 - 0.31, Y_WELL, x2 + 0.31, HEIGHT)
    rect(cell, "pSD", x1 - 0.18, Y_P_BOTTOM - 0.3, x2 + 0.18, HEIGHT - 0.18)


# cells

def draw_inverter(cell, x0, wn, wp, fingers):
    """Pins: a input on the low gap row at the left edge, y output on the first drain."""
    n, p = wn / fingers, wp / fingers
    assert n <= FINGER_N + 1e-9 and p <= FINGER_P + 1e-9, (wn, wp)
    pattern = "c" + "gc" * fingers
    columns, right = strip(cell, x0, Y_N, [n] * fingers, pattern, True)
    strip(cell, x0, Y_P, [p] * fingers, pattern, False)
    wells(cell, x0, right)
    gates = columns[1::2]
    for x in gates:
        rect(cell, "GatPoly", x - LENGTH / 2, Y_N + n, x + LENGTH / 2, Y_P - p)
    rect(cell, "GatPoly", columns[0] - 0.15, Y_LOW - 0.15, gates[-1] + LENGTH / 2, Y_LOW + 0.15)
    poly_contact(cell, columns[0], Y_LOW)
    for x in columns[0::4]:
        to_rail(cell, x, True, n)
        to_rail(cell, x, False, p)
    drains = columns[2::4]
    for x in drains:
        rect(cell, "Metal1", x - 0.08, Y_N + 0.1, x + 0.08, Y_P - 0.1)
    if len(drains) > 1:
        rect(cell, "Metal1", drains[0] - 0.08, Y_HIGH - 0.1, drains[-1] + 0.08, Y_HIGH + 0.1)
    return {"a": (columns[0], Y_LOW), "y": (drains[0], Y_MID), "drains": drains}, right


def inverter(name, size):
    cell = layout.create_cell(name)
    pins, right = draw_inverter(cell, 0.12, size["wn"], size["wp"], size.get("fingers", 1))
    return cell, right + 0.12, pins


def stage_width(size, resistor):
    return 0.12 + strip_width("c" + "gc" * size.get("fingers", 1)) + 0.75 + resistor["w"] + 0.6


def stage(name, size, resistor, pitch):
    """Inverter, then its rppd standing in a column of its own with no well. Pins: a input, y the loaded node."""
    cell = layout.create_cell(name)
    pins, right = draw_inverter(cell, 0.12, size["wn"], size["wp"], size.get("fingers", 1))
    assert resistor["l"] <= HEIGHT - Y_LOW - 1.6, "the rppd is too long for its column"
    x = right + 0.75 + resistor["w"] / 2
    device = layout.create_cell("rppd", "SG13_dev", {"w": f"{resistor['w']}u", "l": f"{resistor['l']}u", "b": "0"})
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x - resistor["w"] / 2, Y_LOW + 0.28)))
    top = Y_LOW + 0.28 + resistor["l"] + 0.28
    rect(cell, "Metal1", pins["drains"][-1] - 0.08, Y_HIGH - 0.1, x + 0.08, Y_HIGH + 0.1)
    rect(cell, "Metal1", x - 0.23, Y_HIGH - 0.1, x + 0.23, top)
    rect(cell, "Metal1", x, Y_LOW - 0.15, pitch + 0.2, Y_LOW + 0.15)
    return cell, pitch, {"a": pins["a"], "y": (x + resistor["w"] / 2 + 0.3, Y_LOW)}


def tristate(cell, x0, size, facing):
    """A tristate inverter from x0 with the rail on the outer side: columns rail, data, bare, enable, out.
    facing is +1 when the output lies to the right. Returns the column centres and the right edge."""
    n = (size["wn"], size.get("wn_enable", size["wn"]))
    p = (size["wp"], size.get("wp_enable", size["wp"]))
    assert max(n) <= FINGER_N + 1e-9 and max(p) <= FINGER_P + 1e-9, size
    order = 1 if facing > 0 else -1
    columns, right = strip(cell, x0, Y_N, n[::order], "cgugc", True)
    strip(cell, x0, Y_P, p[::order], "cgugc", False)
    rail, data, _, enable, out = columns[::order]
    to_rail(cell, rail, True, n[0])
    to_rail(cell, rail, False, p[0])
    rect(cell, "GatPoly", data - LENGTH / 2, Y_N + n[0], data + LENGTH / 2, Y_P - p[0])
    rect(cell, "GatPoly", min(rail, data), Y_MID - 0.15, max(rail, data), Y_MID + 0.15)
    poly_contact(cell, rail, Y_MID)
    rect(cell, "GatPoly", enable - LENGTH / 2, Y_N + n[1], enable + LENGTH / 2, Y_LOW + 0.15)
    rect(cell, "GatPoly", enable - LENGTH / 2, Y_HIGH - 0.15, enable + LENGTH / 2, Y_P - p[1])
    rect(cell, "Metal1", out - 0.08, Y_N + 0.1, out + 0.08, Y_P - 0.1)
    return (rail, data, enable, out), right


def enable_inverter(cell, drain, size):
    """Columns: complement drain (at x = drain), gate, rail. Returns them and the right edge."""
    assert size["wn"] <= FINGER_N + 1e-9 and size["wp"] <= FINGER_P + 1e-9, size
    columns, right = strip(cell, drain - 0.15, Y_N, [size["wn"]], "cgc", True)
    strip(cell, drain - 0.15, Y_P, [size["wp"]], "cgc", False)
    drain, gate, rail = columns
    to_rail(cell, rail, True, size["wn"])
    to_rail(cell, rail, False, size["wp"])
    rect(cell, "GatPoly", gate - LENGTH / 2, Y_N + size["wn"], gate + LENGTH / 2, Y_P - size["wp"])
    rect(cell, "Metal1", drain - 0.08, Y_N + 0.1, drain + 0.08, Y_P - 0.1)
    return (drain, gate, rail), right


PAD_STEP = 0.41   # from an output strap to the gate pad beside it
STRAP_STEP = 0.82  # between two straps with a gate pad between them
PAD_CLEAR = 1.12   # TopVia1 pad to MIM edge: 0.6 of bottom plate, 0.21 space, half the 0.62 Metal5 pad


def tristate_with_enable(cell, size, enable, select_pad=True):
    """Tristate and enable inverter; the select reaches the NMOS enable gate in poly, its complement the PMOS one in Metal1."""
    (rail, data, gate, out), _ = tristate(cell, 0.12, size, +1)
    (drain, inverter_gate, _), right = enable_inverter(cell, out + STRAP_STEP, enable)
    pad = out + PAD_STEP
    rect(cell, "GatPoly", gate - LENGTH / 2, Y_LOW - 0.15, inverter_gate + LENGTH / 2, Y_LOW + 0.15)
    if select_pad:
        poly_contact(cell, pad, Y_LOW)
    rect(cell, "GatPoly", gate - LENGTH / 2, Y_HIGH - 0.15, pad, Y_HIGH + 0.15)
    poly_contact(cell, pad, Y_HIGH)
    rect(cell, "Metal1", pad, Y_HIGH - 0.15, drain, Y_HIGH + 0.15)
    return rail, out, pad, drain, inverter_gate, right


def mux_tristate(name, size, enable):
    """A tristate with its own enable inverter. Pins: a data, y output, s select (high enables)."""
    cell = layout.create_cell(name)
    rail, out, pad, _, _, right = tristate_with_enable(cell, size, enable)
    wells(cell, 0.12, right)
    return cell, right + 0.12, {"a": (rail, Y_MID), "y": (out, Y_MID), "s": (pad, Y_LOW)}


def leg(name, size, select, buffer):
    """Even tristate, buffer inverter, select inverter, odd tristate mirrored. The select inverter makes selb
    from s, the buffer selt from selb; selb enables the even tristate and selt the odd one.
    Pins: odd and even data, y and y2 the two outputs, s select."""
    cell = layout.create_cell(name)
    rail_even, out_even, _, buffer_drain, buffer_gate, right = tristate_with_enable(cell, size, buffer, False)

    # select inverter, rail first
    assert select["wn"] <= FINGER_N + 1e-9 and select["wp"] <= FINGER_P + 1e-9, select
    (source, gate, drain), _ = strip(cell, right + 0.22, Y_N, [select["wn"]], "cgc", True)
    strip(cell, right + 0.22, Y_P, [select["wp"]], "cgc", False)
    to_rail(cell, source, True, select["wn"])
    to_rail(cell, source, False, select["wp"])
    rect(cell, "GatPoly", gate - LENGTH / 2, Y_N + select["wn"], gate + LENGTH / 2, Y_P - select["wp"])
    rect(cell, "Metal1", drain - 0.08, Y_N + 0.1, drain + 0.08, Y_P - 0.1)

    # selb on the low row and s on the high row of the pad column between the two inverter gates
    middle = (buffer_gate + gate) / 2
    rect(cell, "GatPoly", buffer_gate - LENGTH / 2, Y_LOW - 0.15, middle, Y_LOW + 0.15)
    poly_contact(cell, middle, Y_LOW)
    rect(cell, "Metal1", middle, Y_LOW - 0.15, drain + 0.08, Y_LOW + 0.15)
    rect(cell, "GatPoly", middle, Y_HIGH - 0.15, gate + LENGTH / 2, Y_HIGH + 0.15)
    poly_contact(cell, middle, Y_HIGH)

    # odd tristate, mirrored: selt on its NMOS enable gate, selb on its PMOS one
    (rail_odd, _, gate_odd, out_odd), right = tristate(cell, drain + STRAP_STEP - 0.15, size, -1)
    pad = out_odd - PAD_STEP
    for y in (Y_LOW, Y_HIGH):
        rect(cell, "GatPoly", pad, y - 0.15, gate_odd + LENGTH / 2, y + 0.15)
        poly_contact(cell, pad, y)
    rect(cell, "Metal1", drain, Y_HIGH - 0.15, pad, Y_HIGH + 0.15)

    # selt crosses the select inverter in Metal2
    via(cell, buffer_drain, Y_LOW, 0, 1)
    via(cell, pad, Y_LOW, 0, 1)
    rect(cell, "Metal2", buffer_drain, Y_LOW - 0.1, pad, Y_LOW + 0.1)
    wells(cell, 0.12, right)
    return cell, right + 0.22, {"odd": (rail_odd, Y_MID), "even": (rail_even, Y_MID), "y": (out_even, Y_MID),
                                "y2": (out_odd, Y_MID), "s": (middle, Y_HIGH)}


def row(cell, x1, x2, y, flipped=False, well=True):
    """Rails and ties of one row from x1 to x2, and its well unless the cells draw their own; a flipped row has VDD at its bottom."""
    def level(value):
        return y + (HEIGHT - value if flipped else value)

    for rail, nmos in ((0.0, True), (HEIGHT, False)):
        rect(cell, "Metal1", x1, level(rail) - 0.22, x2, level(rail) + 0.22)
        rect(cell, "Activ", x1, level(rail) - 0.15, x2, level(rail) + 0.15)
        if nmos:
            rect(cell, "pSD", x1 - 0.03, level(rail) - 0.18, x2 + 0.03, level(rail) + 0.18)
        count = int((x2 - x1 - 0.3) / 0.48) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.24
        for n in range(count):
            square(cell, "Cont", start + n * 0.48, level(rail), 0.16)
    rect(cell, "NWell", x1 - 0.24, level(Y_WELL if well else HEIGHT - 0.39), x2 + 0.24, level(HEIGHT + 0.39))


def label(cell, text, x, y, metal="Metal1"):
    number = LAYERS[metal][0]
    cell.shapes(layout.layer(number, 25)).insert(db.DText(text, snap(x), snap(y)))
    cell.shapes(layout.layer(number, 2)).insert(db.DBox(snap(x) - 0.05, snap(y) - 0.05, snap(x) + 0.05, snap(y) + 0.05))


def stack(cell, point, lower, upper):
    via(cell, point[0], point[1], METALS.index(lower), METALS.index(upper))


def cap(cell, x, y, size, node, ground, top_plate=TOP_PLATE, node_metal="Metal1", ground_metal="Metal1"):
    """A cap_cmim with its MIM from (x, y); node and ground are points that its plates reach by via stacks.
    The top plate joins its pad with a TopMetal1 bend, the bottom plate (Metal5, 0.6 um around the MIM) must cover its point.
    A TopMetal1 pad must lie PAD_CLEAR or more outside the MIM."""
    w, l = size["w"], size["l"]
    device = layout.create_cell("cmim", "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
    (top, top_metal), (bottom, bottom_metal) = ((node, node_metal), (ground, ground_metal))[::1 if top_plate == "node" else -1]
    assert x - 0.6 + 0.2 <= bottom[0] <= x + w + 0.6 - 0.2 and y - 0.6 + 0.2 <= bottom[1] <= y + l + 0.6 - 0.2, (x, y, bottom)
    if bottom_metal != "Metal5":
        stack(cell, bottom, bottom_metal, "Metal5")
    stack(cell, top, top_metal, "TopMetal1")
    centre = (x + w / 2, y + l / 2)
    if min(w, l) - 0.48 < 1.64:
        rect(cell, "TopMetal1", centre[0] - max(w - 0.48, 1.64) / 2, centre[1] - max(l - 0.48, 1.64) / 2,
             centre[0] + max(w - 0.48, 1.64) / 2, centre[1] + max(l - 0.48, 1.64) / 2)
    rect(cell, "TopMetal1", top[0] - 0.82, top[1], top[0] + 0.82, centre[1])
    rect(cell, "TopMetal1", top[0], centre[1] - 0.82, centre[0], centre[1] + 0.82)


# assembly

ROWS = {}


def place(top, item, x, row):
    """Put a cell into row 0 (legs), 1 (muxes, flipped) or 2 (chain); returns its pins in block coordinates."""
    cell, _, pins = item
    base, height, flipped = ROWS[row]
    if flipped:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(snap(x), base + height))))
        return {name: (x + p[0], base + height - p[1]) for name, p in pins.items() if isinstance(p, tuple)}
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), base))))
    return {name: (x + p[0], base + p[1]) for name, p in pins.items() if isinstance(p, tuple)}


def at(row, local):
    base, height, flipped = ROWS[row]
    return base + (height - local if flipped else local)


def wire(cell, layer, start, end, width=0.2):
    """A straight wire between two points, which share x or y."""
    half = width / 2
    rect(cell, layer, min(start[0], end[0]) - half, min(start[1], end[1]) - half,
         max(start[0], end[0]) + half, max(start[1], end[1]) + half)


def chained(top, items, x, row):
    """Inverters in series from x, each output on the next input; returns the first input, the last output and the right edge."""
    first = previous = None
    for item in items:
        pins = place(top, item, x, row)
        if previous:
            wire(top, "Metal1", (previous[0], pins["a"][1]), pins["a"], 0.3)
        first = first or pins["a"]
        previous = pins["y"]
        x += item[1]
    return first, previous, x


def inverters(names, prefix):
    """Inverter cells for the SIZES entries in names, one cell per distinct entry."""
    cells = {}
    for name in names:
        if name not in cells:
            cells[name] = inverter("%s_%s" % (prefix, name), SIZES[name])
    return [cells[name] for name in names]


def clearance(x, taken):
    return min([abs(x - other) for other in taken] + [1e9])


BANDS = {0: ["leg", "leg_inverter", "leg_buffer", *OUTPUT, *MUX_BUFFER], 1: ["tristate", "tristate_inverter"],
         2: ["stage", *INPUT]}


def build():
    top = layout.create_cell("strobe_delay")
    bottom = -0.8
    base = 0.0
    for number in range(3):
        height = use_band(*BANDS[number])
        ROWS[number] = (base, height, number == 1)
        base += height

    # chain: input buffers up to T0, two stages a tap, and a tail stage that loads T16 like the others
    use_band(*BANDS[2])
    size = SIZES["stage_cap"]
    pitch = max(stage_width(SIZES["stage"], SIZES["stage_rppd"]), size["w"] + 1.41, 3.28, size["w"] / 2 + 2.22)
    cell = stage("strobe_delay_stage", SIZES["stage"], SIZES["stage_rppd"], pitch)
    start, last, x0 = chained(top, inverters(INPUT, "strobe_delay_input"), 0.5, 2)
    nodes, inputs = [], []
    for n in range(33):
        pins = place(top, cell, x0 + n * pitch, 2)
        inputs.append(pins["a"])
        nodes.append(pins["y"])
    wire(top, "Metal1", (last[0], inputs[0][1]), inputs[0], 0.3)
    taps = [((last[0] + inputs[0][0]) / 2, inputs[0][1])] + nodes[1:32:2]
    middles, tail = nodes[0:32:2], nodes[32]
    stack(top, taps[0], "Metal1", "Metal3")
    for node in nodes:
        cap(top, node[0] - size["w"] / 2, node[1] - PAD_CLEAR - size["l"], size, node, (node[0] - min(1.0, size["w"] / 2 + 0.35), at(2, 0)))
    cap_floor = nodes[0][1] - PAD_CLEAR - size["l"]

    # a tristate under every node: taps feed the muxes, middle nodes get a dummy load
    use_band(*BANDS[1])
    mux = mux_tristate("strobe_delay_tristate", SIZES["tristate"], SIZES["tristate_inverter"])
    # the two mux nodes switch a tap apart, so a vdd wire runs between their tracks
    track = {"odd": at(1, Y_HIGH + 0.5), "even": at(1, Y_HIGH + 1.7)}
    shields = [("Metal2", at(1, Y_HIGH + 1.1), 0.3, "vdd")]
    assert Y_HIGH + 1.7 <= Y_P - 0.3, "the mux tracks miss the tristate outputs"
    ends = {"even": [], "odd": []}
    controls = []

    def tie(point):
        wire(top, "Metal1", point, (point[0], at(1, 0)), 0.16)

    for k, tap in enumerate(taps):
        side = "even" if k % 2 == 0 else "odd"
        pins = place(top, mux, tap[0] - mux[2]["a"][0], 1)
        ends[side].append(pins["y"][0])
        via(top, pins["y"][0], track[side], 0, 1)
        stack(top, pins["a"], "Metal1", "Metal3")
        wire(top, "Metal3", tap, pins["a"])
        stack(top, pins["s"], "Metal1", "Metal4")
        wire(top, "Metal4", pins["s"], (pins["s"][0], bottom))
        controls.append(("%ssel%d" % (side[0], k // 2), pins["s"][0], "Metal4"))
    for node in middles:
        pins = place(top, mux, node[0] - mux[2]["a"][0], 1)
        stack(top, pins["a"], "Metal1", "Metal3")
        wire(top, "Metal3", node, pins["a"])
        tie(pins["s"])
        tie(pins["y"])

    # the spare odd mux input sits under the tail node, input and enable at vss
    pins = place(top, mux, tail[0] - mux[2]["a"][0], 1)
    ends["odd"].append(pins["y"][0])
    via(top, pins["y"][0], track["odd"], 0, 1)
    wire(top, "Metal1", pins["a"], (pins["a"][0], at(1, Y_N + SIZES["tristate"]["wn"] / 2)), 0.16)
    tie(pins["s"])
    mux_controls = [x for _, x, _ in controls]

    # leg row: eight legs each side of the mux buffers and the output driver
    use_band(*BANDS[0])
    leg_cell = leg("strobe_delay_leg", SIZES["leg"], SIZES["leg_inverter"], SIZES["leg_buffer"])
    buffers = inverters(MUX_BUFFER, "strobe_delay_buffer")
    outputs = inverters(OUTPUT, "strobe_delay_output")
    # X runs low in the NMOS band, clear of the leg pins. The buffered taps run on Metal5 across the leg
    # outputs, so both see X alike, with a vss wire between them.
    x_track, odd_track, even_track = Y_N + 0.11, Y_HIGH - 0.26, Y_HIGH + 1.14
    shields.append(("Metal5", Y_HIGH + 0.44, 0.66, "vss"))
    spacing = 1.0
    buffer_width, output_width = sum(item[1] for item in buffers), sum(item[1] for item in outputs)
    middle_width = 2 * buffer_width + output_width + 2 * spacing + 1.0
    centre = taps[8][0]

    # shift the middle cells until both buffer inputs clear the mux select lines that cross this row
    head = buffers[0][2]["a"][0]
    offsets = {"even": 0.5 + head, "odd": 0.5 + buffer_width + output_width + 2 * spacing + head}
    shift = max((0.05 * n for n in range(-40, 41)),
                key=lambda s: min(clearance(centre - middle_width / 2 + s + offset, mux_controls) for offset in offsets.values()))
    left = centre - middle_width / 2 + shift
    assert min(clearance(left + offset, mux_controls) for offset in offsets.values()) >= 0.6, "the mux buffers sit on a select line"

    # mux buffers: the mux node drops in Metal4, the buffered tap rises to its leg track
    drops, feeds = {}, {}
    for side, x in (("even", left + 0.5), ("odd", left + 0.5 + buffer_width + output_width + 2 * spacing)):
        first, out, _ = chained(top, buffers, x, 0)
        stack(top, first, "Metal1", "Metal4")
        wire(top, "Metal4", first, (first[0], track[side]))
        stack(top, (first[0], track[side]), "Metal2", "Metal4")
        ends[side].append(first[0])
        drops[side] = first[0]
        feeds[side] = out
    for side in ("even", "odd"):
        wire(top, "Metal2", (min(ends[side]), track[side]), (max(ends[side]), track[side]), 0.3)
    vertical = mux_controls + list(drops.values())

    def rise(point, height, direction):
        """Metal2 from a pin to its track and a stack to Metal5 there, stepped along the row off any Metal4 line."""
        x = next(point[0] + direction * step for step in (0, 0.6, 1.2) if clearance(point[0] + direction * step, vertical) >= 0.55)
        wire(top, "Metal2", point, (point[0], height))
        wire(top, "Metal2", (point[0], height), (x, height))
        stack(top, (x, height), "Metal2", "Metal5")
        return x

    taps_x = {"even": [], "odd": []}
    for side, height in (("even", even_track), ("odd", odd_track)):
        stack(top, feeds[side], "Metal1", "Metal2")
        taps_x[side].append(rise(feeds[side], height, 1))

    # output driver from X
    first, out, _ = chained(top, outputs, left + 0.5 + buffer_width + spacing, 0)
    stack(top, first, "Metal1", "Metal2")
    wire(top, "Metal2", first, (first[0], x_track))

    # legs, with a vdd wire on Metal1 and Metal2 in every gap between them, because the odd input of one
    # leg lies next to the even input of the next
    gap = 1.0
    pitch = leg_cell[1] + gap
    pins_x = []
    for j in range(16):
        x = left - (8 - j) * pitch if j < 8 else left + middle_width + (j - 8) * pitch
        pins = place(top, leg_cell, x, 0)
        # the two wires beside the middle cells keep to their legs, clear of the buffers' Metal1
        edges = [x - (0.35 if j == 8 else gap / 2)]
        edges += {7: [x + leg_cell[1] + 0.35], 15: [x + leg_cell[1] + gap / 2]}.get(j, [])
        for edge in edges:
            rect(top, "Metal1", edge - 0.08, Y_N, edge + 0.08, HEIGHT)
            via(top, edge, Y_MID, 0, 1)
            wire(top, "Metal2", (edge, Y_LOW), (edge, even_track))
        if j in (0, 8):
            rect(top, "pSD", x - 0.06, at(0, Y_P_BOTTOM - 0.3), x + 8 * pitch - gap - 0.04, at(0, HEIGHT - 0.18))
        for side, height, direction in (("even", even_track, 1), ("odd", odd_track, -1)):
            stack(top, pins[side], "Metal1", "Metal2")
            taps_x[side].append(rise(pins[side], height, direction))
        for output in (pins["y"], pins["y2"]):
            via(top, output[0], x_track, 0, 1)
            pins_x.append(output[0])
        stack(top, pins["s"], "Metal1", "Metal3")
        wire(top, "Metal3", pins["s"], (pins["s"][0], bottom))
        controls.append(("wsel%d" % j, pins["s"][0], "Metal3"))
    for side, height in (("even", even_track), ("odd", odd_track)):
        wire(top, "Metal5", (min(taps_x[side]), height), (max(taps_x[side]), height))
    wire(top, "Metal2", (min(pins_x), x_track), (max(pins_x), x_track))

    # the cap on X over the middle of the legs and muxes, as high as it goes: 1.9 um keeps its plates clear
    # of the stage caps', and its bottom plate must clear the Metal5 tracks
    size = SIZES["mix_cap"]
    y = cap_floor - 1.9 - size["l"]
    assert y - 0.6 >= even_track + 0.15 + 0.21 and y >= x_track + PAD_CLEAR - 1e-6, "the cap on X does not fit under the stage caps"
    taken = mux_controls + list(drops.values()) + [feeds["even"][0]]
    node = (max((centre + 0.1 * n for n in range(-15, 16)), key=lambda x: clearance(x, taken)), x_track)
    taken.append(node[0])
    ground = (max((centre + 0.1 * n for n in range(-25, 26) if abs(n) > 6), key=lambda x: clearance(x, taken)), y - 0.3)
    assert min(clearance(node[0], mux_controls), clearance(ground[0], taken)) >= 0.6, "no clear place for the X cap vias"
    stack(top, (ground[0], 0), "Metal1", "Metal3")
    wire(top, "Metal3", (ground[0], 0), ground)
    stack(top, ground, "Metal3", "Metal5")
    cap(top, centre - size["w"] / 2, y, size, node, ground, node_metal="Metal2", ground_metal="Metal5")

    # rails, ties and the straps that join them at both ends
    box = top.dbbox()
    left, right = -0.5, snap(box.right + 0.5)
    for number, (base, height, flipped) in ROWS.items():
        use_band(*BANDS[number])
        row(top, left, right, base, flipped, number < 2)
    vss, vdd = (0, ROWS[2][0]), (ROWS[1][0], ROWS[2][0] + ROWS[2][1])
    for x in (left + 0.3, right - 0.3):
        for net, (y1, y2) in (("vss", vss), ("vdd", vdd)):
            strap = x + (0.6 if net == "vdd" else 0) * (1 if x < 0 else -1)
            for y in (y1, y2):
                via(top, strap, y, 0, 1)
            wire(top, "Metal2", (strap, y1), (strap, y2), 0.3)

    # shields end on the straps
    for metal, y, width, net in shields:
        straps = (left + 0.9, right - 0.9) if net == "vdd" else (left + 0.3, right - 0.3)
        wire(top, metal, (straps[0], y), (straps[1], y), width)
        if metal != "Metal2":
            for x in straps:
                stack(top, (x, y), "Metal2", metal)

    # ports
    label(top, "in", *start)
    label(top, "out", *out)
    label(top, "vss", left + 1.5, 0)
    label(top, "vdd", left + 1.5, vdd[0])
    for name, x, metal in controls:
        label(top, name, x, bottom + 0.1, metal)
    return top


def picture(gds, png, width=800):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    view.save_image(png, width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    build()
    layout.write(GDS)
    if globals().get("png"):
        os.makedirs(os.path.dirname(PNG), exist_ok=True)
        picture(GDS, PNG)

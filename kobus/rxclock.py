"""Receive clock tree and demux benches."""

from pathlib import Path

import numpy as np

from kobus import sim
from kobus.bits import as_bits, compare, digitise
from kobus.energy import energy_per_bit
from kobus.prbs import prbs7
from kobus.waves import crossings, read_wrdata

PERIOD = 1e-9
UI = PERIOD / 2
FIRST_EDGE = 1e-9
EDGE = 50e-12
# The dividers give one divided edge of their own before the reset holds them (ck4o at 3.5 ns
# at tt), so the release waits four periods; after two, that edge was counted as the odd phase.
RELEASE_PERIODS = 4
RELEASE_OFFSET = 200e-12
DATA_DELAY = 80e-12
PATTERN_BITS = 16
OVERDRIVE_BITS = 32
OVERDRIVES_MV = (5, 20, 100, None)
SETTLE_PERIODS = 4
CLOCK_PORTS = ("ck_even", "ck_odd", "ck2e", "ck2eb", "ck4e", "ck4eb", "ck2o", "ck2ob", "ck4o", "ck4ob")


def corner_values(corner):
    if isinstance(corner, str):
        if corner not in sim.CORNERS:
            raise ValueError(f"unknown corner {corner}")
        corner = sim.CORNERS[corner]
    if "vdd" not in corner:
        raise ValueError("corner has no vdd")
    return corner


def release_time():
    """rst falls 200 ps after a rising strobe edge, near the middle between the divider edges that sample it."""
    return FIRST_EDGE + RELEASE_PERIODS * PERIOD + RELEASE_OFFSET


def stop_time(bits):
    """Long enough for the first, discarded group and then bits / 8 groups per phase, sampled mid-group.

    The first ck4 edge after release comes about four strobe periods later (divider phase 4), and the
    last group is read two periods after its own ck4 edge, so a period is left in hand.
    """
    groups = bits // 8
    return release_time() + 4 * PERIOD + groups * 4 * PERIOD + 3 * PERIOD


# edge and timing reductions

def _as_edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise ValueError(f"no {name} edges")
    return edges


def following(starts, edges, window):
    """For each start, the delay to the first edge after it, or raise if one falls outside window."""
    starts = _as_edges(starts, "reference")
    edges = _as_edges(edges, "output")
    delays = []
    for start in starts:
        later = edges[edges > start]
        if later.size == 0 or later[0] - start > window:
            raise ValueError(f"no edge within {window:.3g} s after {start:.4g} s")
        delays.append(later[0] - start)
    return np.array(delays)


def insertion_delay(in_edges, out_edges):
    """Mean delay from each input edge to the output edge that follows it, in seconds."""
    return float(np.mean(following(in_edges, out_edges, PERIOD / 2)))


def duty_error(in_rise, in_fall, even_rise, odd_rise):
    """Worst deviation of the even-to-odd spacing from the input's own half period, in seconds.

    Each input rise starts the even half: its even edge and the odd edge after the
    following input fall. The two halves of a period deviate by equal and opposite
    amounts, so the first half is enough. The input's own duty error is taken out,
    leaving the tree's share.
    """
    in_rise = _as_edges(in_rise, "input rising")
    in_fall = _as_edges(in_fall, "input falling")
    deviations = []
    for rise in in_rise:
        fall = in_fall[in_fall > rise]
        if fall.size == 0:
            continue
        fall = fall[0]
        even = rise + following([rise], even_rise, PERIOD / 2)[0]
        odd = fall + following([fall], odd_rise, PERIOD / 2)[0]
        deviations.append((odd - even) - (fall - rise))
    if not deviations:
        raise ValueError("no complete input period")
    deviations = np.array(deviations)
    return float(deviations[np.argmax(np.abs(deviations))])


def skew(near_rise, far_rise):
    """Mean delay from the nearest slicer's clock edge to the farthest one's, in seconds."""
    return float(np.mean(following(near_rise, far_rise, PERIOD / 4)))


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no values to pick from")
    return float(values[np.argmax(np.abs(values))])


def divider_phase(release, strobe_edges, divided_rise):
    """Count of strobe edges from the release of rst up to the first rise of a divided clock.

    The divided clock rises a flip-flop delay after the strobe edge that moves it, so the
    count names that edge: 4 means the fourth strobe edge after release.
    """
    strobe_edges = _as_edges(strobe_edges, "strobe")
    divided_rise = np.asarray(divided_rise, dtype=float)
    if not np.isfinite(release):
        raise ValueError("release time is not finite")
    first = divided_rise[divided_rise > release]
    if first.size == 0:
        raise ValueError("divided clock never rises after release")
    if strobe_edges[-1] < first[0]:
        raise ValueError("strobe edges end before the divided clock rises")
    return int(np.count_nonzero((strobe_edges > release) & (strobe_edges < first[0])))


def group_bits(t, outputs, ck4_rise, release, vdd, groups):
    """Bits q0..q3 of each group, read in the middle of its 4 ns.

    The first group after release still carries bits taken before reset, so it is skipped.
    """
    ck4_rise = np.asarray(ck4_rise, dtype=float)
    starts = ck4_rise[ck4_rise > release][1:1 + groups]
    if starts.size < groups:
        raise ValueError(f"{starts.size} demux groups after release where {groups} are needed")
    samples = starts + 2 * PERIOD
    columns = [digitise(t, q, samples, vdd / 2) for q in outputs]
    return np.stack(columns, axis=1).reshape(-1)


def interleave(even_bits, odd_bits):
    """Serial order of the two half-rate streams, even bit first."""
    even_bits = as_bits(even_bits)
    odd_bits = as_bits(odd_bits)
    if even_bits.size != odd_bits.size:
        raise ValueError(f"{even_bits.size} even bits against {odd_bits.size} odd bits")
    return np.stack([even_bits, odd_bits], axis=1).reshape(-1)


def capture_ok(sent, received, max_shift):
    """1 if received matches sent, at one shift, with no error and enough transitions."""
    received = as_bits(received)
    result = compare(sent, received, max_shift, min_overlap=received.size)
    if result["compared"] < received.size:
        return 0, result
    ok = result["errors"] == 0 and result["transitions"] >= received.size // 4
    return int(ok), result


def capture_margins(q_edges, capture_edges):
    """Worst setup and hold of demux capture edges against slicer output changes, in seconds.

    Setup is from each slicer output change to the next capture edge, hold from each
    capture edge to the next change.
    """
    q_edges = _as_edges(q_edges, "slicer output")
    capture_edges = _as_edges(capture_edges, "capture")
    setups = [capture_edges[capture_edges > edge][0] - edge for edge in q_edges if np.any(capture_edges > edge)]
    holds = [q_edges[q_edges > edge][0] - edge for edge in capture_edges if np.any(q_edges > edge)]
    if not setups or not holds:
        raise ValueError("capture and slicer edges do not interleave")
    return float(min(setups)), float(min(holds))


def clock_to_output(clock_rise, output_edges, window=PERIOD):
    """Delay from the last ck4 rise before each output edge to that edge, in seconds.

    An output edge with no ck4 rise within window before it was not launched by the clock and fails.
    """
    clock_rise = _as_edges(clock_rise, "ck4 rising")
    output_edges = _as_edges(output_edges, "demux output")
    delays = []
    for edge in output_edges:
        earlier = clock_rise[clock_rise < edge]
        if earlier.size == 0 or edge - earlier[-1] > window:
            raise ValueError(f"demux output edge at {edge:.4g} s follows no ck4 rise within {window:.3g} s")
        delays.append(edge - earlier[-1])
    return np.array(delays)


def reduce_clock_to_output(waves, vdd, k):
    """Least and most clock-to-output of channel k's two demuxes, over their bits, rise and fall, in seconds.

    Each phase is timed from its own ck4 at the demux's pins, from the first rise after the
    release, and every output must rise and fall at least once on each phase.
    """
    t = waves["time"]
    release = crossings(t, waves["v(rst)"], vdd / 2, False)[-1]
    delays = []
    for phase in "eo":
        rises = crossings(t, waves[f"v(ck4{phase})"], vdd / 2, True)
        rises = rises[rises > release]
        if rises.size == 0:
            raise ValueError(f"no ck4 rise of phase {phase} after the release")
        for rising in (True, False):
            edges = np.concatenate([crossings(t, waves[f"v(q{phase}{k}_{j})"], vdd / 2, rising) for j in range(4)])
            edges = edges[edges > rises[0]]
            if edges.size == 0:
                raise ValueError(f"no {'rising' if rising else 'falling'} demux output of phase {phase}")
            delays.append(clock_to_output(rises, edges))
    delays = np.concatenate(delays)
    return float(delays.min()), float(delays.max())


def average_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop], in watts."""
    periods = (stop - start) / PERIOD
    return energy_per_bit(t, current, vdd, start, stop, 1) / (periods * PERIOD)


# bench

def data_pwl(low, high, bits):
    """Serial bits at 2 Gb/s, each starting DATA_DELAY after the strobe edge that samples it.

    The slicer clock reaches the far slicer 210 to 400 ps after the strobe edge, so it
    samples 130 to 320 ps into each 500 ps bit at every corner.
    """
    points = [(0.0, high if bits[0] else low)]
    for k in range(1, len(bits)):
        change = FIRST_EDGE + k * UI + DATA_DELAY - EDGE / 2
        points += [(change, high if bits[k - 1] else low), (change + EDGE, high if bits[k] else low)]
    return " ".join(f"{time:.5e} {level:.5f}" for time, level in points)


def gate_widths(text, subckt, pin):
    """Total NMOS and PMOS gate width in um on one pin of a subcircuit, from its netlist text."""
    inside = False
    widths = {"nmos": 0.0, "pmos": 0.0}
    found = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1:
            inside = fields[1] == subckt
            found = found or inside
            if inside and pin not in fields[2:]:
                raise ValueError(f"{subckt} has no pin {pin}")
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not fields[0].upper().startswith("XM") or len(fields) < 6 or fields[2] != pin:
            continue
        kind = "pmos" if fields[5].endswith("pmos") else "nmos"
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in values:
            raise ValueError(f"no width on {fields[0]}")
        widths[kind] += float(values["w"].lower().rstrip("u"))
    if not found:
        raise ValueError(f"no subcircuit {subckt}")
    if widths["nmos"] + widths["pmos"] <= 0:
        raise ValueError(f"no gate on {subckt} pin {pin}")
    return widths["nmos"], widths["pmos"]


def gate_load(name, node, nmos_um, pmos_um, wire_ff, rail="vdd"):
    """NMOS and PMOS gates on node with their channels at the rails, and a wire capacitance."""
    lines = []
    for kind, body, width in (("n", "0", nmos_um), ("p", rail, pmos_um)):
        if width <= 0:
            continue
        fingers = max(1, int(np.ceil(width / 5)))
        area = width * 0.34
        perimeter = 2 * (width + 0.34)
        lines.append(f"XMl{name}{kind} {body} {node} {body} {body} sg13_lv_{kind}mos w={width:.3f}u l=0.13u ng={fingers} "
                     f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u")
    if wire_ff > 0:
        lines.append(f"Cwl{name} {node} 0 {wire_ff:g}f")
    return lines


DEMUX_CLOCK_PINS = (("ck2", 3, 3), ("ck2b", 3, 3), ("ck4", 6, 5), ("ck4b", 6, 5))


def demux_clock_load(count, nodes=None, rail="vdd", prefix=""):
    """Gate load of count rx_demux4 on the four clock ports, from their flip-flop clock devices.

    Each flip-flop puts two NMOS and two PMOS gates of 0.3 um on each clock phase: 3 flip-flops
    on ck2 and ck2b, 6 on ck4 and ck4b. The pass-gate devices are modelled with their
    channel tied to a rail, which is what a held data level does to them half the time.
    """
    nodes = nodes or {pin: f"{pin}_l" for pin, _, _ in DEMUX_CLOCK_PINS}
    lines = []
    for pin, flops, wire in DEMUX_CLOCK_PINS:
        width = count * flops * 2 * 0.3
        lines += gate_load(prefix + pin, nodes[pin], width, width, count * wire, rail)
    return lines


def _parts(name, header, netlists, corner, channels, bits):
    """Cells, timing and data of one of the tree's testbenches; channels are (low, high) levels of each pin."""
    values = corner_values(corner)
    netlists = list(netlists)
    if not netlists:
        raise ValueError("no netlists given")
    for path in [header, *netlists]:
        if not Path(path).exists():
            raise FileNotFoundError(path)
    text = "\n".join(Path(path).read_text() for path in netlists)
    nmos, pmos = gate_widths(text, "rx_slicer", "ck")
    sent = pattern(bits)
    params = [f"* generated by kobus.rxclock: timing and the slicer's clock gates for {bits} bits",
              f".param stop={stop_time(bits):.6e} release={release_time():.6e}",
              f".param slicer_ck_nmos={nmos:g} slicer_ck_pmos={pmos:g}"]
    stimulus = ["* generated by kobus.rxclock: data of each pin"]
    for k, (low, high) in enumerate(channels):
        stimulus.append(f"Vd{k} ds{k} 0 PWL({data_pwl(low, high, sent)})")
    return {f"{name}_cells.spice": sim.include_text("kobus.rxclock", header, netlists, extra=(sim.STDCELLS,)),
            f"{name}_params.spice": "\n".join(params) + "\n",
            f"{name}_stimulus.spice": "\n".join(stimulus) + "\n"}


def pattern(bits):
    """PRBS7 long enough to fill the whole run."""
    return prbs7(int(stop_time(bits) / UI) + 1)


def clock_tree_parts(header, netlists, corner, bits=PATTERN_BITS):
    """Generated parts of benches/tb_clock_tree.sp: one pin driven from a kit buffer at full swing."""
    vdd = corner_values(corner)["vdd"]
    return _parts("clock_tree", header, netlists, corner, [(0.0, vdd)], bits)


def overdrive_parts(header, netlists, corner, bits=OVERDRIVE_BITS):
    """Generated parts of benches/tb_clock_tree_overdrive.sp: four pins at OVERDRIVES_MV around half the supply."""
    vdd = corner_values(corner)["vdd"]
    channels = [(0.0, vdd) if overdrive is None else (vdd / 2 - overdrive / 1000, vdd / 2 + overdrive / 1000)
                for overdrive in OVERDRIVES_MV]
    return _parts("clock_tree_overdrive", header, netlists, corner, channels, bits)


def _run(folder, name, parts, pins):
    folder = Path(folder).resolve()
    output = folder / f"{name}.data"
    if output.exists():
        output.unlink()
    sim.run_testbench(f"tb_{name}", folder, parts)
    if not output.exists():
        raise sim.SimulationError(f"no waveform file {output}")
    vectors = ["v(in)", "v(rst)", "v(xtree.spine_e)", "v(xtree.spine_o)", "i(vtree)", "i(vdmx)"]
    vectors += [f"v({port})" for port in CLOCK_PORTS]
    for k in range(pins):
        for phase in "eo":
            vectors += [f"v(q{phase}{k})"] + [f"v(q{phase}{k}_{j})" for j in range(4)]
    return read_wrdata(output, vectors)


def reduce_capture(waves, vdd, k, sent, bits):
    """Serial bits out of channel k's two demuxes, and whether they match sent."""
    t = waves["time"]
    release = crossings(t, waves["v(rst)"], vdd / 2, False)[-1]
    streams = {}
    for phase in "eo":
        ck4 = crossings(t, waves[f"v(ck4{phase})"], vdd / 2, True)
        outputs = [waves[f"v(q{phase}{k}_{j})"] for j in range(4)]
        streams[phase] = group_bits(t, outputs, ck4, release, vdd, bits // 8)
    received = interleave(streams["e"], streams["o"])
    return capture_ok(sent, received, len(sent) - received.size)


def reduce_margins(waves, vdd, k):
    """Worst setup and hold of both demuxes of channel k against their slicers, in seconds."""
    t = waves["time"]
    release = crossings(t, waves["v(rst)"], vdd / 2, False)[-1]
    setups, holds = [], []
    for phase in "eo":
        q = waves[f"v(q{phase}{k})"]
        changes = np.sort(np.concatenate([crossings(t, q, vdd / 2, True), crossings(t, q, vdd / 2, False)]))
        captures = np.sort(np.concatenate([crossings(t, waves[f"v(ck2{phase})"], vdd / 2, True),
                                           crossings(t, waves[f"v(ck2{phase}b)"], vdd / 2, True)]))
        captures = captures[captures > release + 4 * PERIOD]
        changes = changes[changes > captures[0] - PERIOD]
        setup, hold = capture_margins(changes, captures)
        setups.append(setup)
        holds.append(hold)
    return min(setups), min(holds)


def reduce_clocks(waves, vdd):
    """Tree figures: insertion, duty error, skew, divider phase and power."""
    t = waves["time"]
    level = vdd / 2
    release = crossings(t, waves["v(rst)"], level, False)[-1]
    settled = release + SETTLE_PERIODS * PERIOD
    in_rise = crossings(t, waves["v(in)"], level, True)
    in_fall = crossings(t, waves["v(in)"], level, False)
    late_rise = in_rise[(in_rise > settled) & (in_rise < t[-1] - PERIOD)]
    late_fall = in_fall[(in_fall > settled) & (in_fall < t[-1] - PERIOD)]
    even_rise = crossings(t, waves["v(ck_even)"], level, True)
    odd_rise = crossings(t, waves["v(ck_odd)"], level, True)

    figures = {}
    figures["clktree_insertion_ps"] = 1e12 * insertion_delay(late_rise, even_rise)
    figures["clktree_insertion_fall_ps"] = 1e12 * insertion_delay(
        late_fall, crossings(t, waves["v(ck_even)"], level, False))
    figures["clktree_duty_error_ps"] = 1e12 * duty_error(late_rise, in_fall, even_rise, odd_rise)
    near_even = crossings(t, waves["v(xtree.spine_e)"], level, True)
    near_odd = crossings(t, waves["v(xtree.spine_o)"], level, True)
    figures["clktree_skew_ps"] = 1e12 * max(skew(near_even[near_even > settled], even_rise),
                                            skew(near_odd[near_odd > settled], odd_rise))
    figures["divider_phase"] = divider_phase(release, in_fall, crossings(t, waves["v(ck4e)"], level, True))
    figures["divider_phase_odd"] = divider_phase(release, in_rise, crossings(t, waves["v(ck4o)"], level, True))

    start = late_rise[0]
    whole = int((late_rise[-1] - start) / (4 * PERIOD)) * 4 * PERIOD
    if whole <= 0:
        raise ValueError("too few settled periods for power")
    figures["clktree_power_mw"] = 1e3 * average_power(t, waves["i(vtree)"], vdd, start, start + whole)
    figures["_demux_power_w"] = average_power(t, waves["i(vdmx)"], vdd, start, start + whole)
    return figures


def characterise(folder, header, netlists, corner):
    """Clock tree figures and a PATTERN_BITS capture through two slicers and their demuxes at one corner."""
    vdd = corner_values(corner)["vdd"]
    waves = _run(folder, "clock_tree", clock_tree_parts(header, netlists, corner), 1)
    sent = pattern(PATTERN_BITS)
    figures = reduce_clocks(waves, vdd)
    ok, result = reduce_capture(waves, vdd, 0, sent, PATTERN_BITS)
    figures["demux_ok"] = ok
    figures["demux_bits_checked"] = result["compared"]
    setup, hold = reduce_margins(waves, vdd, 0)
    figures["demux_setup_ps"] = 1e12 * setup
    figures["demux_hold_ps"] = 1e12 * hold
    fastest, slowest = reduce_clock_to_output(waves, vdd, 0)
    figures["demux_clock_to_output_min_ps"] = 1e12 * fastest
    figures["demux_clock_to_output_max_ps"] = 1e12 * slowest
    # two demuxes at 1 Gb/s each
    figures["demux_energy_fj_per_bit"] = 1e15 * figures.pop("_demux_power_w") / 2e9
    return figures


def slicer_decisions(t, q, clock_rise, vdd):
    """Each decision of a slicer, read from q just as the next decision starts."""
    clock_rise = _as_edges(clock_rise, "slicer clock")
    if clock_rise.size < 2:
        raise ValueError("fewer than two slicer clock edges")
    return digitise(t, q, clock_rise[1:], vdd / 2)


def reduce_overdrive(waves, vdd, k, sent, bits):
    """Whether channel k's demuxes give back exactly what its slicers decided, and the slicers' own errors."""
    t = waves["time"]
    release = crossings(t, waves["v(rst)"], vdd / 2, False)[-1]
    even_rise = crossings(t, waves["v(ck_even)"], vdd / 2, True)
    even_rise = even_rise[even_rise > release]
    odd_rise = crossings(t, waves["v(ck_odd)"], vdd / 2, True)
    odd_rise = odd_rise[odd_rise > even_rise[0]]
    count = min(even_rise.size, odd_rise.size)
    decided = interleave(slicer_decisions(t, waves[f"v(qe{k})"], even_rise[:count], vdd),
                         slicer_decisions(t, waves[f"v(qo{k})"], odd_rise[:count], vdd))
    streams = {}
    for phase in "eo":
        ck4 = crossings(t, waves[f"v(ck4{phase})"], vdd / 2, True)
        outputs = [waves[f"v(q{phase}{k}_{j})"] for j in range(4)]
        streams[phase] = group_bits(t, outputs, ck4, release, vdd, bits // 8)
    received = interleave(streams["e"], streams["o"])
    ok, _ = capture_ok(decided, received, decided.size - received.size)
    slicer = compare(sent, decided, sent.size - decided.size, min_overlap=decided.size)
    return ok, slicer["errors"], slicer["compared"]


def overdrive_sweep(folder, header, netlists, corner):
    """Slicers fed at each overdrive around a mid-scale ref, each into its own demux on one tree.

    A channel passes when its demuxes give back every decision of its slicers. Wrong
    decisions of the slicer itself are counted apart, since near 5 mV they come from the
    slicer's offset and not from the demux.
    """
    vdd = corner_values(corner)["vdd"]
    waves = _run(folder, "clock_tree_overdrive", overdrive_parts(header, netlists, corner), len(OVERDRIVES_MV))
    return reduce_sweep(waves, vdd, pattern(OVERDRIVE_BITS))


def reduce_sweep(waves, vdd, sent):
    figures = {}
    for k, overdrive in enumerate(OVERDRIVES_MV):
        name = "full" if overdrive is None else f"{overdrive}mv"
        ok, errors, compared = reduce_overdrive(waves, vdd, k, sent, OVERDRIVE_BITS)
        setup, hold = reduce_margins(waves, vdd, k)
        figures[f"overdrive_{name}_ok"] = ok
        figures[f"overdrive_{name}_setup_ps"] = 1e12 * setup
        figures[f"overdrive_{name}_hold_ps"] = 1e12 * hold
        figures[f"overdrive_{name}_slicer_errors"] = errors
        figures[f"overdrive_{name}_slicer_decisions"] = compared
    figures["overdrive_ok"] = int(all(figures[key] for key in figures if key.endswith("_ok")))
    figures["overdrive_setup_ps"] = min(v for key, v in figures.items() if key.endswith("_setup_ps"))
    figures["overdrive_hold_ps"] = min(v for key, v in figures.items() if key.endswith("_hold_ps"))
    return figures


def main():
    import sys
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    which = sys.argv[2] if len(sys.argv) > 2 else "characterise"
    folder = sim.ROOT / "build" / "rxclk" / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = sim.header_path(folder, corner_values(corner))
    netlists = [sim.ROOT / "circuits" / f"{name}.spice" for name in ("rx_slicer", "rx_demux4", "rx_clktree")]
    run = overdrive_sweep if which == "overdrive" else characterise
    for key, value in run(folder, header, netlists, corner).items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()

"""Block runs that the model needs, and the characterisation they make, in memory or as a case file."""

import argparse
import json
import pickle
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kobus import delayline, driver, lane, rxclock, sim, slicer, strobe, txbench, vref  # noqa: E402
from kobus.bits import as_bits  # noqa: E402
from kobus.prbs import prbs7  # noqa: E402
from kobus.waves import crossings, read_wrdata  # noqa: E402
from model import edges, sources  # noqa: E402

UI = txbench.UI
LENGTHS = (4, 8)
STRENGTHS = (1, 2, 3, 4)
NEIGHBOUR_OHMS = lane.NEIGHBOUR_OHMS
NEIGHBOUR_EDGE_PS = lane.NEIGHBOUR_EDGE_PS
LAUNCH_BITS = 32
LAUNCH_STRENGTH = 4
LAUNCH_LENGTH = 8

# The delay table's codes in two ngspice runs side by side. As one run it was the longest block run (489 s of
# about 1,400 CPU s at ss in the whole check of commit 431a701) and set the wall time of a bench run alone, such
# as a fault's copy. In two, blocks alone at tt took 5.1 minutes of wall time against about 10, the table 426
# against 428 CPU s, and its delays moved by at most 0.03 ps (design notes, The check on a slower machine).
DELAY_PARTS = 2

CODE_OHMS = 100.0
SUPPLY_STEP_MV = 25.0
SUPPLY_FIRST = 1.0e-9
SUPPLY_RAMP = 100e-12
SUPPLY_SETTLE = 300e-12
# the path delays repeat to 0.03 ps from one strobe period to the next, so two a side are enough
SUPPLY_PERIODS = 2
# a hand run of the supply-step bench: the typical case's code for 8 mm and its path delay
HAND_SUPPLY_CODE = 41
HAND_SUPPLY_PATH_PS = 1225.0

APERTURE_SWING_MV = 300
APERTURE_EDGE = 80e-12
APERTURE_SEARCH = (-250e-12, 350e-12)
APERTURE_ROUNDS = 8
APERTURE_CLOCK = (0.1e-9, 1.1e-9)
APERTURE_STOP = APERTURE_CLOCK[1] + 0.45e-9
# The lane's rx_in crosses the threshold at 1.9 to 2.8 mV/ps over 8 mm at tt, against about 4.1 mV/ps of
# the stock edge at the eye edge's overdrive, so the search is run again at the lane's slowest crossing.
LANE_SLOPE_MV_PER_PS = 1.9
# the slicers of tb_slicer_aperture: rising and falling data for each of three overdrives
APERTURE_SLOTS = (True, False) * 3
APERTURE_VECTORS = [f"v(q{index})" for index in range(len(APERTURE_SLOTS))] + ["v(ck0)"]

CASE_EDGE_STEP_PS = 5
CASE_EDGE_SPAN_PS = (-200, 1800)
CASE_CROSSTALK_STEP_PS = 10


class CharacterisationError(ValueError):
    pass


def cpu_seconds(log):
    """ngspice's total analysis time from `rusage all`, the last one printed; raises if absent."""
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not found:
        raise CharacterisationError("no analysis time in the log (rusage all missing)")
    return float(found[-1])


def _includes(header, netlists, extra=()):
    paths = [Path(header), sim.STDCELLS, *map(Path, netlists), *map(Path, extra)]
    for path in paths:
        if not path.is_file():
            raise FileNotFoundError(f"missing netlist {path}")
    return [f".include {path.resolve()}" for path in dict.fromkeys(paths)]


def _tail(vectors, data_file, stop, max_step):
    return [".control", f"tran 1p {stop:.4e} 0 {max_step:.1e}", "rusage all", "set wr_singlescale",
            "set wr_vecnames", f"wrdata {data_file} {' '.join(vectors)}", ".endc", ".end"]


# launch of the data and the strobe

def strobe_path(enables, length):
    """tx_strobe into two tx_driver, the strobe pair of the channel beside its neighbour, pads and strobe_rx."""
    return [
        "Xstbtx ck1 ck1b stb_qp stb_qn vdd 0 tx_strobe",
        f"Xstbdp stb_qp {enables} stbp_out vdd 0 tx_driver",
        f"Xstbdn stb_qn {enables} stbn_out vdd 0 tx_driver",
        "Xesdsp stbp_tx stbp_out vdd 0 pad_esd_tx",
        "Xesdsn stbn_tx stbn_out vdd 0 pad_esd_tx",
        f"Rnbs nbs_tx 0 {NEIGHBOUR_OHMS:g}",
        f"Xchs nbs_tx stbp_tx stbn_tx nbs_rx stbp_rx stbn_rx channel_{length}mm",
        "Xesdrs nbs_rx nbs_in vdd 0 pad_esd_rx",
        "Xesdrp stbp_rx stbp_in vdd 0 pad_esd_rx",
        "Xesdrn stbn_rx stbn_in vdd 0 pad_esd_rx",
        "Xstbrx stbp_in stbn_in stb_se vdd 0 strobe_rx",
    ]


def bit_starts(k):
    """Bench ck1 edge (s) that launches serial bit k, the lane's time base for every offset below."""
    return txbench.serial_bit_time(np.asarray(k)) - UI / 2 - txbench.OUTPUT_DELAY


def folded(times, reference):
    """Offsets of times from the nearest point of reference + k UI, in [-UI/2, UI/2)."""
    return (np.asarray(times) - reference + UI / 2) % UI - UI / 2


LAUNCH_VECTORS = tuple(f"v({name})" for name in ("ser_q", "stb_qp", "stb_qn", "pad", "core", "stbp_in", "stbn_in",
                                                   "stb_se"))


def launch_stop(bits):
    return float(txbench.serial_bit_time(bits - 1)) + 1.5e-9


def launch_parts(header, netlists, corner, bits=None, length=LAUNCH_LENGTH):
    """Generated parts of benches/tb_launch.sp: cells, stop time, bench clocks and bytes, the strobe's load.

    strobe_rx sits on the strobe pads with strobe_delay at code 0 behind it when its netlist is given.
    """
    vdd = corner["vdd"]
    bits = prbs7(LAUNCH_BITS) if bits is None else as_bits(bits)
    stop = launch_stop(bits.size)
    title = "model.characterise for tb_launch"
    files = [sim.STDCELLS, ROOT / "circuits/tx_ser8.spice", ROOT / "circuits/tx_strobe.spice",
             driver.channel_path(length)]
    stimulus = [f"* generated by {title}: {bits.size} bits",
                txbench.clock_sources(vdd, stop, {name: name for name in txbench.CLOCKS}),
                txbench.data_sources(bits, vdd, [f"d{j}" for j in range(8)])]
    load = [f"* generated by {title}: the load of strobe_rx", *strobe.receiver_load(netlists, "stb_se", "l")]
    values = dict(stop=stop, max_step=driver.TIMING_MAX_STEP, neighbour_ohms=NEIGHBOUR_OHMS)
    channel = [f"* the {length} mm channel", ".subckt launch_channel a_in b_in c_in a_out b_out c_out",
               f"Xline a_in b_in c_in a_out b_out c_out channel_{length}mm", ".ends launch_channel"]
    return {"launch_cells.spice": sim.include_text(title, header, netlists, files) + "\n".join(channel) + "\n",
            "launch_params.spice": driver.params_text(title, values),
            "launch_stimulus.spice": "\n".join(stimulus),
            "launch_load.spice": "\n".join(load) + "\n"}


def launch(folder, header, netlists, corner, bits=None, length=LAUNCH_LENGTH):
    """Launch offsets of the data and the strobe at the driver inputs, and the strobe's arrival.

    Offsets are from the bench ck1 edge of each bit (bit_starts), folded into one UI for
    the strobe. Returns the offsets in ps, the data's core crossings and the run's CPU.
    """
    vdd = corner["vdd"]
    folder = Path(folder)
    bits = prbs7(LAUNCH_BITS) if bits is None else as_bits(bits)
    log = sim.run_testbench("tb_launch", folder, launch_parts(header, netlists, corner, bits, length))
    waves = read_wrdata(folder / "launch.data", LAUNCH_VECTORS)
    return reduce_launch(waves, bits, vdd) | {"cpu_s": cpu_seconds(log), "bits": int(bits.size), "length_mm": length}


LAUNCH_MATCH = 0.9
LAUNCH_SHIFTS = 8


def launch_delay(t, values, level, bits):
    """Median time (s) from the bench ck1 edge that launches a bit to the crossing that begins it.

    The crossings' common phase within a UI is found first, then the whole number of UIs
    at which they land on the pattern's transitions. Pairing each transition with its
    nearest crossing instead picks the next bit's crossing once the delay nears half a UI
    either side of the pad's nominal start, as tx_ser8's does at ff.
    """
    bits = as_bits(bits)
    changes = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    if changes.size < 4:
        raise CharacterisationError("the launch pattern has too few transitions")
    origin = float(bit_starts(0))
    times = crossings(t, values, level)
    times = times[times > origin]
    if times.size < 4:
        raise CharacterisationError("the serialiser output barely toggles in the launch run")

    # phase within a UI, as a circular mean
    angle = np.angle(np.mean(np.exp(2j * np.pi * (times - origin) / UI)))
    phase = (angle / (2 * np.pi)) % 1.0 * UI
    slots = np.round((times - origin - phase) / UI).astype(int)

    # whole UIs from the launching edge to the crossing
    wanted = set(changes.tolist())
    inside = slots[(slots >= changes[0]) & (slots <= changes[-1] + LAUNCH_SHIFTS)]
    scores = [len(wanted & set((inside - shift).tolist())) for shift in range(LAUNCH_SHIFTS)]
    shift = int(np.argmax(scores))
    if scores[shift] < LAUNCH_MATCH * changes.size or sorted(scores)[-2] == scores[shift]:
        raise CharacterisationError(f"the serialiser's crossings do not follow the launch pattern ({scores[shift]} "
                                    f"of {changes.size} transitions matched)")
    matched = np.isin(slots - shift, changes)
    return float(np.median(times[matched] - bit_starts(slots[matched] - shift)))


def reduce_launch(waves, bits, vdd):
    t = waves["time"]
    level = vdd / 2
    data = launch_delay(t, waves["v(ser_q)"], level, bits)
    reference = float(bit_starts(0)) + data
    figures = {"data_ps": 1e12 * data}
    for name, vector, rising in (("strobe_rise_ps", "v(stb_qp)", True), ("strobe_fall_ps", "v(stb_qp)", False),
                                 ("strobe_n_fall_ps", "v(stb_qn)", False)):
        times = crossings(t, waves[vector], level, rising)
        times = times[times > float(bit_starts(2))]
        if times.size < 3:
            raise CharacterisationError(f"{vector} barely toggles in the launch run")
        figures[name] = 1e12 * (data + float(np.median(folded(times, reference))))

    # flights from the driver inputs, for the launch as the step responses see it
    figures["data_flight_ps"] = 1e12 * driver.flight_delay(t, waves["v(ser_q)"], waves["v(core)"], level)
    differential = waves["v(stbp_in)"] - waves["v(stbn_in)"]
    launches = crossings(t, waves["v(stb_qp)"], level, True)
    arrivals = crossings(t, differential, 0.0, True)
    flights = [arrivals[arrivals > time][0] - time for time in launches[launches > float(bit_starts(2))]
               if np.any(arrivals > time)]
    if len(flights) < 3:
        raise CharacterisationError("the strobe does not reach strobe_rx in the launch run")
    figures["strobe_flight_ps"] = 1e12 * float(np.median(flights))

    # strobe arrival at strobe_rx, and strobe_rx's own delay there
    arrivals = arrivals[arrivals > float(bit_starts(2))]
    outputs = crossings(t, waves["v(stb_se)"], level, True)
    delays = [outputs[outputs > time][0] - time for time in arrivals if np.any(outputs > time)]
    if len(delays) < 3:
        raise CharacterisationError("strobe_rx output does not follow its input in the launch run")
    figures["strobe_arrival_ps"] = 1e12 * (data + float(np.median(folded(arrivals, reference))))
    figures["strobe_rx_in_situ_ps"] = 1e12 * float(np.median(delays))

    # data crossings at the slicer input, for the check of the composition
    figures["core_t"] = t
    figures["core_v"] = waves["v(core)"]
    return figures


def launch_length(char):
    """The channel the launch run went through: 8 mm, or the one length a 16 mm characterisation holds."""
    return int(char.get("launch_length_mm", LAUNCH_LENGTH))


def calibrate_launch(char):
    """Launch offsets as the step responses' driver inputs would have to switch.

    tx_ser8 and tx_strobe drive the driver with other edges than the kit buffer of the
    step-response deck, so the driver's delay behind them differs (by 20 to 30 ps at tt).
    The launch run's own flights to the receive pads, against the step responses' flights
    at the same length and strength, give that difference, which is added to the launch.
    """
    from model import timing

    launch = char["launch"]
    length = launch_length(char)
    data = launch["data_flight_ps"] - timing.data_flight_ps(char, length, LAUNCH_STRENGTH)
    strobe = launch["strobe_flight_ps"] - timing.strobe_flight_ps(char, length, LAUNCH_STRENGTH)
    launch["data_input_slope_ps"], launch["strobe_input_slope_ps"] = data, strobe
    launch["data_ps"] += data
    for name in ("strobe_rise_ps", "strobe_fall_ps", "strobe_n_fall_ps"):
        launch[name] += strobe
    return char


# the strobe at every strength

# The lane drives its strobe pair with the data's strength code, and a weak driver's slow
# edges lengthen strobe_rx's delay (225 ps at strength 1 against 133 ps at 4, tt, 8 mm), so
# the strobe's flight and strobe_rx are measured at every length and strength, the eight
# paths side by side in one run of benches/tb_strobe_flight.sp.
# tx_strobe's latches leave the operating point with both outputs high, so the pair starts
# toggling about 1.3 ns after the first ck1 edge and from a high common mode. The slowest
# path (8 mm, strength 1) is within 0.4 ps of its settled flight from 3.2 ns on, so two
# edges of each direction are measured from there, and the tail lets them reach stb_se.
STROBE_FIRST_RISE = 0.1e-9
STROBE_WINDOW = (3.2e-9, 5.0e-9)
STROBE_TAIL = 0.9e-9
STROBE_MAX_STEP = driver.MAX_STEP
STROBE_PERIOD = txbench.CK1_PERIOD
STROBE_KEYS = ("flight_rise_ps", "flight_fall_ps", "rx_rise_ps", "rx_fall_ps")
STROBE_NODES = {"stb_qp": "qp", "stbp_in": "inp", "stbn_in": "inn", "stb_se": "se"}


def strobe_vectors(length, strength):
    """The flight bench's columns of one path (as wrdata writes all saved vectors), by the names reduce_strobe reads."""
    return {f"v({name})": f"{node}{length}_{strength}" for name, node in STROBE_NODES.items()}


def strobe_flight_paths(lengths=LENGTHS, strengths=STRENGTHS):
    """One path a length and strength, nets named <node><length>_<strength>, and the nodes to save."""
    lines = ["* generated by model.characterise: the strobe paths of this run"]
    for length in lengths:
        for strength in strengths:
            tag = f"{length}_{strength}"
            lines += [f"Xtx{tag} ck1_src ck1b_src {driver.enables(strength)} qp{tag} tp{tag} tn{tag} "
                      f"tb{tag} vdd txck_vdd strobe_launch",
                      f"Xch{tag} tb{tag} tp{tag} tn{tag} rb{tag} rp{tag} rn{tag} channel_{length}mm",
                      f"Xrx{tag} rb{tag} rp{tag} rn{tag} inp{tag} inn{tag} se{tag} vdd strobe_arrival",
                      ".save " + " ".join(f"v({node})" for node in strobe_vectors(length, strength).values())]
    return "\n".join(lines) + "\n"


def strobe_flight_parts(header, netlists, corner, stop=None, lengths=LENGTHS):
    """Generated parts of benches/tb_strobe_flight.sp: corner, cells and channels, the run's times and paths."""
    stop = STROBE_WINDOW[1] + STROBE_TAIL if stop is None else stop
    first_rise, max_step = STROBE_FIRST_RISE, STROBE_MAX_STEP
    if not first_rise + 3 * STROBE_PERIOD < stop:
        raise CharacterisationError(f"stop time {stop} s leaves fewer than three strobe periods")
    cells = sim.include_text("model.characterise: corner, cells, tx_strobe and the channels", header, netlists, [
        sim.STDCELLS, ROOT / "circuits/tx_strobe.spice", *(driver.channel_path(length) for length in lengths)])
    params = "\n".join([
        "* generated by model.characterise: bench clocks, neighbour driver and run times",
        f".param first_rise={first_rise:.6e} edge={txbench.EDGE:.6e} period={STROBE_PERIOD:.6e}",
        f".param neighbour_ohms={NEIGHBOUR_OHMS:g}",
        f".param stop={stop:.6e} max_step={max_step:.6e}",
    ]) + "\n"
    return {"strobe_flight_cells.spice": cells, "strobe_flight_params.spice": params,
            "strobe_flight_paths.spice": strobe_flight_paths(lengths)}


def strobe_runs(folder, header, netlists, corner, lengths=LENGTHS):
    """The strobe's flight and strobe_rx's delay in place at every length and strength (ps), and the run's CPU."""
    folder = Path(folder)
    log = sim.run_testbench("tb_strobe_flight", folder, strobe_flight_parts(header, netlists, corner, lengths=lengths))
    vectors = [vector for length in lengths for strength in STRENGTHS
               for vector in strobe_vectors(length, strength).values()]
    waves = read_wrdata(folder / "strobe_flight.data", vectors)
    return {"paths": reduce_strobe_paths(waves, corner["vdd"], lengths), "cpu_s": cpu_seconds(log)}


def reduce_strobe_paths(waves, vdd, lengths=LENGTHS):
    """reduce_strobe on each of the flight bench's paths, keyed by (length, strength).

    A path whose strobe does not reach strobe_rx's output edge for edge is kept as {"lost": why},
    because the slice cannot run at that strength over that length; a missing vector, or a
    length with no strength left, fails.
    """
    figures = {}
    for length in lengths:
        for strength in STRENGTHS:
            vectors = strobe_vectors(length, strength)
            try:
                named = {"time": waves["time"]} | {name: waves[vector] for name, vector in vectors.items()}
            except KeyError as error:
                raise CharacterisationError(f"strobe run, {length} mm, {strength} segments: no vector {error}") from None
            try:
                figures[(length, strength)] = reduce_strobe(named, vdd)
            except CharacterisationError as error:
                figures[(length, strength)] = {"lost": f"strobe run, {length} mm, {strength} segments: {error}"}
        if all("lost" in figures[(length, strength)] for strength in STRENGTHS):
            raise CharacterisationError(f"strobe run, {length} mm: the strobe is lost at every strength, "
                                        f"{figures[(length, STRENGTHS[-1])]['lost']}")
    return figures


def _following(starts, ends, name):
    """Median delay (ps) from each start to the one end within a period after it; raises on a lost or
    extra crossing, or when the delays spread by a tenth of a period."""
    delays = []
    for time in starts:
        later = ends[(ends > time) & (ends <= time + STROBE_PERIOD)]
        if later.size != 1:
            raise CharacterisationError(f"{later.size} crossings of the {name} within a period of the edge at "
                                        f"{time * 1e9:.2f} ns in the strobe run")
        delays.append(later[0] - time)
    delays = np.array(delays)
    if starts.size < 2 or np.ptp(delays) > 0.1 * STROBE_PERIOD:
        raise CharacterisationError(f"the {name} does not follow the strobe edge for edge in the strobe run")
    return 1e12 * float(np.median(delays))


def reduce_strobe(waves, vdd):
    t = waves["time"]
    level = vdd / 2
    differential = waves["v(stbp_in)"] - waves["v(stbn_in)"]
    figures = {}
    for edge, rising in (("rise", True), ("fall", False)):
        launches = crossings(t, waves["v(stb_qp)"], level, rising)
        launches = launches[(launches > STROBE_WINDOW[0]) & (launches < STROBE_WINDOW[1])]
        arrivals = crossings(t, differential, 0.0, rising)
        outputs = crossings(t, waves["v(stb_se)"], level, rising)
        figures[f"flight_{edge}_ps"] = _following(launches, arrivals, f"{edge} at strobe_rx's pads")
        reached = np.array([arrivals[arrivals > time][0] for time in launches])
        figures[f"rx_{edge}_ps"] = _following(reached, outputs, f"{edge} at strobe_rx's output")
    return figures


def strobe_figures(char, length, strength):
    """Flights from tx_strobe's output and strobe_rx's delays in place, rise and fall (ps)."""
    try:
        found = char["strobe"][str(length)][str(strength)]
        if "lost" in found:
            raise CharacterisationError(f"no strobe over {length} mm at {strength} segments: {found['lost']}")
        values = {key: float(found[key]) for key in STROBE_KEYS}
    except (KeyError, TypeError, ValueError) as error:
        raise CharacterisationError(f"no strobe run for {length} mm, {strength} segments: {error!r}") from None
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise CharacterisationError(f"strobe run for {length} mm, {strength} segments holds {values}")
    return values


# strobe path against supply

def supply_times(path_ps):
    """Step, settle and stop times (s) of the supply-step run for an expected path delay.

    SUPPLY_PERIODS whole strobe periods are measured on each side of the step, each edge
    with its whole path on one side of it.
    """
    path = path_ps * 1e-12
    if not (np.isfinite(path) and 0 < path < 10 * delayline.PERIOD):
        raise CharacterisationError(f"expected path delay {path_ps} ps is not plausible")
    step_at = SUPPLY_FIRST + path + SUPPLY_PERIODS * delayline.PERIOD
    settle = step_at + SUPPLY_RAMP + SUPPLY_SETTLE
    stop = settle + SUPPLY_PERIODS * delayline.PERIOD + path + 0.3e-9
    return step_at, settle, stop


def supply_step_parts(header, netlists, corner, code=HAND_SUPPLY_CODE, path_ps=HAND_SUPPLY_PATH_PS):
    """Generated parts of benches/tb_supply_step.sp: corner and cells, step and stop times, loads and the code."""
    if isinstance(code, bool) or int(code) != code or not 0 <= code < 256:
        raise CharacterisationError(f"delay code {code} is not 0 to 255")
    step_at, _, stop = supply_times(path_ps)
    cells = sim.include_text("model.characterise: corner and cells", header, netlists, [sim.STDCELLS])
    nmos, pmos = lane.clock_gate_widths(pin="ck")
    wires = {pin: wire for pin, _, wire in rxclock.DEMUX_CLOCK_PINS}
    flops = {pin: count for pin, count, _ in rxclock.DEMUX_CLOCK_PINS}
    params = "\n".join([
        "* generated by model.characterise: supply step, stop time and the slice's clock loads",
        f".param step_at={step_at:.6e} ramp={SUPPLY_RAMP:.6e} step_mv={SUPPLY_STEP_MV:g} stop={stop:.6e}",
        f".param slicers={lane.SLICERS_PER_PHASE} slicer_ck_nmos={nmos:g} slicer_ck_pmos={pmos:g} "
        f"slicer_ck_wire={lane.SLICER_PIN_WIRE_FF:g}",
        f".param demuxes={lane.DEMUXES_PER_PHASE} demux_ck2={flops['ck2'] * 2 * 0.3:g} "
        f"demux_ck4={flops['ck4'] * 2 * 0.3:g} demux_ck2_wire={wires['ck2']:g} demux_ck4_wire={wires['ck4']:g}",
    ]) + "\n"
    code_lines = [f"* generated by model.characterise: delay code {int(code)}, each control line to its rail"]
    code_lines += [f"R{pin} {pin} {'stb' if level else '0'} {CODE_OHMS:g}"
                   for pin, level in zip(delayline.CONTROL_PINS, delayline.controls(int(code)))]
    return {"supply_step_cells.spice": cells, "supply_step_params.spice": params,
            "supply_step_code.spice": "\n".join(code_lines) + "\n"}


def path_delays(t, waves, level, after, before, path):
    """Delays from differential input rises in (after, before) to their ck_even rise, and falls to ck_odd.

    The path is longer than a strobe period, so each input edge is matched to the first
    clock edge after it plus path less half a period.
    """
    differential = waves["v(s_inp)"] - waves["v(s_inn)"]
    found = {}
    for name, rising, clock in (("even", True, "v(ck_even)"), ("odd", False, "v(ck_odd)")):
        inputs = crossings(t, differential, 0.0, rising)
        inputs = inputs[(inputs > after) & (inputs < before)]
        outputs = crossings(t, waves[clock], level, True)
        start = path - delayline.PERIOD / 2
        delays = [outputs[outputs > time + start][0] - time for time in inputs if np.any(outputs > time + start)]
        if len(delays) < 2:
            raise CharacterisationError(f"too few {name} clock edges in the supply-step run")
        found[name] = np.array(delays)
    return found


def supply_sensitivity(folder, header, netlists, corner, code, path_ps):
    """Strobe path delay at one code before and after a supply step down of SUPPLY_STEP_MV.

    path_ps is the expected path delay, used only to place the measuring windows.
    Returns ps per mV (positive when a lower supply delays the strobe), the path delays
    and the run's CPU.
    """
    folder = Path(folder)
    step_at, settle, _ = supply_times(path_ps)
    log = sim.run_testbench("tb_supply_step", folder, supply_step_parts(header, netlists, corner, code, path_ps))
    vectors = [f"v({name})" for name in ("s_inp", "s_inn", "stb_se", "ck_even", "ck_odd")]
    figures = reduce_supply(read_wrdata(folder / "supply_step.data", vectors), corner["vdd"], step_at, settle,
                            path_ps * 1e-12)
    return figures | {"code": int(code), "cpu_s": cpu_seconds(log)}


def reduce_supply(waves, vdd, step_at, settle, path):
    """Path delays before the step and the change after it, as ps per mV of supply lost."""
    t = waves["time"]

    # edges whose whole path lies on one side of the step
    before = path_delays(t, waves, vdd / 2, SUPPLY_FIRST, step_at - path - 0.1e-9, path)
    after = path_delays(t, waves, vdd / 2, settle, t[-1] - path - 0.2e-9, path)
    figures = {"step_mv": SUPPLY_STEP_MV}
    for name in ("even", "odd"):
        figures[f"path_{name}_ps"] = 1e12 * float(np.mean(before[name]))
        figures[f"ps_per_mv_{name}"] = 1e12 * float(np.mean(after[name]) - np.mean(before[name])) / SUPPLY_STEP_MV
    figures["ps_per_mv"] = max(figures["ps_per_mv_even"], figures["ps_per_mv_odd"])
    return figures


# edges after short runs

# A weak driver is current-limited for much of an edge, so an edge that follows a short run
# does not add to the line's state the way its step response does: after one bit at
# strength 1 it reaches the slicer 20 to 50 ps early at tt. Each edge after a run of 1 to
# HISTORY_RUNS[-1] bits gets the difference that a transistor run shows against the step
# responses superposed.
HISTORY_RUNS = (1, 2, 3)
HISTORY_SETTLE = 2.0e-9
HISTORY_FIRST = 0.5e-9
HISTORY_WINDOW = (-0.2e-9, 1.8e-9)
HISTORY_EDGE = 40e-12
HISTORY_END_FRACTION = 0.03
HISTORY_NODES = ("pad", "bump", "core")


def history_edges():
    """Edges of the history run's input: (time of the 50 % point, level after, run before or None).

    From a settled low, each run length gets a pulse away from the level held, a step to the
    other level and a pulse away from that one, each followed by HISTORY_SETTLE.
    """
    edges, t, level = [], HISTORY_FIRST, 0
    for run in HISTORY_RUNS:
        for pulse in (True, False, True):
            if pulse:
                edges += [(t, 1 - level, None), (t + run * UI, level, run)]
                t += run * UI + HISTORY_SETTLE
            else:
                level = 1 - level
                edges.append((t, level, None))
                t += HISTORY_SETTLE
    return edges, t


def history_steps():
    """Times of the history run's first rising and first falling step, each between two settled levels."""
    edges, stop = history_edges()
    times = [time for time, _, _ in edges] + [stop]
    steps = {}
    for index, (time, level, run) in enumerate(edges):
        settled = time - (times[index - 1] if index else 0.0) >= HISTORY_SETTLE - 1e-15 or index == 0
        if run is None and settled and times[index + 1] - time >= HISTORY_SETTLE - 1e-15:
            steps.setdefault("rise" if level else "fall", time)
    if sorted(steps) != ["fall", "rise"]:
        raise CharacterisationError("the history pattern holds no settled rising and falling step")
    return steps


def history_parts(header, netlists, corner, lengths=LENGTHS, strengths=STRENGTHS):
    """Generated parts of benches/tb_pulse_history.sp: cells, stop time, din's pattern and one victim a length
    and strength."""
    vdd = corner["vdd"]
    edges, stop = history_edges()
    points = [(0.0, 0.0)]
    for time, level, _ in edges:
        points += [(time - HISTORY_EDGE / 2, (1 - level) * vdd), (time + HISTORY_EDGE / 2, level * vdd)]
    pwl = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
    title = "model.characterise for tb_pulse_history"
    lanes = [(f"_{length}_{strength}", length, "din", strength, ()) for length in lengths for strength in strengths]
    values = dict(stop=stop, max_step=driver.MAX_STEP, neighbour_ohms=NEIGHBOUR_OHMS)
    return {"history_cells.spice": driver.cells_text(title, header, netlists, lengths),
            "history_params.spice": driver.params_text(title, values),
            "history_stimulus.spice": f"* generated by {title}: din's pattern\nVdin din_src 0 PWL({pwl})\n",
            "history_lanes.spice": driver.victims_text(title, lanes, HISTORY_NODES)}


def history_run(folder, header, netlists, corner, lengths=LENGTHS):
    """The history run; returns its waveforms, the output resistance of each strength and the CPU seconds."""
    folder = Path(folder)
    log = sim.run_testbench("tb_pulse_history", folder, history_parts(header, netlists, corner, lengths))
    vectors = ["din"] + [driver.probe(f"_{length}_{strength}", node) for length in lengths for strength in STRENGTHS
                            for node in HISTORY_NODES]
    return {"waves": read_wrdata(folder / "history.data", vectors), "vdd": corner["vdd"], "cpu_s": cpu_seconds(log),
            "impedance": driver.impedance_of(log, corner["vdd"], STRENGTHS), "log": log, "lengths": tuple(lengths)}


def history_step_responses(run, corner_name):
    """The step responses as driver.step_responses gives them, from the history run's settled steps."""
    waves, vdd = run["waves"], run["vdd"]
    t = waves["time"]
    placed = history_steps()
    found = {edge: driver.crossings(t, waves["din"], vdd / 2, edge == "rise") for edge in placed}
    edges = {}
    for edge, time in placed.items():
        near = found[edge][np.abs(found[edge] - time) < 0.3e-9]
        if near.size != 1:
            raise CharacterisationError(f"the history run's input has no {edge} step near {time:.3g} s")
        edges[edge] = float(near[0])
    grid = np.arange(driver.WINDOW[0], driver.WINDOW[1] + driver.GRID_STEP / 2, driver.GRID_STEP)
    responses = {}
    for length in run.get("lengths", LENGTHS):
        for strength in STRENGTHS:
            tag = f"_{length}_{strength}"
            responses[(length, strength)] = {
                edge: {node: driver.edge_window(t, waves[driver.probe(tag, node)], t_edge, grid)
                       for node in HISTORY_NODES} for edge, t_edge in edges.items()}
    return dict(corner=corner_name, vdd=vdd, time=grid, responses=responses, impedance=run["impedance"],
                log=run["log"])


def reduce_history(char, run):
    """Each node's difference from the superposed step responses after each short run, on its own grid."""
    waves, vdd = run["waves"], run["vdd"]
    t = waves["time"]
    placed, _ = history_edges()
    found = crossings(t, waves["din"], vdd / 2)
    if found.size != len(placed):
        raise CharacterisationError(f"the history run's input crosses {found.size} times, not {len(placed)}")
    times = np.array([time for time, _, _ in placed])
    if np.max(np.abs(found - times)) > 0.3e-9:
        raise CharacterisationError("the history run's input edges are not where they were placed")
    signs = np.array([1 if level else -1 for _, level, _ in placed])
    grid = np.arange(HISTORY_WINDOW[0], HISTORY_WINDOW[1] + 0.5e-12, 1e-12)
    result = {"grid_ps": [HISTORY_WINDOW[0] * 1e12, 1.0, int(grid.size)], "edges": {}}
    for length in run.get("lengths", LENGTHS):
        for strength in usable_strengths(char, length):
            for node in ("bump", "core"):
                pair = edge_pair(char, length, strength, node, history=False)
                model = edges.superpose_edges(pair, found, signs, np.zeros(signs.size), t, pair.low)
                residual = waves[driver.probe(f"_{length}_{strength}", node)] - model
                swing = pair.high - pair.low
                for index, (_, level, run_length) in enumerate(placed):
                    if run_length is None:
                        continue
                    difference = np.interp(found[index] + grid, t, residual)
                    difference -= difference[0]
                    if abs(difference[-1]) > HISTORY_END_FRACTION * swing:
                        raise CharacterisationError(f"the difference after a run of {run_length} at {length} mm, "
                                                    f"{strength} segments has not settled in its window")
                    taper = np.clip((grid[-1] - grid) / 0.2e-9, 0, 1)
                    result["edges"].setdefault(str(length), {}).setdefault(str(strength), {}).setdefault(
                        "rise" if level else "fall", {}).setdefault(str(run_length), {})[node] = \
                        [round(float(value), 5) for value in difference * taper]
    return result


# slicer aperture

def aperture_stimulus(vdd, trials, slope_mv_per_ps=None):
    """The clock and one data source per trial (overdrive in mV, rising, offset in s), each crossing ref offset
    after the second clock edge, for the six slicers of tb_slicer_aperture.

    Each edge is a line from APERTURE_SWING_MV beyond ref to the overdrive, over APERTURE_EDGE, or at
    slope_mv_per_ps where one is given.
    """
    if slope_mv_per_ps is not None and not slope_mv_per_ps > 0:
        raise CharacterisationError(f"data slope of {slope_mv_per_ps} mV/ps")
    if len(trials) != len(APERTURE_SLOTS):
        raise CharacterisationError(f"{len(trials)} aperture trials, the testbench has {len(APERTURE_SLOTS)}")
    ref = vdd / 2
    swing = APERTURE_SWING_MV / 1000
    first, second = APERTURE_CLOCK
    clock = " ".join(f"{time:.5e} {level:.4g}" for time, level in (
        (0, 0), (first - 25e-12, 0), (first + 25e-12, vdd), (first + 0.475e-9, vdd), (first + 0.525e-9, 0),
        (second - 25e-12, 0), (second + 25e-12, vdd), (second + 0.475e-9, vdd), (second + 0.525e-9, 0)))
    lines = ["* generated by model.characterise: slicer clock and data sources", f"Vck ckin 0 PWL({clock})"]
    for index, ((overdrive, rising, offset), slot) in enumerate(zip(trials, APERTURE_SLOTS)):
        if rising != slot:
            raise CharacterisationError(f"aperture trial {index} is {'rising' if rising else 'falling'}, its slicer "
                                        f"is wired for a {'rising' if slot else 'falling'} edge")
        start = ref - swing if rising else ref + swing
        end = ref + overdrive / 1000 if rising else ref - overdrive / 1000

        # a linear edge from start to end crossing ref at second + offset
        edge = APERTURE_EDGE if slope_mv_per_ps is None else abs(end - start) / (slope_mv_per_ps * 1e9)
        slope = (end - start) / edge
        begin = second + offset - (ref - start) / slope
        lines.append(f"Vin{index} ins{index} 0 "
                     f"PWL(0 {start:.5f} {begin:.5e} {start:.5f} {begin + edge:.5e} {end:.5f})")
    return "\n".join(lines) + "\n"


def aperture_parts(header, netlists, corner, trials=None, slope_mv_per_ps=None):
    """Generated parts of tb_slicer_aperture at a corner. By default the eye edge's overdrive at 4 mV of Vref
    ripple, 100 and 300 mV, each crossing ref at the second clock edge."""
    if trials is None:
        trials = [(overdrive, rising, 0.0) for overdrive in (28.5, 100.0, 300.0) for rising in (True, False)]
    return {"aperture_cells.spice": sim.include_text("model.characterise: corner and cells", header, netlists,
                                                     [sim.STDCELLS]),
            "aperture_params.spice": f"* generated by model.characterise\n.param stop={APERTURE_STOP:.4e}\n",
            "aperture_stimulus.spice": aperture_stimulus(corner["vdd"], trials, slope_mv_per_ps)}


def aperture_overdrives(vref_figures):
    """Overdrives (mV) of the aperture run at the corner of a DAC run: from the eye's edge up."""
    from model import budget

    ripple = vref_figures.get("vref_ripple_mv")
    if ripple is None or not np.isfinite(ripple):
        raise CharacterisationError("no Vref ripple from the DAC run, so no overdrive for the aperture")
    return budget.aperture_overdrives_mv(ripple)


def aperture(folder, header, netlists, corner, overdrives, slope_mv_per_ps=None):
    """Time of the data crossing, against the slicer clock, at which each decision flips.

    Bisection over APERTURE_ROUNDS runs of tb_slicer_aperture, whose six slicers take the three
    overdrives (mV) in both directions. The aperture is the spread of the flip times over
    overdrives and directions. A case whose decision is wrong or undecided at an end of the
    search has no flip inside it, so the slicer cannot take that overdrive in time: the aperture
    is then the whole search and the case is listed as unresolved. The data edges follow
    aperture_stimulus, at slope_mv_per_ps where one is given.
    """
    vdd = corner["vdd"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    overdrives = tuple(float(value) for value in overdrives)
    if not overdrives or min(overdrives) <= 0:
        raise CharacterisationError("the aperture needs overdrives above 0 mV")
    cases = [(overdrive, rising) for overdrive in overdrives for rising in (True, False)]
    if len(cases) != len(APERTURE_SLOTS):
        raise CharacterisationError(f"{len(overdrives)} overdrives, the aperture testbench takes "
                                    f"{len(APERTURE_SLOTS) // 2}")
    early = dict.fromkeys(cases, APERTURE_SEARCH[0])
    late = dict.fromkeys(cases, APERTURE_SEARCH[1])
    cpu = 0.0
    clock_cross = None
    unresolved = {}

    # both ends of the search first, then the bisection
    runs = [("early", "early"), ("late", "late")]
    runs += [(f"round{round_}", "mid") for round_ in range(1, APERTURE_ROUNDS + 1)]
    for run_name, kind in runs:
        if kind == "early":
            offsets = early
        elif kind == "late":
            offsets = late
        elif len(unresolved) == len(cases):
            break
        else:
            offsets = {case: 0.5 * (early[case] + late[case]) for case in cases}
        parts = aperture_parts(header, netlists, corner, [(*case, offsets[case]) for case in cases], slope_mv_per_ps)
        run_folder = folder / run_name
        log = sim.run_testbench("tb_slicer_aperture", run_folder, parts)
        cpu += cpu_seconds(log)
        waves = read_wrdata(run_folder / "aperture.data", APERTURE_VECTORS)
        t = waves["time"]
        if clock_cross is None:
            crossing = crossings(t, waves["v(ck0)"], vdd / 2, True)
            if crossing.size < 2:
                raise CharacterisationError("slicer clock does not reach its second edge")
            clock_cross = crossing[1] - APERTURE_CLOCK[1]
        for index, case in enumerate(cases):
            if kind == "mid" and case in unresolved:
                continue
            level = waves[f"v(q{index})"][-1]

            # near the flip time the slicer resolves slowly, so only the ends of the search must be clean
            if kind != "mid" and abs(level - vdd / 2) < 0.3 * vdd:
                unresolved.setdefault(case, f"output undecided ({level:.3f} V) with the data {kind}")
                continue
            new = (level > vdd / 2) == case[1]
            if kind == "early" and not new:
                unresolved.setdefault(case, "data well before the clock missed")
            if kind == "late" and new:
                unresolved.setdefault(case, "data well after the clock taken")
            if kind == "mid":
                if new:
                    early[case] = offsets[case]
                else:
                    late[case] = offsets[case]

    def name(case):
        return f"{case[0]:g}mv_{'rise' if case[1] else 'fall'}"

    flips = {case: 0.5 * (early[case] + late[case]) - clock_cross for case in cases if case not in unresolved}
    if unresolved:
        values = np.array(APERTURE_SEARCH) - clock_cross
    else:
        values = np.array(list(flips.values()))
    edge_slope = slope_mv_per_ps or (APERTURE_SWING_MV + overdrives[0]) / (APERTURE_EDGE * 1e12)
    return {"aperture_ps": 1e12 * float(np.ptp(values)), "sampling_ps": 0.5e12 * float(values.min() + values.max()),
            "edge_slope_mv_per_ps": float(edge_slope),
            "flip_ps": {name(case): 1e12 * value for case, value in flips.items()},
            "unresolved": {name(case): reason for case, reason in unresolved.items()},
            "overdrives_mv": list(overdrives),
            "resolution_ps": 1e12 * (APERTURE_SEARCH[1] - APERTURE_SEARCH[0]) / 2 ** APERTURE_ROUNDS,
            "cpu_s": cpu}


# the characterisation: one JSON-ready dict

def _grid_of(time_s, step_ps):
    """Start, step and count (ps) of a resampled grid inside time_s."""
    start = float(np.ceil(time_s[0] * 1e12 / step_ps - 1e-9) * step_ps)
    count = int(np.floor((time_s[-1] * 1e12 - start) / step_ps + 1e-9)) + 1
    return [start, float(step_ps), count]


def _resample(time_s, values, grid):
    start, step, count = grid
    return [round(float(value), 5) for value in np.interp((start + step * np.arange(count)) * 1e-12, time_s, values)]


def grid_times(grid):
    """The times (s) of a [start, step, count] grid in ps."""
    start, step, count = grid
    if count < 8 or step <= 0:
        raise CharacterisationError(f"grid {grid} is too short or not increasing")
    return (start + step * np.arange(int(count))) * 1e-12


def assemble(corner_name, corner, steps, crosstalk, launch_figures, strobe_rx, tree, delay_table, vref_figures,
             aperture_figures, supply=None, edge_step_ps=1, crosstalk_step_ps=1, edge_span_ps=None, generator="",
             lengths=LENGTHS, lane_aperture=None):
    """The characterisation of one corner from the block runs' results, over the channels of lengths.

    lane_aperture is the aperture search at the lane's slope, which the characterisation must hold.
    """
    span = np.asarray(steps["time"])
    if edge_span_ps:
        span = span[(span >= edge_span_ps[0] * 1e-12) & (span <= edge_span_ps[1] * 1e-12)]
    edge_grid = _grid_of(span, edge_step_ps)
    crosstalk_grid = _grid_of(np.asarray(crosstalk["time"]), crosstalk_step_ps)
    responses, unusable = {}, {}
    for (length, strength), pair in steps["responses"].items():
        if length not in lengths or strength not in STRENGTHS:
            continue
        unsettled = settling_failure(steps["time"], pair)
        if unsettled:
            unusable.setdefault(str(length), {})[str(strength)] = f"{length} mm, {strength} segments: {unsettled}"
            continue
        responses.setdefault(str(length), {})[str(strength)] = {
            edge: {node: _resample(steps["time"], pair[edge][node], edge_grid) for node in ("bump", "core")}
            for edge in ("rise", "fall")}
    neighbours = {}
    for (length, strength, level), pair in crosstalk["responses"].items():
        neighbours.setdefault(str(length), {}).setdefault(str(strength), {})["high" if level else "low"] = {
            edge: {node: _resample(crosstalk["time"], pair[edge][node], crosstalk_grid) for node in ("bump", "core")}
            for edge in ("rise", "fall")}
    codes, rise, fall = delayline.check_table(delay_table)
    result = {
        "generator": generator,
        "corner": corner_name,
        "vdd": float(corner["vdd"]),
        "temp": float(corner["temp"]),
        "ui_ps": round(UI * 1e12, 6),
        "edge_grid_ps": edge_grid,
        "edges": responses,
        "crosstalk_grid_ps": crosstalk_grid,
        "crosstalk": neighbours,
        "neighbour": {"ohms": NEIGHBOUR_OHMS, "edge_ps": NEIGHBOUR_EDGE_PS,
                      "launch_ps": txbench.OUTPUT_DELAY * 1e12, "offsets": [lane.OFFSET_A, lane.OFFSET_C]},
        "launch": {key: float(value) for key, value in launch_figures.items() if key.endswith("_ps")},
        "strobe_rx": {"delay_ps": float(strobe_rx["strobe_rx_delay_ps"]),
                      "duty_ps": float(strobe_rx["strobe_rx_duty_error_ps"])},
        "tree": {"insertion_ps": float(tree["clktree_insertion_ps"]), "duty_ps": float(tree["clktree_duty_error_ps"]),
                 "skew_ps": float(tree["clktree_skew_ps"])},
        "delay": {"codes": [int(code) for code in codes], "rise_ps": [float(value) for value in rise],
                  "fall_ps": [float(value) for value in fall]},
        "vref": {"levels_v": [float(level) for _, level in vref_figures["vref_table"]],
                 "ripple_mv": float(vref_figures["vref_ripple_mv"]) if "vref_ripple_mv" in vref_figures else None},
        "aperture": {**{key: value for key, value in aperture_figures.items() if key != "cpu_s"},
                     "lane_slope": None if lane_aperture is None else
                     {key: value for key, value in lane_aperture.items() if key != "cpu_s"}},
        "lengths_mm": [int(length) for length in lengths],
        "unusable": unusable,
        "supply": None if supply is None else {key: value for key, value in supply.items() if key != "cpu_s"},
        "cpu_s": {},
    }
    if launch_figures.get("length_mm", LAUNCH_LENGTH) != LAUNCH_LENGTH:
        result["launch_length_mm"] = int(launch_figures["length_mm"])
    check(result)
    return calibrate_launch(result)


REQUIRED = ("corner", "vdd", "ui_ps", "edge_grid_ps", "edges", "crosstalk_grid_ps", "crosstalk", "neighbour", "launch",
            "strobe_rx", "tree", "delay", "vref", "aperture")


def strobe_lost(char, length, strength):
    """True where the strobe run found no strobe at strobe_rx's output over length at strength."""
    try:
        return "lost" in char["strobe"][str(length)][str(strength)]
    except (KeyError, TypeError):
        return False


def unusable(char, length, strength):
    """Why the slice cannot run over length at strength, or None: its strobe is lost, or its step
    responses do not settle within their window."""
    reasons = [char["strobe"][str(length)][str(strength)]["lost"]] if strobe_lost(char, length, strength) else []
    reasons += [reason for reason in [(char.get("unusable") or {}).get(str(length), {}).get(str(strength))] if reason]
    return "; ".join(reasons) or None


def usable_strengths(char, length):
    return [strength for strength in STRENGTHS if not unusable(char, length, strength)]


def settling_failure(time, pair):
    """Why a length and strength's step responses cannot be superposed, or None."""
    for node in ("bump", "core"):
        try:
            edges.EdgePair(time, pair["rise"][node], pair["fall"][node])
        except ValueError as error:
            return f"{node} step responses: {error}"
    return None


def lengths_of(char):
    """The channel lengths (mm) a characterisation covers; case files written before 16 mm hold 4 and 8."""
    return tuple(int(length) for length in char.get("lengths_mm", LENGTHS))


def check(char):
    """Raise CharacterisationError on a characterisation that misses a part or holds garbage."""
    if not isinstance(char, dict):
        raise CharacterisationError("characterisation is not a mapping")
    missing = [key for key in REQUIRED if key not in char]
    if missing:
        raise CharacterisationError(f"characterisation lacks {missing}")
    if abs(char["ui_ps"] - UI * 1e12) > 1e-6:
        raise CharacterisationError(f"UI of {char['ui_ps']} ps where the slice runs {UI * 1e12:g} ps")
    for length in lengths_of(char):
        if not usable_strengths(char, length):
            reasons = "; ".join(unusable(char, length, strength) for strength in STRENGTHS)
            raise CharacterisationError(f"no strength is usable over {length} mm: {reasons}")
        for strength in usable_strengths(char, length):
            edge_pair(char, length, strength)
            neighbour(char, length, strength)
    for key in ("data_ps", "strobe_rise_ps", "strobe_fall_ps", "strobe_rx_in_situ_ps"):
        if not np.isfinite(char["launch"].get(key, np.nan)):
            raise CharacterisationError(f"launch lacks {key}")
    if "strobe" in char:
        for length in lengths_of(char):
            kept = usable_strengths(char, length)
            if not kept:
                raise CharacterisationError(f"the strobe is lost over {length} mm at every usable strength")
            for strength in kept:
                strobe_figures(char, length, strength)
    delay_codes(char)
    # A DAC whose steps are out of order is judged by its own rows; the model still runs on its levels.
    vref_levels(char)
    for key in ("aperture_ps", "sampling_ps"):
        if not np.isfinite(char["aperture"].get(key, np.nan)):
            raise CharacterisationError(f"aperture lacks {key}")
        if not np.isfinite((char["aperture"].get("lane_slope") or {}).get(key, np.nan)):
            raise CharacterisationError(f"aperture at the lane's slope lacks {key}")
    return char


def edge_pair(char, length, strength, node="core", history=True):
    """Step responses of one node, with the corrections after short runs when the characterisation holds them."""
    try:
        pair = char["edges"][str(length)][str(strength)]
        time = grid_times(char["edge_grid_ps"])
        after_runs = {}
        if history and char.get("history"):
            window = grid_times(char["history"]["grid_ps"])
            for edge, runs in char["history"]["edges"][str(length)][str(strength)].items():
                for run, nodes in runs.items():
                    after_runs[(1 if edge == "rise" else -1, int(run))] = np.interp(time, window, nodes[node],
                                                                                   left=0.0, right=0.0)
        return edges.EdgePair(time, pair["rise"][node], pair["fall"][node], after_runs)
    except (KeyError, TypeError) as error:
        raise CharacterisationError(f"no edge responses for {length} mm, {strength} segments, {node}: {error!r}") from None


def neighbour(char, length, strength, node="core"):
    try:
        held = char["crosstalk"][str(length)][str(strength)]
        return edges.Crosstalk(grid_times(char["crosstalk_grid_ps"]), held["low"]["rise"][node],
                               held["low"]["fall"][node], held["high"]["rise"][node], held["high"]["fall"][node])
    except (KeyError, TypeError) as error:
        raise CharacterisationError(f"no crosstalk for {length} mm, {strength} segments, {node}: {error!r}") from None


def delay_codes(char):
    """Rising and falling delay (ps) of all 256 codes, linearly interpolated between the measured codes."""
    table = {"code": char["delay"]["codes"], "rise_ps": char["delay"]["rise_ps"], "fall_ps": char["delay"]["fall_ps"]}
    codes, rise, fall = delayline.check_table(table)
    if codes[-1] != 255:
        raise CharacterisationError("delay table does not reach code 255")
    every = np.arange(256)
    return np.interp(every, codes, rise), np.interp(every, codes, fall)


def vref_levels(char):
    levels = np.asarray(char["vref"]["levels_v"], dtype=float)
    if levels.shape != (64,) or not np.all(np.isfinite(levels)):
        raise CharacterisationError("Vref table must hold 64 finite levels")
    return levels


# the case file

def write_case(path, char):
    path = Path(path)
    text = json.dumps(check(char), separators=(",", ":"))
    path.write_text(text + "\n")
    return len(text)


def read_case(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no characterisation at {path}")
    try:
        char = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharacterisationError(f"{path}: not JSON ({error})") from None
    if not isinstance(char, dict) or next(iter(char), None) != "generator":
        raise CharacterisationError(f"{path}: first key must name the generator")
    return check(char)


# the whole characterisation of one corner

def predicted_code(char, length, strength=4):
    """Code at which training should centre: the first zero of the even clock's offset from the bit centre
    whose passing run cannot touch code 0."""
    from model import timing

    even, _ = timing.clock_phases_ps(char, length, strength)
    offset = timing.offset_from_centre(even, timing.eye_centre_ps(char, length, strength))
    start = int(np.ceil(0.4 * timing.codes_per_ui(char)))
    for code in range(max(start, 1), 256):
        if offset[code - 1] < 0 <= offset[code]:
            return code if abs(offset[code]) <= abs(offset[code - 1]) else code - 1
    raise CharacterisationError(f"no code centres the even clock over {length} mm")


def path_estimate_ps(char, code):
    """strobe_rx, the line at code and the tree, from their block figures."""
    rise, _ = delay_codes(char)
    return char["strobe_rx"]["delay_ps"] + rise[code] + char["tree"]["insertion_ps"]


def block_runs(folder, header, netlists, corner_name, corner, jobs=3, measured=None, note=print, lengths=LENGTHS):
    """Every block run the model needs that measured lacks, at most `jobs` ngspice runs at once.

    Each run has its own folder and returns its own result, and the runs share nothing else, so
    they go side by side. The channel runs cover lengths, and the launch run goes through 8 mm,
    or through the one length given when 8 mm is not among them. Returns a copy of measured with
    the new results, and the CPU seconds of each run made here.
    """
    from concurrent.futures import ThreadPoolExecutor

    folder = Path(folder)
    measured = dict(measured or {})
    named = (corner_name, corner)
    lengths = tuple(lengths)
    through = LAUNCH_LENGTH if LAUNCH_LENGTH in lengths else lengths[0]

    def sub(name):
        path = folder / name
        path.mkdir(parents=True, exist_ok=True)
        return path

    tasks = {
        "crosstalk": lambda: driver.crosstalk_responses(sub("crosstalk"), header, netlists, named, lengths=lengths,
                                                        neighbour_ohms=NEIGHBOUR_OHMS, edge_ps=NEIGHBOUR_EDGE_PS),
        "launch": lambda: launch(sub("launch"), header, netlists, corner, length=through),
        "aperture": lambda: aperture(sub("aperture"), header, netlists, corner, aperture_overdrives(measured["vref"])),
        "aperture_lane": lambda: aperture(sub("aperture_lane"), header, netlists, corner,
                                          aperture_overdrives(measured["vref"]), LANE_SLOPE_MV_PER_PS),
        "delay_table": lambda: delayline.characterise(sub("delay"), header, netlists, corner, parts=DELAY_PARTS),
        "vref": lambda: vref.characterise(sub("vref"), header, netlists, corner),
        "strobe_rx": lambda: strobe.characterise_rx(sub("strobe_rx"), header, netlists, corner),
        "tree": lambda: rxclock.characterise(sub("rxclock"), header, netlists, corner),
        "history": lambda: history_run(sub("history"), header, netlists, corner, lengths),
        "strobe": lambda: strobe_runs(sub("strobe"), header, netlists, corner, lengths),
    }
    cpu = {}

    # A run whose result gives no CPU time is noted with its wall time, which includes its wait for a core,
    # and is left out of the CPU figures.
    def timed(name):
        started = time.time()
        result = tasks[name]()
        seconds = result.get("cpu_s") if isinstance(result, dict) and "cpu_s" in result else None
        if seconds is None and isinstance(result, dict) and "log" in result:
            seconds = cpu_seconds(result["log"])
        if seconds is None:
            note(f"{name} run: {time.time() - started:.0f} s of wall time")
        else:
            cpu[name] = seconds
            note(f"{name} run: {seconds:.0f} s")
        if name == "delay_table":
            return result["table"]
        return result

    # the apertures are taken from the overdrive that the Vref ripple leaves, so they follow the DAC run
    wanted = [name for name in tasks if name not in measured]
    after_dac = ("aperture", "aperture_lane")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: pool.submit(timed, name) for name in wanted if name not in after_dac}
        if "vref" in futures:
            measured["vref"] = futures["vref"].result()
        for name in after_dac:
            if name in wanted:
                futures[name] = pool.submit(timed, name)
        results = {name: future.result() for name, future in futures.items()}
    measured.update(results)
    return measured, cpu


def run_blocks(folder, header, netlists, corner_name, corner, jobs=3, measured=None, note=print, lengths=LENGTHS):
    """Every block run the model needs, at most `jobs` ngspice runs at once; measured results are reused.

    measured may hold "history", "steps", "delay_table", "vref", "strobe_rx", "tree" and the other
    task names of block_runs() from runs the caller has already made, and "cpu_s", the CPU seconds
    of those runs. The step responses are taken from the history run's settled steps unless given.
    Returns the characterisation (without the supply term) and the CPU seconds of each run.
    """
    measured = dict(measured or {})
    cpu = dict(measured.pop("cpu_s", {}))
    measured, made = block_runs(folder, header, netlists, corner_name, corner, jobs=jobs, measured=measured,
                                note=note, lengths=lengths)
    cpu.update(made)
    lengths = tuple(lengths)
    if "steps" not in measured:
        measured["steps"] = history_step_responses(measured["history"], corner_name)
    if "history" not in cpu and "cpu_s" in measured["history"]:
        cpu["history"] = measured["history"]["cpu_s"]
    char = assemble(corner_name, corner, measured["steps"], measured["crosstalk"], measured["launch"],
                    measured["strobe_rx"], measured["tree"], measured["delay_table"], measured["vref"],
                    measured["aperture"], lengths=lengths, lane_aperture=measured["aperture_lane"])
    char["history"] = reduce_history(char, measured["history"])
    paths = measured["strobe"]["paths"]
    char["strobe"] = {str(length): {str(strength): dict(lost=paths[(length, strength)]["lost"])
                                    if "lost" in paths[(length, strength)] else
                                    {key: paths[(length, strength)][key] for key in STROBE_KEYS}
                                    for strength in STRENGTHS} for length in lengths}
    for length in lengths:
        for strength in STRENGTHS:
            if unusable(char, length, strength):
                note(f"{unusable(char, length, strength)}; training cannot choose that strength")
    check(char)
    char["cpu_s"] = cpu
    char["launch_check"] = {"core_t": measured["launch"].get("core_t"), "core_v": measured["launch"].get("core_v"),
                            "bits": measured["launch"].get("bits")}
    return char


def add_supply(char, folder, header, netlists, corner, code):
    figures = supply_sensitivity(Path(folder) / "supply", header, netlists, corner, code, path_estimate_ps(char, code))
    char["supply"] = {key: value for key, value in figures.items() if key != "cpu_s"}
    char.setdefault("cpu_s", {})["supply"] = figures["cpu_s"]
    return char


def _resample_tree(tree, old, grid):
    if isinstance(tree, dict):
        return {key: _resample_tree(value, old, grid) for key, value in tree.items()}
    return _resample(old, tree, grid)


def coarse(char):
    """A copy small enough to commit: edges and crosstalk resampled, the launch waveform dropped."""
    small = {key: value for key, value in char.items() if key != "launch_check"}
    old = grid_times(char["edge_grid_ps"])
    grid = _grid_of(old[(old >= CASE_EDGE_SPAN_PS[0] * 1e-12) & (old <= CASE_EDGE_SPAN_PS[1] * 1e-12)],
                    CASE_EDGE_STEP_PS)
    small["edge_grid_ps"], small["edges"] = grid, _resample_tree(char["edges"], old, grid)
    old = grid_times(char["crosstalk_grid_ps"])
    grid = _grid_of(old, CASE_CROSSTALK_STEP_PS)
    small["crosstalk_grid_ps"], small["crosstalk"] = grid, _resample_tree(char["crosstalk"], old, grid)
    if char.get("history"):
        old = grid_times(char["history"]["grid_ps"])
        grid = _grid_of(old, CASE_EDGE_STEP_PS)
        small["history"] = {"grid_ps": grid, "edges": _resample_tree(char["history"]["edges"], old, grid)}
    return small


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the blocks for the model at one corner")
    parser.add_argument("--case", type=Path, required=True, help="case file to write")
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    parser.add_argument("--folder", type=Path, default=ROOT / "build/model/case")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--reuse", action="store_true", help="take the block runs of the last call in this folder")
    args = parser.parse_args(argv)

    corner = sim.CORNERS[args.corner]
    folder = (args.folder / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = sim.header_path(folder, corner)
    netlist = folder / "cells.spice"
    sim.write_leaf_netlist(netlist, extracted=("strobe_delay",))
    kept = folder / "blocks.pickle"
    if args.reuse and kept.is_file():
        char = pickle.loads(kept.read_bytes())
    else:
        char = run_blocks(folder, header, [netlist], args.corner, corner, jobs=args.jobs)
        kept.write_bytes(pickle.dumps(char))
    code = predicted_code(char, 8)
    add_supply(char, folder, header, [netlist], corner, code)
    generator = (f"generated by python3 -m model.characterise --case {args.case} (corner {args.corner}, schematic "
                 f"netlists of circuits/ with strobe_delay extracted from its layout by make extract, ngspice, "
                 f"one run of each block deck)")
    case = {"generator": generator, **{key: value for key, value in coarse(char).items() if key != "generator"},
            "sources": sources.record()}
    size = write_case(args.case, case)
    print(f"wrote {args.case} ({size} bytes); CPU seconds: {json.dumps(char['cpu_s'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

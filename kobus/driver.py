"""Driver step responses and the serialiser check, on transistors."""

from pathlib import Path

import numpy as np

from kobus import sim, txbench
from kobus.waves import as_waveform, crossings, first_crossing, read_wrdata

STEP_RISE = 1.0e-9
STEP_FALL = 7.0e-9
STEP_STOP = 13.0e-9
WINDOW = (-0.2e-9, 5.8e-9)
GRID_STEP = 1e-12
MAX_STEP = 5e-12
NEIGHBOUR_OHMS = 40.0
SLICER_LOADS = 2


def channel_path(length, channels=None):
    """The channel file for a length in mm: channels[length] if given, else channel/channel_<N>mm.spice."""
    path = Path(channels[length]) if channels and length in channels else sim.ROOT / f"channel/channel_{length}mm.spice"
    if not path.is_file():
        raise FileNotFoundError(f"no channel model for {length} mm at {path}")
    return path


def _includes(header, netlists, extra=()):
    files = [Path(header), sim.STDCELLS, *map(Path, netlists), *map(Path, extra)]
    for path in files:
        if not Path(path).is_file():
            raise FileNotFoundError(f"missing netlist {path}")
    return "\n".join(f".include {Path(path).resolve()}" for path in files) + "\n"


def _enables(strength):
    if strength not in (1, 2, 3, 4):
        raise ValueError(f"strength {strength} is not 1 to 4 segments")
    return " ".join("vdd" if k < strength else "0" for k in range(4))


def _receiver(tag, bump, vref):
    """pad_esd_rx on a bump and two slicer inputs (even and odd) on its core, clocks held in reset."""
    lines = [f"Xrx{tag} {bump} core{tag} vdd 0 pad_esd_rx"]
    lines += [f"Xsl{tag}{k} core{tag} {vref} 0 slq{tag}{k} slqb{tag}{k} vdd 0 rx_slicer" for k in range(SLICER_LOADS)]
    return lines


def _lane(tag, length, din, strength, vdd_driver, neighbour_bits, vdd, t_first, neighbour_ohms=NEIGHBOUR_OHMS,
          neighbour_lines=None):
    """tx_driver, pad_esd_tx, a channel and the receive pads for one victim; neighbours on a and c.

    The neighbours send neighbour_bits through bench drivers, or neighbour_lines
    (SPICE lines driving a<tag> and c<tag>) when given.
    """
    lines = [f"Xdrv{tag} {din} {_enables(strength)} pad{tag} {vdd_driver} 0 tx_driver",
             f"Xtx{tag} bumptx{tag} pad{tag} {vdd_driver} 0 pad_esd_tx",
             f"Xch{tag} a{tag} bumptx{tag} c{tag} afar{tag} bump{tag} cfar{tag} channel_{length}mm"]
    lines += _receiver(tag, f"bump{tag}", "vref")
    lines += [f"Xrxa{tag} afar{tag} corea{tag} vdd 0 pad_esd_rx", f"Xrxc{tag} cfar{tag} corec{tag} vdd 0 pad_esd_rx"]
    if neighbour_lines is not None:
        return lines + list(neighbour_lines)
    for side, bits in zip("ac", neighbour_bits):
        lines.append(txbench.neighbour_source(bits, vdd, f"{side}{tag}", t_first, r_ohm=neighbour_ohms).strip())
    return lines


def _common(corner_vdd):
    return [f"Vvdd vdd 0 {corner_vdd:.4g}", f"Vref vref 0 {corner_vdd / 2:.4g}"]


def edge_window(t, v, t_edge, grid):
    """v resampled on t_edge + grid; raises if the run does not cover the window."""
    t, v = as_waveform(t, v)
    times = t_edge + grid
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError(f"window {times[0]:.4g} to {times[-1]:.4g} s is outside the run")
    return np.interp(times, t, v)


def step_responses(folder, header, netlists, corner, lengths=(4, 8), strengths=(1, 2, 3, 4), channels=None,
                   neighbour_ohms=NEIGHBOUR_OHMS):
    """Rising and falling step responses of tx_driver through pads and channel, one ngspice run.

    Each (length, strength) gets its own driver, channel and receive pads side by side in
    one deck. din steps up at STEP_RISE and down at STEP_FALL through a kit buffer; the
    neighbour traces are held low by bench drivers of neighbour_ohms. A second set of
    drivers with the pad held at mid-rail gives the pull-up and pull-down resistance of
    each strength from the operating point.

    Returns dict(corner, vdd, time, responses, impedance): time is the grid relative to
    the 50 % point of the din step; responses[(length, strength)][edge][node] with edge
    "rise" or "fall" and node "pad" (driver output), "bump" (RX microbump) or "core"
    (pad_esd_rx core); impedance[strength] = dict(pull_up, pull_down) in ohms.
    """
    name, values = (corner, sim.CORNERS[corner]) if isinstance(corner, str) else corner
    vdd = values["vdd"]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lengths, strengths = tuple(lengths), tuple(strengths)
    if not lengths or not strengths:
        raise ValueError("no length or no strength to run")

    channel_files = sorted({channel_path(length, channels) for length in lengths})
    lines = [f"* tx_driver step responses, corner {name}", _includes(header, netlists, channel_files)]
    lines += _common(vdd)
    lines += ["* din step through a kit buffer",
              f"Vdin din_src 0 PWL(0 0 {STEP_RISE - 20e-12:.6e} 0 {STEP_RISE + 20e-12:.6e} {vdd:.4g} "
              f"{STEP_FALL - 20e-12:.6e} {vdd:.4g} {STEP_FALL + 20e-12:.6e} 0)",
              "Xdinbuf din din_src vdd 0 sg13g2_buf_4"]
    quiet = np.zeros(8, dtype=np.uint8)
    for length in lengths:
        for strength in strengths:
            lines += _lane(f"_{length}_{strength}", length, "din", strength, "vdd", (quiet, quiet), vdd,
                           txbench.FIRST_LAUNCH, neighbour_ohms=neighbour_ohms)

    lines.append("* output resistance at mid-rail")
    for strength in strengths:
        for edge, level in (("up", "vdd"), ("dn", "0")):
            lines += [f"Xz{edge}{strength} {level} {_enables(strength)} z{edge}{strength} vdd 0 tx_driver",
                      f"Vz{edge}{strength} z{edge}{strength} 0 {vdd / 2:.4g}"]

    tags = [f"_{length}_{strength}" for length in lengths for strength in strengths]
    vectors = ["v(din)"] + [f"v({node}{tag})" for tag in tags for node in ("pad", "bump", "core")]
    data_file = folder / f"steps_{name}.txt"
    lines += [".control", "op"]
    lines += [f"print i(vz{edge}{strength})" for strength in strengths for edge in ("up", "dn")]
    lines += [f"tran 1p {STEP_STOP:.4e} 0 {MAX_STEP:.1e}", "rusage all", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data_file} {' '.join(vectors)}", ".endc", ".end"]
    deck = folder / f"steps_{name}.cir"
    deck.write_text("\n".join(lines) + "\n")
    log = sim.run(deck, folder)

    impedance = {}
    for strength in strengths:
        currents = {edge: _printed(log, f"i(vz{edge}{strength})") for edge in ("up", "dn")}
        impedance[strength] = dict(pull_up=(vdd / 2) / abs(currents["up"]), pull_down=(vdd / 2) / abs(currents["dn"]))

    data = read_wrdata(data_file, vectors)
    t = data["time"]
    edges = {"rise": first_crossing(t, data["v(din)"], vdd / 2, True, after=STEP_RISE - 0.5e-9),
             "fall": first_crossing(t, data["v(din)"], vdd / 2, False, after=STEP_FALL - 0.5e-9)}
    grid = np.arange(WINDOW[0], WINDOW[1] + GRID_STEP / 2, GRID_STEP)
    responses = {}
    for length in lengths:
        for strength in strengths:
            tag = f"_{length}_{strength}"
            responses[(length, strength)] = {
                edge: {node: edge_window(t, data[f"v({node}{tag})"], t_edge, grid) for node in ("pad", "bump", "core")}
                for edge, t_edge in edges.items()}
    return dict(corner=name, vdd=vdd, time=grid, responses=responses, impedance=impedance, log=log)


CROSSTALK_EDGES = {"rise": 1.0e-9, "fall": 5.0e-9}
CROSSTALK_STOP = 9.0e-9
CROSSTALK_WINDOW = (-0.2e-9, 3.8e-9)


def aggressor_source(net, vdd, times, r_ohm, edge_ps):
    """A neighbour's bench driver: a PWL rising at times[0] and falling at times[1] (50 % points) behind r_ohm."""
    edge = edge_ps * 1e-12
    rise, fall = times
    if not (0 < edge < fall - rise):
        raise ValueError(f"edge of {edge_ps} ps does not fit between {rise:.3g} s and {fall:.3g} s")
    points = [(0.0, 0.0), (rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    pwl = " ".join(f"{t:.6e} {level:.4g}" for t, level in points)
    return [f"Vag{net} ag{net}_src 0 PWL({pwl})", f"Rag{net} ag{net}_src {net} {r_ohm:.4g}"]


def crosstalk_responses(folder, header, netlists, corner, lengths=(4, 8), strengths=(1, 2, 3, 4), channels=None,
                        neighbour_ohms=60.0, edge_ps=120.0):
    """Responses at the victim's bump and core to each neighbour's rising and falling step.

    Each (length, strength, victim level) gets a lane whose victim tx_driver holds its pad
    low or high, so the victim's own output resistance is the one that damps the
    crosstalk. Neighbour a steps up and then down from a bench driver of neighbour_ohms
    with edge_ps edges, while neighbour c is held low by the same driver. The channel is
    symmetric about the victim, so c's responses are a's.

    Returns dict(corner, vdd, time, responses): time is the grid relative to the 50 %
    point of the neighbour's source step; responses[(length, strength, level)][edge][node]
    with edge "rise" or "fall" and node "bump" or "core".
    """
    name, values = (corner, sim.CORNERS[corner]) if isinstance(corner, str) else corner
    vdd = values["vdd"]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lengths, strengths = tuple(lengths), tuple(strengths)
    if not lengths or not strengths:
        raise ValueError("no length or no strength to run")

    channel_files = sorted({channel_path(length, channels) for length in lengths})
    lines = [f"* neighbour crosstalk into a held tx_driver, corner {name}", _includes(header, netlists, channel_files)]
    lines += _common(vdd)
    lines += ["* victim inputs held through kit buffers", "Vlow low_src 0 0", f"Vhigh high_src 0 {vdd:.4g}",
              "Xlowbuf din_low low_src vdd 0 sg13g2_buf_4", "Xhighbuf din_high high_src vdd 0 sg13g2_buf_4"]
    tags = []
    for length in lengths:
        for strength in strengths:
            for level in (0, 1):
                tag = f"_{length}_{strength}_{level}"
                neighbours = aggressor_source(f"a{tag}", vdd, (CROSSTALK_EDGES["rise"], CROSSTALK_EDGES["fall"]),
                                              neighbour_ohms, edge_ps)
                neighbours.append(f"Rhold_c{tag} c{tag} 0 {neighbour_ohms:.4g}")
                lines += _lane(tag, length, "din_high" if level else "din_low", strength, "vdd", None, vdd,
                               txbench.FIRST_LAUNCH, neighbour_lines=neighbours)
                tags.append(tag)

    vectors = [f"v({node}{tag})" for tag in tags for node in ("bump", "core")]
    data_file = folder / f"crosstalk_{name}.txt"
    lines += [".control", f"tran 1p {CROSSTALK_STOP:.4e} 0 {MAX_STEP:.1e}", "rusage all", "set wr_singlescale",
              "set wr_vecnames", f"wrdata {data_file} {' '.join(vectors)}", ".endc", ".end"]
    deck = folder / f"crosstalk_{name}.cir"
    deck.write_text("\n".join(lines) + "\n")
    log = sim.run(deck, folder)

    data = read_wrdata(data_file, vectors)
    t = data["time"]
    grid = np.arange(CROSSTALK_WINDOW[0], CROSSTALK_WINDOW[1] + GRID_STEP / 2, GRID_STEP)
    responses = {}
    for length in lengths:
        for strength in strengths:
            for level in (0, 1):
                tag = f"_{length}_{strength}_{level}"
                responses[(length, strength, level)] = {
                    key: {node: edge_window(t, data[f"v({node}{tag})"], t_edge, grid) for node in ("bump", "core")}
                    for key, t_edge in CROSSTALK_EDGES.items()}
    return dict(corner=name, vdd=vdd, time=grid, responses=responses, log=log)


def _printed(log, name):
    """The value of `name = value` in an ngspice log; raises if absent or unparsable."""
    for line in log.splitlines():
        left, _, right = line.partition("=")
        if left.strip().lower() == name.lower() and right.strip():
            return float(right.split()[0])
    raise ValueError(f"{name} not printed in the log")


def edge_time(t, v, vdd, rising):
    """20-80 % transition time and 50 % crossing time of one step, both in seconds.

    The step must start on its own side of the swing and settle past 80 % of it on the
    other side (a falling edge mirrored), else ValueError.
    """
    t, v = as_waveform(t, v)
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"swing {vdd} is not positive")
    x = v / vdd if rising else 1 - v / vdd
    if x[0] > 0.2:
        raise ValueError(f"step starts at {x[0]:.2f} of the swing, past 20 % ({'rising' if rising else 'falling'})")
    if x[-1] < 0.8:
        raise ValueError(f"step ends at {x[-1]:.2f} of the swing, short of 80 % ({'rising' if rising else 'falling'})")
    times = {}
    for fraction in (0.2, 0.5, 0.8):
        # last crossing, so a ringing edge is timed where it finally settles through the level
        found = crossings(t, x, fraction, rising=True)
        if found.size == 0:
            raise ValueError(f"step never passes {fraction:.0%} of the swing ({'rising' if rising else 'falling'})")
        times[fraction] = found[-1]
    return times[0.8] - times[0.2], times[0.5]


def edge_figures(result, node="bump"):
    """Per (length, strength): 20-80 % rise and fall times and 50 % delays from din, in seconds."""
    figures = {}
    t = result["time"]
    for key, edges in result["responses"].items():
        rise, rise_delay = edge_time(t, edges["rise"][node], result["vdd"], True)
        fall, fall_delay = edge_time(t, edges["fall"][node], result["vdd"], False)
        figures[key] = dict(rise=rise, fall=fall, rise_delay=rise_delay, fall_delay=fall_delay)
    if not figures:
        raise ValueError("result holds no step responses")
    return figures


def plot_step_responses(result, path):
    """Step responses at the RX bump, one panel per length, a PNG of about 700 x 450 px."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lengths = sorted({length for length, _ in result["responses"]})
    strengths = sorted({strength for _, strength in result["responses"]})
    figure, axes = plt.subplots(1, len(lengths), figsize=(7, 4.5), dpi=100, sharey=True, squeeze=False)
    t = result["time"] * 1e12
    for axis, length in zip(axes[0], lengths):
        for strength in strengths:
            edges = result["responses"][(length, strength)]
            line, = axis.plot(t, edges["rise"]["bump"], lw=1, label=f"{strength} seg")
            axis.plot(t, edges["fall"]["bump"], lw=1, color=line.get_color(), ls="--")
        axis.set_title(f"{length} mm, {result['corner']}")
        axis.set_xlabel("time from din step (ps)")
        axis.set_xlim(t[0], 1500)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("RX bump (V), rising solid, falling dashed")
    axes[0][-1].legend(fontsize=8, loc="center right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def flight_delay(t, near, far, level):
    """Median delay from each crossing of level at near to the next crossing in the same direction at far."""
    delays = []
    for rising in (True, False):
        near_times = crossings(t, near, level, rising)
        far_times = crossings(t, far, level, rising)
        for time in near_times:
            later = far_times[far_times > time]
            if later.size:
                delays.append(later[0] - time)
    if not delays:
        raise ValueError("no matching crossings at the near and far ends")
    return float(np.median(delays))

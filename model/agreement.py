"""The model's eye at the RX bump on the bits of a transistor lane run, for the agreement rows."""

import numpy as np

from kobus import lane, txbench
from kobus.eye import eye_opening
from kobus.prbs import prbs7_shifted
from model import characterise, edges

LENGTH = 8
UI_PS = txbench.UI * 1e12


def bump_waveform(char, bits, times, strength, length=LENGTH):
    """The victim's bump in the lane's time base: its bits from its driver, both neighbours at their phases."""
    bits = np.asarray(bits)
    pair = characterise.edge_pair(char, length, strength, "bump")
    response = characterise.neighbour(char, length, strength, "bump")
    victim_edge = float(characterise.bit_starts(0)) + char["launch"]["data_ps"] * 1e-12
    neighbour_edge = float(txbench.serial_bit_time(0)) - txbench.UI / 2
    neighbours = [(response, prbs7_shifted(bits.size, offset), neighbour_edge)
                  for offset in (lane.OFFSET_A, lane.OFFSET_C)]
    return edges.waveform(pair, bits, victim_edge, np.asarray(times, dtype=float), neighbours)


def eye(time, values, bits, threshold, start):
    """Eye as the lane bench measures it: from start on, bit 0 at the nominal bit time."""
    keep = np.asarray(time) >= start
    t_first = float(txbench.serial_bit_time(0)) - txbench.UI / 2
    return eye_opening(np.asarray(time)[keep], np.asarray(values)[keep], bits, txbench.UI, t_first, threshold,
                       search_ps=lane.EYE_SEARCH_PS)


def error_pct(model, reference):
    if not (np.isfinite(reference) and reference > 0):
        raise ValueError(f"reference {reference} is not a positive figure")
    return 100.0 * abs(model - reference) / reference


def compare(char, time, bump, bits, threshold, strength, start, length=LENGTH):
    """Eye height and width of the model and of the transistor waveform, and their errors in percent."""
    time = np.asarray(time, dtype=float)
    grid = np.arange(time[0], time[-1], 1e-12)
    model = bump_waveform(char, bits, grid, strength, length)
    model_eye = eye(grid, model, bits, threshold, start)
    lane_eye = eye(time, bump, bits, threshold, start)
    return {"model_height_v": model_eye["height_v"], "model_width_ui": model_eye["width_ui"],
            "lane_height_v": lane_eye["height_v"], "lane_width_ui": lane_eye["width_ui"],
            "height_error_pct": error_pct(model_eye["height_v"], lane_eye["height_v"]),
            "width_error_pct": error_pct(model_eye["width_ui"], lane_eye["width_ui"])}


def clock_offsets(char, time, ck_even, ck_odd, vdd, length, strength, delay_code, start):
    """The model's slicer clock edges less the lane's, both at the clock pin (ps), median over the lane's edges.

    Both are folded onto the bench ck1 grid of the lane's bits, so a whole UI between them
    does not count. The model's phases carry the slicer's sampling delay, which is taken off.
    """
    from kobus.waves import crossings
    from model import timing

    even, odd = timing.clock_phases_ps(char, length, strength)
    sampling = char["aperture"]["sampling_ps"]
    grid = float(characterise.bit_starts(0))
    found = {}
    for name, clock, phase in (("even", ck_even, even), ("odd", ck_odd, odd)):
        rises = crossings(time, clock, vdd / 2, True)
        rises = rises[rises >= start]
        if rises.size == 0:
            raise ValueError(f"no {name} clock edge after {start:.3e} s")
        model_ps = phase[delay_code] - sampling
        differences = (model_ps - (rises - grid) * 1e12 + UI_PS / 2) % UI_PS - UI_PS / 2
        found[name] = float(np.median(differences))
    return found

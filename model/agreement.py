"""The model's eye at the RX bump on the bits of a transistor lane run, for the agreement rows."""

import numpy as np

from kobus import lane, txbench
from kobus.eye import eye_opening
from kobus.prbs import prbs7_shifted
from model import characterise, edges

LENGTH = 8
SEARCH_PS = (0, 3000)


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
                       search_ps=SEARCH_PS)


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

"""Where each slicer's clock edge falls against the data, composed from block figures."""

import numpy as np

from kobus.waves import first_crossing
from model import characterise

UI_PS = 500.0


def data_flight_ps(char, length, strength):
    """Mean of the rising and falling 50 % delays from the driver input to the slicer input."""
    pair = characterise.edge_pair(char, length, strength)
    middle = 0.5 * (pair.low + pair.high)
    return 0.5e12 * (first_crossing(pair.time, pair.rise, middle) + first_crossing(pair.time, pair.fall, middle))


def strobe_flight_ps(char, length, strength):
    """Driver input of the strobe's p side to the differential crossing at strobe_rx's pads.

    The n side's driver input falls as far after p's rises as the launch run measured.
    """
    pair = characterise.edge_pair(char, length, strength)
    lag = 1e-12 * (char["launch"].get("strobe_n_fall_ps", char["launch"]["strobe_rise_ps"])
                   - char["launch"]["strobe_rise_ps"])
    falling = np.interp(pair.time - lag, pair.time, pair.fall, left=pair.fall[0])
    return 1e12 * first_crossing(pair.time, pair.rise - falling, 0.0)


def eye_centre_ps(char, length, strength):
    """Nominal centre of a bit at the slicer input, from the bench ck1 edge that launches it."""
    return char["launch"]["data_ps"] + data_flight_ps(char, length, strength) + UI_PS / 2


def strobe_paths_ps(char, length, strength):
    """Bench ck1 edge to the rising and the falling edge at strobe_rx's output (ps, not folded).

    tx_strobe's launch comes from the launch run, whose driver input does not depend on
    the strength. The flight and strobe_rx in place come from the strobe run at this length
    and strength. A characterisation made before the strobe runs existed composes the
    flight from the step responses and takes strobe_rx from the launch run at strength 4.
    """
    launch = char["launch"]
    if "strobe" not in char:
        flight = strobe_flight_ps(char, length, strength) + launch["strobe_rx_in_situ_ps"]
        return launch["strobe_rise_ps"] + flight, launch["strobe_fall_ps"] + flight
    figures = characterise.strobe_figures(char, length, strength)
    if not np.isfinite(launch.get("strobe_input_slope_ps", np.nan)):
        raise characterise.CharacterisationError("launch lacks strobe_input_slope_ps")
    start = -launch["strobe_input_slope_ps"]
    return (start + launch["strobe_rise_ps"] + figures["flight_rise_ps"] + figures["rx_rise_ps"],
            start + launch["strobe_fall_ps"] + figures["flight_fall_ps"] + figures["rx_fall_ps"])


def clock_phases_ps(char, length, strength, insertion_shift_ps=0.0):
    """Even and odd slicer clock edges at every code (ps from the bench ck1 edge of a bit, not folded).

    Even: the strobe's rising edge at strobe_rx's output, the line's rising delay, the
    tree's insertion and the slicer's own sampling instant after its clock edge (the
    middle of its aperture). Odd: the falling edge, the line's falling delay and the
    tree's even-to-odd error on top.
    """
    rise, fall = characterise.delay_codes(char)
    even_path, odd_path = strobe_paths_ps(char, length, strength)
    common = char["tree"]["insertion_ps"] + char["aperture"]["sampling_ps"] + insertion_shift_ps
    even = even_path + common + rise
    odd = odd_path + common + fall + char["tree"]["duty_ps"]
    return even, odd


def offset_from_centre(phase_ps, centre_ps):
    """Sampling instant against the nearest bit centre, in [-UI/2, UI/2) ps."""
    return (np.asarray(phase_ps) - centre_ps + UI_PS / 2) % UI_PS - UI_PS / 2


def codes_per_ui(char):
    rise, fall = characterise.delay_codes(char)
    return UI_PS / ((rise[-1] - rise[0]) / 255)

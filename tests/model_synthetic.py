"""A characterisation with RC edges and known timing, for the model's tests."""

import numpy as np

VDD = 1.2
UI_PS = 500.0
STEP_PS = 10.0
FIRST_DELAY_PS = 1000.0


def rc_edges(grid_ps, tau_ps, delay_ps, vdd=VDD):
    """Rising and falling RC steps that start delay_ps after the input's 50 % point."""
    x = np.clip(np.asarray(grid_ps) - delay_ps, 0, None)
    rise = vdd * (1 - np.exp(-x / tau_ps))
    return rise, vdd - rise


def bump(grid_ps, amplitude, centre_ps, width_ps=40.0):
    return amplitude * np.exp(-0.5 * ((np.asarray(grid_ps) - centre_ps) / width_ps) ** 2)


def characterisation(crosstalk_mv=0.0, tau_scale=1.0, rise_fall_ps=0.0, vdd=VDD):
    edge_grid = [-200.0, 2.0, 1601]
    edge_ps = edge_grid[0] + edge_grid[1] * np.arange(edge_grid[2])
    crosstalk_grid = [-200.0, 5.0, 601]
    crosstalk_ps = crosstalk_grid[0] + crosstalk_grid[1] * np.arange(crosstalk_grid[2])
    responses, neighbours = {}, {}
    for length in (4, 8):
        for strength in (1, 2, 3, 4):
            tau = tau_scale * 40.0 * (4 / strength) * (length / 8)
            rise, fall = rc_edges(edge_ps, tau, 100 + 20 * length, vdd)
            responses.setdefault(str(length), {})[str(strength)] = {
                "rise": {"bump": list(rise), "core": list(rise)}, "fall": {"bump": list(fall), "core": list(fall)}}
            pulse = bump(crosstalk_ps, crosstalk_mv / 1000, 150.0)
            held = {"rise": {"bump": list(pulse), "core": list(pulse)},
                    "fall": {"bump": list(-pulse), "core": list(-pulse)}}
            neighbours.setdefault(str(length), {})[str(strength)] = {"low": held, "high": held}
    codes = list(range(256))
    rise_ps = [FIRST_DELAY_PS + STEP_PS * code for code in codes]
    return {
        "generator": "tests/model_synthetic.py",
        "corner": "tt", "vdd": vdd, "temp": 25.0, "ui_ps": UI_PS,
        "edge_grid_ps": edge_grid, "edges": responses,
        "crosstalk_grid_ps": crosstalk_grid, "crosstalk": neighbours,
        "neighbour": {"ohms": 60.0, "edge_ps": 120.0, "launch_ps": 470.0, "offsets": [42, 85]},
        "launch": {"data_ps": 250.0, "strobe_rise_ps": 250.0, "strobe_fall_ps": 250.0, "strobe_n_fall_ps": 250.0,
                   "strobe_rx_in_situ_ps": 100.0, "data_input_slope_ps": 0.0, "strobe_input_slope_ps": 0.0},
        "strobe_rx": {"delay_ps": 100.0, "duty_ps": 2.0},
        "tree": {"insertion_ps": 300.0, "duty_ps": 0.0, "skew_ps": 10.0},
        "delay": {"codes": codes, "rise_ps": rise_ps, "fall_ps": [value + rise_fall_ps for value in rise_ps]},
        "vref": {"levels_v": list(np.linspace(0.29 * vdd, 0.71 * vdd, 64)), "ripple_mv": 4.0},
        "aperture": {"aperture_ps": 20.0, "sampling_ps": 0.0, "overdrives_mv": [28.5, 100.0, 300.0],
                     "edge_slope_mv_per_ps": 4.1,
                     "lane_slope": {"aperture_ps": 16.0, "sampling_ps": 3.0, "overdrives_mv": [28.5, 100.0, 300.0],
                                    "edge_slope_mv_per_ps": 1.9}},
        "supply": {"code": 50, "ps_per_mv": 1.0, "path_even_ps": 1900.0},
        "cpu_s": {},
    }


def with_early_edges(char, rise_ps, fall_ps, run=1):
    """The characterisation with every edge after a run of `run` bits crossing rise_ps or fall_ps early."""
    start, step, count = char["edge_grid_ps"]
    grid = start + step * np.arange(count)
    found = {}
    for length, by_strength in char["edges"].items():
        for strength, pair in by_strength.items():
            corrections = {}
            for edge, shift in (("rise", rise_ps), ("fall", fall_ps)):
                wave = np.asarray(pair[edge]["core"])
                moved = np.interp(grid + shift, grid, wave) - wave
                corrections[edge] = {str(run): {"bump": list(moved), "core": list(moved)}}
            found.setdefault(length, {})[strength] = corrections
    return {**char, "history": {"grid_ps": list(char["edge_grid_ps"]), "edges": found}}

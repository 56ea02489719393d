import importlib.util
import re
import threading
import time

import numpy as np
import pytest

from kobus import driver, sim, txbench
from kobus.prbs import prbs7
from model import characterise

VDD = 1.2
UI = txbench.UI


def square(t, edges_at, start_high=False, edge=20e-12):
    """A full-swing wave that toggles at each of edges_at with linear edges."""
    level = np.full(t.shape, VDD if start_high else 0.0)
    for k, at in enumerate(edges_at):
        rising = (k % 2 == 0) != start_high
        ramp = np.clip((t - at) / edge + 0.5, 0, 1)
        level = np.where(t > at - edge / 2, VDD * ramp if rising else VDD * (1 - ramp), level)
    return level


def launch_waves(bits, data_ps, strobe_ps):
    t = np.arange(0, float(txbench.serial_bit_time(bits.size)) + 2e-9, 1e-12)
    starts = characterise.bit_starts(np.arange(bits.size))
    changes = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    ser_q = square(t, starts[changes] + data_ps * 1e-12, start_high=bool(bits[0]))
    strobe = starts + strobe_ps * 1e-12
    stb_qp = square(t, strobe)
    stb_qn = VDD - stb_qp
    arrival = strobe + 300e-12
    stbp = square(t, arrival)
    stb_se = square(t, arrival + 130e-12)
    return {"time": t, "v(ser_q)": ser_q, "v(stb_qp)": stb_qp, "v(stb_qn)": stb_qn, "v(stbp_in)": stbp,
            "v(stbn_in)": VDD - stbp, "v(stb_se)": stb_se, "v(core)": ser_q}


@pytest.mark.parametrize("strobe_ps", [272.0, 236.0])
def test_launch_offsets_keep_their_sign(strobe_ps):
    bits = prbs7(32)
    figures = characterise.reduce_launch(launch_waves(bits, 255.0, strobe_ps), bits, VDD)
    assert figures["data_ps"] == pytest.approx(255.0, abs=1.0)
    assert figures["strobe_rise_ps"] == pytest.approx(strobe_ps, abs=1.0)
    assert figures["strobe_fall_ps"] == pytest.approx(strobe_ps, abs=1.0)
    assert figures["strobe_rx_in_situ_ps"] == pytest.approx(130.0, abs=1.0)
    assert characterise.folded(figures["strobe_arrival_ps"] * 1e-12 - (strobe_ps + 300) * 1e-12, 0) == \
        pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("data_ps", [150.0, 187.0, 255.0, 360.0, 480.0, 690.0])
def test_data_launch_is_found_at_any_delay(data_ps):
    # the serialiser goes on toggling after the pattern, as it does in the launch run
    bits = prbs7(32)
    sent = np.concatenate([bits, [1 - bits[-1], bits[-1]]])
    figures = characterise.reduce_launch(launch_waves(sent, data_ps, data_ps + 10.0), bits, VDD)
    assert figures["data_ps"] == pytest.approx(data_ps, abs=1.0)
    assert figures["strobe_rise_ps"] == pytest.approx(data_ps + 10.0, abs=1.0)


def test_data_launch_of_another_pattern_fails():
    bits = prbs7(32)
    waves = launch_waves(np.roll(bits, 5) ^ 1, 187.0, 197.0)
    with pytest.raises(characterise.CharacterisationError):
        characterise.launch_delay(waves["time"], waves["v(ser_q)"], VDD / 2, bits)


def test_launch_with_a_dead_strobe_fails():
    bits = prbs7(32)
    waves = launch_waves(bits, 255.0, 272.0)
    waves["v(stb_qp)"] = np.zeros_like(waves["time"])
    with pytest.raises(characterise.CharacterisationError):
        characterise.reduce_launch(waves, bits, VDD)


def supply_waves(before_ps, after_ps, step_at, odd_extra_ps=10.0):
    t = np.arange(0, step_at + 8e-9, 1e-12)
    rises = np.arange(0.1e-9, t[-1], 1e-9)
    falls = rises + 0.5e-9
    inp = square(t, np.sort(np.concatenate([rises, falls])))
    delay = np.where(rises < step_at, before_ps, after_ps) * 1e-12
    odd_delay = np.where(falls < step_at, before_ps + odd_extra_ps, after_ps + odd_extra_ps) * 1e-12
    even = square(t, np.sort(np.concatenate([rises + delay, rises + delay + 0.25e-9])))
    odd = square(t, np.sort(np.concatenate([falls + odd_delay, falls + odd_delay + 0.25e-9])))
    return {"time": t, "v(s_inp)": inp, "v(s_inn)": VDD - inp, "v(ck_even)": even, "v(ck_odd)": odd}


@pytest.mark.parametrize("after_ps, per_mv", [(2070.0, 2.8), (1930.0, -2.8)])
def test_supply_step_gives_ps_per_mv_with_its_sign(after_ps, per_mv):
    path = 2000e-12
    step_at = characterise.SUPPLY_FIRST + path + 4e-9
    waves = supply_waves(2000.0, after_ps, step_at - path + 0.05e-9)
    figures = characterise.reduce_supply(waves, VDD, step_at, step_at + 0.4e-9, path)
    assert figures["path_even_ps"] == pytest.approx(2000.0, abs=1.0)
    assert figures["path_odd_ps"] == pytest.approx(2010.0, abs=1.0)
    assert figures["ps_per_mv_even"] == pytest.approx(per_mv, abs=0.05)
    assert figures["ps_per_mv"] == pytest.approx(per_mv, abs=0.05)


def test_supply_step_without_clock_edges_fails():
    path = 2000e-12
    step_at = characterise.SUPPLY_FIRST + path + 4e-9
    waves = supply_waves(2000.0, 2070.0, step_at)
    waves["v(ck_even)"] = np.zeros_like(waves["time"])
    with pytest.raises(characterise.CharacterisationError):
        characterise.reduce_supply(waves, VDD, step_at, step_at + 0.4e-9, path)


def test_cpu_seconds_from_rusage():
    log = "Total analysis time (seconds) = 12.5\nmore\nTotal analysis time (seconds) = 106.664\n"
    assert characterise.cpu_seconds(log) == pytest.approx(106.664)
    with pytest.raises(characterise.CharacterisationError):
        characterise.cpu_seconds("Total elapsed time (seconds) = 110.407")


CLOCK_DELAY = 100e-12


def fake_slicer(monkeypatch, flips):
    """Runs replaced by a slicer that takes new data when it crosses before flips[case] (s after the edge)."""
    recorded = {"runs": 0}

    def parts(header, netlists, corner, trials=None, slope_mv_per_ps=None):
        recorded["trials"] = trials
        recorded["slope"] = slope_mv_per_ps
        return {}

    def run(name, folder, parts):
        assert name == "tb_slicer_aperture"
        recorded["runs"] += 1
        return "Total analysis time (seconds) = 1.0"

    def read(path, vectors):
        assert vectors == characterise.APERTURE_VECTORS
        first, second = characterise.APERTURE_CLOCK
        t = np.array([0.0, first, first + 2 * CLOCK_DELAY, second - CLOCK_DELAY, second, second + 2 * CLOCK_DELAY])
        waves = {"time": t, "v(ck0)": np.array([0.0, 0.0, VDD, VDD, 0.0, VDD])}
        for index, (overdrive, rising, offset) in enumerate(recorded["trials"]):
            new = offset < flips[(overdrive, rising)]
            high = new == rising
            waves[f"v(q{index})"] = np.full(t.size, VDD if high else 0.0)
        return waves

    monkeypatch.setattr(characterise, "aperture_parts", parts)
    monkeypatch.setattr(characterise, "read_wrdata", read)
    monkeypatch.setattr(characterise.sim, "run_testbench", run)
    return recorded


OVERDRIVES = (28.5, 100.0, 300.0)


def test_aperture_is_the_spread_of_flip_times(tmp_path, monkeypatch):
    cases = [(overdrive, rising) for overdrive in OVERDRIVES for rising in (True, False)]
    flips = {case: 50e-12 for case in cases}
    flips[(28.5, True)] = 20e-12
    flips[(300, False)] = 95e-12
    recorded = fake_slicer(monkeypatch, flips)
    figures = characterise.aperture(tmp_path, None, [], {"vdd": VDD}, OVERDRIVES)
    clock = CLOCK_DELAY
    assert figures["resolution_ps"] == pytest.approx(600 / 256)
    assert figures["aperture_ps"] == pytest.approx(75.0, abs=2 * figures["resolution_ps"])
    assert figures["overdrives_mv"] == list(OVERDRIVES)
    assert figures["unresolved"] == {}
    assert figures["flip_ps"]["28.5mv_rise"] == pytest.approx(1e12 * (20e-12 - clock), abs=figures["resolution_ps"])
    assert figures["sampling_ps"] == pytest.approx(1e12 * (57.5e-12 - clock), abs=figures["resolution_ps"])
    assert recorded["runs"] == characterise.APERTURE_ROUNDS + 2
    assert figures["cpu_s"] == pytest.approx(characterise.APERTURE_ROUNDS + 2)


@pytest.mark.parametrize("flip, reason", [(400e-12, "after"), (-300e-12, "before")])
def test_a_flip_outside_the_search_charges_the_whole_search(tmp_path, monkeypatch, flip, reason):
    cases = [(overdrive, rising) for overdrive in OVERDRIVES for rising in (True, False)]
    flips = {case: 50e-12 for case in cases}
    flips[(100, False)] = flip
    fake_slicer(monkeypatch, flips)
    figures = characterise.aperture(tmp_path, None, [], {"vdd": VDD}, OVERDRIVES)
    span = 1e12 * (characterise.APERTURE_SEARCH[1] - characterise.APERTURE_SEARCH[0])
    assert figures["aperture_ps"] == pytest.approx(span)
    assert list(figures["unresolved"]) == ["100mv_fall"] and reason in figures["unresolved"]["100mv_fall"]
    assert "100mv_fall" not in figures["flip_ps"] and len(figures["flip_ps"]) == len(cases) - 1


def test_aperture_needs_overdrives(tmp_path, monkeypatch):
    fake_slicer(monkeypatch, {})
    for overdrives in ((), (28.5, 100.0), (28.5, 100.0, 200.0, 300.0), (0.0, 100.0, 300.0)):
        with pytest.raises(characterise.CharacterisationError):
            characterise.aperture(tmp_path, None, [], {"vdd": VDD}, overdrives)


def test_every_case_unresolved_stops_after_the_ends(tmp_path, monkeypatch):
    cases = [(overdrive, rising) for overdrive in OVERDRIVES for rising in (True, False)]
    recorded = fake_slicer(monkeypatch, dict.fromkeys(cases, 1e-9))
    figures = characterise.aperture(tmp_path, None, [], {"vdd": VDD}, OVERDRIVES)
    assert recorded["runs"] == 2 and len(figures["unresolved"]) == len(cases) and figures["flip_ps"] == {}


def pwl_points(line):
    values = [float(value) for value in line.split("PWL(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("offset", [-100e-12, 40e-12])
def test_aperture_data_crosses_ref_at_its_offset(offset):
    cases = [(overdrive, rising) for overdrive in OVERDRIVES for rising in (True, False)]
    trials = [(overdrive, rising, offset + 10e-12 * index) for index, (overdrive, rising) in enumerate(cases)]
    lines = characterise.aperture_stimulus(VDD, trials).splitlines()
    times, levels = pwl_points(lines[1])
    assert driver_crossings(times, levels, VDD / 2, True)[:2] == pytest.approx(characterise.APERTURE_CLOCK, abs=1e-13)
    for line, (overdrive, rising, at) in zip(lines[2:], trials):
        times, levels = pwl_points(line)
        assert levels[-1] == pytest.approx(VDD / 2 + (overdrive if rising else -overdrive) / 1000)
        assert levels[0] == pytest.approx(VDD / 2 + (-0.3 if rising else 0.3))
        crossing = driver_crossings(times, levels, VDD / 2, rising)
        assert crossing == pytest.approx([characterise.APERTURE_CLOCK[1] + at], abs=0.02e-12)


@pytest.mark.parametrize("slope", [1.9, 2.8])
def test_aperture_data_crosses_ref_at_the_lane_slope(slope):
    cases = [(overdrive, rising) for overdrive in OVERDRIVES for rising in (True, False)]
    trials = [(overdrive, rising, 20e-12) for overdrive, rising in cases]
    stock = characterise.aperture_stimulus(VDD, trials).splitlines()
    lines = characterise.aperture_stimulus(VDD, trials, slope).splitlines()
    for line, old, (overdrive, rising, at) in zip(lines[2:], stock[2:], trials):
        times, levels = pwl_points(line)
        found = abs(levels[-1] - levels[0]) / (times[-1] - times[-2]) / 1e9
        assert found == pytest.approx(slope, rel=1e-3)
        assert driver_crossings(times, levels, VDD / 2, rising) == pytest.approx(
            [characterise.APERTURE_CLOCK[1] + at], abs=0.02e-12)
        # the stock edge is faster than either slope of the lane
        old_times, old_levels = pwl_points(old)
        assert abs(old_levels[-1] - old_levels[0]) / (old_times[-1] - old_times[-2]) / 1e9 > slope


def test_aperture_refuses_a_slope_of_zero_or_less():
    trials = [(overdrive, rising, 0.0) for overdrive in OVERDRIVES for rising in (True, False)]
    for slope in (0.0, -1.9):
        with pytest.raises(characterise.CharacterisationError):
            characterise.aperture_stimulus(VDD, trials, slope)


def test_aperture_search_passes_its_slope_to_every_run(tmp_path, monkeypatch):
    cases = [(overdrive, rising) for overdrive in OVERDRIVES for rising in (True, False)]
    recorded = fake_slicer(monkeypatch, dict.fromkeys(cases, 50e-12))
    figures = characterise.aperture(tmp_path, None, [], {"vdd": VDD}, OVERDRIVES, characterise.LANE_SLOPE_MV_PER_PS)
    assert recorded["slope"] == characterise.LANE_SLOPE_MV_PER_PS
    assert figures["edge_slope_mv_per_ps"] == characterise.LANE_SLOPE_MV_PER_PS
    figures = characterise.aperture(tmp_path, None, [], {"vdd": VDD}, OVERDRIVES)
    assert recorded["slope"] is None
    assert figures["edge_slope_mv_per_ps"] == pytest.approx((300 + 28.5) / 80)


def driver_crossings(t, v, level, rising):
    from kobus import driver

    return list(driver.crossings(np.asarray(t), np.asarray(v), level, rising))


def test_aperture_trials_must_fit_the_slicers():
    trials = [(overdrive, rising, 0.0) for overdrive in OVERDRIVES for rising in (True, False)]
    with pytest.raises(characterise.CharacterisationError):
        characterise.aperture_stimulus(VDD, trials[:4])
    with pytest.raises(characterise.CharacterisationError):
        characterise.aperture_stimulus(VDD, [(od, not rising, at) for od, rising, at in trials])


def test_aperture_testbench_matches_its_parts(tmp_path):
    from pathlib import Path

    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    parts = characterise.aperture_parts(header, [header], {"vdd": VDD})
    deck = (Path(characterise.ROOT) / "benches/tb_slicer_aperture.sp").read_text()
    assert deck.startswith("* ")
    assert [line.split()[1] for line in deck.splitlines() if line.startswith(".include")] == list(parts)
    written = [line for line in deck.splitlines() if line.startswith("wrdata")]
    assert written == ["wrdata aperture.data " + " ".join(characterise.APERTURE_VECTORS)]
    assert sum(line.startswith("Xdut") for line in deck.splitlines()) == len(characterise.APERTURE_SLOTS)
    stop = float(parts["aperture_params.spice"].split("stop=")[1])
    assert stop == pytest.approx(characterise.APERTURE_STOP)
    assert characterise.APERTURE_STOP == pytest.approx(characterise.APERTURE_CLOCK[1] + 0.45e-9)
    with pytest.raises(Exception):
        characterise.aperture_parts(tmp_path / "missing.spice", [header], {"vdd": VDD})


def test_aperture_overdrives_follow_the_dac_run():
    assert characterise.aperture_overdrives({"vref_ripple_mv": 4.0}) == (28.5, 100.0, 300.0)
    assert characterise.aperture_overdrives({"vref_ripple_mv": 2.0})[0] == 27.5
    for figures in ({}, {"vref_ripple_mv": float("nan")}):
        with pytest.raises(characterise.CharacterisationError):
            characterise.aperture_overdrives(figures)


def netlist_files(tmp_path):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    return header, [cells]


def included(name):
    return sorted(line.split()[1] for line in (sim.BENCHES / f"{name}.sp").read_text().splitlines()
                  if line.lower().startswith(".include"))


def pwl_points(line):
    points = [float(value) for value in line.split("PWL(")[1].rstrip(")").split()]
    return np.array(points[0::2]), np.array(points[1::2])


def test_launch_parts_are_what_the_testbench_includes(tmp_path):
    header, netlists = netlist_files(tmp_path)
    parts = characterise.launch_parts(header, netlists, sim.CORNERS["tt"], bits=prbs7(16))
    assert sorted(parts) == included("tb_launch")
    assert f"stop={characterise.launch_stop(16):.6g}" in parts["launch_params.spice"]
    assert "channel_8mm" in parts["launch_cells.spice"] and "tx_strobe" in parts["launch_cells.spice"]
    assert "Xline a_in b_in c_in a_out b_out c_out channel_8mm" in parts["launch_cells.spice"]
    assert characterise.sim.testbench("tb_launch").read_text().count(" launch_channel") == 2
    longer = characterise.launch_parts(header, netlists, sim.CORNERS["tt"], bits=prbs7(16), length=16)
    assert "channel_16mm.spice" in longer["launch_cells.spice"] and "channel_8mm" not in longer["launch_cells.spice"]
    # two bytes, the last held to the end of the run
    sources = [line for line in parts["launch_stimulus.spice"].splitlines() if line.startswith("Vd0src")]
    times, _ = pwl_points(sources[0])
    assert times[-1] < characterise.launch_stop(16)
    assert "XMlloadn" in parts["launch_load.spice"]


def test_history_parts_step_din_at_the_placed_edges(tmp_path):
    header, netlists = netlist_files(tmp_path)
    parts = characterise.history_parts(header, netlists, sim.CORNERS["tt"])
    assert sorted(parts) == included("tb_pulse_history")
    placed, stop = characterise.history_edges()
    times, levels = pwl_points(parts["history_stimulus.spice"].splitlines()[-1])
    crossings = driver.crossings(times, levels, VDD / 2)
    assert crossings == pytest.approx([time for time, _, _ in placed], abs=1e-13)
    fall = placed[1][0]
    assert np.interp([fall - 30e-12, fall + 30e-12], times, levels) == pytest.approx([VDD, 0.0])
    assert f"stop={stop:.6g}" in parts["history_params.spice"]
    assert parts["history_lanes.spice"].count("victim_8mm") == len(characterise.STRENGTHS)


def test_history_parts_over_16_mm_hold_its_victims_only(tmp_path):
    header, netlists = netlist_files(tmp_path)
    parts = characterise.history_parts(header, netlists, sim.CORNERS["tt"], lengths=(16,))
    assert parts["history_lanes.spice"].count("victim_16mm") == len(characterise.STRENGTHS)
    assert "victim_8mm" not in parts["history_lanes.spice"]
    assert "channel_16mm" in parts["history_cells.spice"] and "channel_4mm" not in parts["history_cells.spice"]


def test_lengths_of_a_case_written_before_16_mm_are_4_and_8():
    assert characterise.lengths_of({}) == (4, 8)
    assert characterise.lengths_of({"lengths_mm": [16]}) == (16,)
    assert characterise.launch_length({}) == 8
    assert characterise.launch_length({"launch_length_mm": 16}) == 16


def history_waves(char, shapes, drop_edge=False):
    """A history run whose nodes are the step responses superposed plus known corrections."""
    from model import edges

    found, stop = characterise.history_edges()
    t = np.arange(0, stop, 1e-12)
    times = [time for time, _, _ in found]
    if drop_edge:
        times = times[:-1]
    waves = {"time": t, "din": square(t, times, edge=40e-12)}
    starts = np.array([time for time, _, _ in found])
    signs = np.array([1 if level else -1 for _, level, _ in found])
    runs = np.array([run or 0 for _, _, run in found])
    for length in characterise.LENGTHS:
        for strength in characterise.STRENGTHS:
            for node in ("bump", "core"):
                plain = characterise.edge_pair(char, length, strength, node, history=False)
                corrections = {key: shape(plain.time) for key, shape in shapes.items()}
                pair = edges.EdgePair(plain.time, plain.rise, plain.fall, corrections)
                waves[driver.probe(f"_{length}_{strength}", node)] = edges.superpose_edges(pair, starts, signs, runs, t,
                                                                                          pair.low)
    return {"waves": waves, "vdd": VDD}


def bell(height):
    return lambda grid: height * np.exp(-0.5 * ((grid - 300e-12) / 60e-12) ** 2)


SHAPES = {(1, 1): bell(0.03), (-1, 1): bell(-0.06), (1, 2): bell(0.01), (-1, 3): bell(-0.005)}


def test_history_recovers_known_corrections():
    from model_synthetic import characterisation

    char = characterisation()
    char["history"] = characterise.reduce_history(char, history_waves(char, SHAPES))
    for length in characterise.LENGTHS:
        pair = characterise.edge_pair(char, length, 1, "bump")
        for key in [(sign, run) for sign in (1, -1) for run in characterise.HISTORY_RUNS]:
            expected = SHAPES[key](pair.time) if key in SHAPES else np.zeros(pair.time.size)
            assert np.max(np.abs(pair.after_runs[key] - expected)) < 2e-3


def test_history_with_a_lost_edge_fails():
    from model_synthetic import characterisation

    char = characterisation()
    with pytest.raises(characterise.CharacterisationError):
        characterise.reduce_history(char, history_waves(char, SHAPES, drop_edge=True))


def test_history_that_does_not_settle_fails():
    from model_synthetic import characterisation

    char = characterisation()
    step = {(-1, 1): lambda grid: np.where(grid > 300e-12, -0.1, 0.0)}
    with pytest.raises(characterise.CharacterisationError):
        characterise.reduce_history(char, history_waves(char, step))


def strobe_waves(flight_ps, rx_ps):
    """tx_strobe's output, the pair at strobe_rx and its output, each edge late by its (rise, fall) delays."""
    t = np.arange(0, characterise.STROBE_WINDOW[1] + characterise.STROBE_TAIL, 1e-12)
    launches = 1.25e-9 + 0.5e-9 * np.arange(14)
    rising = np.arange(launches.size) % 2 == 0
    arrivals = launches + 1e-12 * np.where(rising, flight_ps[0], flight_ps[1])
    outputs = arrivals + 1e-12 * np.where(rising, rx_ps[0], rx_ps[1])
    stbp = square(t, arrivals)
    return {"time": t, "v(stb_qp)": square(t, launches), "v(stbp_in)": stbp, "v(stbn_in)": VDD - stbp,
            "v(stb_se)": square(t, outputs)}


@pytest.mark.parametrize("flight_ps, rx_ps", [((385.0, 330.0), (225.0, 160.0)), ((330.0, 385.0), (160.0, 225.0))])
def test_strobe_run_gives_each_edge_its_own_delays(flight_ps, rx_ps):
    figures = characterise.reduce_strobe(strobe_waves(flight_ps, rx_ps), VDD)
    assert figures["flight_rise_ps"] == pytest.approx(flight_ps[0], abs=0.5)
    assert figures["flight_fall_ps"] == pytest.approx(flight_ps[1], abs=0.5)
    assert figures["rx_rise_ps"] == pytest.approx(rx_ps[0], abs=0.5)
    assert figures["rx_fall_ps"] == pytest.approx(rx_ps[1], abs=0.5)


def test_strobe_run_with_a_dead_receiver_or_a_glitch_fails():
    waves = strobe_waves((385.0, 385.0), (225.0, 225.0))
    dead = dict(waves, **{"v(stb_se)": np.zeros_like(waves["time"])})
    with pytest.raises(characterise.CharacterisationError):
        characterise.reduce_strobe(dead, VDD)
    glitch = waves["v(stbp_in)"].copy()
    t = waves["time"]
    glitch[(t > 4.1e-9) & (t < 4.12e-9)] = 0.0
    with pytest.raises(characterise.CharacterisationError):
        characterise.reduce_strobe(dict(waves, **{"v(stbp_in)": glitch}), VDD)


def bench_text(name):
    return (characterise.ROOT / f"benches/{name}.sp").read_text()


def written_vectors(text, data_file):
    """Vectors of the bench's wrdata line, continuation lines joined."""
    line = text.split(f"wrdata {data_file}", 1)[1].split(".endc", 1)[0]
    return line.replace("\n+", " ").split()


def parameters_used(text):
    """Names in the brace expressions of a deck, less subcircuit parameters and functions."""
    expressions = re.sub(r"\b\d[\d.]*(e[-+]?\d+)?", " ", " ".join(re.findall(r"\{([^}]*)\}", text)))
    words = set(re.findall(r"[a-z_][a-z_0-9]*", expressions, re.IGNORECASE))
    local = set(re.findall(r"\s([a-z_]+)=", " ".join(line for line in text.splitlines() if line.startswith(".subckt"))))
    return words - local - {"max", "ceil"}


def parameters_given(part):
    return set(re.findall(r"(\w+)=", " ".join(line for line in part.splitlines() if line.startswith(".param"))))


@pytest.fixture
def netlists(tmp_path):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* header\n.param vdd=1.2\n")
    cells.write_text("* cells\n")
    return header, [cells]


@pytest.mark.parametrize("lengths", [characterise.LENGTHS, (16,)])
def test_strobe_flight_paths_drive_each_path_at_its_strength(lengths):
    text = characterise.strobe_flight_paths(lengths)
    lines = text.splitlines()
    for length in lengths:
        for strength in characterise.STRENGTHS:
            launch = next(line.split() for line in lines if line.startswith(f"Xtx{length}_{strength} "))
            assert launch[3:7] == ["vdd"] * strength + ["0"] * (4 - strength)
            assert launch[-1] == "strobe_launch"
            channel = next(line.split() for line in lines if line.startswith(f"Xch{length}_{strength} "))
            assert channel[-1] == f"channel_{length}mm"
    assert sum(line.startswith("Xtx") for line in lines) == 4 * len(lengths)
    assert "Xstbrx stbp_in stbn_in stb_se vdd 0 strobe_rx" in bench_text("tb_strobe_flight")
    wanted = [vector for length in lengths for strength in characterise.STRENGTHS
              for vector in characterise.strobe_vectors(length, strength).values()]
    saved = [word for line in lines if line.startswith(".save") for word in line.split()[1:]]
    assert saved == [f"v({vector})" for vector in wanted]
    assert "wrdata strobe_flight.data all" in bench_text("tb_strobe_flight")


def test_strobe_flight_parts_give_the_bench_its_includes_and_times(netlists):
    header, cells = netlists
    parts = characterise.strobe_flight_parts(header, cells, {"vdd": VDD})
    text = bench_text("tb_strobe_flight")
    assert set(re.findall(r"^\.include (\S+)", text, re.MULTILINE)) == set(parts)
    included = parts["strobe_flight_cells.spice"]
    assert "channel_4mm.spice" in included and "channel_8mm.spice" in included and "tx_strobe.spice" in included
    assert "channel_16mm.spice" not in included
    only16 = characterise.strobe_flight_parts(header, cells, {"vdd": VDD}, lengths=(16,))
    assert "channel_16mm.spice" in only16["strobe_flight_cells.spice"]
    assert "channel_8mm.spice" not in only16["strobe_flight_cells.spice"]
    assert "Xch16_4 " in only16["strobe_flight_paths.spice"]
    params = parts["strobe_flight_params.spice"]
    assert parameters_used(text) <= parameters_given(params) | {"vdd"}
    stop = float(re.search(r"stop=(\S+)", params).group(1))
    assert stop == pytest.approx(characterise.STROBE_WINDOW[1] + characterise.STROBE_TAIL)
    with pytest.raises(characterise.CharacterisationError):
        characterise.strobe_flight_parts(header, cells, {"vdd": VDD}, stop=2e-9)
    with pytest.raises(characterise.sim.SimulationError):
        characterise.strobe_flight_parts(header.parent / "absent.spice", cells, {"vdd": VDD})


def test_strobe_paths_are_read_from_their_own_vectors():
    waves = {}
    delays = {}
    for number, (length, strength) in enumerate((length, strength) for length in characterise.LENGTHS
                                                for strength in characterise.STRENGTHS):
        flight, rx = 230.0 + 20 * number, 120.0 + 10 * number
        delays[(length, strength)] = (flight, rx)
        path = strobe_waves((flight, flight + 5), (rx, rx + 3))
        waves["time"] = path["time"]
        for name, vector in characterise.strobe_vectors(length, strength).items():
            waves[vector] = path[name]
    figures = characterise.reduce_strobe_paths(waves, VDD)
    for path, (flight, rx) in delays.items():
        assert figures[path]["flight_rise_ps"] == pytest.approx(flight, abs=0.5)
        assert figures[path]["flight_fall_ps"] == pytest.approx(flight + 5, abs=0.5)
        assert figures[path]["rx_rise_ps"] == pytest.approx(rx, abs=0.5)
        assert figures[path]["rx_fall_ps"] == pytest.approx(rx + 3, abs=0.5)
    missing = dict(waves)
    del missing[characterise.strobe_vectors(8, 3)["v(stb_se)"]]
    with pytest.raises(characterise.CharacterisationError, match="8 mm, 3 segments"):
        characterise.reduce_strobe_paths(missing, VDD)


def test_supply_step_bench_takes_its_code_and_times_from_the_parts(netlists):
    header, cells = netlists
    parts = characterise.supply_step_parts(header, cells, {"vdd": VDD}, code=41, path_ps=1225.0)
    text = bench_text("tb_supply_step")
    assert set(re.findall(r"^\.include (\S+)", text, re.MULTILINE)) == set(parts)
    params = parts["supply_step_params.spice"]
    assert parameters_used(text) <= parameters_given(params) | {"vdd"}
    step_at, settle, stop = characterise.supply_times(1225.0)
    assert float(re.search(r"step_at=(\S+)", params).group(1)) == pytest.approx(step_at)
    assert float(re.search(r"stop=(\S+)", params).group(1)) == pytest.approx(stop)
    assert step_at - 1225e-12 - characterise.SUPPLY_FIRST == pytest.approx(
        characterise.SUPPLY_PERIODS * characterise.delayline.PERIOD)
    assert stop - settle > characterise.SUPPLY_PERIODS * characterise.delayline.PERIOD + 1225e-12
    ties = [line.split()[1:3] for line in parts["supply_step_code.spice"].splitlines() if line.startswith("R")]
    assert ties == [[pin, "stb" if level else "0"] for pin, level in
                    zip(characterise.delayline.CONTROL_PINS, characterise.delayline.controls(41))]
    assert written_vectors(text, "supply_step.data") == ["v(s_inp)", "v(s_inn)", "v(stb_se)", "v(ck_even)",
                                                         "v(ck_odd)"]
    for code, path_ps in ((256, 1225.0), (-1, 1225.0), (41, float("nan")), (41, -10.0)):
        with pytest.raises(characterise.CharacterisationError):
            characterise.supply_step_parts(header, cells, {"vdd": VDD}, code=code, path_ps=path_ps)


def test_supply_step_parts_differ_by_code(netlists):
    header, cells = netlists
    low = characterise.supply_step_parts(header, cells, {"vdd": VDD}, code=16)["supply_step_code.spice"]
    high = characterise.supply_step_parts(header, cells, {"vdd": VDD}, code=200)["supply_step_code.spice"]
    assert low != high
    assert "Resel1 esel1 stb" in low and "Resel1 esel1 0" in high

def test_strobe_run_with_one_edge_in_its_window_fails():
    waves = strobe_waves((385.0, 385.0), (225.0, 225.0))
    t = waves["time"]
    quiet = np.where(t > characterise.STROBE_WINDOW[0] + 0.6e-9, waves["v(stb_qp)"][-1], waves["v(stb_qp)"])
    with pytest.raises(characterise.CharacterisationError):
        characterise.reduce_strobe(dict(waves, **{"v(stb_qp)": quiet}), VDD)


def test_hand_runs_name_the_parts_of_both_benches():
    spec = importlib.util.spec_from_file_location("kobus_bench", characterise.ROOT / "benches/kobus_bench.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    for name, function in (("tb_strobe_flight", characterise.strobe_flight_parts),
                           ("tb_supply_step", characterise.supply_step_parts)):
        module, attribute = bench.HAND_RUNS[name].split(":")
        assert getattr(importlib.import_module(module), attribute) is function
        assert characterise.sim.testbench(name).is_file()


def test_history_steps_are_settled_on_both_sides():
    placed, stop = characterise.history_edges()
    times = [time for time, _, _ in placed] + [stop]
    steps = characterise.history_steps()
    for edge, time in steps.items():
        index = times.index(time)
        assert placed[index][1] == (1 if edge == "rise" else 0) and placed[index][2] is None
        assert times[index + 1] - time >= characterise.HISTORY_SETTLE - 1e-15
        assert time - times[index - 1] >= characterise.HISTORY_SETTLE - 1e-15
    assert characterise.driver.WINDOW[1] - characterise.driver.WINDOW[0] <= characterise.HISTORY_SETTLE


def history_with_steps(rise_ps, fall_ps, drop_step=False):
    """A history run whose every node is an RC edge of 30 ps starting rise_ps or fall_ps after din's edge."""
    from model import edges

    placed, stop = characterise.history_edges()
    t = np.arange(0, stop, 1e-12)
    if drop_step:
        placed = [edge for edge in placed if edge[0] != characterise.history_steps()["fall"]]
    starts = np.array([time for time, _, _ in placed])
    signs = np.array([1 if level else -1 for _, level, _ in placed])
    grid = np.arange(-200e-12, 2.3e-9, 1e-12)
    rise = VDD * (1 - np.exp(-np.clip(grid - rise_ps * 1e-12, 0, None) / 30e-12))
    fall = VDD * np.exp(-np.clip(grid - fall_ps * 1e-12, 0, None) / 30e-12)
    wave = edges.superpose_edges(edges.EdgePair(grid, rise, fall), starts, signs, np.zeros(starts.size), t, 0.0)
    waves = {"time": t, "din": square(t, starts, edge=40e-12)}
    for length in characterise.LENGTHS:
        for strength in characterise.STRENGTHS:
            for node in characterise.HISTORY_NODES:
                waves[driver.probe(f"_{length}_{strength}", node)] = wave
    return {"waves": waves, "vdd": VDD, "impedance": {4: {"pull_up": 44.0, "pull_down": 38.0}}, "log": ""}


@pytest.mark.parametrize("rise_ps, fall_ps", [(100.0, 220.0), (220.0, 100.0)])
def test_step_responses_from_the_history_run(rise_ps, fall_ps):
    result = characterise.history_step_responses(history_with_steps(rise_ps, fall_ps), "tt")
    assert result["time"][0] == pytest.approx(driver.WINDOW[0]) and result["impedance"][4]["pull_up"] == 44.0
    for edges in result["responses"].values():
        for node in characterise.HISTORY_NODES:
            _, rise_delay = driver.edge_time(result["time"], edges["rise"][node], VDD, True)
            _, fall_delay = driver.edge_time(result["time"], edges["fall"][node], VDD, False)
            assert rise_delay == pytest.approx(rise_ps * 1e-12 + 30e-12 * np.log(2), abs=1.5e-12)
            assert fall_delay == pytest.approx(fall_ps * 1e-12 + 30e-12 * np.log(2), abs=1.5e-12)


def test_step_responses_of_a_history_run_without_its_step_fail():
    with pytest.raises(characterise.CharacterisationError):
        characterise.history_step_responses(history_with_steps(100.0, 220.0, drop_step=True), "tt")


def test_a_strobe_lost_at_one_strength_is_kept_as_lost():
    waves = {}
    for length in characterise.LENGTHS:
        for strength in characterise.STRENGTHS:
            path = strobe_waves((250.0, 255.0), (130.0, 133.0))
            if (length, strength) == (8, 1):
                path["v(stb_se)"] = np.zeros_like(path["v(stb_se)"])
            waves["time"] = path["time"]
            for name, vector in characterise.strobe_vectors(length, strength).items():
                waves[vector] = path[name]
    figures = characterise.reduce_strobe_paths(waves, VDD)
    assert "8 mm, 1 segments" in figures[(8, 1)]["lost"]
    assert "lost" not in figures[(8, 2)] and "lost" not in figures[(4, 1)]
    for strength in characterise.STRENGTHS:
        waves[characterise.strobe_vectors(4, strength)["v(stb_se)"]] = np.zeros_like(waves["time"])
    with pytest.raises(characterise.CharacterisationError, match="4 mm: the strobe is lost at every strength"):
        characterise.reduce_strobe_paths(waves, VDD)


# block runs side by side

def fake_block_runs(monkeypatch, fail=None):
    """Every block run replaced by a 0.3 s stand-in that records its folder and how many ran at once."""
    seen = {"folders": [], "now": 0, "most": 0}
    lock = threading.Lock()

    def stand_in(name, result):
        def run(folder, *args, **options):
            with lock:
                seen["now"] += 1
                seen["most"] = max(seen["most"], seen["now"])
                seen["folders"].append(folder)
            time.sleep(0.3)
            with lock:
                seen["now"] -= 1
            if name == fail:
                raise sim.SimulationError(f"{name} failed")
            return result(*args, **options) if callable(result) else result
        return run

    monkeypatch.setattr(characterise.driver, "crosstalk_responses", stand_in("crosstalk", {"cpu_s": 1.0}))
    monkeypatch.setattr(characterise, "launch", stand_in("launch", {"cpu_s": 2.0}))
    monkeypatch.setattr(characterise, "aperture", stand_in("aperture", lambda header, netlists, corner, overdrives,
                                                           slope=None: {"overdrives": overdrives, "slope": slope,
                                                                        "cpu_s": 3.0}))
    monkeypatch.setattr(characterise, "aperture_overdrives", lambda figures: (figures["vref_ripple_mv"],))
    monkeypatch.setattr(characterise.delayline, "characterise", stand_in("delay", {"table": "delays", "cpu_s": 4.0,
                                                                                   "delay_range_ps": 1300.0}))
    monkeypatch.setattr(characterise.vref, "characterise", stand_in("vref", {"vref_ripple_mv": 4.25, "cpu_s": 5.0}))
    monkeypatch.setattr(characterise.strobe, "characterise_rx", stand_in("strobe_rx", {"duty_ps": 1.5}))
    monkeypatch.setattr(characterise.rxclock, "characterise", stand_in("tree", {"skew_ps": 2.5}))
    monkeypatch.setattr(characterise, "history_run", stand_in("history", {"cpu_s": 6.0}))
    monkeypatch.setattr(characterise, "strobe_runs", stand_in("strobe", {"paths": {}, "cpu_s": 7.0}))
    return seen


def test_block_runs_go_side_by_side_each_in_its_own_folder(monkeypatch, tmp_path):
    seen = fake_block_runs(monkeypatch)
    started = time.time()
    measured, cpu = characterise.block_runs(tmp_path, "header", ["cells"], "tt", {"vdd": VDD}, jobs=10,
                                            note=lambda text: None)
    assert time.time() - started < 1.5
    assert seen["most"] >= 7
    assert len(seen["folders"]) == 10 and len(set(seen["folders"])) == 10
    assert measured["delay_table"] == "delays" and measured["tree"] == {"skew_ps": 2.5}
    assert measured["aperture"]["overdrives"] == (4.25,) and measured["aperture"]["slope"] is None
    assert measured["aperture_lane"]["slope"] == characterise.LANE_SLOPE_MV_PER_PS
    assert cpu["launch"] == 2.0 and cpu["strobe"] == 7.0 and cpu["delay_table"] == 4.0
    assert set(cpu) == set(measured) - {"strobe_rx", "tree"}


def test_block_runs_keep_what_was_measured(monkeypatch, tmp_path):
    seen = fake_block_runs(monkeypatch)
    given = {"vref": {"vref_ripple_mv": 9.5}, "delay_table": "given"}
    measured, cpu = characterise.block_runs(tmp_path, "header", ["cells"], "tt", {"vdd": VDD}, jobs=9,
                                            measured=given, note=lambda text: None)
    assert len(seen["folders"]) == 8 and "vref" not in cpu and "delay_table" not in cpu
    assert measured["delay_table"] == "given" and measured["aperture"]["overdrives"] == (9.5,)
    assert given == {"vref": {"vref_ripple_mv": 9.5}, "delay_table": "given"}


def test_one_block_run_that_fails_fails_them_all(monkeypatch, tmp_path):
    fake_block_runs(monkeypatch, fail="history")
    with pytest.raises(sim.SimulationError, match="history failed"):
        characterise.block_runs(tmp_path, "header", ["cells"], "tt", {"vdd": VDD}, jobs=9, note=lambda text: None)

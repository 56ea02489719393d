import numpy as np
import pytest

from kobus import driver, sim

VDD = 1.2


def ramp(t0, duration, rising=True, t_end=2e-9, step=1e-12):
    t = np.arange(0, t_end, step)
    x = np.clip((t - t0) / duration, 0, 1)
    return t, VDD * (x if rising else 1 - x)


def test_edge_time_of_a_ramp():
    t, v = ramp(100e-12, 500e-12)
    rise, delay = driver.edge_time(t, v, VDD, rising=True)
    assert rise == pytest.approx(300e-12, abs=1e-13)
    assert delay == pytest.approx(350e-12, abs=1e-13)

    t, v = ramp(200e-12, 100e-12, rising=False)
    fall, delay = driver.edge_time(t, v, VDD, rising=False)
    assert fall == pytest.approx(60e-12, abs=1e-13)
    assert delay == pytest.approx(250e-12, abs=1e-13)


def test_edge_time_of_an_rc_step():
    tau = 80e-12
    t = np.arange(0, 2e-9, 0.5e-12)
    v = VDD * (1 - np.exp(-t / tau))
    rise, delay = driver.edge_time(t, v, VDD, rising=True)
    assert rise == pytest.approx(tau * np.log(4), rel=1e-3)
    assert delay == pytest.approx(tau * np.log(2), rel=1e-3)


def test_ringing_edge_is_timed_where_it_settles():
    t, v = ramp(100e-12, 100e-12)
    v = v.copy()
    v[(t > 300e-12) & (t < 400e-12)] = 0.3 * VDD   # dips back below 50 % once
    v[(t >= 400e-12) & (t < 500e-12)] = np.linspace(0.3, 1.0, np.count_nonzero((t >= 400e-12) & (t < 500e-12))) * VDD
    _, delay = driver.edge_time(t, v, VDD, rising=True)
    assert delay > 400e-12


def test_swapped_edge_raises():
    t, v = ramp(100e-12, 200e-12, rising=False)
    with pytest.raises(ValueError):
        driver.edge_time(t, v, VDD, rising=True)
    t, v = ramp(100e-12, 200e-12, rising=True)
    with pytest.raises(ValueError):
        driver.edge_time(t, v, VDD, rising=False)


def test_short_or_broken_step_raises():
    t, v = ramp(100e-12, 200e-12)
    with pytest.raises(ValueError):
        driver.edge_time(t, 0.7 * v, VDD, rising=True)   # never reaches 80 %
    with pytest.raises(ValueError):
        driver.edge_time(t[:0], v[:0], VDD, rising=True)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        driver.edge_time(t, bad, VDD, rising=True)
    with pytest.raises(ValueError):
        driver.edge_time(t, v[:-1], VDD, rising=True)


def fake_result(rise_time, fall_time):
    grid = np.arange(-200e-12, 3e-9, 1e-12)
    rise = VDD * np.clip((grid - 100e-12) / (rise_time / 0.6), 0, 1)
    fall = VDD * (1 - np.clip((grid - 100e-12) / (fall_time / 0.6), 0, 1))
    node = lambda wave: {"pad": wave, "bump": wave, "core": wave}
    return dict(corner="tt", vdd=VDD, time=grid, impedance={},
                responses={(8, 4): {"rise": node(rise), "fall": node(fall)}})


def test_edge_figures_keep_rise_and_fall_apart():
    figures = driver.edge_figures(fake_result(60e-12, 150e-12))[(8, 4)]
    assert figures["rise"] == pytest.approx(60e-12, abs=1e-13)
    assert figures["fall"] == pytest.approx(150e-12, abs=1e-13)
    assert figures["rise_delay"] == pytest.approx(150e-12, abs=1e-13)
    assert figures["fall_delay"] == pytest.approx(225e-12, abs=1e-13)

    figures = driver.edge_figures(fake_result(150e-12, 60e-12))[(8, 4)]
    assert figures["rise"] == pytest.approx(150e-12, abs=1e-13)
    assert figures["fall"] == pytest.approx(60e-12, abs=1e-13)


def test_edge_figures_of_nothing_raise():
    result = fake_result(60e-12, 60e-12)
    result["responses"] = {}
    with pytest.raises(ValueError):
        driver.edge_figures(result)
    del result["responses"]
    with pytest.raises(KeyError):
        driver.edge_figures(result)


def test_flight_delay_of_a_shifted_copy():
    t = np.linspace(0, 4e-9, 40001)
    near = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    far = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * (t - 70e-12))
    assert driver.flight_delay(t, near, far, 0.6) == pytest.approx(70e-12, abs=1e-13)
    assert driver.flight_delay(t, far, near, 0.6) == pytest.approx(930e-12, abs=1e-13)
    with pytest.raises(ValueError):
        driver.flight_delay(t, near, np.full_like(t, 0.1), 0.6)


def test_printed_value_or_raise():
    log = "Doing analysis\ni(vzup1) = -5.0e-03\n"
    assert driver._printed(log, "i(vzup1)") == -5.0e-03
    with pytest.raises(ValueError):
        driver._printed(log, "i(vzdn1)")


def test_missing_channel_or_strength_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        driver.channel_path(8, {8: tmp_path / "nokit_channel.spice"})
    with pytest.raises(ValueError):
        driver.enables(5)
    assert driver.enables(2) == "vdd vdd 0 0"


def test_edge_window_outside_run_raises():
    t, v = ramp(100e-12, 100e-12)
    grid = np.arange(-100e-12, 100e-12, 1e-12)
    assert driver.edge_window(t, v, 100e-12, grid)[-1] == pytest.approx(VDD * 0.99, abs=1e-3)
    with pytest.raises(ValueError):
        driver.edge_window(t, v, 50e-12, grid)


def netlist_files(tmp_path):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    return header, [cells]


def includes(name):
    return [line.split()[1] for line in (sim.BENCHES / f"{name}.sp").read_text().splitlines()
            if line.lower().startswith(".include")]


def params(text):
    line = [line for line in text.splitlines() if line.startswith(".param")][0]
    return {key: float(value) for key, value in (item.split("=") for item in line.split()[1:])}


@pytest.mark.parametrize("name, function", [("tb_driver_steps", driver.steps_parts),
                                            ("tb_driver_crosstalk", driver.crosstalk_parts)])
def test_parts_are_what_the_testbench_includes(tmp_path, name, function):
    header, netlists = netlist_files(tmp_path)
    parts = function(header, netlists, sim.CORNERS["tt"])
    assert sorted(parts) == sorted(includes(name))
    assert all(text.startswith("* generated by kobus.driver") for text in parts.values())
    assert (sim.BENCHES / f"{name}.sp").read_text().startswith("* ")


def test_steps_parts_place_one_victim_per_case(tmp_path):
    header, netlists = netlist_files(tmp_path)
    parts = driver.steps_parts(header, netlists, sim.CORNERS["tt"], lengths=(8,), strengths=(1, 3), stop=7e-9)
    lanes = parts["steps_lanes.spice"].splitlines()
    assert "Xl_8_1 din vdd 0 0 0 vdd vref victim_8mm" in lanes
    assert "Xl_8_3 din vdd vdd vdd 0 vdd vref victim_8mm" in lanes
    assert not any("victim_4mm" in line for line in lanes)
    assert ".save v(xl_8_3.pad) v(xl_8_3.bump) v(xl_8_3.core)" in lanes
    assert "channel_8mm" in parts["steps_cells.spice"] and "channel_4mm" not in parts["steps_cells.spice"]
    assert params(parts["steps_params.spice"]) == {"rise": driver.STEP_RISE, "fall": driver.STEP_FALL, "stop": 7e-9,
                                                   "max_step": driver.MAX_STEP, "neighbour_ohms": 60.0}


def test_crosstalk_parts_hold_each_victim_low_and_high(tmp_path):
    header, netlists = netlist_files(tmp_path)
    parts = driver.crosstalk_parts(header, netlists, sim.CORNERS["tt"], lengths=(4,), strengths=(2,),
                                   neighbour_ohms=60.0, edge_ps=120.0)
    lanes = parts["crosstalk_lanes.spice"].splitlines()
    assert "Xl_4_2_0 din_low vdd vdd 0 0 ag vdd vref victim_4mm" in lanes
    assert "Xl_4_2_1 din_high vdd vdd 0 0 ag vdd vref victim_4mm" in lanes
    found = params(parts["crosstalk_params.spice"])
    assert found["rise"] == driver.CROSSTALK_EDGES["rise"] and found["fall"] == driver.CROSSTALK_EDGES["fall"]
    assert found["edge"] == pytest.approx(120e-12) and found["neighbour_ohms"] == 60.0


def test_parts_of_a_bad_case_raise(tmp_path):
    header, netlists = netlist_files(tmp_path)
    tt = sim.CORNERS["tt"]
    with pytest.raises(ValueError):
        driver.steps_parts(header, netlists, tt, strengths=(5,))
    with pytest.raises(ValueError):
        driver.steps_parts(header, netlists, tt, lengths=(6,))
    with pytest.raises(ValueError):
        driver.steps_parts(header, netlists, tt, lengths=())
    with pytest.raises(ValueError):
        driver.crosstalk_parts(header, netlists, tt, edge_ps=5000.0)
    with pytest.raises(FileNotFoundError):
        driver.steps_parts(header, netlists, tt, channels={8: tmp_path / "nokit_channel.spice"})
    with pytest.raises(sim.SimulationError):
        driver.steps_parts(header, [tmp_path / "missing.spice"], tt)


@pytest.mark.parametrize("name", ["tb_driver_steps", "tb_driver_crosstalk", "tb_launch", "tb_pulse_history"])
def test_hand_runs_write_what_their_testbench_includes(tmp_path, name):
    import importlib
    import sys

    sys.path.insert(0, str(sim.BENCHES))
    hand_runs = importlib.import_module("kobus_bench").HAND_RUNS
    module, function = hand_runs[name].split(":")
    header, netlists = netlist_files(tmp_path)
    parts = getattr(importlib.import_module(module), function)(header, netlists, sim.CORNERS["ss"])
    assert sorted(parts) == sorted(includes(name))
    assert all(text.startswith("* generated by") for text in parts.values())


@pytest.mark.parametrize("name", ["tb_driver_steps", "tb_driver_crosstalk", "tb_pulse_history"])
def test_every_channel_has_its_victim_in_the_decks(name):
    text = (sim.BENCHES / f"{name}.sp").read_text()
    for length in driver.CHANNELS:
        body = text.split(f".subckt victim_{length}mm ", 1)[1].split(f".ends victim_{length}mm", 1)[0]
        assert f" channel_{length}mm" in body
        assert not any(f"channel_{other}mm" in body for other in driver.CHANNELS if other != length)


def test_crosstalk_parts_over_16_mm_only(tmp_path):
    header, netlists = netlist_files(tmp_path)
    parts = driver.crosstalk_parts(header, netlists, sim.CORNERS["tt"], lengths=(16,), strengths=(4,))
    lanes = parts["crosstalk_lanes.spice"]
    assert "Xl_16_4_0 din_low vdd vdd vdd vdd ag vdd vref victim_16mm" in lanes.splitlines()
    assert "channel_16mm" in parts["crosstalk_cells.spice"] and "channel_8mm" not in parts["crosstalk_cells.spice"]
    with pytest.raises(ValueError):
        driver.crosstalk_parts(header, netlists, sim.CORNERS["tt"], lengths=(32,))

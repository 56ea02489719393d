import re

import numpy as np
import pytest

from kobus import sim, vref


def ladder(vdd=1.2):
    return vdd * np.arange(44, 108) / 151


def test_steps_of_an_ideal_ladder():
    steps = vref.steps_mv(ladder())
    assert steps.size == 63
    assert steps == pytest.approx(1200 / 151, rel=1e-9)


def test_step_sign_follows_the_codes():
    levels = ladder()[::-1]
    assert np.all(vref.steps_mv(levels) < 0)
    assert not vref.is_monotonic(levels)
    assert vref.is_monotonic(ladder())


def test_one_bad_step_shows_in_both_extremes():
    levels = ladder()
    levels[2] += 0.004
    steps = vref.steps_mv(levels)
    assert steps.max() == pytest.approx(1200 / 151 + 4, rel=1e-6)
    assert steps.min() == pytest.approx(1200 / 151 - 4, rel=1e-6)


def test_non_monotonic_step_is_found():
    levels = ladder()
    levels[30], levels[31] = levels[31], levels[30]
    assert vref.steps_mv(levels).min() < 0
    assert not vref.is_monotonic(levels)


def test_missing_level_fails():
    levels = ladder()
    levels[10] = np.nan
    with pytest.raises(ValueError):
        vref.steps_mv(levels)
    with pytest.raises(ValueError):
        vref.steps_mv([0.5])


def exponential_step(tau, start=10e-9, low=0.35, high=0.85, stop=300e-9):
    t = np.linspace(0, stop, 30001)
    v = np.where(t < start, low, high - (high - low) * np.exp(-(t - start) / tau))
    return t, v


def test_settle_time_of_a_single_pole():
    tau = 20e-9
    t, v = exponential_step(tau)
    expected = tau * np.log(0.5 / 0.004)
    assert vref.settle_time(t, v, 10e-9, 0.85, 0.004) == pytest.approx(expected, rel=0.01)


def test_settle_time_of_a_falling_step():
    tau = 10e-9
    t, v = exponential_step(tau, low=0.85, high=0.35)
    assert vref.settle_time(t, v, 10e-9, 0.35, 0.004) == pytest.approx(tau * np.log(0.5 / 0.004), rel=0.01)


def test_settle_time_counts_a_late_excursion():
    t, v = exponential_step(5e-9)
    v = v.copy()
    v[(t > 150e-9) & (t < 151e-9)] += 0.01
    assert vref.settle_time(t, v, 10e-9, 0.85, 0.004) == pytest.approx(141e-9, abs=0.1e-9)


def test_never_settling_fails():
    t, v = exponential_step(200e-9)
    with pytest.raises(ValueError):
        vref.settle_time(t, v, 10e-9, 0.85, 0.004)


def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        vref.settle_time([0.0, 1.0], [0.1], 0.0, 0.1, 0.004)
    with pytest.raises(ValueError):
        vref.settle_time([0.0, 1.0, 2.0], [0.1, np.nan, 0.1], 0.0, 0.1, 0.004)


def test_ripple_of_a_known_sine():
    t = np.linspace(0, 20e-9, 20001)
    v = 0.6 + 0.0015 * np.sin(2 * np.pi * 1e9 * t)
    assert vref.ripple(t, v, 5e-9, 20e-9) == pytest.approx(0.003, rel=0.1)
    with pytest.raises(ValueError):
        vref.ripple(t, v, 30e-9, 40e-9)


def test_ripple_ignores_a_settling_slope():
    t = np.linspace(0, 20e-9, 20001)
    v = 0.6 + 0.0015 * np.sin(2 * np.pi * 1e9 * t) + 2e5 * t
    assert vref.ripple(t, v, 5e-9, 20e-9) == pytest.approx(0.003, rel=0.1)
    assert np.ptp(v[t >= 5e-9]) > 0.002 + 0.003


def sweep(vdd=1.2):
    codes = np.arange(-1, 64, dtype=float)
    bits = np.maximum(codes, 0)
    return {"v-sweep": codes, "v(code0)": vdd * (bits % 2), "v(code5)": vdd * (bits >= 32),
            "v(vref)": np.concatenate([[0.4], ladder(vdd)]), "i(vdd)": -(1.6e-3 + 1e-9 * bits)}


def test_parse_levels_of_a_sweep():
    levels, currents = vref.parse_levels(sweep(), 1.2)
    assert levels.size == 64
    assert levels[63] == pytest.approx(1.2 * 107 / 151)
    assert levels[0] == pytest.approx(1.2 * 44 / 151)
    assert currents[63] == pytest.approx(1.6e-3 + 63e-9)


@pytest.mark.parametrize("name", ["v-sweep", "v(code0)", "v(code5)", "v(vref)", "i(vdd)"])
def test_parse_levels_of_a_garbled_sweep_fails(name):
    short = {key: value[:64] for key, value in sweep().items()}
    with pytest.raises(sim.SimulationError):
        vref.parse_levels(short, 1.2)
    waves = sweep()
    waves[name] = waves[name].copy()
    waves[name][5] = np.nan
    with pytest.raises(sim.SimulationError):
        vref.parse_levels(waves, 1.2)


@pytest.mark.parametrize("name", ["v(code0)", "v(code5)"])
def test_parse_levels_of_a_stuck_bit_fails(name):
    waves = sweep()
    waves[name] = np.zeros(65)
    with pytest.raises(sim.SimulationError):
        vref.parse_levels(waves, 1.2)


def step_waves(tau=20e-9, start=5e-9, stop=125e-9, swing=0.0015, down=None):
    t = np.linspace(0, stop, 60001)
    low, high = 0.35, 0.85
    v = np.where(t < start, low, high - (high - low) * np.exp(-(t - start) / tau))
    v = v + swing * np.sin(2 * np.pi * 1e9 * t)
    code = np.where(t < start, 0.0, 1.2)
    if down is not None:
        code = np.where(t < down, code, 0.0)
    return {"time": t, "v(vref)": v, "v(code5)": code}, high


def test_reduce_transient_of_a_single_pole_step():
    waves, high = step_waves()
    figures = vref.reduce_transient(waves, 1.2, high)
    assert figures["vref_settle_ns"] == pytest.approx(20 * np.log(0.5 / 0.0025), rel=0.02)
    assert figures["vref_ripple_mv"] == pytest.approx(3.0, rel=0.1)


def test_reduce_transient_of_a_step_that_never_settles_fails():
    waves, high = step_waves(tau=40e-9)
    with pytest.raises(ValueError):
        vref.reduce_transient(waves, 1.2, high)


def test_reduce_transient_needs_exactly_one_step_up():
    waves, high = step_waves(down=100e-9)
    with pytest.raises(ValueError):
        vref.reduce_transient(waves, 1.2, high)
    waves, high = step_waves()
    waves["v(code5)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        vref.reduce_transient(waves, 1.2, high)


def test_code_bits():
    assert vref.code_bits(1) == [1, 0, 0, 0, 0, 0]
    assert vref.code_bits(32) == [0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        vref.code_bits(64)


def test_characterise_without_netlists_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    with pytest.raises(ValueError):
        vref.characterise(tmp_path, header, [], "tt")
    with pytest.raises(FileNotFoundError):
        vref.characterise(tmp_path, header, [tmp_path / "missing.spice"], "tt")
    with pytest.raises(ValueError):
        vref.characterise(tmp_path, header, [header], "nokit")


def test_level_figures_of_an_ideal_ladder():
    levels = ladder()
    figures = vref.level_figures(levels, np.full(64, 1.6e-3), 1.2)
    assert figures["vref_low_pct"] == pytest.approx(100 * 44 / 151)
    assert figures["vref_high_pct"] == pytest.approx(100 * 107 / 151)
    assert figures["vref_max_step_mv"] == pytest.approx(1200 / 151)
    assert figures["vref_min_step_mv"] == pytest.approx(1200 / 151)
    assert figures["vref_monotonic"] == 1
    assert figures["vref_supply_ua"] == pytest.approx(1600)
    assert figures["vref_table"][63] == (63, pytest.approx(1.2 * 107 / 151))


@pytest.mark.parametrize("first, second", [(12, 13), (13, 12)])
def test_level_figures_of_swapped_taps(first, second):
    levels = ladder()
    levels[first], levels[second] = levels[second], levels[first]
    figures = vref.level_figures(levels, np.zeros(64), 1.2)
    assert figures["vref_min_step_mv"] == pytest.approx(-1200 / 151)
    assert figures["vref_max_step_mv"] == pytest.approx(2 * 1200 / 151)
    assert figures["vref_monotonic"] == 0


def test_level_figures_need_every_code():
    with pytest.raises(ValueError):
        vref.level_figures(ladder()[:63], np.zeros(63), 1.2)


def test_analysis_seconds():
    log = "Total analysis time (seconds) = 3.5\nTotal analysis time (seconds) = 41.25\n"
    assert vref.analysis_seconds(log) == 41.25
    with pytest.raises(sim.SimulationError):
        vref.analysis_seconds("Note: Simulation executed from .control section\n")


def included(name):
    lines = sim.testbench(name).read_text().splitlines()
    assert lines[0].startswith("* ")
    return [line.split()[1] for line in lines if line.lower().startswith(".include")]


def cells(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(sim.header_text(sim.CORNERS["ss"]))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return header, [netlist]


def params(text):
    return dict(re.findall(r"^\.param (\w+)=(\S+)$", text, re.MULTILINE))


def test_levels_parts_fill_the_testbench(tmp_path):
    header, netlists = cells(tmp_path)
    parts = vref.levels_parts(header, netlists, "ss")
    assert sorted(included(vref.LEVELS_BENCH)) == sorted(parts)
    assert params(parts["vref_levels_params.spice"]) == {"supply": "1.14"}
    text = parts["vref_levels_cells.spice"]
    assert str(header.resolve()) in text and str(netlists[0].resolve()) in text
    assert vref.LEVELS_FILE in sim.testbench(vref.LEVELS_BENCH).read_text()


def test_settle_parts_fill_the_testbench(tmp_path):
    header, netlists = cells(tmp_path)
    parts = vref.settle_parts(header, netlists, "tt", segment=100e-9)
    assert sorted(included(vref.SETTLE_BENCH)) == sorted(parts)
    values = {name: float(value) for name, value in params(parts["vref_settle_params.spice"]).items()}
    assert values["supply"] == 1.2
    assert values["stop"] - values["step_up"] == pytest.approx(100e-9)
    assert values["clock_pulses"] == vref.clock_pulses(values["stop"])
    assert str(sim.STDCELLS) in parts["vref_settle_cells.spice"]
    assert vref.WAVES_FILE in sim.testbench(vref.SETTLE_BENCH).read_text()


def test_settle_parts_refuse_a_segment_inside_the_ripple_window(tmp_path):
    header, netlists = cells(tmp_path)
    with pytest.raises(ValueError):
        vref.settle_parts(header, netlists, "tt", segment=vref.RIPPLE_WINDOW)


def test_parts_of_a_missing_netlist_fail(tmp_path):
    header, _ = cells(tmp_path)
    with pytest.raises(sim.SimulationError):
        vref.levels_parts(header, [tmp_path / "missing.spice"], "tt")


def test_clock_pulses_end_by_the_stop():
    assert vref.clock_pulses(245e-9) == 244
    assert vref.clock_pulses(1.5e-9) == 1
    assert vref.clock_pulses(1.49e-9) == 0


def test_levels_testbench_sweeps_what_the_parser_reads():
    text = sim.testbench(vref.LEVELS_BENCH).read_text()
    assert re.search(r"^\.dc Vcode -1 63 1$", text, re.MULTILINE)
    assert "wrdata vref_levels.txt v(code0) v(code5) v(vref) i(vdd)" in text


def test_hand_runs_name_the_parts(tmp_path):
    import importlib
    import importlib.util

    spec = importlib.util.spec_from_file_location("kobus_bench", sim.BENCHES / "kobus_bench.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    header, netlists = cells(tmp_path)
    for name in (vref.LEVELS_BENCH, vref.SETTLE_BENCH):
        module, function = bench.HAND_RUNS[name].split(":")
        parts = getattr(importlib.import_module(module), function)(header, netlists, sim.CORNERS["tt"])
        assert sorted(included(name)) == sorted(parts)

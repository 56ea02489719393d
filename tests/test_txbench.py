import re

import numpy as np
import pytest

from kobus import txbench, txmc

VDD = 1.2


def pwl_level(text, source, t):
    """Level of a PWL source in generated text at time t."""
    body = re.search(rf"^{source} \S+ 0 PWL\(([^)]*)\)", text, re.M).group(1).split()
    times, levels = np.array(body[0::2], float), np.array(body[1::2], float)
    return np.interp(t, times, levels)


def test_serial_bit_times():
    first = txbench.serial_bit_time(0)
    expected = (txbench.FIRST_LAUNCH - 2 * txbench.DIVIDER_LAG + 3.5e-9 + 250e-12 + txbench.OUTPUT_DELAY)
    assert first == pytest.approx(expected, abs=1e-15)
    assert txbench.serial_bit_time(9) - first == pytest.approx(9 * 500e-12, abs=1e-15)
    later = txbench.FIRST_LAUNCH + 2 * txbench.BYTE_PERIOD
    assert txbench.serial_bit_time(0, later) - first == pytest.approx(8e-9, abs=1e-15)


def test_launch_off_a_ck4_edge_raises():
    with pytest.raises(ValueError):
        txbench.serial_bit_time(0, txbench.FIRST_LAUNCH + 2e-9)
    with pytest.raises(ValueError):
        txbench.serial_bit_time(-1)


def test_clock_phases():
    times, levels = txbench.clock_edges("ck2", 20e-9)
    rising = times[1:][levels[1:] == 1]
    assert rising[:3] == pytest.approx(txbench.CK1_FIRST_RISE + 50e-12 + np.array([0, 2e-9, 4e-9]))
    times_b, levels_b = txbench.clock_edges("ck2b", 20e-9)
    assert np.array_equal(times, times_b) and np.array_equal(levels, 1 - levels_b)
    text = txbench.clock_sources(VDD, 20e-9, {name: name for name in txbench.CLOCKS})
    assert pwl_level(text, "Vck4src", txbench.CK1_FIRST_RISE + 0.1e-9 + 1e-9) == pytest.approx(VDD)
    assert pwl_level(text, "Vck4src", txbench.CK1_FIRST_RISE + 0.1e-9 + 3e-9) == pytest.approx(0)
    with pytest.raises(ValueError):
        txbench.clock_sources(VDD, 20e-9, {"ck1": "ck1"})


def test_byte_lands_on_its_inputs():
    bits = np.zeros(16, dtype=np.uint8)
    bits[3] = 1     # byte 0, d3
    bits[8 + 6] = 1  # byte 1, d6
    text = txbench.data_sources(bits, VDD, [f"n{j}" for j in range(8)])
    middle = txbench.FIRST_LAUNCH + 2e-9
    assert pwl_level(text, "Vd3src", middle) == pytest.approx(VDD)
    assert pwl_level(text, "Vd3src", middle + 4e-9) == pytest.approx(0)
    assert pwl_level(text, "Vd6src", middle) == pytest.approx(0)
    assert pwl_level(text, "Vd6src", middle + 4e-9) == pytest.approx(VDD)
    assert "Xd6buf n6 d6_src" in text


def test_bad_data_raises():
    with pytest.raises(ValueError):
        txbench.data_sources([1, 0, 1], VDD, [f"n{j}" for j in range(8)])
    with pytest.raises(ValueError):
        txbench.data_sources([1, 0] * 4, VDD, ["n0"])
    with pytest.raises(ValueError):
        txbench.data_sources([2] * 8, VDD, [f"n{j}" for j in range(8)])
    with pytest.raises(ValueError):
        txbench.data_sources([1] * 8, float("nan"), [f"n{j}" for j in range(8)])


def test_neighbour_steps_with_the_victim():
    bits = [0, 1, 1, 0]
    text = txbench.neighbour_source(bits, VDD, "a_8", rise_ps=100, r_ohm=40)
    start = txbench.serial_bit_time(np.arange(4)) - txbench.UI / 2
    assert pwl_level(text, "Vnba_8", start[1]) == pytest.approx(VDD / 2)
    assert pwl_level(text, "Vnba_8", start[2]) == pytest.approx(VDD)
    assert pwl_level(text, "Vnba_8", start[3]) == pytest.approx(VDD / 2)
    assert pwl_level(text, "Vnba_8", start[3] + 100e-12) == pytest.approx(0)
    assert "Rnba_8 nb_a_8_src a_8 40" in text
    with pytest.raises(ValueError):
        txbench.neighbour_source(bits, VDD, "a", rise_ps=0)
    with pytest.raises(ValueError):
        txbench.neighbour_source(bits, VDD, "a", r_ohm=-1)


# one pin's launch and bit widths

def ramp_wave(t, times, levels, start_level, edge=60e-12):
    """Levels 0/1 stepping at times (their 50 % points) with linear edges, scaled to VDD."""
    wave = np.full_like(t, float(start_level))
    for time, level in zip(times, levels):
        wave = np.where(t >= time + edge / 2, level, np.where(t > time - edge / 2,
                        wave + (level - wave) * (t - time + edge / 2) / edge, wave))
    return VDD * wave


def pin_run(delays=None, bits=None, before=1, ck1_shift=0.0, ck1b_shift=0.0, buffer=30e-12):
    """Bench clocks and a pin output whose transition at bit k lands delays[rising, k % 2] after its ck1 edge."""
    delays = delays or {(True, 0): 600e-12, (True, 1): 610e-12, (False, 0): 580e-12, (False, 1): 590e-12}
    bits = txmc.PATTERN if bits is None else np.asarray(bits)
    stream = txmc.sent_stream(bits)
    stop = txmc.stop_time(bits.size)
    t = np.arange(0.0, stop, 1e-12)
    edges = txmc.launch_edge(np.arange(40))
    edges = edges[edges < stop - 100e-12]
    ck1_levels = np.arange(edges.size) % 2
    ck1 = ramp_wave(t, edges + buffer + ck1_shift, ck1_levels, 1)
    ck1b = ramp_wave(t, edges + buffer + ck1b_shift, 1 - ck1_levels, 0)
    reference = edges + buffer + (ck1_shift + ck1b_shift) / 2
    times, levels, previous = [], [], before
    for k, level in enumerate(stream[:edges.size]):
        if level != previous:
            times.append(reference[k] + delays[bool(level), k % 2])
            levels.append(int(level))
        previous = level
    out = ramp_wave(t, np.array(times), levels, before)
    return t, ck1, ck1b, out


def figures_of(run, bits=None):
    t, ck1, ck1b, out = run
    return txmc.launch_figures(t, ck1, ck1b, out, txmc.PATTERN if bits is None else bits, VDD)


def test_launch_and_widths_of_a_known_pin():
    found = figures_of(pin_run())
    assert found["launch_rise_ps"] == pytest.approx(605.0, abs=0.3)
    assert found["launch_fall_ps"] == pytest.approx(585.0, abs=0.3)
    assert found["launch_ps"] == pytest.approx(595.0, abs=0.3)
    # even bits start 590 ps and odd bits 600 ps after their edges
    assert found["even_width_ps"] == pytest.approx(510.0, abs=0.3)
    assert found["odd_width_ps"] == pytest.approx(490.0, abs=0.3)


@pytest.mark.parametrize("late, even_width", [(1, 520.0), (0, 480.0)])
def test_late_parity_sets_the_sign_of_the_width(late, even_width):
    delays = {(rising, parity): 400e-12 + 20e-12 * (parity == late) for rising in (True, False) for parity in (0, 1)}
    found = figures_of(pin_run(delays))
    assert found["even_width_ps"] == pytest.approx(even_width, abs=0.3)
    assert found["odd_width_ps"] == pytest.approx(1000.0 - even_width, abs=0.3)
    assert found["launch_rise_ps"] == pytest.approx(found["launch_fall_ps"], abs=0.3)


@pytest.mark.parametrize("rise, fall", [(430e-12, 400e-12), (400e-12, 430e-12)])
def test_rise_and_fall_apart_in_both_orders(rise, fall):
    delays = {(rising, parity): rise if rising else fall for rising in (True, False) for parity in (0, 1)}
    found = figures_of(pin_run(delays))
    assert found["launch_rise_ps"] == pytest.approx(1e12 * rise, abs=0.3)
    assert found["launch_fall_ps"] == pytest.approx(1e12 * fall, abs=0.3)
    assert found["even_width_ps"] == pytest.approx(500.0, abs=0.3)


@pytest.mark.parametrize("before", [0, 1])
def test_the_level_before_the_first_bit_does_not_matter(before):
    assert figures_of(pin_run(before=before))["launch_ps"] == pytest.approx(595.0, abs=0.3)


def test_the_clock_pair_mean_is_the_reference():
    plain = figures_of(pin_run())
    skewed = figures_of(pin_run(ck1_shift=-10e-12, ck1b_shift=10e-12))
    late = figures_of(pin_run(ck1_shift=10e-12, ck1b_shift=10e-12))
    for name in ("launch_ps", "even_width_ps"):
        assert skewed[name] == pytest.approx(plain[name], abs=0.3)
    # the pin's edges stay where they were while both clocks come 10 ps later
    t, ck1, ck1b, out = pin_run()
    _, late_ck1, late_ck1b, _ = pin_run(ck1_shift=10e-12, ck1b_shift=10e-12)
    moved = txmc.launch_figures(t, late_ck1, late_ck1b, out, txmc.PATTERN, VDD)
    assert moved["launch_ps"] == pytest.approx(plain["launch_ps"] - 10.0, abs=0.3)
    assert late["launch_ps"] == pytest.approx(plain["launch_ps"], abs=0.3)


def test_a_short_delay_pairs_with_the_same_bits():
    delays = {(True, 0): 200e-12, (True, 1): 210e-12, (False, 0): 180e-12, (False, 1): 190e-12}
    found = figures_of(pin_run(delays))
    assert found["launch_ps"] == pytest.approx(195.0, abs=0.3)
    assert found["even_width_ps"] == pytest.approx(510.0, abs=0.3)


def test_only_transitions_after_two_lone_bits_are_judged():
    index, rising, offsets = txmc.launch_offsets(*pin_run(), txmc.PATTERN, VDD)
    assert index.tolist() == [3, 4, 5, 6, 7, 11, 12, 13, 14, 15]
    assert rising.tolist() == [bool(txmc.PATTERN[k]) for k in index]
    for kind in ((True, 0), (True, 1), (False, 0), (False, 1)):
        assert np.count_nonzero((rising == kind[0]) & (index % 2 == kind[1])) >= 2


def test_a_missing_crossing_fails():
    t, ck1, ck1b, out = pin_run()
    # hold the output through bits 5 and 6, so one pulse is lost
    start = txmc.launch_edge(5) + 400e-12
    held = (t > start) & (t < start + 900e-12)
    out = np.where(held, out[np.searchsorted(t, start)], out)
    with pytest.raises(ValueError):
        txmc.launch_figures(t, ck1, ck1b, out, txmc.PATTERN, VDD)


def test_an_extra_crossing_fails():
    t, ck1, ck1b, out = pin_run()
    glitch = np.abs(t - (txmc.launch_edge(9) + 700e-12)) < 20e-12
    out = np.where(glitch, VDD - out, out)
    with pytest.raises(ValueError):
        txmc.launch_figures(t, ck1, ck1b, out, txmc.PATTERN, VDD)


def test_an_inverted_output_fails():
    t, ck1, ck1b, out = pin_run()
    with pytest.raises(ValueError):
        txmc.launch_figures(t, ck1, ck1b, VDD - out, txmc.PATTERN, VDD)


def test_a_missing_clock_edge_fails():
    t, ck1, ck1b, out = pin_run()
    ck1 = np.where(t > txmc.launch_edge(8), ck1[np.searchsorted(t, txmc.launch_edge(8))], ck1)
    with pytest.raises(ValueError):
        txmc.launch_figures(t, ck1, ck1b, out, txmc.PATTERN, VDD)


def test_garbled_inputs_fail():
    t, ck1, ck1b, out = pin_run()
    broken = out.copy()
    broken[5000] = np.nan
    with pytest.raises(ValueError):
        txmc.launch_figures(t, ck1, ck1b, broken, txmc.PATTERN, VDD)
    with pytest.raises(ValueError):
        txmc.launch_figures(t, ck1, ck1b, out[:-1], txmc.PATTERN, VDD)
    with pytest.raises(ValueError):
        txmc.launch_figures(t, ck1, ck1b, out, txmc.PATTERN[:12], VDD)
    with pytest.raises(ValueError):
        txmc.launch_figures(t, ck1, ck1b, out, txmc.PATTERN, float("nan"))
    with pytest.raises(ValueError):
        txmc.launch_figures(t, ck1, ck1b, np.zeros_like(out), txmc.PATTERN, VDD)


def test_a_pattern_without_every_kind_of_transition_fails():
    bits = np.array([1, 0] * 8, dtype=np.uint8)
    with pytest.raises(ValueError):
        figures_of(pin_run(bits=bits), bits)


def test_mismatch_bench_parts(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    parts = txmc.parts(header, [cells], {"vdd": VDD}, strength=2)
    params = parts["tx_mc_params.spice"]
    assert "en0=1 en1=1 en2=0 en3=0" in params
    assert f"stop={txmc.stop_time(16):.6g}" in params
    assert "channel_8mm" in parts["tx_mc_cells.spice"] and str(cells) in parts["tx_mc_cells.spice"]
    assert "Vck1src" in parts["tx_mc_stimulus.spice"] and "Xd7buf d7" in parts["tx_mc_stimulus.spice"]
    with pytest.raises(ValueError):
        txmc.parts(header, [cells], {"vdd": VDD}, strength=5)
    with pytest.raises(Exception):
        txmc.parts(header, [tmp_path / "nocells.spice"], {"vdd": VDD})

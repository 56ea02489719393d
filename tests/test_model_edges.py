import numpy as np
import pytest

from model import edges
from model_synthetic import VDD, rc_edges

UI = 500e-12
TAU = 120e-12


def rc_pair(tau=TAU, delay=0.0):
    grid = np.arange(-200e-12, 3e-9, 1e-12)
    rise, fall = rc_edges(grid * 1e12, tau * 1e12, delay * 1e12)
    return edges.EdgePair(grid, rise, fall)


def rc_exact(bits, times, tau=TAU):
    """An RC low-pass driven by full-swing bits, bit k from k UI, solved piece by piece."""
    out = np.empty_like(times)
    level = VDD * bits[0]
    index = np.floor(times / UI + 1e-9).astype(int)
    for k, bit in enumerate(bits):
        start = k * UI
        inside = index == k
        target = VDD * bit
        out[inside] = target + (level - target) * np.exp(-(times[inside] - start) / tau)
        level = target + (level - target) * np.exp(-UI / tau)
    return out


def test_superposition_of_rc_edges_is_the_rc_answer():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1])
    times = np.arange(0, bits.size * UI - 1e-12, 2e-12)
    model = edges.superpose(rc_pair(), bits, 0.0, times)
    assert np.max(np.abs(model - rc_exact(bits, times))) < 2e-3


def test_a_late_first_edge_delays_the_waveform():
    bits = np.array([0, 1, 0, 0, 1, 1, 0, 1])
    times = np.arange(0, 8 * UI, 1e-12)
    early = edges.superpose(rc_pair(), bits, 0.0, times)
    late = edges.superpose(rc_pair(), bits, 100e-12, times + 100e-12)
    assert late == pytest.approx(early, abs=1e-9)


def test_swapped_edges_are_refused():
    pair = rc_pair()
    with pytest.raises(ValueError, match="swapped"):
        edges.EdgePair(pair.time, pair.fall, pair.rise)


def test_garbled_or_unsettled_responses_are_refused():
    pair = rc_pair()
    broken = pair.rise.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        edges.EdgePair(pair.time, broken, pair.fall)
    with pytest.raises(ValueError):
        edges.EdgePair(pair.time[:-1], pair.rise, pair.fall)
    uneven = pair.time.copy()
    uneven[50] += 0.5e-12
    with pytest.raises(ValueError):
        edges.EdgePair(uneven, pair.rise, pair.fall)
    with pytest.raises(ValueError, match="settle"):
        edges.EdgePair(pair.time, pair.rise, pair.fall + 0.2)


def test_pda_of_an_rc_pulse():
    # linear and monotonic: the worst 1 is a lone 1, the worst 0 a lone 0 among ones
    tau = 200e-12
    pair = rc_pair(tau)
    phases = np.array([250e-12, 500e-12])
    one, zero = edges.pda_levels(pair, phases)
    pulse = VDD * (1 - np.exp(-phases / tau))
    assert one == pytest.approx(pulse, abs=2e-3)
    assert zero == pytest.approx(VDD - pulse, abs=2e-3)
    eye = edges.pda_eye(pair, np.arange(0, 2 * UI, 1e-12), VDD / 2)
    assert eye["height"] == pytest.approx(VDD * (1 - 2 * np.exp(-UI / tau)), abs=3e-3)


def test_pda_of_a_ringing_pulse_matches_the_sum_of_its_cursors():
    grid = np.arange(-200e-12, 4e-9, 1e-12)
    t = np.clip(grid, 0, None)
    step = VDD * (1 - np.exp(-t / 150e-12) * np.cos(2 * np.pi * t / 900e-12))
    pair = edges.EdgePair(grid, step, VDD - step)
    phase = 400e-12
    cursors = np.array([np.interp(phase - k * UI, grid, step) - np.interp(phase - (k + 1) * UI, grid, step)
                        for k in range(-3, 12)])
    main = cursors[3]
    others = np.delete(cursors, 3)
    one, zero = edges.pda_levels(pair, np.array([phase]), after=3)
    assert one[0] == pytest.approx(main + np.minimum(others, 0).sum(), abs=2e-3)
    assert zero[0] == pytest.approx(np.maximum(others, 0).sum(), abs=2e-3)
    assert np.minimum(others, 0).sum() < -0.01


def test_crosstalk_follows_the_victim_level():
    grid = np.arange(-200e-12, 2e-9, 1e-12)
    low = 0.01 * np.exp(-0.5 * ((grid - 100e-12) / 40e-12) ** 2)
    neighbour = edges.Crosstalk(grid, low, -low, 2 * low, -2 * low)
    times = np.array([100e-12, 600e-12])
    bits = np.array([0, 1, 0, 0])
    quiet = edges.crosstalk(neighbour, bits, 0.0, times, np.zeros(2))
    held_high = edges.crosstalk(neighbour, bits, 0.0, times, np.ones(2))
    assert quiet == pytest.approx([0.0, 0.01], abs=1e-6)
    assert held_high == pytest.approx([0.0, 0.02], abs=1e-6)
    one, zero = edges.pda_levels(rc_pair(), np.array([300e-12]), [(neighbour, 0.0)])
    alone_one, alone_zero = edges.pda_levels(rc_pair(), np.array([300e-12]))
    assert one[0] < alone_one[0] and zero[0] > alone_zero[0]


def test_periodic_waveform_repeats():
    bits = np.array([0, 1, 1, 0, 1, 0, 0])
    times = np.arange(0, bits.size * UI, 5e-12)
    wave = edges.periodic_waveform(rc_pair(), bits, 0.0, times)
    later = edges.periodic_waveform(rc_pair(), bits, 0.0, times, periods=5)
    assert wave == pytest.approx(later, abs=1e-6)


def test_longest_open_run():
    assert edges.longest_open([0, 1, 1, 0, 1, 1, 1, 0]) == (4, 3)
    assert edges.longest_open([0, 0]) == (0, 0)


def pulse(grid, centre=300e-12, width=60e-12, height=0.1):
    """A correction that starts and ends at zero inside the grid."""
    return height * np.exp(-0.5 * ((grid - centre) / width) ** 2)


def corrected_pair(sign, run, height=0.1):
    plain = rc_pair()
    return edges.EdgePair(plain.time, plain.rise, plain.fall, {(sign, run): pulse(plain.time, height=height)})


@pytest.mark.parametrize("sign, bits, at", [(-1, [0, 0, 1, 0, 0, 0], 3), (1, [1, 1, 0, 1, 1, 1], 3)])
def test_a_correction_lands_on_the_edge_after_its_run(sign, bits, at):
    bits = np.array(bits)
    times = np.arange(0, bits.size * UI, 1e-12)
    plain = edges.superpose(rc_pair(), bits, 0.0, times)
    corrected = edges.superpose(corrected_pair(sign, 1), bits, 0.0, times)
    expected = pulse(times - at * UI)
    assert np.max(np.abs(corrected - plain - expected)) < 1e-9


@pytest.mark.parametrize("sign, run", [(1, 1), (-1, 2)])
def test_a_correction_leaves_other_edges_alone(sign, run):
    bits = np.array([0, 0, 1, 0, 0, 0])
    times = np.arange(0, bits.size * UI, 1e-12)
    plain = edges.superpose(rc_pair(), bits, 0.0, times)
    corrected = edges.superpose(corrected_pair(sign, run), bits, 0.0, times)
    assert np.max(np.abs(corrected - plain)) < 1e-12


def test_a_garbled_correction_fails():
    plain = rc_pair()
    with pytest.raises(ValueError):
        edges.EdgePair(plain.time, plain.rise, plain.fall, {(-1, 1): pulse(plain.time)[:-5]})
    with pytest.raises(ValueError):
        edges.EdgePair(plain.time, plain.rise, plain.fall, {(0, 1): pulse(plain.time)})
    wave = pulse(plain.time)
    wave[10] = np.nan
    with pytest.raises(ValueError):
        edges.EdgePair(plain.time, plain.rise, plain.fall, {(1, 1): wave})


def fast_pair(after_runs=None):
    plain = rc_pair(tau=20e-12)
    return edges.EdgePair(plain.time, plain.rise, plain.fall, after_runs or {})


@pytest.mark.parametrize("single, double", [(0.05, 0.12), (0.12, 0.05)])
def test_pda_takes_the_worst_run_before_the_sampled_edge(single, double):
    # edges settle within a UI, so only the corrections move the levels at 300 ps
    grid = fast_pair().time
    pair = fast_pair({(1, 1): -pulse(grid, height=single), (1, 2): -pulse(grid, height=double),
                      (-1, 1): pulse(grid, height=0.03)})
    one, zero = edges.pda_levels(pair, np.array([300e-12]))
    plain_one, plain_zero = edges.pda_levels(fast_pair(), np.array([300e-12]))
    assert plain_one[0] == pytest.approx(VDD, abs=1e-6) and plain_zero[0] == pytest.approx(0, abs=1e-6)
    assert one[0] == pytest.approx(VDD - max(single, double), abs=1e-6)
    assert zero[0] == pytest.approx(0.03, abs=1e-6)


def test_pda_with_corrections_is_the_worst_of_every_pattern():
    grid = rc_pair().time
    pair = edges.EdgePair(grid, rc_pair().rise, rc_pair().fall, {
        (1, 1): -pulse(grid, 200e-12, height=0.08), (-1, 1): pulse(grid, 250e-12, height=0.05),
        (1, 2): pulse(grid, 350e-12, height=0.04), (-1, 3): -pulse(grid, 150e-12, height=0.06)})
    phases = np.arange(-200e-12, 800e-12, 50e-12)
    before, after = 5, 1
    one, zero = edges.pda_levels(pair, phases, before=before, after=after)

    # the held bit, then bits starting at boundaries -before to after; boundary 0 starts bit before + 1
    patterns = np.array(np.meshgrid(*[[0, 1]] * (before + after + 2), indexing="ij")).reshape(before + after + 2, -1).T
    levels = np.array([edges.superpose(pair, bits, -(before + 1) * UI, phases) for bits in patterns])
    sampled = patterns[:, before + 1]
    assert one == pytest.approx(levels[sampled == 1].min(axis=0), abs=1e-9)
    assert zero == pytest.approx(levels[sampled == 0].max(axis=0), abs=1e-9)
    plain_one, _ = edges.pda_levels(rc_pair(), phases, before=before, after=after)
    assert np.min(one - plain_one) < -0.05

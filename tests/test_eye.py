import numpy as np
import pytest

from kobus.eye import STEPS_PER_UI, eye_opening
from kobus.prbs import prbs7

UI = 500e-12
EDGE = 50e-12
T_FIRST = 1e-9
STEP = UI / STEPS_PER_UI


def trapezoid(bits, delay, levels=None, jitter=0.0, tail=3e-9):
    """Linear edges centred on each UI boundary, the k-th boundary moved by (-1)^k * jitter."""
    levels = np.asarray(bits, dtype=float) if levels is None else np.asarray(levels, dtype=float)
    times, values = [0.0], [levels[0]]
    for k in range(1, len(bits)):
        centre = T_FIRST + delay + k * UI + (-1) ** k * jitter
        times += [centre - EDGE / 2, centre + EDGE / 2]
        values += [levels[k - 1], levels[k]]
    times.append(T_FIRST + delay + len(bits) * UI + tail)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def test_clean_eye():
    bits = prbs7(254)
    t, v = trapezoid(bits, 123e-12)
    eye = eye_opening(t, v, bits, UI, T_FIRST, 0.5)

    # at 125 ps the samples sit 2 ps after and 3 ps before each crossing, so all 100 phases are open
    assert eye["height_v"] == pytest.approx(1.0, rel=0.01)
    assert eye["width_ui"] == 1.0
    assert eye["delay_s"] == pytest.approx(125e-12, abs=1e-15)
    assert eye["ui_count"] == 254
    assert 0.3 < eye["best_phase_ui"] < 0.7


@pytest.mark.parametrize("delay", [123e-12, 1377e-12, 0.0])
def test_delay_found(delay):
    bits = prbs7(254)
    t, v = trapezoid(bits, delay)
    assert abs(eye_opening(t, v, bits, UI, T_FIRST, 0.5)["delay_s"] - delay) <= STEP


def test_bits_ahead_of_the_search_start_cut_the_eye():
    bits = prbs7(254)
    t, v = trapezoid(bits, -60e-12)
    cut = eye_opening(t, v, bits, UI, T_FIRST, 0.5)
    assert cut["delay_s"] == 0.0 and cut["width_ui"] == pytest.approx(0.88, abs=0.005)
    whole = eye_opening(t, v, bits, UI, T_FIRST, 0.5, (-1000, 2000))
    assert whole["delay_s"] == pytest.approx(-60e-12, abs=STEP) and whole["width_ui"] == pytest.approx(0.99, abs=0.005)


@pytest.mark.parametrize("jitter", [20e-12, 60e-12])
def test_jitter_narrows_width(jitter):
    bits = prbs7(254)
    t, v = trapezoid(bits, 123e-12, jitter=jitter)
    eye = eye_opening(t, v, bits, UI, T_FIRST, 0.5)
    assert eye["width_ui"] == pytest.approx(1 - 2 * jitter / UI, abs=1 / STEPS_PER_UI + 1e-9)
    assert eye["height_v"] == pytest.approx(1.0, rel=0.01)


def test_weak_one_sets_height():
    bits = prbs7(254)
    levels = np.where(bits == 1, np.where(np.roll(bits, 1) == 0, 0.8, 1.0), 0.0)
    t, v = trapezoid(bits, 123e-12, levels)
    assert eye_opening(t, v, bits, UI, T_FIRST, 0.5)["height_v"] == pytest.approx(0.8, rel=0.01)


def test_weak_zero_sets_height():
    bits = prbs7(254)
    levels = np.where(bits == 0, np.where(np.roll(bits, 1) == 1, 0.3, 0.0), 1.0)
    t, v = trapezoid(bits, 123e-12, levels)
    assert eye_opening(t, v, bits, UI, T_FIRST, 0.5)["height_v"] == pytest.approx(0.7, rel=0.01)


@pytest.mark.parametrize("position", [12, 240])
def test_single_weak_one_at_either_end(position):
    bits = prbs7(254)
    ones = np.flatnonzero(bits == 1)
    levels = bits.astype(float)
    levels[ones[np.argmin(np.abs(ones - position))]] = 0.6
    t, v = trapezoid(bits, 123e-12, levels)
    assert eye_opening(t, v, bits, UI, T_FIRST, 0.5)["height_v"] == pytest.approx(0.6, rel=0.01)


def test_width_judged_at_threshold():
    bits = prbs7(254)
    levels = np.where(bits == 1, np.where(np.roll(bits, 1) == 0, 0.8, 1.0), 0.0)
    t, v = trapezoid(bits, 123e-12, levels)
    # at 0.7 V a weak rising edge crosses 18.75 ps late and a weak falling edge 18.75 ps early
    assert eye_opening(t, v, bits, UI, T_FIRST, 0.7)["width_ui"] == pytest.approx(1 - 37.5e-12 / UI, abs=0.01)
    assert eye_opening(t, v, bits, UI, T_FIRST, 0.9)["width_ui"] == 0.0


def test_inverted_bits_close_the_eye():
    bits = prbs7(254)
    t, v = trapezoid(bits, 123e-12)
    eye = eye_opening(t, v, 1 - bits, UI, T_FIRST, 0.5)
    assert eye["height_v"] < -0.5
    assert eye["width_ui"] == 0.0


def test_short_waveform_raises():
    bits = prbs7(254)
    t, v = trapezoid(bits, 123e-12)
    keep = t < T_FIRST + 20 * UI
    with pytest.raises(ValueError):
        eye_opening(t[keep], v[keep], bits, UI, T_FIRST, 0.5)
    with pytest.raises(ValueError):
        eye_opening(t, v, np.ones(254), UI, T_FIRST, 0.5)


def test_garbled_input_raises():
    bits = prbs7(254)
    t, v = trapezoid(bits, 123e-12)
    bad_v = v.copy()
    bad_v[40] = np.nan
    cases = [
        (t[::-1], v, bits, UI, 0.5, (0, 2000)),
        (t, v[:-1], bits, UI, 0.5, (0, 2000)),
        (t, bad_v, bits, UI, 0.5, (0, 2000)),
        (t, v, np.where(bits, 2, 0), UI, 0.5, (0, 2000)),
        (t, v, [], UI, 0.5, (0, 2000)),
        (t, v, bits, 0.0, 0.5, (0, 2000)),
        (t, v, bits, -UI, 0.5, (0, 2000)),
        (t, v, bits, UI, np.nan, (0, 2000)),
        (t, v, bits, UI, 0.5, (2000, 0)),
    ]
    for t_bad, v_bad, bits_bad, ui, threshold, search in cases:
        with pytest.raises(ValueError):
            eye_opening(t_bad, v_bad, bits_bad, ui, T_FIRST, threshold, search)

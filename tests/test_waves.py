import numpy as np
import pytest

from kobus import sim
from kobus.energy import energy_per_bit
from kobus.waves import crossings, first_crossing, read_wrdata

RC_DECK = """rc step for the wrdata reader
.include {header}
vin in 0 pulse(0 1 1n 1p 1p 20n 40n)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 5p 8n 0 5p
wrdata rc.txt v(out) v(in) i(vin)
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    header = sim.header_path(folder, sim.CORNERS["tt"])
    deck = folder / "rc.cir"
    deck.write_text(RC_DECK.format(header=header))
    sim.run(deck, folder, timeout=60)
    return folder / "rc.txt"


def test_rc_time_constant(rc_run):
    waves = read_wrdata(rc_run, ["v(out)", "V(IN)"])
    assert set(waves) == {"time", "v(out)", "V(IN)"}
    t, v = waves["time"], waves["v(out)"]
    assert waves["V(IN)"][-1] == pytest.approx(1.0)

    # ln(1 - v) falls as -(t - 1 ns) / RC once the step is in
    fit = (t > 1.5e-9) & (t < 6e-9)
    slope = np.polyfit(t[fit], np.log(1 - v[fit]), 1)[0]
    assert -1 / slope == pytest.approx(1e-9, rel=0.02)


def test_supply_current_sign(rc_run):
    # a source charging a capacitor delivers C * V * v(out), and ngspice reports its current as negative
    waves = read_wrdata(rc_run, ["i(vin)", "v(out)"])
    t = waves["time"]
    assert waves["i(vin)"][np.searchsorted(t, 1.5e-9)] < 0
    delivered = energy_per_bit(t, waves["i(vin)"], 1.0, 0.5e-9, t[-1], 1)
    assert delivered / 1e-12 == pytest.approx(waves["v(out)"][-1], rel=0.01)


def test_missing_file_or_name(tmp_path, rc_run):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])
    with pytest.raises(ValueError):
        read_wrdata(rc_run, ["v(nowhere)"])


@pytest.mark.parametrize("text", [
    "",
    " time v(out)\n",
    " time v(out)\n 0.0 0.0\n",
    " time v(out)\n 0.0 0.0\n 1e-12\n 2e-12 0.5\n",
    " time v(out)\n 0.0 0.0\n 1e-12 0.5 0.7\n 2e-12 0.5\n",
    " time v(out)\n 0.0 0.0\n 1e-12 abc\n 2e-12 0.5\n",
    " time v(out)\n 0.0 0.0\n 1e-12 nan\n 2e-12 0.5\n",
    " time v(out)\n 0.0 0.0\n 2e-12 0.5\n 1e-12 0.6\n",
    " time v(out)\n 0.0 0.0\n 1e-12 0.5\n 1e-12 0.6\n",
    " v(out) time\n 0.0 0.0\n 1e-12 0.5\n 2e-12 0.6\n",
])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(out)"])


def test_crossings_of_a_sine():
    # 0.6 + 0.5 sin(2 pi 1 GHz t) falls through 0.6 at 0.5 and 1.5 ns and rises at 1 and 2 ns
    t = np.linspace(0.1e-9, 2.1e-9, 20001)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    assert crossings(t, v, 0.6, rising=False) == pytest.approx([0.5e-9, 1.5e-9], abs=1e-14)
    assert crossings(t, v, 0.6, rising=True) == pytest.approx([1e-9, 2e-9], abs=1e-14)
    assert crossings(t, v, 0.6) == pytest.approx([0.5e-9, 1e-9, 1.5e-9, 2e-9], abs=1e-14)


def test_crossings_interpolate_between_coarse_samples():
    # rising 1 V over 2 s from t = 1 s and back down over 4 s from t = 3 s, on unequal steps
    t = np.array([0.0, 1.0, 3.0, 7.0, 8.0])
    v = np.array([0.0, 0.0, 1.0, 0.0, 0.0])
    assert crossings(t, v, 0.25, rising=True) == pytest.approx([1.5])
    assert crossings(t, v, 0.25, rising=False) == pytest.approx([6.0])
    assert crossings(t, v, 0.75, rising=True) == pytest.approx([2.5])
    assert crossings(t, v, 0.75, rising=False) == pytest.approx([4.0])


def test_clock_edges_keep_their_direction():
    # 1 GHz clock rising at 0.3 ns with 20 ps edges and a 0.6 duty, so rise and fall are not a half period apart
    t = np.linspace(0, 4e-9, 40001)
    phase = np.mod(t - 0.3e-9, 1e-9)
    v = 1.2 * (np.clip(phase / 20e-12, 0, 1) - np.clip((phase - 0.6e-9) / 20e-12, 0, 1)) * (t >= 0.3e-9)
    assert crossings(t, v, 0.6, rising=True) == pytest.approx(np.array([0.31, 1.31, 2.31, 3.31]) * 1e-9, abs=1e-15)
    assert crossings(t, v, 0.6, rising=False) == pytest.approx(np.array([0.91, 1.91, 2.91, 3.91]) * 1e-9, abs=1e-15)


def test_mirrored_wave_swaps_the_directions():
    t = np.linspace(0.013e-9, 3e-9, 3001)
    v = 0.6 + 0.4 * np.sin(2 * np.pi * 0.7e9 * t) + 0.1 * np.sin(2 * np.pi * 2.9e9 * t)
    for level in (0.45, 0.62, 0.8):
        mirrored = 2 * level - v
        assert not np.any(v == level) and not np.any(mirrored == level)
        assert crossings(t, mirrored, level, rising=True) == pytest.approx(crossings(t, v, level, rising=False),
                                                                           abs=1e-18)
        assert crossings(t, mirrored, level, rising=False) == pytest.approx(crossings(t, v, level, rising=True),
                                                                            abs=1e-18)


# a sample exactly at the level counts as below it
@pytest.mark.parametrize("values, rises, falls", [
    ([0.0, 0.5, 1.0, 1.0], [1.0], []),          # passes through it
    ([1.0, 0.5, 0.0, 0.0], [], [1.0]),
    ([0.0, 0.5, 0.5, 1.0], [2.0], []),          # dwells on it
    ([1.0, 0.5, 0.5, 0.0], [], [1.0]),
    ([0.0, 0.5, 0.0, 0.0], [], []),             # touches it from below
    ([1.0, 0.5, 1.0, 1.0], [1.0], [1.0]),       # dips onto it from above
    ([0.5, 0.5, 1.0, 0.0], [1.0], [2.5]),       # starts on it
    ([0.5, 0.0, 1.0, 0.5], [1.5], [3.0]),       # starts and ends on it
    ([0.5, 0.5, 0.5, 0.5], [], []),
])
def test_samples_exactly_at_the_level(values, rises, falls):
    t = np.arange(4.0)
    assert list(crossings(t, values, 0.5, rising=True)) == rises
    assert list(crossings(t, values, 0.5, rising=False)) == falls
    assert list(crossings(t, values, 0.5)) == sorted(rises + falls)


def test_no_crossing_is_an_empty_float_array():
    t = np.linspace(0, 1e-9, 11)
    for values in (np.full(11, 0.2), np.full(11, 1.0), np.linspace(0.0, 0.59, 11)):
        for rising in (None, True, False):
            found = crossings(t, values, 0.6, rising)
            assert found.dtype == float and found.size == 0


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, np.nan, 2.0], [0.0, 0.5, 1.0]),
    ([0.0, 1.0, np.inf], [0.0, 0.5, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 0.5, 1.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
])
def test_garbled_waveform_raises(t, v):
    for rising in (None, True, False):
        with pytest.raises(ValueError):
            crossings(t, v, 0.5, rising)
    with pytest.raises(ValueError):
        first_crossing(t, v, 0.5)


def test_garbled_level_or_direction_raises():
    t, v = [0.0, 1.0, 2.0], [0.0, 1.0, 0.0]
    with pytest.raises(ValueError):
        crossings(t, v, np.nan)
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, rising="rise")
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, rising=1)


def test_first_crossing_after_a_time():
    t = np.linspace(0.1e-9, 2.1e-9, 20001)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    assert first_crossing(t, v, 0.6) == pytest.approx(0.5e-9, abs=1e-14)
    assert first_crossing(t, v, 0.6, rising=True) == pytest.approx(1e-9, abs=1e-14)
    assert first_crossing(t, v, 0.6, after=1.2e-9) == pytest.approx(1.5e-9, abs=1e-14)
    assert first_crossing(t, v, 0.6, rising=True, after=1.2e-9) == pytest.approx(2e-9, abs=1e-14)
    assert first_crossing(t, v, 0.6, rising=False, after=1.2e-9) == pytest.approx(1.5e-9, abs=1e-14)
    with pytest.raises(ValueError):
        first_crossing(t, v, 0.6, rising=False, after=1.6e-9)
    with pytest.raises(ValueError):
        first_crossing(t, v, 1.2)

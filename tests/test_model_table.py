import json
from pathlib import Path

import numpy as np
import pytest

from kobus.prbs import PERIOD, prbs7
from model import characterise, table, timing
from model_synthetic import characterisation

CASE = Path(__file__).parent / "cases/model_tt.json"


@pytest.fixture(scope="module")
def char():
    return characterise.check(characterisation())


def passing_runs(row):
    """(first, last) codes of every error-free run that touches neither end of the scan."""
    runs, start = [], None
    for code, errors in enumerate(row):
        if errors == 0 and start is None:
            start = code
        if errors and start is not None:
            if start > 0:
                runs.append((start, code - 1))
            start = None
    return runs


def test_composed_phase_of_the_synthetic_slice(char):
    # data: 250 ps launch, RC from 260 ps with tau 40 ps; strobe: 250 + 287.7 + 100 + 1000 + 300 ps at code 0
    flight = 260 + 40 * np.log(2)
    assert timing.data_flight_ps(char, 8, 4) == pytest.approx(flight, abs=0.5)
    assert timing.strobe_flight_ps(char, 8, 4) == pytest.approx(flight, abs=0.5)
    even, odd = timing.clock_phases_ps(char, 8, 4)
    assert even[0] == pytest.approx(250 + flight + 100 + 1000 + 300, abs=0.5)
    assert even[35] - even[0] == pytest.approx(350, abs=1e-6)
    assert timing.offset_from_centre(even[35], timing.eye_centre_ps(char, 8, 4)) == pytest.approx(0, abs=0.5)
    assert timing.codes_per_ui(char) == pytest.approx(50)
    assert characterise.predicted_code(char, 8) == 35

    # a slicer that samples 50 ps after its clock edge needs 5 codes less
    later = characterisation()
    later["aperture"]["sampling_ps"] = 50.0
    assert timing.clock_phases_ps(later, 8, 4)[0][0] == pytest.approx(even[0] + 50, abs=1e-6)
    assert characterise.predicted_code(later, 8) == 30


def test_passing_runs_sit_on_the_eye_centre_and_repeat_every_ui(char):
    found = table.error_table(char, 8)
    assert found.shape == (4, 64, 256) and found.dtype.kind == "i"
    runs = passing_runs(found[3, 31])
    centres = [(first + last) / 2 for first, last in runs]
    assert centres[0] == pytest.approx(35, abs=1.5)
    assert np.diff(centres) == pytest.approx(50, abs=1.5)


def test_insertion_shift_moves_the_run_earlier(char):
    later = passing_runs(table.error_table(char, 8, insertion_shift_ps=100.0)[3, 31])
    earlier = passing_runs(table.error_table(char, 8, insertion_shift_ps=-100.0)[3, 31])
    # a longer strobe path needs less delay from the line: 100 ps is 10 codes
    assert (later[0][0] + later[0][1]) / 2 == pytest.approx(25, abs=1.5)
    assert (earlier[0][0] + earlier[0][1]) / 2 == pytest.approx(45, abs=1.5)


def test_vref_outside_the_eye_fails_every_code():
    low_swing = characterise.check(characterisation(vdd=1.2))
    low_swing["vref"]["levels_v"] = list(np.linspace(1.25, 1.5, 64))
    found = table.error_table(low_swing, 8)
    assert np.all(found == table.SATURATE)


def test_neighbours_in_opposition_cost_width():
    # neighbours on their own phases also switch while the victim holds, which costs most
    coupled = characterise.check(characterisation(crosstalk_mv=150.0))
    passing = {case: (table.error_table(coupled, 8, neighbours=case) == 0).sum(axis=(1, 2))
               for case in table.NEIGHBOUR_CASES}
    assert np.all(passing["opposition"] < passing["together"])
    assert np.all(passing["prbs"] < passing["opposition"])
    quiet = (table.error_table(characterise.check(characterisation()), 8) == 0).sum(axis=(1, 2))
    assert np.all(passing["together"] >= quiet)
    with pytest.raises(table.TableError):
        table.error_table(coupled, 8, neighbours="sideways")


def test_checker_counts_each_wrong_bit_three_times():
    bits = prbs7(PERIOD)
    decided = np.tile(bits[None, :, None].astype(bool), (2, 1, 1))
    uncertain = np.zeros_like(decided)
    clean = table.checker_count(decided, uncertain, [(0, 0), (0, 0)], bits)
    assert clean.tolist() == [0]
    decided[0, 40, 0] ^= True
    # pattern bit 40 is window bit 40 (even slicer, position 0) and 167 (odd slicer, position 1, right)
    assert table.checker_count(decided, uncertain, [(0, 0), (1, 0)], bits).tolist() == [3]
    assert table.checker_count(decided, uncertain, [(0, 0), (0, 0)], bits).tolist() == [6]
    uncertain[1, 90, 0] = True
    assert table.checker_count(decided, uncertain, [(0, 0), (1, 0)], bits).tolist() == [6]


def test_a_stream_shifted_by_one_bit_passes_and_a_dead_one_saturates():
    bits = prbs7(PERIOD)
    decided = bits[None, :, None].astype(bool)
    uncertain = np.zeros_like(decided)
    assert table.checker_count(decided, uncertain, [(0, 1), (0, 1)], bits).tolist() == [0]
    # even and odd a bit apart: a bit is dropped and one repeated every two
    assert table.checker_count(decided, uncertain, [(0, 0), (0, 1)], bits)[0] > 100
    dead = np.zeros_like(decided)
    assert table.checker_count(dead, uncertain, [(0, 0), (0, 0)], bits).tolist() == [table.SATURATE]


def test_memh_round_trip(tmp_path, char):
    rng = np.random.default_rng(7)
    found = rng.integers(0, 256, size=table.SHAPE).astype(np.int32)
    info = table.info(char, 8)
    path = table.write_memh(tmp_path / "errors.memh", found, info)
    lines = path.read_text().splitlines()
    assert len(lines) == 65536 and lines[table.address(2, 5, 7)] == f"{found[1, 5, 7]:02x}"
    again, description = table.read_memh(path)
    assert np.array_equal(again, found)
    assert description["window_words"] == 16 and description["ui_ps"] == 500
    assert len(description["delay_ps"]) == 256 and description["delay_ps"][0] == 0
    assert description["codes_per_ui"] == pytest.approx(50)


def test_memh_refuses_bad_tables_and_files(tmp_path, char):
    info = table.info(char, 8)
    with pytest.raises(table.TableError):
        table.write_memh(tmp_path / "a.memh", np.zeros((4, 64, 255), dtype=int), info)
    with pytest.raises(table.TableError):
        table.write_memh(tmp_path / "a.memh", np.full(table.SHAPE, 256), info)
    with pytest.raises(table.TableError):
        table.write_memh(tmp_path / "a.memh", np.zeros(table.SHAPE, dtype=int), {"corner": "tt"})
    path = table.write_memh(tmp_path / "a.memh", np.zeros(table.SHAPE, dtype=int), info)

    lines = path.read_text().splitlines()
    lines[100] = "g0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(table.TableError):
        table.read_memh(path)
    path.write_text("00\n" * 65535)
    with pytest.raises(table.TableError):
        table.read_memh(path)
    path.write_text("00\n" * 65536)
    path.with_suffix(".json").write_text("{not json")
    with pytest.raises(table.TableError):
        table.read_memh(path)
    path.with_suffix(".json").unlink()
    with pytest.raises(FileNotFoundError):
        table.read_memh(path)
    with pytest.raises(FileNotFoundError):
        table.read_memh(tmp_path / "missing.memh")


def test_characterisation_with_a_part_missing_fails():
    broken = characterisation()
    del broken["edges"]["8"]["3"]
    with pytest.raises(characterise.CharacterisationError):
        characterise.check(broken)
    broken = characterisation()
    broken["vref"]["levels_v"] = broken["vref"]["levels_v"][:63] + [float("nan")]
    with pytest.raises(characterise.CharacterisationError):
        characterise.check(broken)
    broken = characterisation()
    del broken["launch"]["data_ps"]
    with pytest.raises(characterise.CharacterisationError):
        characterise.check(broken)


def test_case_file_round_trip_and_garbled_case(tmp_path, char):
    path = tmp_path / "case.json"
    characterise.write_case(path, char)
    assert characterise.read_case(path)["corner"] == "tt"
    text = json.loads(path.read_text())
    text.pop("generator")
    path.write_text(json.dumps({**text, "generator": "late"}))
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_case(path)
    path.write_text("{")
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_case(path)
    with pytest.raises(FileNotFoundError):
        characterise.read_case(tmp_path / "none.json")


def test_tables_from_the_committed_typical_corner():
    # edges, crosstalk and pulse-history corrections on coarse grids; raw waveforms would be megabytes
    assert CASE.stat().st_size < 700_000
    assert CASE.read_text().startswith('{"generator":"generated by python3 -m model.characterise')
    found, info = table.tables_from_case(CASE, 8)
    assert info["corner"] == "tt" and info["channel_mm"] == 8
    # every passing run starts and ends one UI after the one before, wherever an edge falls inside the scan
    passing = np.asarray(found[3, 31]) == 0
    starts = np.flatnonzero(passing[1:] & ~passing[:-1]) + 1
    ends = np.flatnonzero(passing[:-1] & ~passing[1:])
    spacings = np.concatenate([np.diff(starts), np.diff(ends)])
    assert spacings.size >= 2
    assert spacings == pytest.approx(np.full(spacings.size, info["codes_per_ui"]), rel=0.1)


def with_strobe_runs(char, flight_ps, rx_ps):
    """The characterisation with strobe runs whose figures are flight_ps and rx_ps (rise, fall) by strength."""
    strobe = {}
    for length in ("4", "8"):
        for strength in ("1", "2", "3", "4"):
            flight, rx = flight_ps[strength], rx_ps[strength]
            strobe.setdefault(length, {})[strength] = {"flight_rise_ps": flight[0], "flight_fall_ps": flight[1],
                                                       "rx_rise_ps": rx[0], "rx_fall_ps": rx[1]}
    return characterise.check({**char, "strobe": strobe,
                               "launch": {**char["launch"], "strobe_input_slope_ps": -30.0}})


def test_clock_phases_take_the_strobe_at_their_own_strength(char):
    flights = {"1": (385.0, 380.0), "2": (314.0, 312.0), "3": (280.0, 279.0), "4": (270.0, 268.0)}
    receivers = {"1": (225.0, 236.0), "2": (182.0, 187.0), "3": (155.0, 159.0), "4": (133.0, 136.0)}
    measured = with_strobe_runs(char, flights, receivers)
    for strength in (1, 4):
        even, odd = timing.clock_phases_ps(measured, 8, strength)
        flight, rx = flights[str(strength)], receivers[str(strength)]
        # launch 250 ps less the input slope of -30 ps, then flight, strobe_rx, line at code 0, tree
        assert even[0] == pytest.approx(250 + 30 + flight[0] + rx[0] + 1000 + 300, abs=1e-6)
        assert odd[0] == pytest.approx(250 + 30 + flight[1] + rx[1] + 1000 + 300, abs=1e-6)
    slow, _ = timing.clock_phases_ps(measured, 8, 1)
    fast, _ = timing.clock_phases_ps(measured, 8, 4)
    assert slow[0] - fast[0] == pytest.approx(385 + 225 - 270 - 133, abs=1e-6)


def test_a_missing_or_garbled_strobe_run_fails(char):
    flights = {strength: (300.0, 300.0) for strength in "1234"}
    measured = with_strobe_runs(char, flights, flights)
    missing = {**measured, "strobe": {**measured["strobe"], "4": {**measured["strobe"]["4"]}}}
    del missing["strobe"]["4"]["3"]
    with pytest.raises(characterise.CharacterisationError):
        characterise.check(missing)
    garbled = {**measured, "strobe": {**measured["strobe"], "8": {**measured["strobe"]["8"]}}}
    garbled["strobe"]["8"]["1"] = {**garbled["strobe"]["8"]["1"], "rx_rise_ps": float("nan")}
    with pytest.raises(characterise.CharacterisationError):
        characterise.check(garbled)
    with pytest.raises(characterise.CharacterisationError):
        timing.clock_phases_ps(garbled, 8, 1)


def test_a_strength_whose_strobe_is_lost_fails_every_window(char):
    found = table.error_table(char, 8)
    lost = json.loads(json.dumps(char))
    strobe = {str(strength): {key: 200.0 for key in characterise.STROBE_KEYS} for strength in range(1, 5)}
    lost["strobe"] = {"4": strobe, "8": {**strobe, "1": {"lost": "no edge at strobe_rx's output"}}}
    assert characterise.strobe_lost(lost, 8, 1) and not characterise.strobe_lost(lost, 8, 2)
    with pytest.raises(characterise.CharacterisationError, match="8 mm at 1 segments"):
        characterise.strobe_figures(lost, 8, 1)
    without = table.error_table(lost, 8)
    assert (without[0] == table.SATURATE).all()
    assert (found[0] == 0).any()
    lost["strobe"]["8"] = {str(strength): {"lost": "gone"} for strength in range(1, 5)}
    with pytest.raises(characterise.CharacterisationError, match="no strength is usable over 8 mm: gone"):
        characterise.check(lost)


def test_a_strength_whose_edges_do_not_settle_is_unusable(char):
    from model_synthetic import rc_edges

    time = characterise.grid_times(char["edge_grid_ps"])
    settled = char["edges"]["8"]["4"]
    assert characterise.settling_failure(time, settled) is None
    # an RC tail of 2 ns still moves at the end of a 3 ns window
    rise, fall = rc_edges(time * 1e12, 2000.0, 180.0)
    slow = {"rise": {"bump": rise, "core": rise}, "fall": {"bump": fall, "core": fall}}
    assert "bump" in characterise.settling_failure(time, slow)

    unsettled = json.loads(json.dumps(char))
    del unsettled["edges"]["8"]["1"]
    unsettled["unusable"] = {"8": {"1": "8 mm, 1 segments: bump step responses do not settle"}}
    assert characterise.check(unsettled) is unsettled
    assert characterise.usable_strengths(unsettled, 8) == [2, 3, 4]
    assert characterise.usable_strengths(unsettled, 4) == [1, 2, 3, 4]
    assert (table.error_table(unsettled, 8)[0] == table.SATURATE).all()
    unsettled["unusable"]["8"] = {str(strength): "gone" for strength in range(1, 5)}
    with pytest.raises(characterise.CharacterisationError, match="no strength is usable over 8 mm"):
        characterise.check(unsettled)

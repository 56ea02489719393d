import re

import numpy as np
import pytest

from kobus import lane, logic, txbench
from kobus.prbs import prbs7
from kobus.waves import crossings

CASES = "tests/cases"


def streams(sent, even_parity, start, count):
    odd_parity = 1 - even_parity
    even = sent[even_parity::2][start:start + count].copy()
    odd = sent[odd_parity::2][start + even_parity:start + even_parity + count].copy()
    return even, odd


def test_half_rate_streams_align_with_no_error():
    sent = prbs7(400)
    for parity in (0, 1):
        even, odd = streams(sent, parity, 12, 120)
        result = lane.half_rate_compare(sent, even, odd, max_shift=40)
        assert result["errors"] == 0
        assert result["compared"] == 240
        assert result["even"]["parity"] == parity
        assert result["odd"]["parity"] == 1 - parity


def test_half_rate_counts_an_injected_error_in_either_stream():
    sent = prbs7(400)
    even, odd = streams(sent, 0, 12, 120)
    odd[50] ^= 1
    assert lane.half_rate_compare(sent, even, odd, 40)["errors"] == 1
    even, odd = streams(sent, 0, 12, 120)
    even[3] ^= 1
    even[90] ^= 1
    assert lane.half_rate_compare(sent, even, odd, 40)["errors"] == 2


def test_same_parity_on_both_slicers_fails():
    sent = prbs7(400)
    even = sent[0::2][12:132]
    with pytest.raises(lane.LaneError):
        lane.half_rate_compare(sent, even, even.copy(), 40)


def test_streams_far_apart_fail():
    sent = prbs7(400)
    even = sent[0::2][10:130]
    odd = sent[1::2][30:150]
    with pytest.raises(lane.LaneError):
        lane.half_rate_compare(sent, even, odd, 40)


def test_stuck_stream_shows_no_transitions():
    sent = prbs7(400)
    even, _ = streams(sent, 0, 12, 120)
    with pytest.raises(lane.LaneError):
        lane.half_rate_compare(sent, even, np.zeros(120, dtype=np.uint8), 40)


def test_clock_gate_widths_read_the_pin_devices():
    nmos, pmos = lane.clock_gate_widths(f"{CASES}/clock_pin_cell.spice", cell="clocked", pin="ck")
    assert nmos == pytest.approx(3.5)
    assert pmos == pytest.approx(1.5)
    with pytest.raises(lane.LaneError):
        lane.clock_gate_widths(f"{CASES}/clock_pin_cell.spice", cell="clocked", pin="in")


def test_clock_gate_widths_fail_on_a_missing_cell(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.clock_gate_widths(f"{CASES}/clock_pin_cell.spice", cell="absent", pin="ck")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt clocked in ck q vdd vss\nXMb x ck vss vss sg13_lv_nmos l=0.13u\n.ends\n")
    with pytest.raises(lane.LaneError):
        lane.clock_gate_widths(garbled, cell="clocked", pin="ck")
    with pytest.raises(FileNotFoundError):
        lane.clock_gate_widths(tmp_path / "none.spice", cell="clocked", pin="ck")


# lane waveforms made up with known edges

UI = lane.UI
STEP = 1e-12


def data_wave(bits, t, low=0.1, high=1.1, ramp=20e-12):
    """rx_in crossing mid-level exactly at every bit boundary k * UI that changes."""
    times, levels = [0.0], [high if bits[0] else low]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            times += [k * UI - ramp / 2, k * UI + ramp / 2]
            levels += [levels[-1], high if bits[k] else low]
    times.append(t[-1])
    levels.append(levels[-1])
    return np.interp(t, times, levels)


def clock_wave(rises, high_time, t, vdd=1.2, ramp=10e-12):
    times, levels = [0.0], [0.0]
    for rise in rises:
        times += [rise - ramp / 2, rise + ramp / 2, rise + high_time - ramp / 2, rise + high_time + ramp / 2]
        levels += [0.0, vdd, vdd, 0.0]
    times.append(t[-1])
    levels.append(0.0)
    return np.interp(t, times, levels)


def margin_waves(even_offset_ui, odd_offset_ui, high_time=UI, bits=None):
    bits = prbs7(64) if bits is None else bits
    t = np.arange(0, len(bits) * UI, STEP)
    even = [(k + 0.5 + even_offset_ui) * UI for k in range(2, len(bits) - 2, 2)]
    odd = [(k + 0.5 + odd_offset_ui) * UI for k in range(3, len(bits) - 2, 2)]
    return {"time": t, "rx_in": data_wave(bits, t), "ck_even": clock_wave(even, high_time, t),
            "ck_odd": clock_wave(odd, high_time, t)}, bits


@pytest.mark.parametrize("sampling_ui", [0.0, 0.05])
def test_sampling_margins_known_answer(sampling_ui):
    # a slicer sampling after its clock pin gains that much setup and loses that much hold
    waves, bits = margin_waves(0.1, -0.15)
    found = lane.sampling_margins(waves, bits, 0.6, 1.2, sampling_ui * UI)
    assert found["setup_even_ui"] == pytest.approx(0.6 + sampling_ui, abs=0.005)
    assert found["hold_even_ui"] == pytest.approx(0.4 - sampling_ui, abs=0.005)
    assert found["setup_odd_ui"] == pytest.approx(0.35 + sampling_ui, abs=0.005)
    assert found["hold_odd_ui"] == pytest.approx(0.65 - sampling_ui, abs=0.005)
    assert found["setup_ui"] == pytest.approx(0.35 + sampling_ui, abs=0.005)
    assert found["hold_ui"] == pytest.approx(0.4 - sampling_ui, abs=0.005)


def test_sampling_margins_take_the_worst_phase_in_either_order():
    waves, bits = margin_waves(-0.15, 0.1)
    found = lane.sampling_margins(waves, bits, 0.6, 1.2, 0.0)
    assert found["setup_ui"] == pytest.approx(0.35, abs=0.005)
    assert found["hold_ui"] == pytest.approx(0.4, abs=0.005)
    assert found["setup_even_ui"] == pytest.approx(0.35, abs=0.005)


def test_sampling_margins_use_rising_clock_edges():
    # falling edges 0.3 UI after each rise would give setup 0.8 and hold 0.2
    waves, bits = margin_waves(0.0, 0.0, high_time=0.3 * UI)
    found = lane.sampling_margins(waves, bits, 0.6, 1.2, 0.0)
    assert found["setup_ui"] == pytest.approx(0.5, abs=0.005)
    assert found["hold_ui"] == pytest.approx(0.5, abs=0.005)


def test_sampling_margins_follow_a_vref_waveform():
    waves, bits = margin_waves(0.0, 0.0)
    # rx_in ramps 1 V in 20 ps, so 0.25 V higher moves rising crossings 5 ps later and falling ones 5 ps earlier
    found = lane.sampling_margins(waves, bits, np.full(waves["time"].size, 0.85), 1.2, 0.0)
    assert found["setup_ui"] == pytest.approx(0.49, abs=0.003)
    assert found["hold_ui"] == pytest.approx(0.49, abs=0.003)


def test_sampling_margins_fail_on_garbled_waves():
    waves, bits = margin_waves(0.0, 0.0)
    broken = dict(waves, rx_in=waves["rx_in"].copy())
    broken["rx_in"][1000] = np.nan
    with pytest.raises(lane.LaneError):
        lane.sampling_margins(broken, bits, 0.6, 1.2, 0.0)
    with pytest.raises(lane.LaneError):
        lane.sampling_margins({k: v for k, v in waves.items() if k != "ck_odd"}, bits, 0.6, 1.2, 0.0)
    with pytest.raises(lane.LaneError):
        lane.sampling_margins(dict(waves, rx_in=np.full(waves["time"].size, 0.1)), bits, 0.6, 1.2, 0.0)
    noisy = dict(waves, rx_in=0.6 + 0.5 * np.sin(2 * np.pi * waves["time"] / 40e-12))
    with pytest.raises(lane.LaneError):
        lane.sampling_margins(noisy, bits, 0.6, 1.2, 0.0)
    with pytest.raises(lane.LaneError):
        lane.sampling_margins(waves, bits, np.nan, 1.2, 0.0)


def demux_waves(groups_e, groups_o, rises_e, rises_o, change=100e-12, high_time=2e-9, stop=30e-9):
    """ck4 of each phase and outputs that take the next group a clock-to-q after each rise."""
    t = np.arange(0, stop, 5e-12)
    waves = {"time": t, "ck4e": clock_wave(rises_e, high_time, t), "ck4o": clock_wave(rises_o, high_time, t)}
    for phase, groups, rises in (("e", groups_e, rises_e), ("o", groups_o, rises_o)):
        for bit in range(4):
            times, levels = [0.0], [1.2 * groups[0][bit]]
            for rise, group in zip(rises, groups[1:]):
                times += [rise + change - 10e-12, rise + change + 10e-12]
                levels += [levels[-1], 1.2 * group[bit]]
            times.append(stop)
            levels.append(levels[-1])
            waves[f"{phase}{bit}"] = np.interp(t, times, levels)
    return waves


GROUPS_E = [(0, 0, 0, 0), (1, 0, 1, 1), (0, 1, 1, 0), (1, 1, 0, 0), (0, 0, 1, 1)]
GROUPS_O = [(1, 1, 1, 1), (0, 1, 0, 0), (1, 0, 0, 1), (0, 0, 1, 0), (1, 1, 0, 1)]


def test_demux_events_read_each_phase_at_its_own_falls():
    rises_e = [6e-9, 10e-9, 14e-9, 18e-9]
    rises_o = [6.5e-9, 10.5e-9, 14.5e-9, 18.5e-9]
    events = lane.demux_events(demux_waves(GROUPS_E, GROUPS_O, rises_e, rises_o), 1.2, release=9e-9)
    assert [phase for _, phase, _ in events] == ["e", "o", "e", "o", "e", "o"]
    assert [time for time, _, _ in events] == pytest.approx([12e-9, 12.5e-9, 16e-9, 16.5e-9, 20e-9, 20.5e-9],
                                                             abs=2e-12)
    # each falling edge takes the group launched by the rise before it
    assert [bits for _, phase, bits in events if phase == "e"] == GROUPS_E[2:5]
    assert [bits for _, phase, bits in events if phase == "o"] == GROUPS_O[2:5]


def test_demux_events_are_in_time_order_when_odd_leads():
    rises_e = [10.5e-9, 14.5e-9]
    rises_o = [10e-9, 14e-9]
    events = lane.demux_events(demux_waves(GROUPS_E, GROUPS_O, rises_e, rises_o), 1.2, release=8e-9)
    assert [phase for _, phase, _ in events] == ["o", "e", "o", "e"]
    assert events[0][2] == GROUPS_O[1]


def test_demux_events_fail_on_a_race_or_garbled_waves():
    rises = [10e-9, 14e-9]
    racing = demux_waves(GROUPS_E, GROUPS_O, rises, [10.5e-9, 14.5e-9], change=2e-9)
    with pytest.raises(lane.LaneError):
        lane.demux_events(racing, 1.2, release=8e-9)
    waves = demux_waves(GROUPS_E, GROUPS_O, rises, [10.5e-9, 14.5e-9])
    with pytest.raises(lane.LaneError):
        lane.demux_events({k: v for k, v in waves.items() if k != "o3"}, 1.2, release=8e-9)
    with pytest.raises(lane.LaneError):
        lane.demux_events({k: v for k, v in waves.items() if k != "ck4o"}, 1.2, release=8e-9)
    broken = dict(waves, e1=waves["e1"].copy())
    broken["e1"][10] = np.nan
    with pytest.raises(lane.LaneError):
        lane.demux_events(broken, 1.2, release=8e-9)
    with pytest.raises(lane.LaneError):
        lane.demux_events(waves, 1.2, release=25e-9)


def test_replay_of_groups_that_change_just_after_the_rise(tmp_path):
    # The demux launches each group 30 ps after its ck4 rise, well inside the logic's clock
    # tree latency, so a reading at the rise would race. The falling edge must give the group
    # launched by the rise before it, and the words through rx_gearbox must come back whole.
    edges = np.arange(24) * 8e-9 + 10e-9
    sent = logic.lane_events(edges, 1.93e-9, 24)
    rises = {phase: [time - 2e-9 for time, side, _ in sent if side == phase] for phase in "eo"}
    groups = {phase: [(0, 0, 0, 0)] + [bits for _, side, bits in sent if side == phase] for phase in "eo"}
    waves = demux_waves(groups["e"], groups["o"], rises["e"], rises["o"], change=30e-12, stop=edges[-1] + 40e-9)

    events = lane.demux_events(waves, 1.2)
    assert [(phase, bits) for _, phase, bits in events] == [(phase, bits) for _, phase, bits in sent]
    assert [time for time, _, _ in events] == pytest.approx([time for time, _, _ in sent], abs=2e-12)

    t = waves["time"]
    for phase in "eo":
        at_rise = [tuple(int(np.interp(rise, t, waves[f"{phase}{bit}"]) > 0.6) for bit in range(4))
                   for rise in crossings(t, waves[f"ck4{phase}"], 0.6, True)]
        at_fall = [bits for _, side, bits in events if side == phase]
        assert len(at_rise) == len(at_fall) and at_rise != at_fall
        assert at_rise[1:] == at_fall[:-1]

    replay = logic.replay_rx(events, edges, tmp_path)
    assert (replay["latency_words"], replay["shift_words"], replay["errors"]) == (4, 0, 0)
    assert replay["bits_compared"] >= 240


def test_word_edges_lead_the_first_byte_launch_by_4_ns():
    edges = lane.word_edges(3)
    assert edges == pytest.approx([-2.9e-9, 5.1e-9, 13.1e-9], abs=1e-15)
    # word k's first byte is byte 2k, launched on the ck4 edge of txbench
    assert edges[2] + 4e-9 == pytest.approx(txbench.FIRST_LAUNCH + 4 * txbench.BYTE_PERIOD)
    assert lane.word_edges(0).size == 0
    for count in (-1, 2.5, True):
        with pytest.raises(lane.LaneError):
            lane.word_edges(count)


def test_parallel_jobs_share_the_cores_with_the_other_corners():
    assert lane.parallel_jobs({"SIGNOFF_CORNER": "tt"}, cores=8) == 2
    assert lane.parallel_jobs({"SIGNOFF_CORNER": "tt"}, cores=4) == 1
    assert lane.parallel_jobs({"SIGNOFF_CORNER": "ss"}, cores=2) == 1
    assert lane.parallel_jobs({}, cores=8) == 2
    assert lane.parallel_jobs({}, cores=1) == 1


def test_params_hold_the_codes_and_refuse_bad_ones():
    text = lane.params_text(3, 17, 200, 100e-9)
    assert "strength=3 vref_code=17\n" in text
    assert "* delay code 200," in text
    assert "esel6=1 esel7=0" in text and "osel6=1 osel7=0" in text and "wsel7=1 wsel8=0" in text
    # ck drives the 12 um tail and the 1.5 um inverter NMOS, and 3 um of inverter, 2 x 0.8 um x/y and
    # 2 x 0.5 um p/n precharge PMOS
    assert "slicer_ck_nmos=13.5 slicer_ck_pmos=5.6" in text
    assert "other_phase=17 other_slicers=34" in text
    assert text.startswith("* generated by kobus.lane")
    for codes in ((0, 17, 200), (5, 17, 200), (3, 64, 200), (3, 17, 256), (3, -1, 0), (3, 17.5, 0)):
        with pytest.raises(lane.LaneError):
            lane.params_text(*codes, 100e-9)
    with pytest.raises(lane.LaneError):
        lane.params_text(3, 17, 200, 5e-9)


def test_deck_uses_only_what_the_generated_files_define():
    deck = lane.DECK.read_text()
    assert deck.splitlines()[0].startswith("* kobus lane")
    assert re.findall(r"^\.include (\S+)", deck, re.MULTILINE) == list(lane.GENERATED)
    params = set(re.findall(r"(\w+)=", lane.params_text(4, 31, 80, 100e-9)))
    local = {"floor", "ceil", "max", "bit", "code", "k", "level", "nmos", "pmos", "wire", "vdd"}
    used = set()
    for expression in re.findall(r"\{([^}]*)\}", deck):
        used |= set(re.findall(r"(?<![\w.])[A-Za-z_]\w*", expression))
    assert used - local == params
    saved = set(re.findall(r"[vi]\((\w+)\)", deck.split("wrdata", 1)[1].split("rusage")[0]))
    assert saved == set(lane.PROBES) | set(lane.COUNTED) | {lane.STROBE}


def test_cells_wrap_the_channel_of_the_length(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    text = lane.cells_text(8, header, [tmp_path / "header.spice"])
    assert "channel_8mm.spice" in text and "Xline a_in b_in c_in a_out b_out c_out channel_8mm" in text
    assert text.count(str(header.resolve())) == 1
    with pytest.raises(lane.LaneError):
        lane.cells_text(5, header, [])


def test_stimulus_holds_whole_bytes_and_the_reset():
    text = lane.stimulus_text(prbs7(64), 1.2, 50e-9)
    assert "Vrstsrc rst_src 0 PWL(0 1.2 8.0000e-09 1.2 8.0500e-09 0)" in text
    for net in ("nba_tx", "nbc_tx", "nbs_tx", "d0", "d7", "ck4b"):
        assert f" {net} " in text or f" {net}\n" in text
    with pytest.raises(lane.LaneError):
        lane.stimulus_text(prbs7(60), 1.2, 50e-9)


def test_cpu_seconds_read_the_last_report():
    log = "Transient analysis time = 12.5\nnoise\nTransient analysis time = 130.25\n"
    assert lane.cpu_seconds(log) == pytest.approx(130.25)
    with pytest.raises(lane.LaneError):
        lane.cpu_seconds("Total analysis time = 3\n")


def test_transient_counts_read_points_and_iterations():
    log = ("Total iterations = 9000\nTransient iterations = 8123\nTransient timepoints = 2001\n"
           "Accepted timepoints = 1987\nRejected timepoints = 14\n")
    assert lane.transient_counts(log) == {"timepoints": 1987, "iterations": 8123}


@pytest.mark.parametrize("log", ["Transient iterations = 8123\n", "Accepted timepoints = 1987\n",
                                 "Accepted timepoints = many\nTransient iterations = 8123\n"])
def test_transient_counts_missing_or_garbled_fail(log):
    with pytest.raises(lane.LaneError):
        lane.transient_counts(log)


def test_write_run_fills_the_folder_with_what_the_deck_includes(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    folder = lane.write_run(tmp_path / "lane8", 8, prbs7(64), (4, 31, 80), 1.2, header, [])
    for name in lane.GENERATED:
        assert (folder / name).read_text().startswith("* generated by kobus.lane")
    assert f"stop={lane.stop_time(64):.6e}" in (folder / "lane_params.spice").read_text()
    with pytest.raises(lane.LaneError):
        lane.write_run(tmp_path / "bad", 8, prbs7(64), (4, 31), 1.2, header, [])


def test_run_refuses_a_length_the_deck_has_no_channel_for(tmp_path):
    for codes in ({32: (4, 31, 100)}, {}):
        with pytest.raises(lane.LaneError):
            lane.run(tmp_path, tmp_path / "header.spice", [], "tt", {"vdd": 1.2}, print, print, codes, 40e-12)
    assert set(lane.LENGTHS) == {4, 8, 16}
    assert (lane.ROOT / "channel/channel_16mm.spice").is_file()


def test_the_16_mm_lane_judges_a_whole_prbs7_period_one_word_late():
    words = lane.LANE16_BITS // 16
    # aligned on sent word 3 (or 4), judged from the next word, the last word not judged
    assert 16 * (words - 1 - 5) >= 127


def test_eye_at_finds_bits_that_reach_the_bump_early():
    # edges 60 ps ahead of the nominal bit boundaries, as over 4 and 8 mm at ff
    bits = prbs7(254)
    boundaries = txbench.serial_bit_time(np.arange(1, bits.size)) - txbench.UI / 2 - 60e-12
    t = np.arange(0.0, float(boundaries[-1]) + 5e-9, 1e-12)
    v = 1.2 * np.interp(t, np.ravel(np.column_stack([boundaries - 20e-12, boundaries + 20e-12])),
                        np.ravel(np.column_stack([bits[:-1], bits[1:]])).astype(float))
    eye = lane.eye_at(dict(time=t, bump=v), "bump", bits, 0.6, lane.SETTLE)
    assert eye["delay_s"] == pytest.approx(-60e-12, abs=5e-12)
    assert eye["width_ui"] == pytest.approx(0.99, abs=0.005) and eye["height_v"] == pytest.approx(1.2, rel=0.01)

import numpy as np
import pytest

from kobus import rxclock, sim
from kobus.prbs import prbs7

NS = 1e-9
PS = 1e-12


def square(t, period, delay, high=1.2, duty=0.5, edge=20 * PS):
    """Clock of the given period starting high at delay, with linear edges."""
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return high * (rise - fall) * (t >= delay)


def test_insertion_delay_is_the_following_edge():
    inputs = np.arange(5) * NS
    outputs = inputs + 120 * PS
    assert rxclock.insertion_delay(inputs, outputs) == pytest.approx(120 * PS)


def test_insertion_delay_fails_without_output():
    with pytest.raises(ValueError):
        rxclock.insertion_delay(np.arange(5) * NS, [])
    with pytest.raises(ValueError):
        rxclock.insertion_delay(np.arange(5) * NS, np.arange(5) * NS - 100 * PS)


def test_duty_error_takes_out_the_input_duty():
    rise = np.arange(6) * NS
    fall = rise + 520 * PS
    even = rise + 100 * PS
    odd = fall + 100 * PS
    assert rxclock.duty_error(rise, fall, even, odd) == pytest.approx(0, abs=1e-3 * PS)


def test_duty_error_sign_and_size():
    rise = np.arange(6) * NS
    fall = rise + 500 * PS
    even = rise + 100 * PS
    assert rxclock.duty_error(rise, fall, even, fall + 107 * PS) == pytest.approx(7 * PS)
    assert rxclock.duty_error(rise, fall, even, fall + 93 * PS) == pytest.approx(-7 * PS)


def test_duty_error_picks_worst_in_both_orders():
    rise = np.arange(4) * NS
    fall = rise + 500 * PS
    even = rise + 100 * PS
    odd = fall + 100 * PS + np.array([2, -9, 3, 1]) * PS
    assert rxclock.duty_error(rise, fall, even, odd) == pytest.approx(-9 * PS)
    odd = fall + 100 * PS + np.array([-2, 9, -3, 1]) * PS
    assert rxclock.duty_error(rise, fall, even, odd) == pytest.approx(9 * PS)


def test_duty_error_fails_without_odd_clock():
    rise = np.arange(4) * NS
    with pytest.raises(ValueError):
        rxclock.duty_error(rise, rise + 500 * PS, rise + 100 * PS, [])


def test_skew_is_far_minus_near():
    near = np.arange(4) * NS + 100 * PS
    assert rxclock.skew(near, near + 12 * PS) == pytest.approx(12 * PS)
    with pytest.raises(ValueError):
        rxclock.skew(near, near - 12 * PS)


def test_worst_keeps_sign_in_both_orders():
    assert rxclock.worst([3.0, -5.0]) == -5.0
    assert rxclock.worst([-5.0, 3.0]) == -5.0
    assert rxclock.worst([5.0, -3.0]) == 5.0
    with pytest.raises(ValueError):
        rxclock.worst([])


def test_divider_phase_counts_strobe_edges():
    strobe = np.arange(20) * NS + 0.5 * NS
    release = 6.0 * NS
    divided = np.array([2.1, 9.6, 13.6]) * NS
    assert rxclock.divider_phase(release, strobe, divided) == 4
    assert rxclock.divider_phase(release, strobe, np.array([7.6, 11.6]) * NS) == 2


def test_divider_phase_fails_when_divider_never_starts():
    strobe = np.arange(20) * NS
    with pytest.raises(ValueError):
        rxclock.divider_phase(6 * NS, strobe, np.array([2.0, 4.0]) * NS)
    with pytest.raises(ValueError):
        rxclock.divider_phase(float("nan"), strobe, np.array([8.0]) * NS)


def test_interleave_puts_even_first():
    assert list(rxclock.interleave([1, 0], [0, 1])) == [1, 0, 0, 1]
    with pytest.raises(ValueError):
        rxclock.interleave([1, 0, 1], [0, 1])


def test_group_bits_reads_q0_first_and_skips_first_group():
    t = np.linspace(0, 20 * NS, 20001)
    ck4 = np.array([2.0, 6.0, 10.0, 14.0]) * NS
    groups = [[1, 0, 0, 0], [0, 1, 1, 0], [1, 1, 0, 1], [0, 0, 1, 1]]
    outputs = []
    for j in range(4):
        level = np.zeros_like(t)
        for start, group in zip(ck4, groups):
            level[t >= start + 0.1 * NS] = 1.2 * group[j]
        outputs.append(level)
    bits = rxclock.group_bits(t, outputs, ck4, 1 * NS, 1.2, 2)
    assert list(bits) == [0, 1, 1, 0, 1, 1, 0, 1]
    with pytest.raises(ValueError):
        rxclock.group_bits(t, outputs, ck4, 1 * NS, 1.2, 4)


def test_capture_ok_finds_shift_and_errors():
    sent = prbs7(120)
    ok, result = rxclock.capture_ok(sent, sent[9:9 + 64], 56)
    assert ok == 1 and result["shift"] == 9
    broken = sent[9:9 + 64].copy()
    broken[30] ^= 1
    assert rxclock.capture_ok(sent, broken, 56)[0] == 0
    swapped = rxclock.interleave(sent[10:74:2], sent[9:73:2])
    assert rxclock.capture_ok(sent, swapped, 56)[0] == 0


def test_capture_ok_fails_stuck_stream():
    assert rxclock.capture_ok(np.zeros(120, dtype=int), np.zeros(64, dtype=int), 56)[0] == 0
    with pytest.raises(ValueError):
        rxclock.capture_ok(prbs7(120), [], 56)


def test_capture_margins_setup_and_hold():
    captures = np.arange(5) * NS + 0.6 * NS
    changes = np.arange(5) * NS + 0.2 * NS
    setup, hold = rxclock.capture_margins(changes, captures)
    assert setup == pytest.approx(400 * PS)
    assert hold == pytest.approx(600 * PS)
    setup, hold = rxclock.capture_margins(changes[::-1].copy()[::-1], captures - 300 * PS)
    assert setup == pytest.approx(100 * PS)
    assert hold == pytest.approx(900 * PS)
    with pytest.raises(ValueError):
        rxclock.capture_margins([], captures)


def test_clock_to_output_counts_from_the_rise_before():
    rises = np.array([0.0, 4.0, 8.0]) * NS
    delays = rxclock.clock_to_output(rises, [120 * PS, 4 * NS + 180 * PS, 8 * NS + 95 * PS])
    assert delays == pytest.approx([120 * PS, 180 * PS, 95 * PS])
    with pytest.raises(ValueError):
        rxclock.clock_to_output(rises, [2.5 * NS])
    with pytest.raises(ValueError):
        rxclock.clock_to_output(rises, [])
    with pytest.raises(ValueError):
        rxclock.clock_to_output(rises + 1 * NS, [0.5 * NS])


def demux_output_waves(delays, vdd=1.2):
    """ck4 of each phase high for 2 ns, and channel 0's outputs toggling delays[phase, rising] after each rise."""
    t = np.arange(0, 24 * NS, 5 * PS)
    waves = {"time": t, "v(rst)": vdd * (t < 2 * NS)}
    groups = [(1, 0, 1, 1), (0, 1, 0, 1), (1, 1, 0, 0), (0, 0, 1, 0), (1, 0, 1, 1)]
    for phase, offset in (("e", 0.0), ("o", 0.5 * NS)):
        rises = 4 * NS + offset + np.arange(5) * 4 * NS
        waves[f"v(ck4{phase})"] = square(t, 4 * NS, 4 * NS + offset, vdd)
        for j in range(4):
            times, levels = [0.0], [0.0]
            for rise, group in zip(rises, groups):
                if group[j] != levels[-1] / vdd:
                    # mid-swing exactly the delay after the clock's, whose 20 ps edge is half done at 10 ps
                    middle = rise + 10 * PS + delays[phase, bool(group[j])]
                    times += [middle - 10 * PS, middle + 10 * PS]
                    levels += [levels[-1], vdd * group[j]]
            times.append(t[-1])
            levels.append(levels[-1])
            waves[f"v(q{phase}0_{j})"] = np.interp(t, times, levels)
    return waves


def test_clock_to_output_range_over_phases_and_directions():
    delays = {("e", True): 150 * PS, ("e", False): 210 * PS, ("o", True): 170 * PS, ("o", False): 240 * PS}
    fastest, slowest = rxclock.reduce_clock_to_output(demux_output_waves(delays), 1.2, 0)
    assert (fastest, slowest) == pytest.approx((150 * PS, 240 * PS), abs=0.1 * PS)
    swapped = {("e", True): 240 * PS, ("e", False): 170 * PS, ("o", True): 210 * PS, ("o", False): 150 * PS}
    assert rxclock.reduce_clock_to_output(demux_output_waves(swapped), 1.2, 0) == pytest.approx(
        (150 * PS, 240 * PS), abs=0.1 * PS)


def test_clock_to_output_fails_on_missing_or_unclocked_outputs():
    delays = {(phase, rising): 150 * PS for phase in "eo" for rising in (True, False)}
    waves = demux_output_waves(delays)
    with pytest.raises(KeyError):
        rxclock.reduce_clock_to_output({k: v for k, v in waves.items() if k != "v(qo0_2)"}, 1.2, 0)
    # an output that changes on the falling edge of ck4 was not launched by the rise
    late = dict(delays)
    late["o", False] = 2.1 * NS
    with pytest.raises(ValueError):
        rxclock.reduce_clock_to_output(demux_output_waves(late), 1.2, 0)
    stuck = dict(waves)
    for j in range(4):
        stuck[f"v(qe0_{j})"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        rxclock.reduce_clock_to_output(stuck, 1.2, 0)
    with pytest.raises(ValueError):
        rxclock.reduce_clock_to_output(dict(waves, **{"v(ck4o)": np.zeros_like(waves["time"])}), 1.2, 0)


def test_average_power_of_known_current():
    t = np.linspace(0, 8 * NS, 801)
    current = np.full_like(t, -1e-3)
    assert rxclock.average_power(t, current, 1.2, 0, 8 * NS) == pytest.approx(1.2e-3)
    assert rxclock.average_power(t, current * 2, 1.2, 0, 4 * NS) == pytest.approx(2.4e-3)


def test_data_pwl_follows_the_strobe():
    text = rxclock.data_pwl(0.0, 1.2, [0, 1, 1, 0])
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    change = rxclock.FIRST_EDGE + rxclock.UI + rxclock.DATA_DELAY - rxclock.EDGE / 2
    assert values[1, 0] == pytest.approx(change)
    assert list(values[:, 1]) == [0.0, 0.0, 1.2, 1.2, 1.2, 1.2, 0.0]


def test_characterise_fails_on_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    with pytest.raises(FileNotFoundError):
        rxclock.characterise(tmp_path, header, [tmp_path / "nothing.spice"], "tt")
    with pytest.raises(ValueError):
        rxclock.characterise(tmp_path, header, [], "tt")
    with pytest.raises(ValueError):
        rxclock.characterise(tmp_path, header, [header], "nokit")


NETLIST = """* two cells
.subckt other ck x vdd vss
XM1 x ck vss vss sg13_lv_nmos w=9u l=0.13u
.ends other
.subckt rx_slicer in ref ck q qb vdd vss
XMa ckb ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ note
XMb ckb ck vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMc tn ck vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XMd p in tn vss sg13_lv_nmos w=2u l=0.13u ng=2
.ends rx_slicer
"""


def test_gate_widths_sums_one_pin_of_one_cell():
    assert rxclock.gate_widths(NETLIST, "rx_slicer", "ck") == (pytest.approx(14.0), pytest.approx(4.0))
    assert rxclock.gate_widths(NETLIST, "rx_slicer", "in") == (pytest.approx(2.0), pytest.approx(0.0))


def test_gate_widths_fails_on_missing_cell_or_pin():
    with pytest.raises(ValueError):
        rxclock.gate_widths(NETLIST, "rx_demux4", "ck")
    with pytest.raises(ValueError):
        rxclock.gate_widths(NETLIST, "rx_slicer", "clk")
    with pytest.raises(ValueError):
        rxclock.gate_widths(NETLIST, "rx_slicer", "ref")


def deck_of(name):
    return (sim.BENCHES / f"{name}.sp").read_text()


def wrdata_vectors(text):
    """Vectors of the testbench's wrdata line and its continuations."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("wrdata "))
    fields = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        fields += line[1:].split()
    return [field.lower() for field in fields]


def parts_for(tmp_path, function):
    header = tmp_path / "h.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    return function(header, [netlist], "tt")


@pytest.mark.parametrize("name, function, pins, others", [
    ("clock_tree", rxclock.clock_tree_parts, 1, 17),
    ("clock_tree_overdrive", rxclock.overdrive_parts, 4, 14)])
def test_testbench_loads_the_tree_with_every_slicer_and_demux(tmp_path, name, function, pins, others):
    text = deck_of(f"tb_{name}")
    assert text.startswith("* ")
    assert text.count(" rx_slicer\n") == 2 and text.count(" rx_demux4\n") == 2
    assert text.count(" vdmx rx_pin\n") == pins
    assert f".param others={others}" in text
    assert pins + others == 18
    parts = parts_for(tmp_path, function)
    assert sorted(parts) == sorted(f"{name}_{part}.spice" for part in ("cells", "params", "stimulus"))
    for part in parts:
        assert f".include {part}" in text
    assert ".param slicer_ck_nmos=14 slicer_ck_pmos=4" in parts[f"{name}_params.spice"]
    assert f".include {sim.STDCELLS}" in parts[f"{name}_cells.spice"]
    assert parts[f"{name}_stimulus.spice"].count(" PWL(") == pins


def test_testbench_writes_what_is_read():
    for name, pins in (("clock_tree", 1), ("clock_tree_overdrive", 4)):
        vectors = wrdata_vectors(deck_of(f"tb_{name}"))
        assert f"wrdata {name}.data " in deck_of(f"tb_{name}")
        expected = ["v(in)", "v(rst)", "v(xtree.spine_e)", "v(xtree.spine_o)", "i(vtree)", "i(vdmx)"]
        expected += [f"v({port})" for port in rxclock.CLOCK_PORTS]
        for k in range(pins):
            for phase in "eo":
                expected += [f"v(q{phase}{k})"] + [f"v(q{phase}{k}_{j})" for j in range(4)]
        assert vectors == expected


def test_testbench_strobe_and_reset_match_the_measurement():
    text = deck_of("tb_clock_tree")
    first = rxclock.FIRST_EDGE - rxclock.EDGE / 2
    assert f"pulse(0 {{vdd}} {first * 1e9:g}n {rxclock.EDGE * 1e12:g}p {rxclock.EDGE * 1e12:g}p " \
           f"{(rxclock.PERIOD / 2 - rxclock.EDGE) * 1e12:g}p {rxclock.PERIOD * 1e9:g}n)" in text
    assert "pwl(0 {vdd} {release - 25p} {vdd} {release + 25p} 0)" in text
    assert rxclock.EDGE == pytest.approx(50 * PS)


def test_parts_time_and_data(tmp_path):
    params = parts_for(tmp_path, rxclock.clock_tree_parts)["clock_tree_params.spice"]
    assert f"stop={rxclock.stop_time(rxclock.PATTERN_BITS):.6e}" in params
    assert f"release={rxclock.release_time():.6e}" in params
    stimulus = parts_for(tmp_path, rxclock.overdrive_parts)["clock_tree_overdrive_stimulus.spice"]
    levels = [sorted({float(value) for value in line[line.index("(") + 1:-1].split()[1::2]})
              for line in stimulus.splitlines() if line.startswith("Vd")]
    assert levels == [pytest.approx([0.595, 0.605]), pytest.approx([0.58, 0.62]), pytest.approx([0.5, 0.7]),
                      pytest.approx([0.0, 1.2])]


def test_slicer_decisions_read_q_at_the_next_edge():
    t = np.linspace(0, 5 * NS, 5001)
    clock = np.arange(5) * NS + 0.1 * NS
    decisions = [1, 0, 0, 1, 1]
    q = np.zeros_like(t)
    for edge, bit in zip(clock, decisions):
        q[t >= edge + 0.3 * NS] = 1.2 * bit
    assert list(rxclock.slicer_decisions(t, q, clock, 1.2)) == [1, 0, 0, 1]
    with pytest.raises(ValueError):
        rxclock.slicer_decisions(t, q, clock[:1], 1.2)


def test_stop_leaves_the_last_group_read():
    # first ck4 edge about four periods after release, each group read two periods after its edge
    for bits in (16, 32, 64):
        last_read = rxclock.release_time() + 4 * NS + (bits // 8) * 4 * NS + 2 * NS
        assert rxclock.stop_time(bits) - last_read == pytest.approx(NS)
    assert rxclock.release_time() == pytest.approx(5.2 * NS)


@pytest.mark.parametrize("name", ["tb_strobe_rx", "tb_clock_tree", "tb_clock_tree_overdrive"])
def test_hand_runs_name_a_testbench_and_its_parts(name):
    import importlib
    import sys

    sys.path.insert(0, str(sim.BENCHES))
    bench = importlib.import_module("kobus_bench")
    module, function = bench.HAND_RUNS[name].split(":")
    assert callable(getattr(importlib.import_module(module), function))
    assert sim.testbench(name).is_file()

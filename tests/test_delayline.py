import numpy as np
import pytest

from kobus import delayline, sim


def table(rise, fall):
    return {"code": list(range(len(rise))), "rise_ps": list(rise), "fall_ps": list(fall)}


def ramp(step, codes=256, start=500.0):
    return start + step * np.arange(codes)


def test_uniform_line():
    figures = delayline.figures(table(ramp(4.0), ramp(4.0) + 3.0))
    assert figures["delay_range_ps"] == pytest.approx(1020.0)
    assert figures["delay_max_step_ps"] == pytest.approx(4.0)
    assert figures["delay_min_step_ps"] == pytest.approx(4.0)
    assert figures["delay_rise_fall_ps"] == pytest.approx(3.0)
    assert figures["delay_insertion_ps"] == pytest.approx(503.0)


def test_range_takes_the_shorter_edge_in_both_orders():
    short, long = ramp(4.0), ramp(5.0)
    assert delayline.delay_range(table(short, long)) == pytest.approx(1020.0)
    assert delayline.delay_range(table(long, short)) == pytest.approx(1020.0)


def test_steps_take_the_worst_edge_in_both_orders():
    plain = ramp(4.0)
    odd = plain.copy()
    odd[100:] += 9.0   # one step of 13 ps
    odd[200:] -= 6.0   # one step of -2 ps
    for rise, fall in ((plain, odd), (odd, plain)):
        assert delayline.max_step(table(rise, fall)) == pytest.approx(13.0)
        assert delayline.min_step(table(rise, fall)) == pytest.approx(-2.0)


def test_wrap_step_of_a_coarse_group():
    # 16 coarse units at 3.6 ps each replace 15 fine units at 4 ps: the step is -2.4 ps
    codes = np.arange(256)
    delay = 500.0 + 4.0 * (codes % 16) + 16 * 3.6 * (codes // 16)
    steps = np.diff(delay)
    assert delayline.min_step(table(delay, delay)) == pytest.approx(16 * 3.6 - 15 * 4.0)
    assert delayline.min_step(table(delay, delay)) == pytest.approx(steps.min())
    assert delayline.max_step(table(delay, delay)) == pytest.approx(4.0)


def test_rise_fall_sign_does_not_matter():
    rise = ramp(4.0)
    fall = rise.copy()
    fall[7] -= 12.0
    assert delayline.rise_fall_mismatch(table(rise, fall)) == pytest.approx(12.0)
    assert delayline.rise_fall_mismatch(table(fall, rise)) == pytest.approx(12.0)


def test_mux_path_of_a_code():
    assert [delayline.mux_path(code) for code in (0, 16, 32, 112, 128, 240)] == ["even", "odd", "even", "odd",
                                                                                 "even", "odd"]
    assert [delayline.mux_path(code) for code in (1, 15, 17, 31, 255)] == [None] * 5
    for bad in (-1, 256, 3.5):
        with pytest.raises(ValueError):
            delayline.mux_path(bad)


def mismatch_table(rise_fall):
    """The mismatch codes on a 5 ps ramp, the falling delay earlier by rise_fall(code)."""
    codes = list(delayline.MISMATCH_CODES)
    rise = [600.0 + 5.0 * code for code in codes]
    return {"code": codes, "rise_ps": rise, "fall_ps": [value - rise_fall(code) for value, code in zip(rise, codes)]}


def test_rise_fall_by_mux_path_and_its_sign():
    def planted(code):
        return 3.0 if delayline.mux_path(code) == "odd" else -1.0 + 0.01 * code

    found = delayline.rise_fall_by_path(mismatch_table(planted))
    assert sorted(found["even"]) == list(range(0, 256, 32))
    assert sorted(found["odd"]) == list(range(16, 256, 32))
    assert found["odd"][112] == pytest.approx(3.0)
    assert found["even"][128] == pytest.approx(0.28)

    # rise and fall swapped: every value changes sign
    swapped = mismatch_table(planted)
    swapped["rise_ps"], swapped["fall_ps"] = swapped["fall_ps"], swapped["rise_ps"]
    found = delayline.rise_fall_by_path(swapped)
    assert found["odd"][112] == pytest.approx(-3.0)
    assert found["even"][128] == pytest.approx(-0.28)


def test_rise_fall_change_over_16_codes():
    planted = {112: 4.0, 128: -6.5}
    figures = delayline.rise_fall_figures(mismatch_table(lambda code: planted.get(code, 0.0)))
    assert figures["rise_fall_change_112_128_ps"] == pytest.approx(-10.5)
    assert figures["rise_fall_change_96_112_ps"] == pytest.approx(4.0)
    assert figures["rise_fall_change_128_144_ps"] == pytest.approx(6.5)
    assert figures["rise_fall_odd_112_ps"] == pytest.approx(4.0)
    assert figures["rise_fall_even_128_ps"] == pytest.approx(-6.5)
    # 16 codes on one mux and 15 changes between them; the mixed pairs such as 15 to 31 are left out
    assert len(figures) == 31 and "rise_fall_change_15_31_ps" not in figures


@pytest.mark.parametrize("codes", [list(range(16)), [0, 1, 15, 32, 33]])
def test_rise_fall_needs_both_mux_paths(codes):
    flat = {"code": codes, "rise_ps": [600.0 + code for code in codes], "fall_ps": [600.0 + code for code in codes]}
    with pytest.raises(ValueError):
        delayline.rise_fall_figures(flat)


def test_rise_fall_change_needs_codes_16_apart():
    codes = [0, 1, 15, 30, 48]
    with pytest.raises(ValueError):
        delayline.rise_fall_changes({"code": codes, "rise_ps": [1.0] * 5, "fall_ps": [1.0] * 5})


def test_rise_fall_refuses_a_missing_delay():
    table_ = mismatch_table(lambda code: 0.0)
    table_["fall_ps"][20] = float("nan")
    with pytest.raises(ValueError):
        delayline.rise_fall_figures(table_)
    del table_["fall_ps"]
    with pytest.raises(ValueError):
        delayline.rise_fall_figures(table_)


def test_insertion_is_the_later_edge_at_code_0():
    assert delayline.insertion(table(ramp(4.0, start=600.0), ramp(4.0))) == pytest.approx(600.0)
    assert delayline.insertion(table(ramp(4.0), ramp(4.0, start=600.0))) == pytest.approx(600.0)


@pytest.mark.parametrize("bad", [
    {"code": [0, 1, 2], "rise_ps": [1.0, 2.0, 3.0]},
    {"code": [0, 2, 1], "rise_ps": [1.0, 2.0, 3.0], "fall_ps": [1.0, 2.0, 3.0]},
    {"code": [1, 2, 3], "rise_ps": [1.0, 2.0, 3.0], "fall_ps": [1.0, 2.0, 3.0]},
    {"code": [0, 2, 4], "rise_ps": [1.0, 2.0, 3.0], "fall_ps": [1.0, 2.0, 3.0]},
    {"code": [0, 1, 2], "rise_ps": [1.0, 2.0], "fall_ps": [1.0, 2.0, 3.0]},
    {"code": [0, 1, 2], "rise_ps": [1.0, float("nan"), 3.0], "fall_ps": [1.0, 2.0, 3.0]},
    {"code": [0, 1, 2], "rise_ps": [1.0, "late", 3.0], "fall_ps": [1.0, 2.0, 3.0]},
    {"code": [0], "rise_ps": [1.0], "fall_ps": [1.0]},
    None,
])
def test_garbled_table_raises(bad):
    with pytest.raises(ValueError):
        delayline.figures(bad)


def test_rows_from_the_log():
    log = "noise\nROW 0 1.0E-09 1.1E-09\nROW 1 1.004E-09 1.105E-09\nROW 2 1.008E-09 1.11E-09\n"
    rows = delayline.parse_rows(log, codes=3)
    assert rows["rise_ps"] == pytest.approx([1000.0, 1004.0, 1008.0])
    assert rows["fall_ps"] == pytest.approx([1100.0, 1105.0, 1110.0])


@pytest.mark.parametrize("log", [
    "ROW 0 1.0E-09 1.1E-09\nROW 2 1.008E-09 1.11E-09\n",            # a code missing
    "ROW 0 1.0E-09 1.1E-09\nROW 1 1.004E-09\nROW 2 1.0E-09 1.1E-09\n",  # a failed measurement prints nothing
    "ROW 0 1.0E-09 1.1E-09\nROW 1 late 1.1E-09\nROW 2 1.0E-09 1.1E-09\n",
    "",
])
def test_broken_log_raises(log):
    with pytest.raises(ValueError):
        delayline.parse_rows(log, codes=3)


def cell_files(tmp_path, *cells):
    """A header and one netlist file a cell, each holding an empty subcircuit."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.14\n")
    files = []
    for cell in cells:
        path = tmp_path / f"{cell}.spice"
        path.write_text(f".subckt {cell} a b\n.ends\n")
        files.append(path)
    return header, files


def included(name):
    return [line.split()[1] for line in sim.testbench(name).read_text().splitlines() if line.startswith(".include")]


def test_codes_parts_set_every_control_line(tmp_path):
    header, netlists = cell_files(tmp_path, "strobe_rx", "strobe_delay")
    parts = delayline.codes_parts(header, netlists, sim.CORNERS["ss"], codes=[5, 200])
    assert sorted(parts) == sorted(included("tb_delay_codes"))
    listed = parts["delay_codes_list.spice"]
    assert "compose codes values 5 200 200" in listed
    # code 5: tap 0 and tap 1 selected, five legs odd; code 200: taps 12 and 13, eight legs odd
    assert "compose esel0_levels values 1 0 0" in listed
    assert "compose esel6_levels values 0 1 1" in listed
    assert "compose osel6_levels values 0 1 1" in listed
    assert "compose wsel4_levels values 1 1 1" in listed
    assert "compose wsel7_levels values 0 1 1" in listed
    assert "compose wsel8_levels values 0 0 0" in listed
    params = parts["delay_codes_params.spice"]
    assert "supply=1.14 " in params and "margin=1e-10 " in params and "step=1e-11 " in params
    assert "first_rise=1.1e-09 " in params and "jump=32 " in params
    for name in ("supply", "step", "margin", "period", "first_rise", "first_bound", "bound_per_code", "jump",
                 "run_end"):
        assert f".csparam {name}={{{name}}}" in params
    # the run must outlast its pauses even if every code took the first bound
    run_end = float(params.split("run_end=")[1].split()[0])
    assert run_end > 2 * (delayline.FIRST_EDGE + 1.5 * delayline.PERIOD + delayline.first_bound(255))
    assert "Xrx s_inp s_inn din vdd 0 strobe_rx" in parts["delay_codes_driver.spice"]
    assert "XMloadn tree_x0 dout" in parts["delay_codes_load.spice"]
    assert "Xtree" not in parts["delay_codes_load.spice"]
    assert sim.STDCELLS.name not in parts["delay_codes_cells.spice"]


def test_codes_testbench_sets_every_control_line():
    text = sim.testbench("tb_delay_codes").read_text()
    assert text.startswith("* ")
    assert f"Xline din {' '.join(delayline.CONTROL_PINS[:16])}" in text
    for pin in delayline.CONTROL_PINS:
        assert f"V{pin} {pin} 0 dc 0" in text
        assert f"  let level = supply * {pin}_levels[index]\n  alter v{pin} dc = $&level" in text
    # each code is set while the transient pauses, a long jump starts a fresh one
    assert "  stop when time > $&pause" in text and "    resume" in text
    assert "  let fresh = (index eq 0) + (code - previous_code gt jump)" in text
    assert "rusage all" in text


def test_codes_parts_with_an_inverter_and_the_tree(tmp_path):
    header, netlists = cell_files(tmp_path, "strobe_delay", "rx_clktree")
    parts = delayline.codes_parts(header, netlists, "tt", codes=[0])
    assert "compose codes values 0 0" in parts["delay_codes_list.spice"]
    assert "sg13g2_inv_2" in parts["delay_codes_driver.spice"]
    assert str(sim.STDCELLS) in parts["delay_codes_cells.spice"]
    assert "Xtree dout 0 ck_even" in parts["delay_codes_load.spice"]


def test_codes_parts_refuse_a_missing_netlist_or_a_bad_code(tmp_path):
    header, netlists = cell_files(tmp_path, "strobe_delay")
    with pytest.raises(sim.SimulationError):
        delayline.codes_parts(header, [tmp_path / "gone.spice"], "tt", codes=[0, 1])
    with pytest.raises(ValueError):
        delayline.codes_parts(header, netlists, "tt", codes=[0, 256])
    with pytest.raises(ValueError):
        delayline.codes_parts(header, netlists, "tt", codes=[])
    with pytest.raises(ValueError):
        delayline.codes_parts(header, netlists, "tt", codes=[0, 16, 15])
    with pytest.raises(ValueError):
        delayline.codes_parts(header, netlists, "tt", codes=[0, 1, 1])


def test_cpu_from_the_log():
    log = "ROW 0 1e-9 1e-9\nTotal elapsed time (seconds) = 40.1\nTotal analysis time (seconds) = 12.345\n"
    assert delayline.cpu_seconds(log) == pytest.approx(12.345)
    with pytest.raises(ValueError):
        delayline.cpu_seconds("ROW 0 1e-9 1e-9\n")


def lines_of(code):
    levels = dict(zip(delayline.CONTROL_PINS, delayline.controls(code)))
    even = [i for i in range(9) if levels[f"esel{i}"]]
    odd = [i for i in range(8) if levels[f"osel{i}"]]
    legs = [levels[f"wsel{j}"] for j in range(16)]
    return even, odd, legs


@pytest.mark.parametrize("code, even, odd, legs", [
    (0, 0, 0, 0), (15, 0, 0, 15), (16, 1, 0, 16), (31, 1, 0, 1), (255, 8, 7, 1),
])
def test_controls_of_known_codes(code, even, odd, legs):
    assert lines_of(code) == ([even], [odd], [1] * legs + [0] * (16 - legs))


@pytest.mark.parametrize("code", [-1, 256, 3.5, "7", None])
def test_controls_refuse_a_bad_code(code):
    with pytest.raises((ValueError, TypeError)):
        delayline.controls(code)


def test_controls_change_little_between_adjacent_codes():
    for code in range(255):
        before, after = lines_of(code), lines_of(code + 1)
        assert sum(a != b for a, b in zip(before[2], after[2])) <= 1
        # a mux moves only where no leg uses it on one side of the step
        if before[0] != after[0]:
            assert 16 in (sum(before[2]), sum(after[2]))
        if before[1] != after[1]:
            assert 0 in (sum(before[2]), sum(after[2]))


def test_controls_always_one_tap_a_mux():
    assert len(delayline.CONTROL_PINS) == 33
    for code in range(256):
        even, odd, _ = lines_of(code)
        assert len(even) == 1 and len(odd) == 1
        # the even mux holds the even tap of the pair, the odd mux the odd one
        assert abs(2 * even[0] - (2 * odd[0] + 1)) == 1


def test_plot(tmp_path):
    path = tmp_path / "delay.png"
    delayline.plot_delay(table(ramp(4.0), ramp(4.0) + 1.0), path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(ValueError):
        delayline.plot_delay({"code": [0, 1]}, tmp_path / "none.png")


def test_subset_steps_only_between_adjacent_codes():
    # codes 0, 1, 2 then 15, 16: the jump from 2 to 15 is no step
    table = {"code": [0, 1, 2, 15, 16], "rise_ps": [100.0, 105.0, 111.0, 180.0, 183.0],
             "fall_ps": [100.0, 104.0, 109.0, 178.0, 190.0]}
    assert delayline.max_step(table) == pytest.approx(12.0)
    assert delayline.min_step(table) == pytest.approx(3.0)
    assert delayline.delay_range(table) == pytest.approx(83.0)
    swapped = {"code": table["code"], "rise_ps": table["fall_ps"], "fall_ps": table["rise_ps"]}
    assert delayline.max_step(swapped) == pytest.approx(12.0)
    assert delayline.min_step(swapped) == pytest.approx(3.0)


def test_subset_holds_every_tap_change_and_both_ends():
    codes = delayline.SUBSET
    assert codes[0] == 0 and codes[-1] == 255
    assert list(codes) == sorted(set(codes))
    pairs = {(a, b) for a, b in zip(codes, codes[1:]) if b == a + 1}
    assert all((16 * tap - 1, 16 * tap) in pairs for tap in range(1, 16))
    assert {(0, 1), (16, 17), (17, 18), (254, 255)} <= pairs
    # no jump too long for one transient
    assert max(b - a for a, b in zip(codes, codes[1:])) <= delayline.LONGEST_JUMP


def test_rows_of_a_subset():
    log = "ROW 0 1.0E-09 1.1E-09\nROW 5 1.02E-09 1.12E-09\nROW 6 1.024E-09 1.125E-09\n"
    rows = delayline.parse_rows(log, codes=[0, 5, 6])
    assert rows["code"] == [0, 5, 6]
    with pytest.raises(ValueError):
        delayline.parse_rows(log, codes=[0, 5, 6, 7])


def test_codes_split_over_runs(tmp_path, monkeypatch):
    lists, params = [], []

    def fake_run(deck, folder, timeout):
        assert deck == sim.testbench("tb_delay_codes")
        text = (folder / "delay_codes_list.spice").read_text()
        lists.append(text)
        params.append((folder / "delay_codes_params.spice").read_text())
        codes = [int(word) for word in text.split("compose codes values ")[1].splitlines()[0].split()[:-1]]
        rows = [f"ROW {code} {(500 + 9 * code) * 1e-12} {(503 + 9 * code) * 1e-12}" for code in codes]
        return "\n".join(rows + [f"Total analysis time (seconds) = {len(codes)}.5"])

    monkeypatch.setattr(delayline.sim, "run", fake_run)
    header, netlists = cell_files(tmp_path, "strobe_rx", "strobe_delay")
    result = delayline.characterise(tmp_path / "run", header, netlists, sim.CORNERS["tt"], codes=delayline.SUBSET,
                                    parts=4)
    assert len(lists) == 4
    assert result["table"]["code"] == list(delayline.SUBSET)
    assert result["table"]["rise_ps"][-1] == pytest.approx(500 + 9 * 255)
    assert result["delay_max_step_ps"] == pytest.approx(9.0)
    assert result["cpu_s"] == pytest.approx(len(delayline.SUBSET) + 4 * 0.5)
    firsts = [int(text.split("compose codes values ")[1].split()[0]) for text in lists]
    assert sorted(firsts) == [delayline.SUBSET[k * len(delayline.SUBSET) // 4] for k in range(4)]
    assert all(f"first_bound={delayline.FIRST_BOUND:g} " in text for text in params)


def test_codes_of_a_failed_run_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(delayline.sim, "run", lambda deck, folder, timeout: "ROW 0 1e-9 1e-9\nTotal analysis time (seconds) = 1\n")
    header, netlists = cell_files(tmp_path, "strobe_rx", "strobe_delay")
    with pytest.raises(ValueError):
        delayline.characterise(tmp_path / "run", header, netlists, "tt", codes=[0, 1], parts=1)


def step_log(edges, counts=None, done=True):
    lines = ["noise"]
    mid = (sum(kind == "rise" for _, kind in edges), sum(kind == "fall" for _, kind in edges))
    for name in ("low", "mid", "high"):
        rises, falls = (counts or {}).get(name, mid)
        lines.append(f"COUNT {name} {rises} {falls}")
    lines += [f"EDGE {kind} {time:.6e}" for time, kind in edges if kind == "rise"]
    lines += [f"EDGE {kind} {time:.6e}" for time, kind in edges if kind == "fall"]
    if done:
        lines.append("DONE")
    return "\n".join(lines) + "\n"


def pulse_train(narrow_high=None, narrow_low=None):
    edges, time = [], 1e-9
    for k in range(8):
        high = narrow_high if (narrow_high and k == 3) else 500e-12
        low = narrow_low if (narrow_low and k == 5) else 500e-12
        edges += [(time, "rise"), (time + high, "fall")]
        time += high + low
    return edges


def test_code_step_figures_find_the_narrowest_pulses():
    figures = delayline.code_step_figures(step_log(pulse_train(narrow_high=430e-12, narrow_low=470e-12)))
    assert figures["narrowest_high_ps"] == pytest.approx(430.0)
    assert figures["narrowest_low_ps"] == pytest.approx(470.0)
    assert figures["partial_swings"] == 0


def test_code_step_figures_find_a_swallowed_pulse():
    edges = pulse_train()
    edges = edges[:5] + edges[7:]
    figures = delayline.code_step_figures(step_log(edges))
    assert figures["widest_high_ps"] == pytest.approx(1500.0)
    assert figures["widest_low_ps"] == pytest.approx(500.0)
    assert figures["narrowest_high_ps"] == pytest.approx(500.0)


def test_code_step_figures_count_partial_swings():
    edges = pulse_train()
    counts = {"low": (9, 9), "high": (8, 8)}
    assert delayline.code_step_figures(step_log(edges, counts))["partial_swings"] == 2


@pytest.mark.parametrize("log", [
    "",
    step_log(pulse_train(), done=False),
    step_log(pulse_train()).replace("COUNT high", "COUNT top"),
    step_log(pulse_train()).replace("EDGE rise 1", "EDGE rise late 1", 1),
    step_log(pulse_train()).replace("EDGE fall", "EDGE fall x", 1),
    "\n".join(line for line in step_log(pulse_train()).splitlines() if "e-09" not in line or "fall" not in line),
    step_log([(1e-9, "rise"), (1.2e-9, "rise"), (1.5e-9, "fall")]),
])
def test_code_step_figures_refuse_a_broken_log(log):
    with pytest.raises(ValueError):
        delayline.code_step_figures(log)


def test_code_step_parts_ramp_the_changed_lines(tmp_path):
    header, netlists = cell_files(tmp_path, "strobe_rx", "strobe_delay")
    schedule = delayline.code_step_schedule(15, 16, (0.0, 0.25))
    assert [code for _, code in schedule] == [15, 16, 15, 16, 15]
    parts = delayline.code_step_parts(header, netlists, "ff", schedule)
    assert sorted(parts) == sorted(included("tb_delay_code_step"))
    controls = parts["code_step_controls.spice"]
    start = schedule[1][0]
    assert f"Vwsel15 wsel15 0 pwl(0 0 {start:g} 0 {start + 50e-12:g} 1.26" in controls
    assert f"Vesel1 esel1 0 pwl(0 0 {start:g} 0 {start + 50e-12:g} 1.26" in controls
    assert "Vwsel14 wsel14 0 dc 1.26" in controls
    assert "Vosel1 osel1 0 dc 0" in controls
    params = parts["code_step_params.spice"]
    assert f"stop={schedule[-1][0] + 3e-9:g} " in params and "step=2e-12 " in params
    assert f"start={start:g} " in params
    assert "sg13g2_inv_2" in parts["code_step_driver.spice"]
    with pytest.raises(ValueError):
        delayline.code_step_parts(header, netlists, "ff", schedule[1:])


def test_code_step_parts_by_default_step_the_first_pair(tmp_path):
    header, netlists = cell_files(tmp_path, "strobe_delay")
    parts = delayline.code_step_parts(header, netlists, "tt")
    assert "codes 15 at 0 ns, 16 at" in parts["code_step_controls.spice"]
    # 15 to 16 moves the last leg and the idle even mux
    changed = [line.split()[0] for line in parts["code_step_controls.spice"].splitlines() if "pwl(" in line]
    assert changed == ["Vesel0", "Vesel1", "Vwsel15"]


def test_code_step_testbench_counts_three_levels():
    text = sim.testbench("tb_delay_code_step").read_text()
    for fraction in ("0.2", "0.5", "0.8"):
        assert f"let above = v(dout) gt ({fraction} * supply)" in text
    for edge in ("rise", "fall"):
        assert f"meas tran at when v(dout)=$&half {edge}=$&k td=$&begin" in text
    assert "echo DONE" in text


def test_line_driver_is_strobe_rx_wherever_a_netlist_defines_it(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt strobe_rx inp inn out vdd vss\n.ends\n.subckt strobe_delay in out vdd vss\n.ends\n")
    alone = tmp_path / "line.spice"
    alone.write_text(".subckt strobe_delay in out vdd vss\n.ends\n")
    assert any("strobe_rx" in line for line in delayline.line_driver([cells], "din", 1.2))
    assert any("sg13g2_inv_2" in line for line in delayline.line_driver([alone], "din", 1.2))
    assert any("sg13g2_inv_2" in line for line in delayline.line_driver([cells], "din", 1.2, "inverter"))
    assert not any(".include" in line for line in delayline.line_driver([alone], "din", 1.2))
    with pytest.raises(ValueError):
        delayline.line_driver([cells], "din", 1.2, "buffer")


def test_mismatch_codes_hold_every_tap_change_and_one_interval():
    codes = delayline.MISMATCH_CODES
    assert codes[0] == 0 and codes[-1] == 255
    assert list(codes) == sorted(set(codes))
    pairs = {(a, b) for a, b in zip(codes, codes[1:]) if b == a + 1}
    assert all((16 * tap - 1, 16 * tap) in pairs for tap in range(1, 16))
    assert {(code, code + 1) for code in range(16)} <= pairs
    assert len(pairs) == 16 + 14
    assert max(b - a for a, b in zip(codes, codes[1:])) <= delayline.LONGEST_JUMP


def test_a_negative_step_at_a_tap_change_is_the_smallest_in_both_orders():
    codes = [0, 1, 2, 31, 32]
    rise = [100.0, 105.0, 110.0, 250.0, 249.2]
    fall = [100.0, 104.0, 109.0, 251.0, 254.0]
    for first, second in ((rise, fall), (fall, rise)):
        table = {"code": codes, "rise_ps": first, "fall_ps": second}
        assert delayline.min_step(table) == pytest.approx(-0.8)
        assert delayline.max_step(table) == pytest.approx(5.0)

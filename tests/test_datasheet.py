import hashlib
import json
import re
import sys

import pytest

from kobus.logic import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COMMIT = "abc1234"


# a synthetic whole check

def lane_figures(length, index):
    """Every figure a lane bench prints for one length, at the corner of the given index (1 to 3)."""
    figures = {}
    for row in datasheet.LANE_ROWS:
        if row.part != "lane" or length not in row.lengths:
            continue
        for position, name in enumerate(datasheet.row_names(row, length)):
            whole = re.search(rf"\{{{position}:[^}}]*d\}}", row.text)
            figures[name] = 3 if whole else 0.5
    figures.update({
        f"errors_{length}mm": 0, f"bits_{length}mm": 250 + index,
        f"eye_height_{length}mm_mv": 700 + index, f"eye_width_{length}mm_ui": 0.6 + index / 100,
        f"lane_setup_{length}mm_ui": 0.3 + index / 1000, f"lane_hold_{length}mm_ui": 0.4 + index / 1000,
        f"lane_setup_{length}mm_even_ui": 0.25, f"lane_hold_{length}mm_even_ui": 0.375,
        f"lane_setup_{length}mm_odd_ui": 0.375, f"lane_hold_{length}mm_odd_ui": 0.5,
        f"energy_{length}mm_pj_per_bit": 1.0 + index / 1000, f"energy_{length}mm_ser_pj_per_bit": 0.101,
        f"energy_{length}mm_drv_pj_per_bit": 0.502, f"energy_{length}mm_slc_pj_per_bit": 0.203,
        f"energy_{length}mm_dmx_pj_per_bit": 0.024, f"energy_{length}mm_stb_pj_per_bit": 0.305,
        f"strength_{length}mm": index, f"vref_code_{length}mm": 30 + index, f"delay_code_{length}mm": 100 + index,
        f"latency_{length}mm_words": 4, f"latency_{length}mm_shift_words": 0,
        f"write_to_read_slack_{length}mm_ns": 5.0 + index / 100,
    })
    return figures


def model_figures(length, index):
    return {
        f"channel_loss_{length}mm_db": 2.5 + index / 100,
        f"model_strength_{length}mm": 4 - index, f"model_vref_code_{length}mm": 40 + index,
        f"model_delay_code_{length}mm": 110 + index,
        f"model_pda_eye_height_{length}mm_bump_mv": 900 + index, f"model_pda_eye_width_{length}mm_bump_ui": 0.8,
        f"setup_margin_{length}mm_ui": 0.17 + index / 1000, f"hold_margin_{length}mm_ui": 0.2 + index / 1000,
        f"log10_ber_{length}mm": -50 - index,
    }


def ber_note(length, index):
    return (f"# BER estimate over {length} mm: Gaussian noise of 4.{index} mV sigma, Gaussian jitter of {index}.5 ps "
            f"sigma followed across the UI, fixed shifts of 2{index} ps and 25.{index} mV in their worst direction, "
            "PRBS7 with both neighbours")


def budget_lines(index, extra=()):
    """The lines that the blocks bench's print_budget writes for known terms at the corner of the given index."""
    from unittest import mock

    from model import bench as model_bench
    from model.budget import Term

    terms = [
        Term("slicer aperture", "timing", 9.25 + index, "rx_slicer aperture deck: spread of the flip time",
             seen_in_training=True),
        Term("delay line rise against fall", "timing", 6.5, f"kobus.delayline table at code {110 + index}; in the "
             "odd slicer's phase, not charged again", charged=False),
        Term("supply noise", "voltage", 25.0, "stated peak to peak"),
        *extra,
    ]
    lines = []
    with mock.patch.object(model_bench.budget, "terms", lambda char, delay_code, vref_code, strength: terms):
        model_bench.print_budget(None, lambda name, value: lines.append(f"{name} = {value:.6g}"),
                                 lambda text: lines.append(f"# {text}"), (3, 40, 110))
    return lines + ["budget_voltage_left_8mm_mv = 120.5"]


def log_text(figures, notes=()):
    lines = [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
             for name, value in figures.items()]
    return "\n".join(["# crosstalk run: 20 s", *lines, *notes]) + "\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def lane16_logs(spec):
    for index, corner in enumerate(CORNERS, start=1):
        figures = {**lane_figures(16, index), **model_figures(16, index), "training_failure_16mm": 0}
        for name in [name for name in figures if name.startswith("model_") and name.endswith(("strength_16mm",
                                                                                                "code_16mm"))]:
            del figures[name]
        write(spec / "lane16" / corner / "command.log", log_text(figures, [ber_note(16, index)]))


@pytest.fixture
def check(tmp_path):
    """build/signoff of a whole check with known figures, and the GDS it used."""
    build = tmp_path / "build"
    spec = build / "signoff/kobus/spec"
    for index, corner in enumerate(CORNERS, start=1):
        lane = {**lane_figures(8, index), **lane_figures(4, index),
                "model_eye_height_error_pct": 12.5, "model_eye_width_error_pct": 8.25}
        write(spec / "lane" / corner / "command.log", log_text(lane, ["# 8 mm: 352 bits sent, ngspice 1114 CPU s"]))

        blocks = {**model_figures(8, index), **model_figures(4, index), "training_time_us": 30 + index + 0.25,
                  "delay_range_ps": 1300 + index, "delay_max_step_ps": 6.25, "delay_min_step_ps": 2.5,
                  "delay_rise_fall_ps": 6.5, "delay_insertion_ps": 580 + index, "vref_low_pct": 29.14,
                  "vref_high_pct": 70.86, "vref_max_step_mv": 8.5, "vref_min_step_mv": 7.25,
                  "vref_settle_ns": 100 + index, "vref_ripple_mv": 4.5}
        write(spec / "blocks" / corner / "command.log", log_text(blocks, [ber_note(8, index), ber_note(4, index),
                                                                          *budget_lines(index)]))

        delay = {"delay_range_ps": 1400 + index, "delay_max_step_ps": 5.5, "delay_min_step_ps": 3.25,
                 "delay_rise_fall_ps": 3.5, "delay_insertion_ps": 590 + index}
        write(build / "signoff/strobe_delay/spec/delay" / corner / "command.log", log_text(delay))

    logic = {"failures": 0, "cases": 51, "unknown_outputs": 0, "training_cycles_4mm": 4474,
             "training_cycles_8mm": 4529, "recentre_pause_words": 135, "recentre_paused_pct": 0.410073}
    step = ("# case mission_step_granted_4mm: pass [mission] words_between_step_and_probe=64 "
            "word_errors_before_retraining=67 errors_after_retraining=0 words=3123")
    write(spec / "logic/tt/command.log", log_text(logic, [step]))
    flow = {"setup_slack_slow_ns": 0.1237, "setup_slack_fast_ns": 1.23, "hold_slack_slow_ns": 0.21,
            "hold_slack_fast_ns": 0.0418, "groups_setup_slack_ns": 1.85, "groups_hold_slack_ns": 0.16,
            "derate_pct": 5, "unconstrained_endpoints": 0, "setup_check_warnings": 2, "max_slew_violations": 0,
            "max_capacitance_violations": 1, "max_fanout_violations": 3, "route_violations": 0,
            "antenna_violations": 0, "cells": 37233, "area_um2": 567016, "utilisation_pct": 36}
    write(spec / "flow/tt/command.log", "worst setup at the slow corner, worst hold at the fast corner\n"
          + log_text(flow))

    values = ["row,where,value,unit,netlist"]
    values += [f"delay_monotonic_mismatch,tt sample {n},{value},ps,configured"
               for n, value in enumerate((2.5, 1.25, 3.0), start=1)]
    values += [f"vref_step_mismatch,tt sample {n},{value},mV,schematic" for n, value in enumerate((8.0, 8.75, 8.5), 1)]
    values += [f"vref_monotonic_mismatch,tt sample {n},{value},mV,schematic"
               for n, value in enumerate((7.5, 7.75, 7.25), 1)]
    values += ['slicer_offset,"tt, 3sigma of 16 samples",22.31,mV,schematic',
               'slicer_offset,"tt, 3sigma of 16 samples",-16.5,mV,schematic']
    for name, value in (("slicer_offset_sigma", 6.5), ("slicer_offset_low_sigma", 7.25),
                        ("slicer_offset_high_sigma", 10.5), ("sampling_rise_sigma", 0.99),
                        ("sampling_fall_sigma", 0.65)):
        values.append(f'{name},"tt, sigma of 16 samples",{value},mV,schematic')
    for name, value in (("strobe_rx_duty_sigma_inn", 2.75), ("strobe_rx_duty_sigma_inp", 1.5),
                        ("even_odd_skew_sigma", 2.25)):
        values.append(f'{name},"tt, sigma of 8 samples",{value},ps,schematic')
    write(spec / "values.csv", "\n".join(values) + "\n")

    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("strobe_delay")
    top.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100000, 20000))
    gds = build / "gds/strobe_delay.gds"
    gds.parent.mkdir(parents=True)
    layout.write(str(gds))
    digest = hashlib.sha256(gds.read_bytes()).hexdigest()
    write(build / "signoff/kobus/report.json", json.dumps({"verdict": "PASS"}))
    write(build / "signoff/strobe_delay/report.json",
          json.dumps({"verdict": "PASS", "inputs": {"build/gds/strobe_delay.gds": digest}}))
    return build / "signoff"


def run(check, out, *extra):
    return datasheet.main([str(check), "--commit", COMMIT, "--out", str(out), "--tables-only", *extra])


@pytest.fixture
def made(check, tmp_path):
    out = tmp_path / "doc"
    assert run(check, out) == 0
    return (out / datasheet.FIGURES_NAME).read_text()


def cells(text, label, after=None):
    """The cells that follow a table row's label, in the part of the text after the heading `after`."""
    if after is not None:
        text = text[text.index(f"\n{after}\n"):]
    lines = text.splitlines()
    start = lines.index(f"   * - {label}")
    found = []
    for line in lines[start + 1:]:
        if not line.startswith("     - ") and line != "     -":
            break
        found.append(line[len("     - "):])
    return found


# the tables carry the run's figures

def test_first_line_names_the_commit(made):
    assert made.splitlines()[0] == (f".. Generated by doc/datasheet.py from the whole check of commit {COMMIT}, "
                                    "do not edit.")


def test_lane_rows_carry_the_lane_figures_in_corner_order(made):
    assert cells(made, "PRBS7 errors / bits compared", "Over 8 mm")[:3] == ["0 / 251", "0 / 252", "0 / 253"]
    assert cells(made, "Eye at the RX bump, height and width", "Over 8 mm")[:3] == [
        "701 mV, 0.61 UI", "702 mV, 0.62 UI", "703 mV, 0.63 UI"]
    assert cells(made, "Lane's own setup / hold at the sampling instant", "Over 8 mm")[:3] == [
        "0.301 / 0.401 UI", "0.302 / 0.402 UI", "0.303 / 0.403 UI"]
    assert cells(made, "Trained strength (segments), Vref code, delay code", "Over 4 mm")[:3] == [
        "1, 31, 101", "2, 32, 102", "3, 33, 103"]
    assert cells(made, "Latency (its shift from the fixed latency), write-to-read slack", "Over 8 mm")[0] == \
        "4 word clocks (0), 5.01 ns"


def test_energy_and_its_split_by_supply(made):
    assert cells(made, "Energy per bit", "Over 8 mm")[:3] == ["1.001 pJ", "1.002 pJ", "1.003 pJ"]
    for label, text in (("the serialiser", "0.101 pJ"), ("the driver and wire", "0.502 pJ"),
                        ("the slicers", "0.203 pJ"), ("the demuxes", "0.024 pJ"),
                        ("one eighteenth of the strobe path", "0.305 pJ")):
        assert cells(made, f"Energy of {label}", "Over 8 mm")[0] == text


def test_model_rows_come_from_the_blocks_bench_with_its_own_codes(made):
    assert cells(made, "Codes the model's margins are read at", "Over 8 mm")[:3] == [
        "3, 41, 111", "2, 42, 112", "1, 43, 113"]
    assert cells(made, "Setup / hold margin after training", "Over 8 mm")[:4] == [
        "0.171 / 0.201 UI", "0.172 / 0.202 UI", "0.173 / 0.203 UI", "``blocks``, model"]
    assert cells(made, "log10 BER estimate", "Over 4 mm")[:3] == ["-51", "-52", "-53"]


def test_ber_rows_carry_the_assumed_noise_and_jitter(made):
    assert cells(made, "Noise and jitter the estimate assumes (Gaussian sigma)", "Over 8 mm")[:3] == [
        "4.1 mV, 1.5 ps", "4.2 mV, 2.5 ps", "4.3 mV, 3.5 ps"]
    assert cells(made, "Fixed shifts the estimate assumes, in their worst direction", "Over 8 mm")[:3] == [
        "21 ps, 25.1 mV", "22 ps, 25.2 mV", "23 ps, 25.3 mV"]


def test_specification_column_reads_the_locked_rows(made):
    assert cells(made, "Eye at the RX bump, height and width", "Over 8 mm")[-1] == (
        "at least 500 mV at ss; at least 0.55 UI at ss")
    assert cells(made, "Setup / hold margin after training", "Over 4 mm")[-1] == "at least 0.15 UI"
    assert cells(made, "Lane's own setup / hold at the sampling instant", "Over 8 mm")[-1] == (
        "at least 0.15 UI (own row)")


def test_even_and_odd_eyes_are_setup_plus_hold(made):
    assert "the even slicer sees 0.625 UI" in made
    assert "odd slicer 0.875 UI" in made


def test_delay_line_rows_keep_the_drawn_check_and_blocks_apart(made):
    drawn = cells(made, "Range, code 0 to 255")
    assert drawn[:3] == ["1401 ps", "1402 ps", "1403 ps"] and drawn[3].startswith("``delay``")
    blocks = cells(made[made.index(drawn[3]):], "Range, code 0 to 255")
    assert blocks[:3] == ["1301 ps", "1302 ps", "1303 ps"] and blocks[3].startswith("``blocks``")
    assert "100.0 by 20.0 um (2,000 um²" in made.replace("\n", " ")


def test_vref_training_logic_and_flow_tables(made):
    assert cells(made, "Settling to half an LSB after a full-scale step")[:3] == ["101 ns", "102 ns", "103 ns"]
    assert cells(made, "Training time, the longer channel")[:3] == ["31.2 us", "32.2 us", "33.2 us"]
    assert cells(made, "Share of word clocks paused at the reset values, 8 mm")[0] == "0.41 %"
    assert cells(made, "Training on the typical-corner case, 8 / 4 mm")[0] == "4529 / 4474 word clocks"
    assert cells(made, "Worst setup slack, slow / fast corner")[0] == "0.1237 / 1.2300 ns"
    assert cells(made, "Worst hold slack, slow / fast corner")[0] == "0.2100 / 0.0418 ns"
    assert cells(made, "Cells, fill, taps and diodes aside")[0] == "37,233"
    assert cells(made, "Worst setup / hold slack from the demux groups")[0] == "1.8500 / 0.1600 ns"
    assert cells(made, "Unconstrained endpoints / all check_setup warnings")[0] == "0 / 2"
    assert cells(made, "Pins over the maximum slew / capacitance / fanout, worse corner")[:2] == [
        "0 / 1 / 3", "at most 0 pins (own row)"]


def test_mismatch_takes_the_worst_sample_whatever_its_place(made):
    assert cells(made, "``delay_mc`` (3, extracted)")[1] == "1.25 ps"
    assert cells(made, "``dac_mc`` (3, schematic)")[1] == "8.75 / 7.25 mV"
    assert cells(made, "``slicer_mc`` (16, schematic)")[:2] == ["Offset sigma, ref at 50 / 29 / 71 % of VDD",
                                                                "6.50 / 7.25 / 10.50 mV"]
    assert "-16.5 to 22.3 mV" in made
    assert cells(made, "``clock_mc`` (8, schematic)")[1] == "2.75 / 1.50 ps"


def test_16mm_without_its_folder_is_not_run(made):
    part = made[made.index("Over 16 mm (stretch)"):]
    assert "every 16 mm figure is not run" in part.replace("\n", " ")
    assert "PRBS7 errors / bits compared" not in part.split(".. section:")[0]


# the 16 mm stretch lane

def test_16mm_figures_come_from_lane16(check, tmp_path):
    lane16_logs(check / "kobus/spec")
    assert run(check, tmp_path / "doc") == 0
    text = (tmp_path / "doc" / datasheet.FIGURES_NAME).read_text()
    assert cells(text, "Eye at the RX bump, height and width", "Over 16 mm (stretch)")[:4] == [
        "701 mV, 0.61 UI", "702 mV, 0.62 UI", "703 mV, 0.63 UI", "``lane16``, transistors"]
    assert cells(text, "Codes the model's margins are read at", "Over 16 mm (stretch)")[:3] == [
        "1, 31, 101", "2, 32, 102", "3, 33, 103"]
    assert cells(text, "Setup / hold margin after training", "Over 16 mm (stretch)")[3] == "``lane16``, model"
    assert cells(text, "PRBS7 errors / bits compared", "Over 16 mm (stretch)")[-1] == (
        "at most 0 bits (stretch); at least 127 bits (stretch) (own row)")
    assert cells(text, "Trained strength (segments), Vref code, delay code", "Over 16 mm (stretch)")[-1] == (
        "at most 0 (stretch) (own row)")


def test_16mm_corner_without_aligned_words_says_so(check, tmp_path):
    spec = check / "kobus/spec"
    lane16_logs(spec)
    log = spec / "lane16/ss/command.log"
    kept = [line for line in log.read_text().splitlines()
            if not line.startswith(("errors_16mm", "bits_16mm", "latency_16mm", "write_to_read_slack_16mm"))]
    log.write_text("\n".join(kept) + "\n")
    assert run(check, tmp_path / "doc") == 0
    text = (tmp_path / "doc" / datasheet.FIGURES_NAME).read_text()
    assert cells(text, "PRBS7 errors / bits compared", "Over 16 mm (stretch)")[:3] == [
        "0 / 251", "no aligned words", "0 / 253"]
    assert "At ss the 16 mm lane's words did not align" in text


def test_16mm_figure_missing_at_a_corner_fails(check, tmp_path, capsys):
    spec = check / "kobus/spec"
    lane16_logs(spec)
    log = spec / "lane16/ff/command.log"
    log.write_text(log.read_text().replace("eye_height_16mm_mv", "eye_heights_16mm_mv"))
    assert run(check, tmp_path / "doc") == 1
    assert "no line 'eye_height_16mm_mv = ...'" in capsys.readouterr().err


def test_16mm_corner_folder_missing_fails(check, tmp_path, capsys):
    spec = check / "kobus/spec"
    lane16_logs(spec)
    (spec / "lane16/tt/command.log").unlink()
    (spec / "lane16/tt").rmdir()
    assert run(check, tmp_path / "doc") == 1
    assert "lane16/tt" in capsys.readouterr().err


# missing or garbled inputs fail, and leave the last output alone

def test_missing_bench_log_fails(check, tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    (out / datasheet.FIGURES_NAME).write_text("earlier\n")
    (check / "kobus/spec/blocks/ss/command.log").unlink()
    assert run(check, out) == 1
    assert "no bench log" in capsys.readouterr().err
    assert (out / datasheet.FIGURES_NAME).read_text() == "earlier\n"


def test_missing_figure_fails(check, tmp_path, capsys):
    log = check / "kobus/spec/lane/ff/command.log"
    log.write_text(log.read_text().replace("energy_8mm_stb_pj_per_bit = 0.305\n", ""))
    assert run(check, tmp_path / "doc") == 1
    assert "no line 'energy_8mm_stb_pj_per_bit = ...'" in capsys.readouterr().err


@pytest.mark.parametrize("garbled", ["7O1", "nan", "", "701 mV"])
def test_garbled_value_fails(check, tmp_path, capsys, garbled):
    log = check / "kobus/spec/lane/tt/command.log"
    log.write_text(log.read_text().replace("eye_height_8mm_mv = 701", f"eye_height_8mm_mv = {garbled}"))
    assert run(check, tmp_path / "doc") == 1
    assert "eye_height_8mm_mv" in capsys.readouterr().err


@pytest.mark.parametrize("bench, old, new, message", [
    ("lane/tt", "bits_8mm = 251", "bits_8mm = 251.5", "not a whole number"),
    ("blocks/tt", "setup_margin_8mm_ui = ", "setup_margin_8mm_ui = 0.5\nsetup_margin_8mm_ui = ", "printed 2 times"),
    ("blocks/ff", "# BER estimate over 4 mm", "# estimate over 4 mm", "BER estimate over 4 mm"),
])
def test_log_that_cannot_be_read_exactly_fails(check, tmp_path, capsys, bench, old, new, message):
    log = check / f"kobus/spec/{bench}/command.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new, 1))
    assert run(check, tmp_path / "doc") == 1
    assert message in capsys.readouterr().err


def test_missing_mismatch_row_fails(check, tmp_path, capsys):
    path = check / "kobus/spec/values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("even_odd_skew_sigma")) + "\n")
    assert run(check, tmp_path / "doc") == 1
    assert "even_odd_skew_sigma" in capsys.readouterr().err


def test_gds_other_than_the_checked_one_fails(check, tmp_path, capsys):
    gds = check.parent / "gds/strobe_delay.gds"
    gds.write_bytes(gds.read_bytes() + b"\0")
    assert run(check, tmp_path / "doc") == 1
    assert "not the GDS the check used" in capsys.readouterr().err


def test_bad_commit_name_fails(check, tmp_path, capsys):
    assert datasheet.main([str(check), "--commit", "HEAD", "--out", str(tmp_path), "--tables-only"]) == 1
    assert "not a hexadecimal commit name" in capsys.readouterr().err


def test_plots_without_the_lane_waveforms_fail_and_write_nothing(check, tmp_path, capsys):
    out = tmp_path / "doc"
    assert datasheet.main([str(check), "--commit", COMMIT, "--out", str(out)]) == 1
    assert "lane8/lane.data" in capsys.readouterr().err
    assert not (out / datasheet.FIGURES_NAME).exists()
    assert not list(out.rglob("*.png"))


# PNGs

def test_shrink_records_the_source_and_keeps_the_picture_small(tmp_path):
    from PIL import Image

    path = tmp_path / "plot.png"
    Image.new("RGB", (300, 200), (20, 120, 200)).save(path)
    datasheet.shrink(path, "a known source")
    with Image.open(path) as image:
        assert image.text["Source"] == "a known source"
        assert image.size == (300, 200)


def test_shrink_fails_past_the_size_limit(tmp_path, monkeypatch):
    import numpy as np
    from PIL import Image

    path = tmp_path / "noise.png"
    Image.fromarray(np.random.default_rng(1).integers(0, 255, (400, 400, 3), dtype=np.uint8)).save(path)
    monkeypatch.setattr(datasheet, "PNG_LIMIT_BYTES", 10_000)
    with pytest.raises(datasheet.DatasheetError, match="over 10000"):
        datasheet.shrink(path, "noise")


def test_16mm_training_that_failed_shows_as_a_failure(check, tmp_path):
    spec = check / "kobus/spec"
    lane16_logs(spec)
    log = spec / "lane16/ss/command.log"
    log.write_text(log.read_text().replace("training_failure_16mm = 0", "training_failure_16mm = 5"))
    assert run(check, tmp_path / "doc") == 0
    text = (tmp_path / "doc" / datasheet.FIGURES_NAME).read_text()
    assert cells(text, "Trained strength (segments), Vref code, delay code", "Over 16 mm (stretch)")[:3] == [
        "1, 31, 101", "training failed: no_passing_point (5)", "3, 33, 103"]
    assert cells(text, "Codes the model's margins are read at", "Over 16 mm (stretch)")[:3] == [
        "1, 31, 101", "2, 32, 102 (fewest errors, not trained)", "3, 33, 103"]


@pytest.mark.parametrize("old, new", [("training_failure_16mm = 0", ""),
                                      ("training_failure_16mm = 0", "training_failure_16mm = 2.5")])
def test_16mm_training_figure_missing_or_garbled_fails(check, tmp_path, capsys, old, new):
    spec = check / "kobus/spec"
    lane16_logs(spec)
    log = spec / "lane16/tt/command.log"
    log.write_text(log.read_text().replace(old, new))
    assert run(check, tmp_path / "doc") == 1
    assert "training_failure_16mm" in capsys.readouterr().err


# the budget's terms

def test_budget_table_gives_every_term_at_each_corner(made):
    assert cells(made, "slicer aperture", "At tt") == [
        "10.2 ps", "yes", "rx_slicer aperture deck: spread of the flip time"]
    assert cells(made, "slicer aperture", "At ff")[0] == "12.2 ps"
    assert cells(made, "delay line rise against fall", "At ss") == [
        "6.5 ps", "no", "kobus.delayline table at code 112; in the odd slicer's phase, not charged again"]
    assert cells(made, "supply noise", "At tt")[:2] == ["25.0 mV", "yes"]


def test_budget_table_takes_a_term_it_has_not_seen(check, tmp_path):
    from model.budget import Term

    log = check / "kobus/spec/blocks/ss/command.log"
    added = Term("delay line rise-fall mismatch", "timing", 19.25, "delay_mc sigma, 3 sigma")
    log.write_text(log.read_text() + "\n".join(budget_lines(2, [added])[-3:-1]) + "\n")
    assert run(check, tmp_path / "doc") == 0
    text = (tmp_path / "doc" / datasheet.FIGURES_NAME).read_text()
    assert cells(text, "delay line rise-fall mismatch", "At ss") == ["19.2 ps", "yes", "delay_mc sigma, 3 sigma"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("# budget_supply_noise_mV is charged", "# budget_supply_noise_mV was charged"),
     "budget_supply_noise_mV printed without a note"),
    (lambda text: text.replace("budget_slicer_aperture_ps = ", "slicer_aperture_ps = "),
     "no line 'budget_slicer_aperture_ps = ...'"),
    (lambda text: "\n".join(line for line in text.splitlines() if "budget_" not in line) + "\n",
     "no budget term notes"),
    (lambda text: text + "# budget_supply_noise_mV is charged: supply noise; stated again\n", "noted twice"),
])
def test_budget_log_that_cannot_be_read_fails(check, tmp_path, capsys, change, message):
    log = check / "kobus/spec/blocks/ff/command.log"
    log.write_text(change(log.read_text()))
    assert run(check, tmp_path / "doc") == 1
    assert message in capsys.readouterr().err

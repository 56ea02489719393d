#!/usr/bin/env python3
"""The datasheet's figures and plots, read from the run folders of one whole check."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import sys
import tempfile
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CORNERS = ("tt", "ss", "ff")
LENGTHS = (8, 4, 16)
FIGURES_NAME = "datasheet_figures.rst"
PNG_LIMIT_BYTES = 80_000
GDS = "gds/strobe_delay.gds"

EYE_CORNER = "ss"
MARGIN_CORNER = "tt"
TRAINING_CASE = "train_train_8mm"

PLOTS = {
    "channel": "channel_loss.png",
    "eye": "lane_eye_8mm.png",
    "margin": "margin_scan.png",
    "training": "training_trace.png",
    "layout": "strobe_delay_layout.png",
}

# a printed figure, exactly as the benches write it
PRINTED = re.compile(r"^([A-Za-z_]\w*) = (.*?)\s*$")
BER_NOTE = re.compile(r"^BER estimate over (\d+) mm: Gaussian noise of ([-0-9.eE+]+) mV sigma, Gaussian jitter of "
                      r"([-0-9.eE+]+) ps sigma followed across the UI, fixed shifts of ([-0-9.eE+]+) ps and "
                      r"([-0-9.eE+]+) mV in their worst direction")
BITS_NOTE = re.compile(r"^(\d+) mm: (\d+) bits sent")
SAMPLES = re.compile(r"sigma of (\d+) samples")
BUDGET_NOTE = re.compile(r"^(budget_\w+) is (charged|printed, not charged): ([^;]+); (.+)$")
BUDGET_LEFT = "budget_voltage_left_8mm_mv"
STEP_NOTE = re.compile(r"^case mission_step_granted_4mm: (pass|MISS) \[\w+\] words_between_step_and_probe=(\d+) "
                       r"word_errors_before_retraining=(\d+) errors_after_retraining=(\d+) ")


class DatasheetError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


class Log:
    """The `name = value` lines and the notes of one bench's command.log."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise DatasheetError(f"no bench log {self.path}")
        self.printed = {}
        self.notes = []
        for line in self.path.read_text(errors="replace").splitlines():
            if line.startswith("#"):
                self.notes.append(line[1:].strip())
                continue
            match = PRINTED.match(line)
            if match:
                self.printed.setdefault(match[1], []).append(match[2])

    def has(self, name):
        return name in self.printed

    def figure(self, name):
        found = self.printed.get(name)
        if not found:
            raise DatasheetError(f"{self.path}: no line '{name} = ...'")
        if len(set(found)) > 1:
            raise DatasheetError(f"{self.path}: {name} is printed {len(found)} times with different values")
        return number(found[0], f"{self.path}: {name}")

    def note(self, pattern, what):
        for text in self.notes:
            match = pattern.match(text)
            if match:
                return match
        raise DatasheetError(f"{self.path}: no note line with {what}")


class Check:
    """The run folders of one whole check: BUILD/signoff/kobus and BUILD/signoff/strobe_delay."""

    def __init__(self, folder):
        self.folder = Path(folder)
        for config in ("kobus", "strobe_delay"):
            if not (self.folder / config / "spec").is_dir():
                raise DatasheetError(f"no run folder {self.folder / config / 'spec'}")
        self.logs = {}
        self.values = None

    def ran(self, bench, config="kobus"):
        return (self.folder / config / "spec" / bench).is_dir()

    def run_folder(self, bench, corner, config="kobus"):
        path = self.folder / config / "spec" / bench / corner
        if not path.is_dir():
            raise DatasheetError(f"no run folder {path}")
        return path

    def log(self, bench, corner="tt", config="kobus"):
        key = (config, bench, corner)
        if key not in self.logs:
            self.logs[key] = Log(self.run_folder(bench, corner, config) / "command.log")
        return self.logs[key]

    def rows(self, name):
        """(where, value) of each line of a row in kobus's values.csv."""
        if self.values is None:
            path = self.folder / "kobus/spec/values.csv"
            if not path.is_file():
                raise DatasheetError(f"no {path}")
            with path.open(newline="") as file:
                reader = csv.DictReader(file)
                if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                    raise DatasheetError(f"{path}: no row, where and value columns")
                self.values = [(line["row"], line["where"], line["value"]) for line in reader]
        found = [(where, number(value, f"values.csv: {row} at {where}"))
                 for row, where, value in self.values if row == name]
        if not found:
            raise DatasheetError(f"values.csv holds no row {name}")
        return found

    def report(self, config):
        path = self.folder / config / "report.json"
        try:
            report = json.loads(path.read_text())
        except FileNotFoundError:
            raise DatasheetError(f"no {path}") from None
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: not JSON ({error})") from None
        if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
            raise DatasheetError(f"{path}: no verdict")
        return report

    def gds(self):
        """The drawn line's GDS that the check simulated, matched against the digest signoff recorded."""
        path = self.folder.parent / GDS
        if not path.is_file():
            raise DatasheetError(f"no GDS {path}")
        recorded = self.report("strobe_delay").get("inputs", {}).get(f"build/{GDS}")
        if recorded is None:
            raise DatasheetError(f"the strobe_delay report records no digest of build/{GDS}")
        if hashlib.sha256(path.read_bytes()).hexdigest() != recorded:
            raise DatasheetError(f"{path} is not the GDS the check used (its digest differs from the report's)")
        return path


# the specification's rows and the project's own

def load_rows(root=ROOT):
    rows = {}
    for name, own in (("kobus.limits.toml", False), ("strobe_delay.limits.toml", False), ("kobus.toml", True)):
        with open(root / "signoff" / name, "rb") as file:
            for row in tomllib.load(file).get("spec", []):
                rows[row["name"]] = dict(row, own=own)
    return rows


def corners(root=ROOT):
    with open(root / "signoff/kobus.limits.toml", "rb") as file:
        return {corner["name"]: corner for corner in tomllib.load(file)["corner"]}


def extracted_cells(root=ROOT):
    with open(root / "signoff/kobus.toml", "rb") as file:
        return sorted(cell["name"] for cell in tomllib.load(file).get("cell", []) if "layout" in cell)


def short(value):
    return f"{value:g}"


def limit_text(rows, names, per_corner=True):
    """The rows' limits in words; rows alike but for their value share one phrase ("at most 7 / 11 mV")."""
    parts = []
    for name in names:
        if name not in rows:
            raise DatasheetError(f"no row {name} in signoff/")
        row = rows[name]
        low, high = row.get("min"), row.get("max")
        if low is not None and high is not None:
            bound, value = "", short(low) if low == high else f"{short(low)} to {short(high)}"
        elif low is not None or high is not None:
            bound, value = ("at least " if low is not None else "at most "), short(low if high is None else high)
        else:
            bound, value = "printed", ""
        suffix = f" {row['unit']}" if row.get("unit") and value else ""
        if per_corner and row.get("corners") and set(row["corners"]) != set(CORNERS):
            suffix += " at " + ", ".join(row["corners"])
        if row.get("stretch"):
            suffix += " (stretch)"
        if row["own"]:
            suffix += " (own row)"
        parts.append((bound, value, suffix))
    if not parts:
        return ""
    if len({(bound, suffix) for bound, _, suffix in parts}) == 1:
        values = list(dict.fromkeys(value for _, value, _ in parts))
        return parts[0][0] + " / ".join(values) + parts[0][2]
    return "; ".join(bound + value + suffix for bound, value, suffix in parts)


# cells

def whole(value, where):
    if value != round(value):
        raise DatasheetError(f"{where}: {value:g} is not a whole number")
    return int(round(value))


def cell(text, values, where):
    """values formatted by text; a field of format d takes a whole number only."""
    converted = [whole(value, where) if re.search(rf"\{{{index}:[^}}]*d\}}", text) else value
                 for index, value in enumerate(values)]
    return text.format(*converted)


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *body]:
        for index, text in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (text or ""))
    return "\n".join(lines) + "\n"


def heading(text, mark="~"):
    return f"{text}\n{mark * len(text)}\n"


def marker(name):
    return f".. section: {name}\n"


def paragraph(text, indent=""):
    return textwrap.fill(text, 110, initial_indent=indent, subsequent_indent=indent) + "\n"


# the lanes, one table a length

@dataclass
class Row:
    label: str
    part: str                  # "lane" (the transistor lane's bench) or "model" (the bench whose model it is)
    names: tuple               # printed figures, {L} the length
    text: str
    kind: str
    spec: dict = None          # length -> rows of signoff
    lengths: tuple = LENGTHS
    names_16mm: tuple = None   # lane16 prints some figures under other names
    aligned: bool = False      # printed only once the lane's words align
    training: str = ""         # "trained" or "read": the 16 mm codes, which a failed training leaves untrained


LANE_ROWS = (
    Row("PRBS7 errors / bits compared", "lane", ("errors_{L}mm", "bits_{L}mm"), "{0:d} / {1:d}", "transistors",
        {8: ("prbs_8mm", "prbs_8mm_bits"), 4: ("prbs_4mm", "prbs_4mm_bits"), 16: ("prbs_16mm", "prbs_16mm_bits")},
        aligned=True),
    Row("Trained strength (segments), Vref code, delay code", "lane",
        ("strength_{L}mm", "vref_code_{L}mm", "delay_code_{L}mm"), "{0:d}, {1:d}, {2:d}", "RTL on the model",
        {16: ("training_16mm",)}, training="trained"),
    Row("Eye at the RX bump, height and width", "lane", ("eye_height_{L}mm_mv", "eye_width_{L}mm_ui"),
        "{0:.0f} mV, {1:.2f} UI", "transistors", {8: ("eye_height_8mm", "eye_width_8mm")}),
    Row("Lane's own setup / hold at the sampling instant", "lane", ("lane_setup_{L}mm_ui", "lane_hold_{L}mm_ui"),
        "{0:.3f} / {1:.3f} UI", "transistors", {8: ("lane_setup_8mm", "lane_hold_8mm"),
                                                4: ("lane_setup_4mm", "lane_hold_4mm")}),
    Row("Even slicer's setup / hold", "lane", ("lane_setup_{L}mm_even_ui", "lane_hold_{L}mm_even_ui"), "{0:.3f} / {1:.3f} UI",
        "transistors"),
    Row("Odd slicer's setup / hold", "lane", ("lane_setup_{L}mm_odd_ui", "lane_hold_{L}mm_odd_ui"), "{0:.3f} / {1:.3f} UI",
        "transistors"),
    Row("Latency (its shift from the fixed latency), write-to-read slack", "lane",
        ("latency_{L}mm_words", "latency_{L}mm_shift_words", "write_to_read_slack_{L}mm_ns"),
        "{0:d} word clocks ({1:d}), {2:.2f} ns", "RTL and transistors", {8: ("latency_8mm", "latency_fixed_8mm"),
                                                                 4: ("latency_4mm", "latency_fixed_4mm")},
        aligned=True),
    Row("Energy per bit", "lane", ("energy_{L}mm_pj_per_bit",), "{0:.3f} pJ", "transistors",
        {8: ("energy_8mm", "energy_8mm_stretch")}),
    Row("Energy of the serialiser", "lane", ("energy_{L}mm_ser_pj_per_bit",), "{0:.3f} pJ", "transistors"),
    Row("Energy of the driver and wire", "lane", ("energy_{L}mm_drv_pj_per_bit",), "{0:.3f} pJ", "transistors"),
    Row("Energy of the slicers", "lane", ("energy_{L}mm_slc_pj_per_bit",), "{0:.3f} pJ", "transistors"),
    Row("Energy of the demuxes", "lane", ("energy_{L}mm_dmx_pj_per_bit",), "{0:.3f} pJ", "transistors"),
    Row("Energy of one eighteenth of the strobe path", "lane", ("energy_{L}mm_stb_pj_per_bit",), "{0:.3f} pJ",
        "transistors"),
    Row("Model against the lane, eye height / width", "lane",
        ("model_eye_height_error_pct", "model_eye_width_error_pct"), "{0:.1f} / {1:.1f} %", "model and transistors",
        {8: ("model_eye_height", "model_eye_width")}, lengths=(8,)),
    Row("Trace loss at 1 GHz at the corner's temperature", "model", ("channel_loss_{L}mm_db",), "{0:.2f} dB",
        "channel model", {8: ("channel_loss_8mm",), 4: ("channel_loss_4mm",)}),
    Row("Codes the model's margins are read at", "model",
        ("model_strength_{L}mm", "model_vref_code_{L}mm", "model_delay_code_{L}mm"), "{0:d}, {1:d}, {2:d}",
        "RTL on the model", names_16mm=("strength_16mm", "vref_code_16mm", "delay_code_16mm"), training="read"),
    Row("Worst-case eye at the RX bump (peak distortion)", "model",
        ("model_pda_eye_height_{L}mm_bump_mv", "model_pda_eye_width_{L}mm_bump_ui"), "{0:.0f} mV, {1:.2f} UI",
        "model"),
    Row("Setup / hold margin after training", "model", ("setup_margin_{L}mm_ui", "hold_margin_{L}mm_ui"),
        "{0:.3f} / {1:.3f} UI", "model", {8: ("setup_8mm", "hold_8mm"), 4: ("setup_4mm", "hold_4mm")}),
    Row("log10 BER estimate", "model", ("log10_ber_{L}mm",), "{0:.0f}", "model", {8: ("ber_8mm",)}),
)

NOT_ALIGNED = "no aligned words"
NOT_TRAINED = " (fewest errors, not trained)"


def bench_for(part, length):
    if length == 16:
        return "lane16"
    return "lane" if part == "lane" else "blocks"


def row_names(row, length):
    if length == 16 and row.names_16mm:
        return row.names_16mm
    return tuple(name.format(L=length) for name in row.names)


def lane_cells(check, row, length):
    """The row's text at each corner; a lane16 corner whose words did not align reads NOT_ALIGNED."""
    bench = bench_for(row.part, length)
    texts, unaligned = [], []
    for corner in CORNERS:
        log = check.log(bench, corner)
        names = row_names(row, length)
        if length == 16 and row.aligned and not log.has(f"errors_{length}mm") and not log.has(f"bits_{length}mm"):
            texts.append(NOT_ALIGNED)
            unaligned.append(corner)
            continue
        values = [log.figure(name) for name in names]
        text = cell(row.text, values, f"{log.path}: {', '.join(names)}")
        failure = training_failure(log) if length == 16 and row.training else 0
        if failure and row.training == "trained":
            text = f"training failed: {failure_name(failure)} ({failure})"
        elif failure:
            text += NOT_TRAINED
        texts.append(text)
    return texts, unaligned


def training_failure(log):
    """lane16's training failure code, 0 when it trained; a missing or fractional code fails."""
    return whole(log.figure("training_failure_16mm"), f"{log.path}: training_failure_16mm")


def failure_name(code):
    from kobus.logic import FAILURES

    return FAILURES.get(code, f"code_{code}")


def ber_rows(check, length):
    """What the BER estimate assumes, from the note line the bench prints beside it."""
    bench = bench_for("model", length)
    noise, fixed = [], []
    for corner in CORNERS:
        log = check.log(bench, corner)
        found = None
        for text in log.notes:
            match = BER_NOTE.match(text)
            if match and int(match[1]) == length:
                found = match
        if found is None:
            raise DatasheetError(f"{log.path}: no note 'BER estimate over {length} mm: ...' that parses")
        values = [number(found[index], f"{log.path}: BER note") for index in range(2, 6)]
        noise.append(f"{values[0]:.1f} mV, {values[1]:.1f} ps")
        fixed.append(f"{values[2]:.0f} ps, {values[3]:.1f} mV")
    run = f"``{bench}``, model"
    return [["Noise and jitter the estimate assumes (Gaussian sigma)", *noise, run, ""],
            ["Fixed shifts the estimate assumes, in their worst direction", *fixed, run, ""]]


def lane_table(check, rows, length):
    body, unaligned = [], set()
    for row in LANE_ROWS:
        if length not in row.lengths:
            continue
        texts, missing = lane_cells(check, row, length)
        unaligned.update(missing)
        spec = limit_text(rows, (row.spec or {}).get(length, ()))
        body.append([row.label, *texts, f"``{bench_for(row.part, length)}``, {row.kind}", spec])
        if row.names[0] == "log10_ber_{L}mm":
            body += ber_rows(check, length)
    table = list_table(["Figure", *CORNERS, "Run", "Specification"], body, (34, 12, 12, 12, 18, 16))
    return table, sorted(unaligned, key=CORNERS.index)


def lane_section(check, rows):
    parts = [marker("lanes")]
    for length in LENGTHS:
        parts.append(heading(f"Over {length} mm" + (" (stretch)" if length == 16 else "")))
        if length == 16 and not check.ran("lane16"):
            parts.append(paragraph("The 16 mm lane (``lane16``) has no run folder in this check, so every 16 mm "
                                   "figure is not run."))
            continue
        table, unaligned = lane_table(check, rows, length)
        parts.append(table)
        if unaligned:
            parts.append(paragraph(f"At {', '.join(unaligned)} the {length} mm lane's words did not align at the "
                                   "fixed latency, so no bits were compared there and its PRBS7 row is not met."))
    return "\n".join(parts)


def even_odd_text(check):
    log = check.log("lane", "tt")
    even = log.figure("lane_setup_8mm_even_ui") + log.figure("lane_hold_8mm_even_ui")
    odd = log.figure("lane_setup_8mm_odd_ui") + log.figure("lane_hold_8mm_odd_ui")
    text = (f"Over 8 mm at tt the even slicer sees {even:.3f} UI between the data crossings around its sampling "
            f"instants (setup plus hold) and the odd slicer {odd:.3f} UI (``lane``, transistors).")
    return marker("clocks") + "\n" + paragraph(text)


# per-corner tables of blocks

def corner_table(check, rows, entries):
    """entries: (label, bench, config, names, text, kind, spec rows)."""
    body = []
    for label, bench, config, names, text, kind, spec in entries:
        texts = []
        for corner in CORNERS:
            log = check.log(bench, corner, config)
            texts.append(cell(text, [log.figure(name) for name in names], f"{log.path}: {', '.join(names)}"))
        run = f"``{bench}``" + (f" of {config}" if config != "kobus" else "")
        body.append([label, *texts, f"{run}, {kind}", limit_text(rows, spec)])
    return list_table(["Figure", *CORNERS, "Run", "Specification"], body, (34, 12, 12, 12, 18, 16))


def delay_section(check, rows, outline):
    from kobus import delayline

    alone, lane = len(delayline.ENDS_AND_TAP_CHANGES), len(delayline.SUBSET)
    delay = f"transistors (extracted), {alone} codes"
    blocks = f"transistors (extracted), {lane} codes"
    entries = [
        ("Range, code 0 to 255", "delay", "strobe_delay", ("delay_range_ps",), "{0:.0f} ps", delay,
         ("delay_range_drawn",)),
        ("Range, code 0 to 255", "blocks", "kobus", ("delay_range_ps",), "{0:.0f} ps", blocks, ("delay_range",)),
        ("Largest step", "delay", "strobe_delay", ("delay_max_step_ps",), "{0:.2f} ps", delay, ()),
        ("Largest step", "blocks", "kobus", ("delay_max_step_ps",), "{0:.2f} ps", blocks, ("delay_step",)),
        ("Smallest step", "delay", "strobe_delay", ("delay_min_step_ps",), "{0:.2f} ps", delay, ()),
        ("Smallest step", "blocks", "kobus", ("delay_min_step_ps",), "{0:.2f} ps", blocks, ("delay_monotonic",)),
        ("Largest rise minus fall", "delay", "strobe_delay", ("delay_rise_fall_ps",), "{0:.1f} ps", delay, ()),
        ("Largest rise minus fall", "blocks", "kobus", ("delay_rise_fall_ps",), "{0:.1f} ps", blocks, ()),
        ("Delay at code 0, later edge", "delay", "strobe_delay", ("delay_insertion_ps",), "{0:.0f} ps", delay, ()),
        ("Delay at code 0, later edge", "blocks", "kobus", ("delay_insertion_ps",), "{0:.0f} ps", blocks, ()),
    ]
    width, height = outline
    text = paragraph(f"The drawn line's outline is {width:.1f} by {height:.1f} um ({width * height:,.0f} um², from "
                     "the GDS that the check simulated).")
    figure = plot_figure("layout", "Layout of strobe_delay, the GDS that the whole check simulated, drawn by "
                                   "``layout/strobe_delay.py``.")
    return "\n".join([marker("delay"), corner_table(check, rows, entries), text, figure])


def vref_section(check, rows):
    kind = "transistors (schematic)"
    entries = [
        ("Lowest / highest level, share of VDD", "blocks", "kobus", ("vref_low_pct", "vref_high_pct"),
         "{0:.2f} / {1:.2f} %", kind, ("vref_low", "vref_high")),
        ("Largest / smallest step, 30 to 70 % of VDD", "blocks", "kobus", ("vref_max_step_mv", "vref_min_step_mv"),
         "{0:.2f} / {1:.2f} mV", kind, ("vref_step", "vref_monotonic")),
        ("Settling to half an LSB after a full-scale step", "blocks", "kobus", ("vref_settle_ns",), "{0:.0f} ns",
         kind, ("vref_settle",)),
        ("Ripple from the kickback of 36 slicers", "blocks", "kobus", ("vref_ripple_mv",), "{0:.1f} mV", kind, ()),
    ]
    return "\n".join([marker("vref"), corner_table(check, rows, entries)])


def training_section(check, rows, commit):
    entries = [("Training time, the longer channel", "blocks", "kobus", ("training_time_us",), "{0:.1f} us",
                "RTL on the model", ("training_time",))]
    log = check.log("logic", "tt")
    body = [
        ["Cases run, cases failed", cell("{0:d}, {1:d}", [log.figure("cases"), log.figure("failures")], log.path),
         limit_text(rows, ("logic_cases", "logic_bench"), per_corner=False)],
        ["Outputs unknown after reset (Icarus)", cell("{0:d}", [log.figure("unknown_outputs")], log.path),
         limit_text(rows, ("logic_reset",), per_corner=False)],
        ["Training on the typical-corner case, 8 / 4 mm",
         cell("{0:d} / {1:d} word clocks", [log.figure("training_cycles_8mm"), log.figure("training_cycles_4mm")],
              log.path), ""],
        ["Re-centring pause at the reset values, 8 mm",
         cell("{0:d} word clocks", [log.figure("recentre_pause_words")], log.path), ""],
        ["Share of word clocks paused at the reset values, 8 mm",
         cell("{0:.2f} %", [log.figure("recentre_paused_pct")], log.path),
         limit_text(rows, ("recentre_share",), per_corner=False)],
    ]
    step = log.note(STEP_NOTE, "the case mission_step_granted_4mm and its word counts")
    body.append(["Strobe path stepped in mission (``mission_step_granted_4mm``): words carried until a probe found "
                 "it, words wrong, errors after retraining", f"{step[2]}, {step[3]}, {step[4]}", ""])
    logic = list_table(["Figure (``logic``, RTL in Verilator and Icarus)", "Result", "Specification"], body,
                       (50, 25, 25))
    figure = plot_figure("training", f"Training over 8 mm on the typical-corner case (``logic`` bench, RTL in "
                                     f"Verilator, whole check of commit {commit}): codes and window errors against "
                                     "word clocks.")
    return "\n".join([marker("training"), corner_table(check, rows, entries), logic, figure])


def mismatch_section(check, rows):
    def per_sample(name):
        found = check.rows(name)
        return [value for _, value in found], len(found)

    def sigma(name):
        found = check.rows(name)
        if len(found) != 1:
            raise DatasheetError(f"values.csv: {name} has {len(found)} lines where one is expected")
        where, value = found[0]
        match = SAMPLES.search(where)
        if not match:
            raise DatasheetError(f"values.csv: {name} at {where!r} gives no sample count")
        return value, int(match[1])

    steps, delay_samples = per_sample("delay_monotonic_mismatch")
    largest, dac_samples = per_sample("vref_step_mismatch")
    smallest, _ = per_sample("vref_monotonic_mismatch")
    offsets = [sigma(name) for name in ("slicer_offset_sigma", "slicer_offset_low_sigma", "slicer_offset_high_sigma")]
    instants = [sigma(name) for name in ("sampling_rise_sigma", "sampling_fall_sigma")]
    duty = [sigma(name) for name in ("strobe_rx_duty_sigma_inn", "strobe_rx_duty_sigma_inp")]
    skew = sigma("even_odd_skew_sigma")
    spread = [value for _, value in check.rows("slicer_offset")]
    if len(spread) != 2:
        raise DatasheetError(f"values.csv: slicer_offset has {len(spread)} lines where two are expected")
    slicer_samples = {count for _, count in offsets + instants}
    clock_samples = {count for _, count in duty + [skew]}
    if len(slicer_samples) != 1 or len(clock_samples) != 1:
        raise DatasheetError("values.csv: the sigma rows of one bench give different sample counts")
    slicer_samples, clock_samples = slicer_samples.pop(), clock_samples.pop()

    body = [
        [f"``delay_mc`` ({delay_samples}, extracted)", "Smallest step at every tap change and over the first interval",
         f"{min(steps):.2f} ps", limit_text(rows, ("delay_monotonic_mismatch",))],
        [f"``dac_mc`` ({dac_samples}, schematic)", "Largest / smallest Vref step, 30 to 70 % of VDD",
         f"{max(largest):.2f} / {min(smallest):.2f} mV", limit_text(rows, ("vref_step_mismatch",
                                                                            "vref_monotonic_mismatch"))],
        [f"``slicer_mc`` ({slicer_samples}, schematic)", "Offset sigma, ref at 50 / 29 / 71 % of VDD",
         " / ".join(f"{value:.2f}" for value, _ in offsets) + " mV",
         limit_text(rows, ("slicer_offset_sigma", "slicer_offset_low_sigma", "slicer_offset_high_sigma"))],
        [f"``slicer_mc`` ({slicer_samples}, schematic)", "Offset before trim, mean less and plus 3 sigma, ref at 50 %",
         f"{min(spread):.1f} to {max(spread):.1f} mV", limit_text(rows, ("slicer_offset",))],
        [f"``slicer_mc`` ({slicer_samples}, schematic)", "Sampling instant sigma, rising / falling data",
         " / ".join(f"{value:.2f}" for value, _ in instants) + " ps",
         limit_text(rows, ("sampling_rise_sigma", "sampling_fall_sigma"))],
        [f"``clock_mc`` ({clock_samples}, schematic)", "strobe_rx duty error sigma, inn / inp 10 % short",
         " / ".join(f"{value:.2f}" for value, _ in duty) + " ps",
         limit_text(rows, ("strobe_rx_duty_sigma_inn", "strobe_rx_duty_sigma_inp"))],
        [f"``clock_mc`` ({clock_samples}, schematic)", "Even against odd slicer clock sigma", f"{skew[0]:.2f} ps",
         limit_text(rows, ("even_odd_skew_sigma",))],
    ]
    table = list_table(["Bench (samples, netlist)", "Figure", "Result", "Specification"], body, (22, 38, 18, 22))
    return "\n".join([marker("mismatch"), table])


def budget_terms(log):
    """(figure, name, charged, source) of every budget term a blocks log prints, each note with its figure."""
    terms = []
    for text in log.notes:
        match = BUDGET_NOTE.match(text)
        if match:
            terms.append((match[1], match[3].strip(), match[2] == "charged", match[4].strip()))
    if not terms:
        raise DatasheetError(f"{log.path}: no budget term notes ('budget_... is charged: name; source')")
    noted = [figure for figure, _, _, _ in terms]
    if len(set(noted)) < len(noted):
        raise DatasheetError(f"{log.path}: a budget term is noted twice")
    printed = [name for name in log.printed if name.startswith("budget_") and name != BUDGET_LEFT]
    if unnoted := sorted(set(printed) - set(noted)):
        raise DatasheetError(f"{log.path}: {', '.join(unnoted)} printed without a note of its term")
    return terms


def budget_section(check):
    parts = [marker("budget"), heading("Budget terms"),
             paragraph("Each term is the whole width (ps) or height (mV) it takes of the eye, shared between its two "
                       "sides, at the codes that the model's margins over 8 mm are read at (``blocks``, model on "
                       "transistor block runs). A term that is not charged is printed for reference, with the reason "
                       "in its source.")]
    for corner in CORNERS:
        log = check.log("blocks", corner)
        body = []
        for figure, name, charged, source in budget_terms(log):
            unit = "ps" if figure.endswith("_ps") else "mV"
            body.append([name, f"{log.figure(figure):.1f} {unit}", "yes" if charged else "no", source])
        parts.append(heading(f"At {corner}", "^"))
        parts.append(list_table(["Term", "Width or height", "Charged", "Source"], body, (26, 12, 10, 52)))
    return "\n".join(parts)


def flow_section(check, rows):
    log = check.log("flow", "tt")
    entries = [
        ("Worst setup slack, slow / fast corner", ("setup_slack_slow_ns", "setup_slack_fast_ns"),
         "{0:.4f} / {1:.4f} ns", ("flow_setup_slack",)),
        ("Worst hold slack, slow / fast corner", ("hold_slack_slow_ns", "hold_slack_fast_ns"),
         "{0:.4f} / {1:.4f} ns", ("flow_hold_slack",)),
        ("Worst setup / hold slack from the demux groups", ("groups_setup_slack_ns", "groups_hold_slack_ns"),
         "{0:.4f} / {1:.4f} ns", ("flow_groups_setup_slack", "flow_groups_hold_slack")),
        ("Derate, early and late", ("derate_pct",), "{0:.0f} %", ("flow_derate",)),
        ("Unconstrained endpoints / all check_setup warnings", ("unconstrained_endpoints", "setup_check_warnings"),
         "{0:d} / {1:d}", ("flow_unconstrained", "flow_setup_checks")),
        ("Pins over the maximum slew / capacitance / fanout, worse corner",
         ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations"), "{0:d} / {1:d} / {2:d}",
         ("flow_max_slew", "flow_max_capacitance", "flow_max_fanout")),
        ("Detailed-route violations, before the fill cells / antenna violations",
         ("route_violations", "antenna_violations"), "{0:d} / {1:d}", ("flow_route", "flow_antenna")),
        ("Cells, fill, taps and diodes aside", ("cells",), "{0:,d}", ()),
        ("Area of the cells", ("area_um2",), "{0:,.0f} um²", ()),
        ("Utilisation", ("utilisation_pct",), "{0:.0f} %", ()),
    ]
    body = [[label, cell(text, [log.figure(name) for name in names], f"{log.path}: {', '.join(names)}"),
             limit_text(rows, spec, per_corner=False)] for label, names, text, spec in entries]
    table = list_table(["Figure (``flow``, routed, OpenRCX parasitics)", "Result", "Specification"], body,
                       (50, 25, 25))
    return "\n".join([marker("flow"), table])


def corner_section():
    body = []
    for name, corner in corners().items():
        passives = corner.get("res", "typ")
        body.append([name, corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']:g} C", passives])
    table = list_table(["Corner", "Process", "VDD", "Temperature", "Passives"], body, (14, 14, 14, 14, 14))
    return "\n".join([marker("corners"), table])


# plots

def plot_figure(key, caption):
    return f".. figure:: plots/{PLOTS[key]}\n\n" + paragraph(caption, "   ")


def plots_section(commit):
    figures = [
        plot_figure("channel", "Propagation loss of the three lengths from the channel model (``kobus.channel``, the "
                               "generated RLGC ladders) at 25 C."),
        plot_figure("eye", f"The lane over 8 mm at {EYE_CORNER} in the whole check of commit {commit} (``lane``, "
                           "transistors with strobe_delay extracted, neighbours sending), folded on the bits sent at "
                           "the RX bump and at the slicer input, with Vref and the slicer clocks' mid-swing."),
        plot_figure("margin", f"Errors in a training window over 8 mm at {MARGIN_CORNER}, from the model's error "
                              f"table of the ``blocks`` bench in the whole check of commit {commit} (model), with "
                              "the codes that the RTL trained."),
    ]
    return "\n".join([marker("plots"), *figures])


def shrink(path, source):
    """The PNG as a 64-colour palette with its source in a text chunk; fails past PNG_LIMIT_BYTES."""
    from PIL import Image, PngImagePlugin

    with Image.open(path) as image:
        picture = image.convert("RGB").quantize(64)
    notes = PngImagePlugin.PngInfo()
    notes.add_text("Source", source)
    picture.save(path, pnginfo=notes, optimize=True)
    size = path.stat().st_size
    if size > PNG_LIMIT_BYTES:
        raise DatasheetError(f"{path.name} is {size} bytes, over {PNG_LIMIT_BYTES}")


def load_module(path, name):
    import importlib.util

    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def eye_plot(check, commit, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    from matplotlib.collections import LineCollection

    from kobus import lane, txbench
    from kobus.prbs import prbs7
    from kobus.waves import crossings

    folder = check.run_folder("lane", EYE_CORNER)
    log = check.log("lane", EYE_CORNER)
    sent_bits = {int(match[1]): int(match[2]) for match in (BITS_NOTE.match(text) for text in log.notes) if match}
    if 8 not in sent_bits:
        raise DatasheetError(f"{log.path}: no note '8 mm: N bits sent'")
    codes = [whole(log.figure(name), log.path) for name in ("strength_8mm", "vref_code_8mm", "delay_code_8mm")]
    vdd = corners()[EYE_CORNER]["vdd"]
    try:
        waves = lane.read(folder / "lane8/lane.data")
        sent = prbs7(sent_bits[8])
        part = lane.window(waves, lane.SETTLE, waves["time"][-1])
        threshold = float(np.mean(part["vref"]))
        eye = lane.eye_at(waves, "bump", sent, threshold, lane.SETTLE)
    except (OSError, ValueError, lane.LaneError) as error:
        raise DatasheetError(f"{folder / 'lane8/lane.data'}: {error}") from None

    # two UI from the start of an even bit, on the bump's bit boundaries
    ui = lane.UI
    start = float(txbench.serial_bit_time(0)) - ui / 2 + eye["delay_s"]
    last = start + sent.size * ui
    keep = (part["time"] >= start) & (part["time"] <= last)
    phase = ((part["time"][keep] - start) % (2 * ui)) / ui

    figure, axes = plt.subplots(2, 1, figsize=(7, 5.6), dpi=100, sharex=True)
    for axis, name, label in zip(axes, ("bump", "rx_in"), ("RX bump", "slicer input (rx_in)")):
        volts = part[name][keep]
        cuts = np.flatnonzero(np.diff(phase) < 0) + 1
        segments = [np.column_stack([p, v]) for p, v in zip(np.split(phase, cuts), np.split(volts, cuts))
                    if p.size > 1]
        axis.add_collection(LineCollection(segments, linewidths=0.5, colors="tab:blue", alpha=0.35))
        axis.axhline(threshold, color="k", lw=0.8, ls="--", label=f"Vref {threshold * 1e3:.0f} mV")
        axis.set_ylabel(f"{label} (V)")
        axis.set_ylim(-0.15, vdd + 0.15)
        axis.grid(True, lw=0.3)
    for clock, style in (("ck_even", "-"), ("ck_odd", ":")):
        edges = crossings(part["time"], part[clock], vdd / 2, True)
        edges = edges[(edges > start) & (edges < last)]
        if edges.size == 0:
            raise DatasheetError(f"{folder / 'lane8/lane.data'}: no {clock} edge among the bits")
        # mean phase on the circle, so that edges on both sides of the fold's end do not average to its middle
        angle = np.angle(np.mean(np.exp(1j * np.pi * (edges - start) / ui)))
        for axis in axes:
            axis.axvline(float(angle % (2 * np.pi)) / np.pi, color="tab:red", lw=1, ls=style,
                         label=f"{clock} mid-swing" if axis is axes[0] else None)
    axes[1].set_xlim(0, 2)
    axes[1].set_xlabel("time (UI of 500 ps)")
    axes[0].set_title(f"Lane over 8 mm at {EYE_CORNER}, {sent.size} bits, codes {codes[0]}, {codes[1]}, {codes[2]}: "
                      f"transistors, strobe_delay extracted,\nneighbours sending (lane bench, whole check of "
                      f"commit {commit})", fontsize=9)
    figure.legend(*axes[0].get_legend_handles_labels(), loc="lower center", ncol=3, fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def layout_outline(gds):
    try:
        import klayout.db as db
    except ImportError:
        raise DatasheetError("klayout's Python module is not installed; the layout's outline and picture need it") \
            from None
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def layout_plot(gds, path):
    try:
        import klayout.lay  # noqa: F401
    except ImportError:
        raise DatasheetError("klayout's Python module is not installed; the layout picture needs it") from None
    if not os.environ.get("PDK_ROOT"):
        raise DatasheetError("PDK_ROOT is not set; the layout picture takes its layer colours from the kit")
    load_module(ROOT / "layout/strobe_delay.py", "strobe_delay_layout").picture(str(gds), str(path))


def make_plots(check, commit, folder):
    from kobus import channel
    from model import bench, table

    folder = Path(folder)
    made = {}

    path = folder / PLOTS["channel"]
    channel.plot_loss(path, lengths_mm=(4, 8, 16), temp_c=corners()["tt"]["temp"])
    made[path] = "doc/datasheet.py: kobus.channel.plot_loss, the channel model"

    path = folder / PLOTS["eye"]
    eye_plot(check, commit, path)
    made[path] = f"doc/datasheet.py: lane bench at {EYE_CORNER}, whole check of commit {commit}"

    log = check.log("blocks", MARGIN_CORNER)
    codes = tuple(whole(log.figure(f"model_{name}_8mm"), log.path) for name in ("strength", "vref_code", "delay_code"))
    memh = check.run_folder("blocks", MARGIN_CORNER) / "model/table_8mm.memh"
    try:
        found, info = table.read_memh(memh)
    except (OSError, table.TableError) as error:
        raise DatasheetError(str(error)) from None
    path = folder / PLOTS["margin"]
    bench.margin_plot(found, info, codes, path, f"model, 8 mm, {MARGIN_CORNER}, error table of the blocks bench, "
                                               f"whole check of commit {commit}")
    made[path] = f"doc/datasheet.py: blocks bench at {MARGIN_CORNER}, whole check of commit {commit}"

    trace = check.run_folder("logic", "tt") / TRAINING_CASE / "trace.csv"
    if not trace.is_file():
        raise DatasheetError(f"no training trace {trace}")
    logic_bench = load_module(ROOT / "benches/logic_bench.py", "logic_bench")
    path = folder / PLOTS["training"]
    try:
        logic_bench.plot_trace(trace, path, f"Training over 8 mm on the typical-corner case\n(RTL in Verilator, "
                                            f"logic bench, whole check of commit {commit})")
    except ValueError as error:
        raise DatasheetError(f"{trace}: {error}") from None
    made[path] = f"doc/datasheet.py: logic bench, whole check of commit {commit}"

    path = folder / PLOTS["layout"]
    layout_plot(check.gds(), path)
    made[path] = f"doc/datasheet.py: layout/strobe_delay.py picture() of the GDS of the whole check of commit {commit}"

    for path, source in made.items():
        shrink(path, source)
    return list(made)


# the generated file

def figures_text(check, commit, date=None):
    rows = load_rows()
    if extracted_cells() != ["strobe_delay"]:
        raise DatasheetError(f"the datasheet's labels assume that only strobe_delay is simulated from its layout, "
                             f"not {extracted_cells()}")
    when = f" on {date}" if date else ""
    verdicts = {config: check.report(config)["verdict"] for config in ("kobus", "strobe_delay")}
    intro = (f"Every figure below is from the whole check of commit {commit}{when}, in which signoff's verdict "
             f"was {verdicts['kobus']} for the slice and {verdicts['strobe_delay']} for the drawn delay line. "
             "Transistor figures simulate strobe_delay's extracted layout (capacitance only) and every other "
             "block's schematic. Each row names the bench that printed it.")
    sections = [
        f".. Generated by doc/datasheet.py from the whole check of commit {commit}{when}, do not edit.\n",
        marker("intro"), paragraph(intro),
        corner_section(),
        lane_section(check, rows),
        even_odd_text(check),
        plots_section(commit),
        training_section(check, rows, commit),
        delay_section(check, rows, layout_outline(check.gds())),
        vref_section(check, rows),
        mismatch_section(check, rows),
        budget_section(check),
        flow_section(check, rows),
        marker("end"),
    ]
    return "\n".join(sections)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's figures and plots from one whole check")
    parser.add_argument("folder", type=Path, help="the check's build/signoff folder")
    parser.add_argument("--commit", required=True, help="the commit the check ran")
    parser.add_argument("--date", help="the day the check ran")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="where datasheet_figures.rst and plots/ go")
    parser.add_argument("--tables-only", action="store_true", help="write the tables and leave the plots alone")
    args = parser.parse_args(argv)

    try:
        if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
            raise DatasheetError(f"commit {args.commit!r} is not a hexadecimal commit name")
        if args.date is not None and not re.fullmatch(r"[0-9A-Za-z ,:-]+", args.date):
            raise DatasheetError(f"date {args.date!r} holds characters a date does not")
        check = Check(args.folder)
        text = figures_text(check, args.commit, args.date)

        # everything is made aside and only moved into place once all of it has been made
        args.out.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(dir=args.out) as scratch:
            scratch = Path(scratch)
            (scratch / FIGURES_NAME).write_text(text)
            made = [] if args.tables_only else make_plots(check, args.commit, scratch)
            (args.out / "plots").mkdir(exist_ok=True)
            for path in made:
                os.replace(path, args.out / "plots" / path.name)
            os.replace(scratch / FIGURES_NAME, args.out / FIGURES_NAME)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out / FIGURES_NAME}" + "".join(f", plots/{name}" for name in
                                                        ([] if args.tables_only else PLOTS.values())))
    return 0


if __name__ == "__main__":
    sys.exit(main())

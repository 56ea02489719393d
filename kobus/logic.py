"""The training logic in Verilator and Icarus: builds of the RTL, training on an error table, replay of the lane."""

import functools
import hashlib
import json
import math
import os
import subprocess
import threading
from pathlib import Path

import numpy as np

from kobus import cores

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "benches/logic"
RTL_FILES = ("prbs7.sv", "dbi_ac.sv", "tx_gearbox.sv", "rx_gearbox.sv", "rx_align.sv", "train_seq.sv", "regs.sv",
             "delay_select.sv", "kobus_slice.sv")

UI_PS = 500.0
WORD_PS = 8000.0
FIXED_LATENCY = 4
STRENGTHS, VREF_CODES, DELAY_CODES = 4, 64, 256
TABLE_SIZE = STRENGTHS * VREF_CODES * DELAY_CODES
NOMINAL_INSERTION_PS = 1500.0
TIME_LIMIT_S = 600

SIMULATORS = ("icarus", "verilator")
# Width warnings come from the testbench alone, since the RTL passes the -Wall lint by itself. The model
# is compiled as one unit at -O1, which takes about a third less CPU than Verilator's split units with
# precompiled headers at -Os and runs as fast.
BUILD_JOBS = 2
VERILATOR_FLAGS = ("--binary", "--timing", "--threads", "1", "-j", str(BUILD_JOBS), "--sched-zero-delay", "-Wno-WIDTH",
                   "-MAKEFLAGS", "VM_PARALLEL_BUILDS=0", "-MAKEFLAGS", "OPT_FAST=-O1", "-MAKEFLAGS", "OPT_GLOBAL=-O1")

FAILURES = {0: "none", 1: "no_strobe", 2: "stuck_low", 3: "stuck_high", 4: "zero_seed", 5: "no_passing_point",
            6: "margin", 7: "alignment", 8: "time_out"}

REGISTERS = ("control", "seed", "min_strength", "interval", "status", "strength", "vref_code", "delay_code",
             "run_first", "run_last", "vref_first", "vref_last", "codes_per_ui", "cycles_low", "cycles_high",
             "window_errors", "transitions", "traffic_errors", "retrains", "recentres", "read_position", "centre",
             "drift_budget", "timeout", "unchecked_words", "strength_flags")
BENCH_KEYS = ("time_ns", "timed_out", "trained_cycles", "first_trained_ns", "reset_release_ns", "ended_words",
              "latency_words", "latency_changes", "unmatched_words", "strobe_ps_end")
CONTROLLER_KEYS = ("words_carried", "word_errors", "bit_errors", "valid_mismatches", "paused_words", "pauses",
                   "longest_pause", "requests_made", "pauses_ended", "clocks_after_training", "moves_without_grant",
                   "windows_without_grant", "words_after_step", "errors_after_step", "errors_after_retrain",
                   "max_transitions", "over_limit", "unchecked_at_ns", "trained_at_ns")


class LogicError(RuntimeError):
    pass


class TrainingHang(LogicError):
    """The sequencer was still busy when the testbench's bounded run ended: a failure of the design, not the tool."""


# tables

def read_table(path):
    """The error table and its info from a memh file and the JSON beside it; raises on a garbled file."""
    path = Path(path)
    info_path = path.with_suffix(".json")
    if not path.is_file() or not info_path.is_file():
        raise LogicError(f"missing table {path} or its info {info_path}")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        if len(text) != 2:
            raise LogicError(f"{path}:{number}: {text!r} is not two hex digits")
        try:
            values.append(int(text, 16))
        except ValueError:
            raise LogicError(f"{path}:{number}: {text!r} is not two hex digits") from None
    if len(values) != TABLE_SIZE:
        raise LogicError(f"{path} holds {len(values)} entries where {TABLE_SIZE} are needed")
    try:
        info = json.loads(info_path.read_text())
    except json.JSONDecodeError as error:
        raise LogicError(f"{info_path} is not JSON: {error}") from None
    delays = np.asarray(info.get("delay_ps", []), dtype=float)
    if delays.shape != (DELAY_CODES,) or not np.all(np.isfinite(delays)) or np.any(np.diff(delays) <= 0):
        raise LogicError(f"{info_path}: delay_ps must hold 256 rising delays")
    if info.get("window_words") != 16 or float(info.get("ui_ps", 0)) != UI_PS:
        raise LogicError(f"{info_path}: window_words must be 16 and ui_ps 500")
    return np.array(values, dtype=np.int64).reshape(STRENGTHS, VREF_CODES, DELAY_CODES), info


def write_table(path, table):
    path = Path(path)
    table = np.asarray(table)
    if table.shape != (STRENGTHS, VREF_CODES, DELAY_CODES):
        raise LogicError(f"table of shape {table.shape}")
    path.write_text("".join(f"{int(v):02x}\n" for v in np.clip(table, 0, 255).reshape(-1)))


def eye_phase_ps(table, delays):
    """Phase (ps, modulo one UI) of the passing codes' centre, from the strongest strength at mid Vref."""
    for strength in range(STRENGTHS - 1, -1, -1):
        passing = np.flatnonzero(table[strength, 32] == 0)
        if passing.size:
            angles = 2 * np.pi * (np.asarray(delays)[passing] % UI_PS) / UI_PS
            return float(np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi) * UI_PS % UI_PS)
    return 0.0


def table_insertion_ps(table, delays):
    """Strobe insertion against the data that puts the table's passing codes at mid-UI.

    The table knows the sampling phase only; the lane also needs the whole delay in order to
    take the right bits, so we put the eye centre at mid-UI a little over 3 UI from the data.
    """
    return NOMINAL_INSERTION_PS + (UI_PS / 2 - eye_phase_ps(table, delays)) % UI_PS


def lookup(table, delays, insertion_shift_ps, strength, vref_code, delay_code):
    """Errors the lane sees at a code when the strobe path has moved by insertion_shift_ps."""
    delays = np.asarray(delays, float)
    x = delays[delay_code] + insertion_shift_ps
    while x > delays[-1]:
        x -= UI_PS
    while x < delays[0]:
        x += UI_PS
    code = int(np.argmin(np.abs(delays - x)))
    return int(table[strength - 1, vref_code, code]), code


def passing_run(table, delays, insertion_shift_ps, strength, vref_code, delay_code, limit=256):
    """Codes either side of delay_code that still pass in the lane, and the margins in UI."""
    if lookup(table, delays, insertion_shift_ps, strength, vref_code, delay_code)[0]:
        return None
    low = high = delay_code
    while low > 0 and delay_code - low < limit and not lookup(table, delays, insertion_shift_ps, strength,
                                                               vref_code, low - 1)[0]:
        low -= 1
    while high < 255 and high - delay_code < limit and not lookup(table, delays, insertion_shift_ps, strength,
                                                                   vref_code, high + 1)[0]:
        high += 1
    delays = np.asarray(delays, float)
    step_low = delays[low] - delays[low - 1] if low > 0 else delays[1] - delays[0]
    step_high = delays[high + 1] - delays[high] if high < 255 else delays[255] - delays[254]
    # each side counts up to half a step beyond the last passing code
    setup = (delays[delay_code] - delays[low] + step_low / 2) / UI_PS
    hold = (delays[high] - delays[delay_code] + step_high / 2) / UI_PS
    return dict(first=low, last=high, setup_ui=setup, hold_ui=hold)


# builds

def design_sources(testbench):
    sources = [BENCHES / testbench] + [RTL / name for name in RTL_FILES]
    for source in sources:
        if not source.is_file():
            raise LogicError(f"missing source {source}")
    return sources


def icarus_compile(output, sources, workdir):
    with cores.slots(1, f"iverilog {Path(output).name}"):
        return subprocess.run(["iverilog", "-g2012", "-o", str(output), *map(str, sources)], capture_output=True,
                              text=True, cwd=workdir)


def build(workdir, testbench):
    """Compile the RTL with one testbench in Icarus once per workdir (again only if a source changed)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sources = design_sources(testbench)
    digest = hashlib.sha256(b"".join(source.read_bytes() for source in sources)).hexdigest()
    output = workdir / (Path(testbench).stem + ".vvp")
    stamp = output.with_suffix(".sha256")
    if output.is_file() and stamp.is_file() and stamp.read_text() == digest:
        return output
    result = icarus_compile(output, sources, workdir)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if "error" in line.lower() or "syntax" in line.lower()]
    if result.returncode != 0 or errors or not output.is_file():
        raise LogicError(f"iverilog failed for {testbench}:\n{result.stdout}{result.stderr}")
    stamp.write_text(digest)
    return output


@functools.cache
def verilator_version():
    # once a process: the verilator wrapper alone takes about 0.15 s of CPU to start
    try:
        return subprocess.run(["verilator", "--version"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise LogicError(f"verilator does not run: {error}") from None


def build_verilator(workdir, testbench):
    """Verilate and compile the RTL with one testbench into workdir once (again only if a source changed)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sources = design_sources(testbench)
    stem = Path(testbench).stem
    objects = workdir / f"{stem}_verilator"
    program = objects / f"V{stem}"
    stamp = workdir / f"{stem}_verilator.sha256"
    digest = hashlib.sha256("\n".join((verilator_version(), *VERILATOR_FLAGS)).encode()
                            + b"".join(source.read_bytes() for source in sources)).hexdigest()
    if program.is_file() and stamp.is_file() and stamp.read_text() == digest:
        return program

    # OBJCACHE is cleared so that no object lands in a compiler cache outside the workdir
    stamp.unlink(missing_ok=True)
    program.unlink(missing_ok=True)
    command = ["verilator", *VERILATOR_FLAGS, "--top-module", stem, "-Mdir", str(objects), *map(str, sources)]
    try:
        with cores.slots(BUILD_JOBS, f"verilator {testbench}"):
            result = subprocess.run(command, capture_output=True, text=True, cwd=workdir, timeout=TIME_LIMIT_S,
                                    env=dict(os.environ, OBJCACHE=""))
    except subprocess.TimeoutExpired:
        raise LogicError(f"verilator ran past {TIME_LIMIT_S} s for {testbench}") from None
    text = result.stdout + result.stderr
    if result.returncode != 0 or "%Error" in text or not program.is_file():
        raise LogicError(f"verilator failed for {testbench}:\n{text[-4000:]}")
    stamp.write_text(digest)
    return program


def run_measured(name, command, workdir, limit=TIME_LIMIT_S):
    """Output and CPU seconds of one program, its own and not those of runs beside it in other threads."""
    with cores.slots(1, name):
        return _run_measured(name, command, workdir, limit)


def _run_measured(name, command, workdir, limit):
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=workdir)
    except OSError as error:
        raise LogicError(f"{name} did not start: {error}") from None
    expired = threading.Event()

    def stop():
        expired.set()
        process.kill()

    timer = threading.Timer(limit, stop)
    timer.start()
    try:
        text = process.stdout.read()
    finally:
        timer.cancel()
        process.stdout.close()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise LogicError(f"{name} ran past {limit} s")
    if process.returncode != 0 or "error" in text.lower():
        raise LogicError(f"{name} failed:\n{text[-2000:]}")
    return text, usage.ru_utime + usage.ru_stime


def run_program(name, command, workdir, limit=TIME_LIMIT_S):
    return run_measured(name, command, workdir, limit)[0]


def run_vvp(program, arguments, workdir, limit=TIME_LIMIT_S):
    return run_program(f"vvp {program.name}", ["vvp", "-n", str(program), *arguments], workdir, limit)


def read_results(path, keys):
    """key value lines ending in 'end'; raises on anything missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no result file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[-1].strip() != "end":
        raise LogicError(f"result file {path} is cut short")
    values = {}
    for line in lines[:-1]:
        fields = line.split()
        if len(fields) != 2:
            raise LogicError(f"garbled result line {line!r} in {path}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise LogicError(f"garbled result line {line!r} in {path}") from None
    missing = [key for key in keys if key not in values]
    if missing:
        raise LogicError(f"result file {path} lacks {missing}")
    return values


# training

# the bench's disturbances: plusargs of the testbench and transformations of the table
CASES = {
    "nominal": {},
    "divider_phase_1": dict(divider_phase=1),
    "divider_phase_2": dict(divider_phase=2),
    "divider_phase_3": dict(divider_phase=3),
    "stuck_low": dict(stuck_low=5),
    "stuck_high": dict(stuck_high=12),
    "no_strobe": dict(no_strobe=1),
    "zero_seed": dict(seed=0),
    "no_pass": dict(table="fail_everywhere"),
    "min_strength_3": dict(min_strength=3),
    "vref_settle_slow": dict(vref_settle_ns=150.0),
}


def rescaled(table, delays, factor):
    """The table with every delay step scaled by factor, the sampling phase of each code kept."""
    delays = np.asarray(delays, float)
    scaled = delays[0] + (delays - delays[0]) * factor
    codes = [lookup(table, delays, scaled[code] - delays[code], 1, 32, code)[1] for code in range(DELAY_CODES)]
    return np.asarray(table)[..., codes], scaled


def shift_for_centre(table, delays, strength, target):
    """Insertion shift (ps) that puts the centre of the first passing run at mid Vref on code target."""
    passing = np.flatnonzero(np.asarray(table)[strength - 1, 32] == 0)
    if passing.size == 0:
        raise LogicError(f"strength {strength} has no passing code")
    breaks = np.flatnonzero(np.diff(passing) > 1)
    first_run = passing[:breaks[0] + 1] if breaks.size else passing
    centre = int(round(first_run.mean()))
    return float(np.asarray(delays, float)[centre] - np.asarray(delays, float)[target])


def transform(table, delays, name):
    """Table variants the model does not give itself.

    fail_everywhere: no code passes. vref_floor_N: every Vref code below N fails. narrow_runs: every
    passing run keeps only its middle 0.3 UI, under the 0.2 UI a side that training asks for.
    pass_S_V_A_B: codes A to B pass at strength S and Vref code V.
    """
    table = np.array(table)
    if name == "fail_everywhere":
        return np.maximum(table, 8)
    if name.startswith("vref_floor_"):
        floor = int(name.rsplit("_", 1)[1])
        table[:, :floor, :] = np.maximum(table[:, :floor, :], 8)
        return table
    if name.startswith("pass_"):
        strength, vref, first, last = (int(part) for part in name.split("_")[1:])
        table[strength - 1, vref, first:last + 1] = 0
        return table
    if name == "narrow_runs":
        delays = np.asarray(delays, float)
        passing = table == 0
        narrowed = np.maximum(table, 8)
        for strength in range(STRENGTHS):
            for vref in range(VREF_CODES):
                row = passing[strength, vref]
                edges = np.flatnonzero(np.diff(np.concatenate(([0], row.astype(int), [0]))))
                for first, end in zip(edges[::2], edges[1::2]):
                    middle = (delays[first] + delays[end - 1]) / 2
                    keep = np.abs(delays[first:end] - middle) <= 0.15 * UI_PS
                    narrowed[strength, vref, first:end][keep] = 0
        return narrowed
    raise LogicError(f"unknown table variant {name!r}")


def case_settings(case):
    if case is None:
        return {}
    if isinstance(case, str):
        if case not in CASES:
            raise LogicError(f"unknown case {case!r}")
        return dict(CASES[case])
    if isinstance(case, dict):
        return dict(case)
    raise LogicError(f"case must be a name or a dict, not {type(case).__name__}")


def train(table_path, workdir, case=None, seed=1, simulator="verilator", build_dir=None, run_name=None):
    """Run the sequencer in kobus_slice around the table and return what it trained.

    The testbench is built in build_dir (default workdir), so that a bench's trainings share one build.
    Each run works in workdir/train_<run_name>; runs side by side need names of their own."""
    if simulator not in SIMULATORS:
        raise LogicError(f"simulator must be one of {SIMULATORS}, not {simulator!r}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    settings = case_settings(case)
    table, info = read_table(table_path)
    delays = np.asarray(info["delay_ps"], float)
    variant = settings.pop("table", None)
    if variant:
        table = transform(table, delays, variant)
    factor = settings.pop("delay_scale", None)
    if factor:
        table, delays = rescaled(table, delays, float(factor))
    shift = float(settings.pop("insertion_shift_ps", 0.0))
    centre_target = settings.pop("centre_at", None)
    if centre_target is not None:
        shift += shift_for_centre(table, delays, int(settings.pop("centre_strength", 4)), int(centre_target))
    insertion = table_insertion_ps(table, delays)

    build_dir = workdir if build_dir is None else Path(build_dir).resolve()
    program = (build_verilator(build_dir, "tb_train.sv") if simulator == "verilator"
               else build(build_dir, "tb_train.sv"))
    name = hashlib.sha1(json.dumps([str(table_path), variant, factor, shift, sorted(settings.items()), seed,
                                    simulator], default=str).encode()).hexdigest()[:10]
    run_dir = workdir / f"train_{run_name or name}"
    run_dir.mkdir(exist_ok=True)
    write_table(run_dir / "table.memh", table)
    (run_dir / "delays.txt").write_text("".join(f"{d:.4f}\n" for d in delays))
    for stale in ("result.txt", "trace.csv"):
        (run_dir / stale).unlink(missing_ok=True)

    arguments = [f"+table={run_dir / 'table.memh'}", f"+delays={run_dir / 'delays.txt'}",
                 f"+result={run_dir / 'result.txt'}", f"+trace={run_dir / 'trace.csv'}",
                 f"+insertion_ps={insertion + shift:.3f}", f"+table_insertion_ps={insertion:.3f}",
                 f"+lane_seed={int(seed)}"]
    arguments += [f"+{key}={value}" for key, value in sorted(settings.items())]
    if simulator == "verilator":
        command = [str(program), *arguments, "+verilator+quiet"]
    else:
        command = ["vvp", "-n", str(program), *arguments]
    cpu = run_measured(program.name, command, run_dir)[1]

    values = read_results(run_dir / "result.txt", REGISTERS + BENCH_KEYS + CONTROLLER_KEYS)
    if values["timed_out"]:
        raise TrainingHang(f"training neither ended nor failed within the bench's time limit ({run_dir})")
    status = int(values["status"])
    failure = status >> 12
    trained = bool(status & 2)
    flags = int(values["strength_flags"])
    if not trained and not failure:
        raise LogicError(f"training ended without a result or a failure code ({run_dir})")
    trace = run_dir / "trace.csv"
    if not trace.is_file() or len(trace.read_text().splitlines()) < 2:
        raise LogicError(f"training trace {trace} is empty")
    cycles = int(values["ended_words"])
    return dict(
        strength=int(values["strength"]), vref_code=int(values["vref_code"]), delay_code=int(values["delay_code"]),
        run_first=int(values["run_first"]), run_last=int(values["run_last"]),
        vref_first=int(values["vref_first"]), vref_last=int(values["vref_last"]),
        failure=failure, failure_name=FAILURES.get(failure, f"code_{failure}"), cycles=cycles,
        trace_path=str(trace), trained=trained, codes_per_ui=int(values["codes_per_ui"]),
        unusable=flags & 15, narrow=(flags >> 4) & 15, slip=bool(status & 8), unchecked=bool(status & 16),
        update_request=bool(status & 32),
        traffic_errors=int(values["traffic_errors"]), retrains=int(values["retrains"]),
        recentres=int(values["recentres"]), read_position=int(values["read_position"]),
        centre=int(values["centre"]),
        latency_words=int(values["latency_words"]), latency_changes=int(values["latency_changes"]),
        unmatched_words=int(values["unmatched_words"]),
        time_ns=int(values["time_ns"]), sequencer_cycles=int(values["trained_cycles"]), insertion_ps=insertion, insertion_shift_ps=shift,
        strobe_ps_end=values["strobe_ps_end"], run_dir=str(run_dir), table=table, delays=delays,
        drift_budget=int(values["drift_budget"]), timeout=int(values["timeout"]),
        interval=int(values["interval"]), unchecked_words=int(values["unchecked_words"]),
        **{key: int(values[key]) for key in CONTROLLER_KEYS}, cpu_s=cpu,
    )


# replay of the transistor lane's demux outputs

SERIAL_LAG_S = 2e-9
CHANNEL_S = 0.3e-9
DIVIDER_DELAY_S = 0.4e-9
GROUP_PERIOD_S = 4e-9
WORD_PERIOD_S = 8e-9


def check_events(events, word_edges, tolerance=0.5e-9):
    """Raises LogicError unless events and word edges are well formed and evenly spaced."""
    try:
        edges = np.asarray(word_edges, dtype=float)
    except (TypeError, ValueError):
        raise LogicError("word edges must be numbers") from None
    if edges.ndim != 1 or edges.size < 8 or not np.all(np.isfinite(edges)):
        raise LogicError("at least 8 finite word edges are needed")
    if np.any(np.abs(np.diff(edges) - WORD_PERIOD_S) > tolerance):
        raise LogicError("word edges are not 8 ns apart")
    times = {"e": [], "o": []}
    for item in events:
        if not isinstance(item, (tuple, list)) or len(item) != 3:
            raise LogicError(f"event {item!r} is not (time, phase, bits)")
        time, phase, bits = item
        if phase not in times:
            raise LogicError(f"event phase {phase!r} is neither 'e' nor 'o'")
        if not isinstance(time, (int, float)) or not math.isfinite(time):
            raise LogicError(f"event time {time!r} is not a finite number")
        if not isinstance(bits, (tuple, list)) or len(bits) != 4 or any(b not in (0, 1) for b in bits):
            raise LogicError(f"event bits {bits!r} are not four 0 or 1")
        times[phase].append(float(time))
    for phase, values in times.items():
        values = np.asarray(values)
        if values.size < 8:
            raise LogicError(f"only {values.size} events on phase {phase}")
        if np.any(np.abs(np.diff(values) - GROUP_PERIOD_S) > tolerance):
            raise LogicError(f"events on phase {phase} are not 4 ns apart")
        if values[0] < edges[0] - 4 * WORD_PERIOD_S or values[-1] > edges[-1] + 4 * WORD_PERIOD_S:
            raise LogicError(f"events on phase {phase} lie outside the word edges")


def lane_events(word_edges, strobe_delay_s, words, divider_phase=0, flip_bits=(), offset=0):
    """Pin 0's demux groups for PRBS7 words sent at word_edges, with the behavioural lane's timing.

    strobe_delay_s is the strobe's delay against the data, which picks the serial bit each
    slicer takes; flip_bits are serial bit indices received wrong.
    """
    from kobus.prbs import prbs7

    edges = np.asarray(word_edges, float)
    bits = prbs7(16 * words + 64).astype(int)
    bits[16 * words:] = 0
    for index in flip_bits:
        bits[index] ^= 1
    first = edges[0] + GROUP_PERIOD_S + SERIAL_LAG_S
    skip = int(math.floor(strobe_delay_s / (UI_PS * 1e-12)))

    def bit(index):
        index -= offset
        return int(bits[index]) if 0 <= index < bits.size else 0

    # each group is written on the falling edge after the ck4 rise that launched it
    events = []
    for m in range(4 + divider_phase, 8 * words + 16, 4):
        sample = first + CHANNEL_S + 2 * m * UI_PS * 1e-12 + strobe_delay_s
        if sample > edges[-1] + 2 * WORD_PERIOD_S:
            break
        even = tuple(bit(2 * k + skip) for k in range(m - 3, m + 1))
        odd = tuple(bit(2 * k + skip + 1) for k in range(m - 3, m + 1))
        capture = sample + DIVIDER_DELAY_S + GROUP_PERIOD_S / 2
        events.append((capture, "e", even))
        events.append((capture + UI_PS * 1e-12, "o", odd))
    return events


def replay_rx(events, word_edges, workdir, sent_words=None):
    """Latency, errors and FIFO slack of the lane's pin 0 through rx_gearbox and rx_align in Icarus.

    events are (time_s, "e" or "o", (b0, b1, b2, b3)) at the demux clocks' falling edges, where the
    rings write them, b0 the earliest bit; word k enters tx_gearbox at word_edges[k]. The aligner may use the first two
    received words, which are not counted. Only words below sent_words (default: every edge) were
    sent whole, so only those are judged.
    """
    from kobus.prbs import prbs7

    check_events(events, word_edges)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    program = build(workdir, "tb_replay.sv")
    edges = np.asarray(word_edges, float)
    zero = edges[0] - 8 * WORD_PERIOD_S
    ordered = sorted(events, key=lambda item: item[0])
    (workdir / "events.txt").write_text("".join(
        f"{round((t - zero) * 1e12)} {0 if phase == 'e' else 1} {b[0]} {b[1]} {b[2]} {b[3]}\n"
        for t, phase, b in ordered))
    (workdir / "edges.txt").write_text("".join(f"{round((t - zero) * 1e12)}\n" for t in edges))
    result_path = workdir / "replay.txt"
    result_path.unlink(missing_ok=True)
    run_vvp(program, [f"+events={workdir / 'events.txt'}", f"+edges={workdir / 'edges.txt'}",
                      f"+result={result_path}"], workdir)

    if not result_path.is_file():
        raise LogicError("replay wrote no result")
    lines = result_path.read_text().splitlines()
    if not lines or lines[-1] != "end":
        raise LogicError("replay result is cut short")
    received, slack, aligned, checker_errors = {}, [], None, None
    for line in lines[:-1]:
        fields = line.split()
        try:
            if fields[0] == "word" and len(fields) == 4:
                received[int(fields[1])] = int(fields[2])
                slack.append(int(fields[3]))
            elif fields[0] == "aligned" and len(fields) == 3:
                aligned = int(fields[1])
            elif fields[0] == "checker_errors" and len(fields) == 2:
                checker_errors = int(fields[1])
            elif fields[0] != "align_busy" or len(fields) != 2:
                raise ValueError
        except (ValueError, IndexError):
            raise LogicError(f"garbled replay line {line!r}") from None
    if aligned is None:
        raise LogicError("the aligner found no read position for a latency of 4 word clocks")
    if not received or checker_errors is None:
        raise LogicError("no word was compared after alignment")

    # latency from the words themselves, then errors at the fixed latency
    bits = prbs7(16 * (edges.size + 8)).reshape(-1, 16)
    sent = [int("".join(str(b) for b in word[::-1]), 2) for word in bits]
    votes = {}
    for m, value in received.items():
        for latency in range(1, 9):
            if 0 <= m - latency < edges.size and sent[m - latency] == value:
                votes[latency] = votes.get(latency, 0) + 1
    if not votes:
        raise LogicError("no received word matches a sent word at any latency")
    latency = max(votes, key=votes.get)
    # a word is judged only if every one of its bits was sent
    whole = edges.size if sent_words is None else int(sent_words)
    judged = {m: value for m, value in received.items() if 0 <= m - FIXED_LATENCY < whole}
    if not judged:
        raise LogicError("no received word holds a sent word at the fixed latency")
    errors = sum(bin(value ^ sent[m - FIXED_LATENCY]).count("1") for m, value in judged.items())
    # the RTL checker also sees the words after the last one sent, so the two agree only when every word was sent
    if sent_words is None and checker_errors > errors:
        raise LogicError(f"the RTL checker counted {checker_errors} errors where the words hold {errors}")
    return dict(latency_words=latency, shift_words=latency - FIXED_LATENCY, errors=errors,
                bits_compared=16 * len(judged), slack_ns=min(slack) / 1000.0, words=len(judged),
                aligned_at_word=aligned, checker_errors=checker_errors)


# the other testbenches

def pin_offset(pin):
    return (21 * pin) % 127


def sent_streams(workdir):
    """Serial bits of every pin after the generators load, from the bytes kobus_slice sends."""
    workdir = Path(workdir).resolve()
    program = build(workdir, "tb_pattern.sv")
    path = workdir / "pattern.txt"
    path.unlink(missing_ok=True)
    run_vvp(program, [f"+result={path}"], workdir)
    lines = path.read_text().split() if path.is_file() else []
    if not lines or lines[-1] != "end":
        raise LogicError("pattern dump is missing or cut short")
    streams = np.zeros((18, 8 * (len(lines) - 1)), dtype=np.uint8)
    for n, text in enumerate(lines[:-1]):
        try:
            value = int(text, 16)
        except ValueError:
            raise LogicError(f"garbled pattern line {text!r}") from None
        for j in range(8):
            for pin in range(18):
                streams[pin, 8 * n + j] = value >> (18 * j + pin) & 1
    return streams


def reset_test(workdir):
    """The Icarus reset test: unknown output bits of kobus_slice after reset."""
    workdir = Path(workdir).resolve()
    program = build(workdir, "tb_reset.sv")
    text = run_vvp(program, [], workdir)
    values = {}
    for line in text.splitlines():
        fields = line.split(" = ")
        if len(fields) == 2 and fields[0] in ("unknown_outputs", "checked_outputs"):
            values[fields[0]] = int(fields[1])
    if set(values) != {"unknown_outputs", "checked_outputs"} or values["checked_outputs"] <= 0:
        raise LogicError(f"reset test printed no result:\n{text[-1000:]}")
    values["unknown_names"] = [line.split()[2] for line in text.splitlines() if line.startswith("# unknown:")]
    return values


def dbi_test(workdir, seed=1):
    """dbi_ac on worst-case and random bytes: words, mismatches and the most transitions a bit-time."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sources = [BENCHES / "tb_dbi.sv", RTL / "dbi_ac.sv"]
    program = workdir / "tb_dbi.vvp"
    result = icarus_compile(program, sources, workdir)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed for tb_dbi.sv:\n{result.stderr}")
    text = run_vvp(program, [f"+seed={int(seed)}"], workdir)
    values = {}
    for line in text.splitlines():
        fields = line.split(" = ")
        if len(fields) == 2 and fields[0].startswith("dbi_"):
            values[fields[0][4:]] = int(fields[1])
    expected = {"words", "mismatches", "max_transitions", "over_limit"}
    if set(values) != expected or values["words"] <= 0:
        raise LogicError(f"DBI test printed no result:\n{text[-1000:]}")
    return values


def delay_select_table(workdir):
    """delay_select in Icarus: {code: control levels in the line's port order} stepping up one code at a
    time, the levels after reset, and the clocks and largest step of a jump from 255 to 0."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    program = workdir / "tb_delay_select.vvp"
    sources = [BENCHES / "tb_delay_select.sv", RTL / "delay_select.sv"]
    result = icarus_compile(program, sources, workdir)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed for tb_delay_select.sv:\n{result.stderr}")
    text = run_vvp(program, [], workdir)

    def levels(fields):
        even, odd, legs = fields
        if len(even) != 9 or len(odd) != 8 or len(legs) != 16 or set(even + odd + legs) - {"0", "1"}:
            raise LogicError(f"delay_select printed a garbled line: {fields!r}")
        return [int(bit) for bit in reversed(even)] + [int(bit) for bit in reversed(odd)] + \
            [int(bit) for bit in reversed(legs)]

    table, reset, jump = {}, None, None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["reset"] and len(fields) == 5 and fields[1] == "0":
            reset = levels(fields[2:])
        elif fields[:1] == ["code"] and len(fields) == 7:
            if fields[2] != fields[1] or fields[3] != "1":
                raise LogicError(f"delay_select did not arrive at code {fields[1]}: {line!r}")
            table[int(fields[1])] = levels(fields[4:])
        elif fields[:1] == ["jump"] and len(fields) == 4:
            jump = dict(clocks=int(fields[1]), largest_step=int(fields[2]), applied=int(fields[3]))
    if reset is None or jump is None or sorted(table) != list(range(256)):
        raise LogicError(f"delay_select printed {len(table)} codes:\n{text[-1000:]}")
    return table, reset, jump

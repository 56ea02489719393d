"""Figures of the logic's stock-flow run (flow/run.sh), read from the reports that the run leaves."""

import argparse
import re
import sys
from pathlib import Path

from kobus import cores

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
# A slack to two decimals reads a path 4 ps short as 0.00, so every slack is printed to 4 and read to no fewer.
SLACK = r"-?\d+\.\d{4,}"

# check_setup's kinds of warning, as timing.tcl names them
SETUP_WARNINGS = ("inputs_without_delay", "outputs_without_delay", "multiple_clock_pins", "unclocked_register_pins",
                  "unconstrained_endpoints", "combinational_loops", "unconnected_generated_clocks")

# report_check_types' section titles
LIMIT_TITLES = {"max slew": "max_slew", "max capacitance": "max_capacitance", "max fanout": "max_fanout"}
LIMITS = tuple(LIMIT_TITLES.values())

# cell classes of report_cell_usage that hold no logic
PHYSICAL_ONLY = ("Fill cell", "Tap cell", "Endcap cell", "Antenna cell")


class FlowReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def derate_pct(text):
    """The smallest derate, in percent, that the timer holds early and late on both cell and net delays,
    from the set_timing_derate lines it wrote back (each behind 'derate: ')."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("derate: "):
            continue
        words = line[len("derate: "):].split()
        if len(words) < 3 or words[0] != "set_timing_derate" or not re.fullmatch(NUMBER, words[-1]):
            raise FlowReportError(f"unreadable derate line {line!r}")
        options = set(words[1:-1])
        sides = options & {"-early", "-late"}
        unknown = options - {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-clock", "-data",
                             "-rise", "-fall"}
        if len(sides) != 1 or unknown:
            raise FlowReportError(f"unreadable derate line {line!r}")
        # a derate on one edge or one kind of path does not hold everywhere
        if options & {"-clock", "-data", "-rise", "-fall"}:
            continue
        side = sides.pop()
        for kind in options & {"-cell_delay", "-net_delay", "-cell_check"} or {"-cell_delay", "-net_delay"}:
            found[(side, kind)] = float(words[-1])
    margins = []
    for side in ("-early", "-late"):
        for kind in ("-cell_delay", "-net_delay"):
            if (side, kind) not in found:
                raise FlowReportError(f"no {side[1:]} derate on {kind[1:].replace('_', ' ')}s")
            value = found[(side, kind)]
            margins.append(100.0 * ((1.0 - value) if side == "-early" else (value - 1.0)))
    return round(min(margins), 6)


def corner_slacks(text, label="corner"):
    """{(corner, check): worst slack in ns} from report_checks -format slack_only -digits 4 tables, each behind a
    line 'LABEL CORNER CHECK'."""
    slacks = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        header = re.fullmatch(rf"{label} (\S+) (\S+)", lines[index].strip())
        index += 1
        if not header:
            continue
        key = (header.group(1), header.group(2))
        if key[0] not in CORNERS or key[1] not in CHECKS:
            raise FlowReportError(f"unknown corner or check in {lines[index - 1]!r}")
        if key in slacks:
            raise FlowReportError(f"two tables for {label} {key[0]} {key[1]}")
        if index + 1 >= len(lines) or lines[index].split() != ["Group", "Slack"] \
                or not re.fullmatch(r"-+", lines[index + 1].strip()):
            raise FlowReportError(f"no slack table under '{label} {key[0]} {key[1]}'")
        index += 2
        groups = []
        while index < len(lines) and lines[index].strip():
            if lines[index].strip() == "No paths found.":
                raise FlowReportError(f"no path for {label} {key[0]} {key[1]}")
            row = re.fullmatch(rf"(\S.*?)\s+({SLACK})", lines[index].strip())
            if not row:
                raise FlowReportError(f"unreadable slack row {lines[index]!r}, or one with fewer than 4 decimals")
            groups.append(float(row.group(2)))
            index += 1
        if not groups:
            raise FlowReportError(f"the slack table for {label} {key[0]} {key[1]} is empty")
        slacks[key] = min(groups)
    missing = [f"{label} {corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowReportError(f"no slack table for {', '.join(missing)}")
    return slacks


def counted_lines(text, prefix):
    """{name: count} from the lines 'PREFIX NAME COUNT' that timing.tcl prints; an unreadable or repeated line
    fails."""
    counts = {}
    for line in text.splitlines():
        if not line.startswith(prefix + " "):
            continue
        row = re.fullmatch(rf"{re.escape(prefix)} (\S+) (\d+)", line.strip())
        if not row or row.group(1) in counts:
            raise FlowReportError(f"unreadable or repeated {prefix} line {line!r}")
        counts[row.group(1)] = int(row.group(2))
    return counts


def setup_warnings(text):
    """{kind: count} from the 'check_setup KIND COUNT' lines, one for each kind of warning."""
    counts = counted_lines(text, "check_setup")
    unknown = [kind for kind in counts if kind not in SETUP_WARNINGS]
    if unknown:
        raise FlowReportError(f"unknown check_setup warning {', '.join(unknown)}")
    missing = [kind for kind in SETUP_WARNINGS if kind not in counts]
    if missing:
        raise FlowReportError(f"check_setup gave no count of {', '.join(missing)}")
    return counts


def antenna_diodes(text):
    """{driver pin: antenna diodes on its net} from the 'antenna diodes PIN COUNT' lines."""
    return counted_lines(text, "antenna diodes")


def limit_violations(text, diodes):
    """{(corner, limit): violators} from report_check_types -violators, between the lines 'electrical CORNER' and
    'end of electrical CORNER'. A fanout counts the net's antenna diodes, which are taken off before it is judged."""
    counts = {}
    lines = text.splitlines()
    for corner in CORNERS:
        starts = [index for index, line in enumerate(lines) if line.strip() == f"electrical {corner}"]
        ends = [index for index, line in enumerate(lines) if line.strip() == f"end of electrical {corner}"]
        if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
            raise FlowReportError(f"no single report of the electrical limits at the {corner} corner")
        found = {limit: 0 for limit in LIMITS}
        limit = None
        for line in lines[starts[0] + 1:ends[0]]:
            words = line.split()
            if not words or re.fullmatch(r"-+", line.strip()) or words[0] == "Pin":
                continue
            if " ".join(words) in LIMIT_TITLES:
                limit = LIMIT_TITLES[" ".join(words)]
                continue
            row = re.fullmatch(rf"(\S+)\s+({NUMBER})\s+({NUMBER})(?:\s+{NUMBER})?\s+\((MET|VIOLATED)\)", line.strip())
            if not row or limit is None:
                raise FlowReportError(f"unreadable electrical line {line!r} at the {corner} corner")
            pin, most, value = row.group(1), float(row.group(2)), float(row.group(3))
            if limit == "max_fanout":
                found[limit] += value - diodes.get(pin, 0) > most
            else:
                found[limit] += row.group(4) == "VIOLATED"
        counts |= {(corner, name): count for name, count in found.items()}
    return counts


def worst(slacks, check):
    """The worst slack of one check over the corners, and its corner."""
    corner = min(CORNERS, key=lambda name: slacks[(name, check)])
    return slacks[(corner, check)], corner


def route_violations(log_text, drc_text):
    """Violations after the detailed router's last iteration, from its log, checked against its report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowReportError("the detailed-route log gives no count of violations")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, flags=re.MULTILINE))
    if listed != count:
        raise FlowReportError(f"the detailed-route report lists {listed} violations where the log counts {count}")
    return count


def antenna_violations(text):
    """(nets, pins) that break the antenna rule, from check_antennas."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowReportError("check_antennas gave no single count of net and pin violations")
    return int(nets[0]), int(pins[0])


def design_area(text):
    """(area in um^2, utilisation in percent) from report_design_area."""
    found = re.findall(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError("report_design_area gave no single design area")
    return float(found[0][0]), float(found[0][1])


def logic_cells(text):
    """Cells from report_cell_usage, fill, taps and antenna diodes aside."""
    start = text.find("Cell type report:")
    if start < 0:
        raise FlowReportError("no cell type report")
    total, physical = None, 0
    for line in text[start:].splitlines()[1:]:
        row = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})", line)
        if not row:
            break
        if row.group(1) == "Total":
            total = int(row.group(2))
            break
        if row.group(1) in PHYSICAL_ONLY:
            physical += int(row.group(2))
    if total is None:
        raise FlowReportError("the cell type report has no total")
    return total - physical


def read(work, base="results/ihp-sg13g2/kobus_slice/base"):
    """Every figure of a finished run in its work folder."""
    work = Path(work)
    reports = work / base.replace("results", "reports", 1)
    logs = work / base.replace("results", "logs", 1)
    timing = read_text(work / "timing.log")
    slacks = corner_slacks(timing)
    setup, setup_corner = worst(slacks, "setup")
    hold, hold_corner = worst(slacks, "hold")
    groups = corner_slacks(timing, "groups")
    warnings = setup_warnings(timing)
    violations = limit_violations(timing, antenna_diodes(timing))
    nets, pins = antenna_violations(timing)
    area, utilisation = design_area(timing)
    figures = dict(
        setup_slack_ns=setup, groups_setup_slack_ns=worst(groups, "setup")[0],
        hold_slack_ns=hold, groups_hold_slack_ns=worst(groups, "hold")[0],
        **{f"{check}_slack_{corner}_ns": slacks[(corner, check)] for corner in CORNERS for check in CHECKS},
        **{f"groups_{check}_slack_{corner}_ns": groups[(corner, check)] for corner in CORNERS for check in CHECKS},
        derate_pct=derate_pct(timing),
        setup_check_warnings=sum(warnings.values()), **warnings,
        **{f"{limit}_violations": max(violations[(corner, limit)] for corner in CORNERS) for limit in LIMITS},
        **{f"{limit}_violations_{corner}": violations[(corner, limit)] for limit in LIMITS for corner in CORNERS},
        route_violations=route_violations(read_text(logs / "5_2_route.log"), read_text(reports / "5_route_drc.rpt")),
        antenna_violations=nets, antenna_pins=pins,
        cells=logic_cells(timing), area_um2=area, utilisation_pct=utilisation)
    return figures, dict(setup=setup_corner, hold=hold_corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work")
    parser.add_argument("--user-seconds", type=float, required=True)
    parser.add_argument("--system-seconds", type=float, required=True)
    parser.add_argument("--wall-seconds", type=float, required=True)
    parser.add_argument("--cores", type=int, help="the most cores of the pool that a step of the flow held")
    parser.add_argument("--threads", type=int, help="threads of every step of the flow")
    options = parser.parse_args(argv)
    try:
        figures, corners = read(options.work)
    except FlowReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"worst setup at the {corners['setup']} corner, worst hold at the {corners['hold']} corner")
    print("route violations are counted after detailed routing, before the fill cells go in")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    cpu_min = (options.user_seconds + options.system_seconds) / 60
    print(f"cpu_min = {cpu_min:.1f}")
    print(f"wall_min = {options.wall_seconds / 60:.1f}")
    if options.cores:
        threads = f"{options.threads} threads, " if options.threads else ""
        print(f"# bench CPU flow: {cpu_min:.2f} min, wall {options.wall_seconds / 60:.1f} min, "
              f"{threads}a step held at most {options.cores} cores of a pool of {cores.size()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

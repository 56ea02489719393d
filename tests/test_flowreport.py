import shutil
import tomllib

import pytest

from kobus import flowreport
from kobus.logic import ROOT

CASE = ROOT / "tests/cases/flow"
RUN = "ihp-sg13g2/kobus_slice/base"


@pytest.fixture
def work(tmp_path):
    """A finished run's folder, laid out as flow/run.sh leaves it, from the committed case."""
    shutil.copy(CASE / "timing.log", tmp_path / "timing.log")
    (tmp_path / "logs" / RUN).mkdir(parents=True)
    (tmp_path / "reports" / RUN).mkdir(parents=True)
    shutil.copy(CASE / "logs/5_2_route.log", tmp_path / "logs" / RUN / "5_2_route.log")
    shutil.copy(CASE / "reports/5_route_drc.rpt", tmp_path / "reports" / RUN / "5_route_drc.rpt")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def slack_tables(slow_setup, fast_setup, slow_hold, fast_hold):
    text = ""
    for corner, check, value in (("slow", "setup", slow_setup), ("slow", "hold", slow_hold),
                                 ("fast", "setup", fast_setup), ("fast", "hold", fast_hold)):
        text += (f"corner {corner} {check}\nGroup                                    Slack\n"
                 f"{'-' * 46}\nword_clk   {value + 1.0:.4f}\nbyte_clk   {value:.4f}\n\n")
    return text


# known answers

def test_the_case_gives_its_figures(work):
    figures, corners = flowreport.read(work)
    assert figures["setup_slack_ns"] == pytest.approx(0.1237)
    assert figures["hold_slack_ns"] == pytest.approx(0.0418)
    assert corners == dict(setup="slow", hold="fast")
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.82)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.21)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["route_violations"] == 2
    assert figures["antenna_violations"] == 0 and figures["antenna_pins"] == 0
    assert figures["cells"] == 80467 - 41020 - 1998 - 30
    assert figures["area_um2"] == pytest.approx(612345)
    assert figures["utilisation_pct"] == pytest.approx(36)


def test_the_case_gives_its_demux_group_slacks(work):
    figures, _ = flowreport.read(work)
    assert figures["groups_setup_slack_ns"] == pytest.approx(1.74)
    assert figures["groups_hold_slack_ns"] == pytest.approx(0.12)
    assert figures["groups_setup_slack_fast_ns"] == pytest.approx(2.46)
    assert figures["groups_hold_slack_slow_ns"] == pytest.approx(0.35)


def test_the_case_gives_its_setup_warnings(work):
    figures, _ = flowreport.read(work)
    assert figures["unconstrained_endpoints"] == 3
    assert figures["combinational_loops"] == 1
    assert figures["unclocked_register_pins"] == 0
    assert figures["setup_check_warnings"] == 4


def test_the_case_gives_its_electrical_violators(work):
    figures, _ = flowreport.read(work)
    assert figures["max_slew_violations_slow"] == 2 and figures["max_slew_violations_fast"] == 0
    assert figures["max_capacitance_violations_slow"] == 0 and figures["max_capacitance_violations_fast"] == 1
    assert figures["max_slew_violations"] == 2 and figures["max_capacitance_violations"] == 1
    # place14341/X is within its limit once its six diodes are taken off, the other two are not
    assert figures["max_fanout_violations_slow"] == 2 and figures["max_fanout_violations"] == 2


def test_negative_slack_and_violations_read_as_such(work):
    edit(work / "timing.log", "byte_clk                                0.1237", "byte_clk                               -1.3500")
    edit(work / "timing.log", "Found 0 net violations", "Found 3 net violations")
    figures, _ = flowreport.read(work)
    assert figures["setup_slack_ns"] == pytest.approx(-1.35)
    assert figures["antenna_violations"] == 3



# A path 4 ps short, as OpenSTA 3.1 printed it for a two-register case on the kit's slow Liberty: with -digits 4,
# and in its default two decimals, where it reads as met.
SHORT_BY_4PS = ("Group                                    Slack\n----------------------------------------------\n"
                "clk                                    -0.0040\n")
SHORT_BY_4PS_TWO_DECIMALS = ("Group                                  Slack\n--------------------------------------------\n"
                             "clk                                     0.00\n")


def limit_min(row):
    with open(ROOT / "signoff/kobus.limits.toml", "rb") as stream:
        rows = tomllib.load(stream)["spec"]
    return next(entry["min"] for entry in rows if entry["name"] == row)


def test_a_path_4_ps_short_fails_the_setup_row(work):
    text = (work / "timing.log").read_text()
    start = text.index("corner slow setup\n") + len("corner slow setup\n")
    end = text.index("\n\n", start) + 1
    (work / "timing.log").write_text(text[:start] + SHORT_BY_4PS + text[end:])
    figures, corners = flowreport.read(work)
    assert figures["setup_slack_ns"] == pytest.approx(-0.004) and corners["setup"] == "slow"
    assert figures["setup_slack_ns"] < limit_min("flow_setup_slack")


def test_a_slack_table_to_two_decimals_fails(work):
    text = (work / "timing.log").read_text()
    start = text.index("corner slow setup\n") + len("corner slow setup\n")
    end = text.index("\n\n", start) + 1
    (work / "timing.log").write_text(text[:start] + SHORT_BY_4PS_TWO_DECIMALS + text[end:])
    with pytest.raises(flowreport.FlowReportError, match="fewer than 4 decimals"):
        flowreport.read(work)


# the worst, in both orders

def test_worst_setup_corner_in_both_orders():
    slacks = flowreport.corner_slacks(slack_tables(-0.30, 0.20, 0.10, 0.15))
    assert flowreport.worst(slacks, "setup") == (pytest.approx(-0.30), "slow")
    slacks = flowreport.corner_slacks(slack_tables(0.20, -0.30, 0.10, 0.15))
    assert flowreport.worst(slacks, "setup") == (pytest.approx(-0.30), "fast")


def test_worst_hold_corner_in_both_orders():
    slacks = flowreport.corner_slacks(slack_tables(0.50, 0.60, 0.07, 0.02))
    assert flowreport.worst(slacks, "hold") == (pytest.approx(0.02), "fast")
    slacks = flowreport.corner_slacks(slack_tables(0.50, 0.60, 0.02, 0.07))
    assert flowreport.worst(slacks, "hold") == (pytest.approx(0.02), "slow")


def test_setup_and_hold_are_not_swapped():
    slacks = flowreport.corner_slacks(slack_tables(0.90, 0.80, -0.05, 0.30))
    assert flowreport.worst(slacks, "setup")[0] == pytest.approx(0.80)
    assert flowreport.worst(slacks, "hold")[0] == pytest.approx(-0.05)


def test_the_worst_group_of_a_table_counts_in_both_orders():
    table = "corner slow setup\nGroup Slack\n----\n{}\n{}\n\n"
    rest = slack_tables(1, 1, 1, 1).split("corner slow hold")[1]
    for rows in (("a 0.5000", "b -0.2500"), ("b -0.2500", "a 0.5000")):
        slacks = flowreport.corner_slacks(table.format(*rows) + "corner slow hold" + rest)
        assert slacks[("slow", "setup")] == pytest.approx(-0.25)


# electrical limits and antenna diodes

def electrical(slow_rows, fast_rows, title="max slew"):
    text = ""
    for corner, rows in (("slow", slow_rows), ("fast", fast_rows)):
        text += f"electrical {corner}\n"
        if rows:
            text += f"{title}\n\nPin  Limit  Slew  Slack\n{'-' * 30}\n" + "".join(f"{row}\n" for row in rows) + "\n"
        text += f"end of electrical {corner}\n"
    return text


SLEW = ["_1_/A  2.51  2.73  -0.22 (VIOLATED)", "_2_/A  2.51  2.60  -0.09 (VIOLATED)"]


def test_the_worst_corner_of_a_limit_in_both_orders():
    counts = flowreport.limit_violations(electrical(SLEW, SLEW[:1]), {})
    assert counts[("slow", "max_slew")] == 2 and counts[("fast", "max_slew")] == 1
    counts = flowreport.limit_violations(electrical(SLEW[:1], SLEW), {})
    assert counts[("slow", "max_slew")] == 1 and counts[("fast", "max_slew")] == 2


def test_each_limit_is_counted_under_its_own_title():
    for title, name in (("max capacitance", "max_capacitance"), ("max fanout", "max_fanout")):
        counts = flowreport.limit_violations(electrical(SLEW, [], title), {})
        assert counts[("slow", name)] == 2 and counts[("slow", "max_slew")] == 0


def test_a_clean_report_counts_zero():
    counts = flowreport.limit_violations(electrical([], []), {})
    assert set(counts.values()) == {0} and len(counts) == 6


def test_diodes_come_off_their_own_driver_only():
    rows = ["_1_/X  8  10  -2 (VIOLATED)", "_2_/X  8  9  (VIOLATED)"]
    text = electrical(rows, rows, "max fanout")
    assert flowreport.limit_violations(text, {})[("slow", "max_fanout")] == 2
    assert flowreport.limit_violations(text, {"_1_/X": 2})[("slow", "max_fanout")] == 1
    assert flowreport.limit_violations(text, {"_1_/X": 1, "_2_/X": 1})[("slow", "max_fanout")] == 1
    assert flowreport.limit_violations(text, {"_3_/X": 2})[("slow", "max_fanout")] == 2


def test_a_row_before_any_title_fails():
    with pytest.raises(flowreport.FlowReportError, match="unreadable electrical"):
        flowreport.limit_violations(f"electrical slow\n{SLEW[0]}\nend of electrical slow\n"
                                    + electrical([], []).split("end of electrical slow\n")[1], {})


@pytest.mark.parametrize("old, new", [
    ("_36321_/A                                2.51    2.73   -0.22 (VIOLATED)", "_36321_/A  2.51  (VIOLATED)"),
    ("_36321_/A                                2.51    2.73   -0.22 (VIOLATED)", "_36321_/A  2.51  2.73  -0.22"),
    ("max capacitance", "max transition"),
    ("antenna diodes place11711/X 1", "antenna diodes place11711/X one"),
    ("antenna diodes tx_data[3] 1", "antenna diodes place14341/X 1"),
    ("check_setup combinational_loops 1", "check_setup combinational_loops many"),
    ("check_setup combinational_loops 1", "check_setup loops 1"),
    ("check_setup combinational_loops 1", "check_setup unconstrained_endpoints 1"),
])
def test_a_garbled_line_fails(work, old, new):
    edit(work / "timing.log", old, new)
    with pytest.raises(flowreport.FlowReportError):
        flowreport.read(work)


@pytest.mark.parametrize("line", ["electrical fast", "end of electrical slow", "check_setup unconstrained_endpoints 3",
                                  "check_setup unconnected_generated_clocks 0", "groups fast hold"])
def test_a_missing_check_fails(work, line):
    edit(work / "timing.log", line + "\n", "")
    with pytest.raises(flowreport.FlowReportError):
        flowreport.read(work)


def test_demux_groups_without_a_path_fail(work):
    edit(work / "timing.log", "even_clk                                0.4100\nodd_clk                                 0.3500",
         "No paths found.")
    with pytest.raises(flowreport.FlowReportError, match="no path for groups slow hold"):
        flowreport.read(work)


def test_demux_groups_are_read_apart_from_the_whole_design(work):
    edit(work / "timing.log", "even_clk                                0.1200\nodd_clk                                 0.1400",
         "even_clk                               -0.2000\nodd_clk                                 0.1400")
    figures, _ = flowreport.read(work)
    assert figures["groups_hold_slack_ns"] == pytest.approx(-0.20)
    assert figures["hold_slack_ns"] == pytest.approx(0.0418)


# derate

def test_derate_is_the_smaller_side():
    lines = "derate: set_timing_derate -early {}\nderate: set_timing_derate -late {}\n"
    assert flowreport.derate_pct(lines.format("0.95", "1.05")) == pytest.approx(5.0)
    assert flowreport.derate_pct(lines.format("0.97", "1.05")) == pytest.approx(3.0)
    assert flowreport.derate_pct(lines.format("0.95", "1.10")) == pytest.approx(5.0)


def test_derate_must_cover_net_delays():
    text = ("derate: set_timing_derate -early -cell_delay 0.9500\nderate: set_timing_derate -late -cell_delay 1.0500\n"
            "derate: set_timing_derate -early -net_delay 0.9800\nderate: set_timing_derate -late -net_delay 1.0500\n")
    assert flowreport.derate_pct(text) == pytest.approx(2.0)
    with pytest.raises(flowreport.FlowReportError, match="net delay"):
        flowreport.derate_pct(text.split("derate: set_timing_derate -early -net")[0])


def test_a_derate_on_one_edge_or_one_side_is_not_enough():
    with pytest.raises(flowreport.FlowReportError, match="late"):
        flowreport.derate_pct("derate: set_timing_derate -early 0.9500\n")
    with pytest.raises(flowreport.FlowReportError):
        flowreport.derate_pct("derate: set_timing_derate -early -rise 0.9500\n"
                              "derate: set_timing_derate -late -rise 1.0500\n")


def test_a_garbled_derate_fails():
    with pytest.raises(flowreport.FlowReportError, match="unreadable"):
        flowreport.derate_pct("derate: set_timing_derate -early\n")


# missing and garbled input

@pytest.mark.parametrize("name", ["timing.log", f"logs/{RUN}/5_2_route.log", f"reports/{RUN}/5_route_drc.rpt"])
def test_a_missing_report_fails(work, name):
    (work / name).unlink()
    with pytest.raises(flowreport.FlowReportError, match="missing"):
        flowreport.read(work)


def test_a_missing_slack_table_fails(work):
    text = (work / "timing.log").read_text()
    start = text.index("corner fast hold")
    (work / "timing.log").write_text(text[:start] + text[text.index("[INFO ANT-0002]"):])
    with pytest.raises(flowreport.FlowReportError, match="fast hold"):
        flowreport.read(work)


def test_a_slack_row_it_cannot_read_fails(work):
    edit(work / "timing.log", "word_clk                                0.0418", "word_clk                                INF")
    with pytest.raises(flowreport.FlowReportError, match="unreadable slack row"):
        flowreport.read(work)


def test_an_empty_slack_table_fails():
    with pytest.raises(flowreport.FlowReportError, match="empty"):
        flowreport.corner_slacks("corner slow setup\nGroup  Slack\n-----\n\n")


def test_the_route_count_must_agree_with_its_report(work):
    edit(work / "logs" / RUN / "5_2_route.log", "Number of violations = 2.", "Number of violations = 0.")
    with pytest.raises(flowreport.FlowReportError, match="lists 2"):
        flowreport.read(work)


def test_a_route_log_without_a_count_fails(work):
    (work / "logs" / RUN / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flowreport.FlowReportError, match="no count"):
        flowreport.read(work)


def test_a_clean_route_reads_zero(work):
    (work / "logs" / RUN / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    (work / "reports" / RUN / "5_route_drc.rpt").write_text("")
    assert flowreport.read(work)[0]["route_violations"] == 0


@pytest.mark.parametrize("line", ["[INFO ANT-0002] Found 0 net violations.", "Design area 612345 um^2",
                                  "Cell type report:", "  Total"])
def test_a_missing_section_fails(work, line):
    edit(work / "timing.log", line, "")
    with pytest.raises(flowreport.FlowReportError):
        flowreport.read(work)


def test_a_failure_prints_no_figure(work, capsys):
    (work / "timing.log").unlink()
    status = flowreport.main([str(work), "--user-seconds", "1", "--system-seconds", "1", "--wall-seconds", "1"])
    out = capsys.readouterr().out
    assert status != 0 and "=" not in out


def test_the_figures_print_as_name_and_number(work, capsys):
    status = flowreport.main([str(work), "--user-seconds", "600", "--system-seconds", "60", "--wall-seconds", "420"])
    out = capsys.readouterr().out
    assert status == 0
    assert "setup_slack_ns = 0.1237\n" in out and "hold_slack_ns = 0.0418\n" in out
    assert "groups_setup_slack_ns = 1.74\n" in out and "unconstrained_endpoints = 3\n" in out
    assert "max_fanout_violations = 2\n" in out
    assert "before the fill cells go in" in out
    assert "cpu_min = 11.0\n" in out and "wall_min = 7.0\n" in out


def test_the_bench_cpu_line_names_the_cores_held(work, capsys, monkeypatch):
    monkeypatch.setenv("KOBUS_CORES", "8")
    status = flowreport.main([str(work), "--user-seconds", "600", "--system-seconds", "60", "--wall-seconds", "420",
                              "--threads", "4", "--cores", "2"])
    out = capsys.readouterr().out
    assert status == 0
    assert "# bench CPU flow: 11.00 min, wall 7.0 min, 4 threads, a step held at most 2 cores of a pool of 8\n" in out

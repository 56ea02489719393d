import pytest

from kobus import checktime

CONFIG = """
[[bench]]
name = "blocks"
command = "python3 benches/kobus_bench.py blocks"
minutes = 120

[[bench]]
name = "flow"
command = "bash flow/run.sh"
minutes = 60

[[bench]]
name = "logic"
command = "python3 benches/logic_bench.py"
minutes = 90
"""

LOGS = {
    "spec/blocks/tt": "# bench CPU blocks tt: 12.03 min, wall 55.8 min, most ngspice runs at once 6 of a pool of 8 cores\n",
    "spec/blocks/ss": "# bench CPU blocks ss: 11.90 min, wall 20.0 min, most ngspice runs at once 6 of a pool of 8 cores\n",
    "spec/flow/tt": "worst setup at the slow corner\n# bench CPU flow: 62.20 min, wall 24.3 min, 4 threads, a step held at most 4 cores of a pool of 8\n",
    "spec/logic/tt": "# logic bench wall time 600 s with 4 case(s) at a time: Verilator build 27.0 CPU s\n",
}


@pytest.fixture
def check(tmp_path):
    (tmp_path / "kobus.toml").write_text(CONFIG)
    for run, text in LOGS.items():
        (tmp_path / "runs/kobus" / run).mkdir(parents=True)
        (tmp_path / "runs/kobus" / run / "command.log").write_text(text)
    return tmp_path


def rows(check):
    minutes = checktime.bench_minutes(check / "kobus.toml")
    return [("kobus", run, bench, wall, minutes[bench])
            for run, bench, wall in checktime.runs(check / "runs/kobus", minutes)]


# known answers

def test_each_run_gives_its_bench_and_wall_time(check):
    found = {run: (bench, wall) for _, run, bench, wall, _ in rows(check)}
    assert found == {"spec/blocks/tt": ("blocks", 55.8), "spec/blocks/ss": ("blocks", 20.0),
                     "spec/flow/tt": ("flow", 24.3), "spec/logic/tt": ("logic", 10.0)}


def test_a_run_at_more_than_half_its_minutes_is_flagged(check):
    lines, short = checktime.report(rows(check), 3856, 120)
    assert short == []
    assert "  kobus/spec/blocks/tt: 55.8 of 120 min (2.2 times)" in lines
    found = rows(check)
    found[0] = found[0][:3] + (61.0, 120.0)
    lines, short = checktime.report(found, 3856, 120)
    assert short == [f"kobus/{found[0][1]}"]
    assert any(line.endswith("under 2 times") for line in lines)


def test_the_slower_machine_margin(check):
    lines, _ = checktime.report(rows(check), 3600, 300)
    assert lines[-1] == ("slower machine: the check's 60.0 min of wall time doubled is 120.0 min, against 120 min "
                         "less 5.0 before the check, 115.0 min: does not fit by 5.0 min")
    lines, _ = checktime.report(rows(check), 1800, 300)
    assert lines[-1].endswith("115.0 min: fits by 55.0 min")


def test_the_tightest_run_in_both_orders(check):
    found = sorted(rows(check))
    for order in (found, found[::-1]):
        lines, _ = checktime.report(order, 3600, 0)
        assert lines[-2].startswith("tightest: kobus/spec/blocks/tt, 55.8 of 120 min")


# missing and garbled input

def test_a_run_without_a_wall_time_fails(check):
    (check / "runs/kobus/spec/flow/tt/command.log").write_text("flow report: timing.log is missing\n")
    with pytest.raises(checktime.CheckTimeError, match="spec/flow/tt: no wall time of bench flow"):
        rows(check)


def test_another_bench_line_does_not_count(check):
    (check / "runs/kobus/spec/flow/tt/command.log").write_text(LOGS["spec/blocks/tt"])
    with pytest.raises(checktime.CheckTimeError, match="no wall time of bench flow"):
        rows(check)


def test_a_bench_outside_the_configuration_fails(check):
    (check / "runs/kobus/spec/lane/tt").mkdir(parents=True)
    (check / "runs/kobus/spec/lane/tt/command.log").write_text(LOGS["spec/blocks/tt"])
    with pytest.raises(checktime.CheckTimeError, match="bench lane is not in the configuration"):
        rows(check)


def test_a_bench_without_minutes_fails(check):
    (check / "kobus.toml").write_text(CONFIG.replace("minutes = 60\n", ""))
    with pytest.raises(checktime.CheckTimeError, match="flow gives no minutes"):
        checktime.bench_minutes(check / "kobus.toml")


@pytest.mark.parametrize("missing", ["kobus.toml", "runs/kobus"])
def test_a_missing_input_fails(check, missing, capsys):
    target = check / missing
    if target.is_dir():
        target.rename(check / "elsewhere")
    else:
        target.unlink()
    status = checktime.main([str(check / "kobus.toml"), "--runs", str(check / "runs"),
                             "--check-seconds", "3600", "--before-seconds", "60"])
    assert status == 1 and "missing" in capsys.readouterr().err


def test_an_empty_run_folder_fails(check):
    (check / "empty").mkdir()
    with pytest.raises(checktime.CheckTimeError, match="holds no bench run"):
        checktime.runs(check / "empty", {"blocks": 120})


def test_the_report_prints(check, capsys):
    status = checktime.main([str(check / "kobus.toml"), "--runs", str(check / "runs"),
                             "--check-seconds", "3856", "--before-seconds", "90"])
    out = capsys.readouterr().out
    assert status == 0
    assert "  kobus/spec/logic/tt: 10.0 of 90 min (9.0 times)\n" in out
    assert "doubled is 128.5 min" in out and "does not fit by 10.0 min" in out

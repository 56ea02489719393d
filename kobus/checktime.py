"""Each bench run's wall time in a whole check against its bench's minutes, and the check's room on a slower machine."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

# A bench's minutes count its waits for cores too, so they must hold a machine twice as slow as this one.
SLOWER = 2.0
CI_MINUTES = 120.0

BENCH_LINE = re.compile(r"# bench CPU (\S+?)(?: \S+)?: [\d.]+ min, wall ([\d.]+) min\b")
LOGIC_LINE = re.compile(r"# logic bench wall time (\d+) s\b")


class CheckTimeError(Exception):
    pass


def bench_minutes(config):
    """{bench: minutes} of one signoff configuration."""
    path = Path(config)
    if not path.is_file():
        raise CheckTimeError(f"{path} is missing")
    try:
        with open(path, "rb") as stream:
            benches = tomllib.load(stream).get("bench", [])
    except tomllib.TOMLDecodeError as error:
        raise CheckTimeError(f"{path} is not TOML: {error}") from None
    minutes = {}
    for bench in benches:
        if not isinstance(bench.get("minutes"), (int, float)) or "name" not in bench:
            raise CheckTimeError(f"{path}: bench {bench.get('name', '?')} gives no minutes")
        minutes[bench["name"]] = float(bench["minutes"])
    if not minutes:
        raise CheckTimeError(f"{path} has no bench")
    return minutes


def wall_minutes(text, bench):
    """The bench's own wall time in minutes, from the last line it printed of it."""
    found = [float(wall) for name, wall in BENCH_LINE.findall(text) if name == bench]
    found += [float(seconds) / 60 for seconds in LOGIC_LINE.findall(text)] if bench == "logic" else []
    if not found:
        raise CheckTimeError(f"no wall time of bench {bench}")
    return found[-1]


def runs(folder, minutes):
    """[(run, bench, wall minutes)] of every command.log under a configuration's run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckTimeError(f"{folder} is missing")
    found = []
    for log in sorted(folder.rglob("command.log")):
        bench = log.parent.parent.name
        run = str(log.parent.relative_to(folder))
        if bench not in minutes:
            raise CheckTimeError(f"{run}: bench {bench} is not in the configuration")
        try:
            found.append((run, bench, wall_minutes(log.read_text(errors="replace"), bench)))
        except CheckTimeError as error:
            raise CheckTimeError(f"{run}: {error}") from None
    if not found:
        raise CheckTimeError(f"{folder} holds no bench run")
    return found


def report(results, check_seconds, before_seconds, ci_minutes=CI_MINUTES):
    """Lines of the report, and the runs whose minutes are under SLOWER times their wall time."""
    lines = [f"bench wall time against its minutes, which must be at least {SLOWER:g} times it:"]
    short = []
    for config, run, bench, wall, limit in results:
        ratio = limit / wall if wall > 0 else float("inf")
        flag = "" if ratio >= SLOWER else f"  under {SLOWER:g} times"
        lines.append(f"  {config}/{run}: {wall:.1f} of {limit:g} min ({ratio:.1f} times){flag}")
        if flag:
            short.append(f"{config}/{run}")
    worst = min(results, key=lambda row: row[4] / row[3] if row[3] > 0 else float("inf"))
    lines.append(f"tightest: {worst[0]}/{worst[1]}, {worst[3]:.1f} of {worst[4]:g} min; "
                 f"{len(short)} of {len(results)} runs under {SLOWER:g} times")
    doubled = SLOWER * check_seconds / 60
    room = ci_minutes - before_seconds / 60
    verdict = "fits" if doubled <= room else "does not fit"
    lines.append(f"slower machine: the check's {check_seconds / 60:.1f} min of wall time doubled is {doubled:.1f} min, "
                 f"against {ci_minutes:g} min less {before_seconds / 60:.1f} before the check, {room:.1f} min: "
                 f"{verdict} by {abs(room - doubled):.1f} min")
    return lines, short


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configs", nargs="+", help="signoff configurations; runs are under RUNS/<file's stem>")
    parser.add_argument("--runs", default="build/signoff")
    parser.add_argument("--check-seconds", type=float, required=True)
    parser.add_argument("--before-seconds", type=float, required=True)
    options = parser.parse_args(argv)
    results = []
    try:
        for config in options.configs:
            minutes = bench_minutes(config)
            name = Path(config).stem
            for run, bench, wall in runs(Path(options.runs) / name, minutes):
                results.append((name, run, bench, wall, minutes[bench]))
    except CheckTimeError as error:
        print(f"check time: {error}", file=sys.stderr)
        return 1
    lines, _ = report(results, options.check_seconds, options.before_seconds)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

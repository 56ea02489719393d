"""The files a committed characterisation is made from, and their digest."""

import hashlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# circuits, channel, the drawn line's script, the testbenches and the code that writes and reads their runs
PATTERNS = ("circuits/*.spice", "channel/channel_4mm.spice", "channel/channel_8mm.spice", "layout/strobe_delay.py",
            "benches/tb_*.sp", "model/characterise.py", "kobus/sim.py", "kobus/txbench.py", "kobus/driver.py",
            "kobus/delayline.py", "kobus/vref.py", "kobus/slicer.py", "kobus/strobe.py", "kobus/rxclock.py",
            "kobus/waves.py")


class SourceError(RuntimeError):
    pass


def files(root=ROOT):
    root = Path(root)
    found = []
    for pattern in PATTERNS:
        matched = sorted(root.glob(pattern))
        if not matched:
            raise SourceError(f"no file matches {pattern} under {root}")
        found += matched
    return [path.relative_to(root).as_posix() for path in found]


def digest(root=ROOT):
    """sha256 over the names and contents of the source files, and the names it covered."""
    root = Path(root)
    names = files(root)
    total = hashlib.sha256()
    for name in names:
        total.update(name.encode() + b"\0")
        total.update(hashlib.sha256((root / name).read_bytes()).hexdigest().encode() + b"\n")
    return total.hexdigest(), names


def record(root=ROOT):
    value, names = digest(root)
    return {"sha256": value, "files": names}


def stale(case, root=ROOT):
    """Why a case no longer matches its sources, or None when it does."""
    recorded = case.get("sources")
    if not isinstance(recorded, dict) or "sha256" not in recorded:
        return "the case records no digest of its sources"
    value, names = digest(root)
    if value == recorded["sha256"]:
        return None
    added = sorted(set(names) - set(recorded.get("files", [])))
    removed = sorted(set(recorded.get("files", [])) - set(names))
    detail = ", ".join(part for part in (added and f"new files {added}", removed and f"gone {removed}") if part)
    return "its sources changed since it was made" + (f" ({detail})" if detail else "")

import json
import shutil
from pathlib import Path

import pytest

from model import sources

ROOT = Path(__file__).resolve().parent.parent
CASES = [ROOT / f"tests/cases/model_{corner}.json" for corner in ("tt", "ss", "ff")]


def copy_sources(target):
    for name in sources.files(ROOT):
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target / name)
    return target


@pytest.mark.parametrize("path", CASES, ids=lambda path: path.stem)
def test_committed_case_matches_its_sources(path):
    case = json.loads(path.read_text())
    assert sources.stale(case) is None, f"{path.name}: {sources.stale(case)}; remake it with make case"


def test_digest_follows_a_circuit_change(tmp_path):
    root = copy_sources(tmp_path)
    case = {"sources": sources.record(root)}
    assert sources.stale(case, root) is None
    slicer = root / "circuits/rx_slicer.spice"
    slicer.write_text(slicer.read_text().replace("w=5.6u", "w=0.56u", 1))
    assert sources.stale(case, root) == "its sources changed since it was made"


def test_digest_names_a_new_testbench(tmp_path):
    root = copy_sources(tmp_path)
    case = {"sources": sources.record(root)}
    (root / "benches/tb_extra.sp").write_text("* extra\n.end\n")
    assert "benches/tb_extra.sp" in sources.stale(case, root)


def test_case_without_digest_is_stale():
    assert sources.stale({"generator": "x"}) == "the case records no digest of its sources"


def test_missing_sources_fail(tmp_path):
    with pytest.raises(sources.SourceError):
        sources.digest(tmp_path)

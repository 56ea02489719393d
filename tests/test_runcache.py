import threading
import time

import pytest

from kobus import runcache, sim

LIBRARY = """* two cells
.subckt used a b
R1 a b 1k
.ends used
.subckt idle a b
R1 a b 2k
.ends idle
"""


def write_deck(folder, library, header="* corner\n.param vdd=1.2\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    deck = folder / "deck.cir"
    deck.write_text(f"* deck\n.include {folder / 'header.spice'}\n.include {library}\n"
                    f"X1 in 0 used\nV1 in 0 {{vdd}}\n.control\nop\nwrdata {folder / 'out.txt'} v(in)\n.endc\n.end\n")
    return deck


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LIBRARY)
    return path


def test_key_ignores_run_folder(tmp_path, library):
    one, outputs = runcache.deck_key(write_deck(tmp_path / "a", library), tmp_path / "a", tmp_path / "kit")
    two, _ = runcache.deck_key(write_deck(tmp_path / "b", library), tmp_path / "b", tmp_path / "kit")
    assert one == two
    assert outputs == ["out.txt"]


def test_echo_redirect_is_an_output(tmp_path, library):
    deck = write_deck(tmp_path / "a", library)
    deck.write_text(deck.read_text().replace(".endc", "echo 1 $&x >> levels.txt\nif a > b\n.endc"))
    assert runcache.deck_key(deck, tmp_path / "a", tmp_path / "kit")[1] == ["levels.txt", "out.txt"]


def test_key_ignores_project_root(tmp_path, library):
    keys = []
    for name in ("a", "b"):
        root = tmp_path / name
        deck = write_deck(root / "run", library)
        init = f"osdi /kit/psp103.osdi\nsetcs sourcepath = ( $sourcepath '{root}' )\n"
        keys.append(runcache.deck_key(deck, root / "run", tmp_path / "kit", init, root=root)[0])
    assert keys[0] == keys[1]


def test_key_ignores_comment_lines(tmp_path, library):
    deck = write_deck(tmp_path / "a", library)
    before, _ = runcache.deck_key(deck, tmp_path / "a", tmp_path / "kit")
    library.write_text("* the cells of another bench\n\n" + LIBRARY)
    assert runcache.deck_key(deck, tmp_path / "a", tmp_path / "kit")[0] == before


def test_key_follows_used_cells_only(tmp_path, library):
    deck = write_deck(tmp_path / "a", library)
    before, _ = runcache.deck_key(deck, tmp_path / "a", tmp_path / "kit")
    library.write_text(LIBRARY.replace("R1 a b 2k", "R1 a b 3k"))
    assert runcache.deck_key(deck, tmp_path / "a", tmp_path / "kit")[0] == before
    library.write_text(LIBRARY.replace("R1 a b 1k", "R1 a b 1.1k"))
    assert runcache.deck_key(deck, tmp_path / "a", tmp_path / "kit")[0] != before


def test_key_follows_nested_cells_and_header(tmp_path, library):
    library.write_text(LIBRARY.replace("R1 a b 1k", "X2 a b idle"))
    deck = write_deck(tmp_path / "a", library)
    before, _ = runcache.deck_key(deck, tmp_path / "a", tmp_path / "kit")
    library.write_text(LIBRARY.replace("R1 a b 1k", "X2 a b idle").replace("R1 a b 2k", "R1 a b 3k"))
    assert runcache.deck_key(deck, tmp_path / "a", tmp_path / "kit")[0] != before
    other = write_deck(tmp_path / "b", library, header="* corner\n.param vdd=1.14\n")
    assert runcache.deck_key(other, tmp_path / "b", tmp_path / "kit")[0] != \
        runcache.deck_key(deck, tmp_path / "a", tmp_path / "kit")[0]


def test_key_of_kit_file_by_section(tmp_path, library):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "corners.lib").write_text(".lib mos_tt\n.endl\n.lib mos_ss\n.endl\n")
    keys = []
    for section in ("mos_tt", "mos_ss"):
        folder = tmp_path / section
        deck = write_deck(folder, library, header=f".lib {kit / 'corners.lib'} {section}\n")
        keys.append(runcache.deck_key(deck, folder, kit)[0])
    assert keys[0] != keys[1]


def test_missing_include_and_stray_output_fail(tmp_path, library):
    deck = write_deck(tmp_path / "a", tmp_path / "nothing.spice")
    with pytest.raises(runcache.CacheError):
        runcache.deck_key(deck, tmp_path / "a", tmp_path / "kit")
    deck = write_deck(tmp_path / "b", library)
    deck.write_text(deck.read_text().replace(str(tmp_path / "b" / "out.txt"), str(tmp_path / "out.txt")))
    with pytest.raises(runcache.CacheError):
        runcache.deck_key(deck, tmp_path / "b", tmp_path / "kit")


def test_cached_run_once_then_restored(tmp_path):
    calls = []

    def simulate(folder):
        def run():
            calls.append(folder)
            (folder / "out.txt").write_text("42\n")
            (folder / "deck.log").write_text("log of the run\n")
            return "log of the run\n"
        return run

    for name in ("a", "b"):
        folder = tmp_path / name
        folder.mkdir()
        text, restored = runcache.cached_run(tmp_path / "store", "k", ["out.txt"], folder, folder / "deck.log",
                                             simulate(folder))
        assert text == "log of the run\n"
        assert (folder / "out.txt").read_text() == "42\n"
        assert (folder / "deck.log").read_text() == text
        assert restored == (name == "b")
    assert calls == [tmp_path / "a"]


def test_failed_run_is_not_stored(tmp_path):
    def fail():
        raise sim.SimulationError("no convergence")

    with pytest.raises(sim.SimulationError):
        runcache.cached_run(tmp_path / "store", "k", [], tmp_path, tmp_path / "deck.log", fail)
    text, restored = runcache.cached_run(tmp_path / "store", "k", [], tmp_path, tmp_path / "deck.log", lambda: "ok")
    assert (text, restored) == ("ok", False)


def test_missing_output_is_not_stored(tmp_path):
    with pytest.raises(runcache.CacheError):
        runcache.cached_run(tmp_path / "store", "k", ["out.txt"], tmp_path, tmp_path / "deck.log", lambda: "ok")
    assert not (tmp_path / "store" / "k").exists()


def test_second_bench_waits_for_the_first(tmp_path):
    calls = []

    def slow():
        calls.append(1)
        time.sleep(0.3)
        return "done"

    results = []

    def bench(name):
        folder = tmp_path / name
        folder.mkdir()
        results.append(runcache.cached_run(tmp_path / "store", "k", [], folder, folder / "deck.log", slow))

    threads = [threading.Thread(target=bench, args=(name,)) for name in ("a", "b")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert sorted(restored for _, restored in results) == [False, True]


def test_ngspice_run_restored(tmp_path, library, monkeypatch):
    monkeypatch.setattr(sim, "RUNS", tmp_path / "store")
    logs = []
    for name in ("a", "b"):
        folder = tmp_path / name
        deck = write_deck(folder, library)
        logs.append(sim.run(deck, folder))
        assert float((folder / "out.txt").read_text().split()[-1]) == pytest.approx(1.2)
    assert logs[0] == logs[1]
    assert sim.RESTORED[-1] == "deck.cir"

import pytest

from model import bench, characterise, table
from model_synthetic import characterisation

ROWS = ("setup_margin_8mm_ui", "hold_margin_8mm_ui", "setup_margin_4mm_ui", "hold_margin_4mm_ui", "log10_ber_8mm",
        "strobe_ps_per_mv")


def run_bench(tmp_path, monkeypatch, train):
    char = characterise.check(characterisation())
    monkeypatch.setattr(bench, "prepare", lambda *args, **kwargs: char)
    figures, notes = {}, []
    bench.run(tmp_path, None, [], "tt", {"vdd": 1.2}, lambda name, value: figures.__setitem__(name, value),
              notes.append, train=train)
    return figures, notes


def stand_in(failure=0, cycles=5000):
    """Training stand-in: the middle of the first passing run at strength 4, Vref 31, that does not touch code 0."""
    def train(path, workdir, case=None):
        train.cases.append(case)
        row = table.read_memh(path)[0][3, 31]
        first = next(code for code in range(256) if row[code])
        first = next(code for code in range(first, 256) if not row[code])
        last = next(code for code in range(first, 256) if row[code]) - 1
        return dict(strength=4, vref_code=31, delay_code=(first + last) // 2, failure=failure,
                    failure_name="none" if not failure else "margin", cycles=cycles, cpu_s=0.1)
    train.cases = []
    return train


def test_bench_prints_every_row_after_training(tmp_path, monkeypatch):
    figures, notes = run_bench(tmp_path, monkeypatch, stand_in())
    for name in ROWS:
        assert name in figures
    assert figures["training_time_us"] == pytest.approx(5000 * 8 / 1000)
    assert figures["model_delay_code_8mm"] == pytest.approx(35, abs=1)
    assert 0.1 < figures["setup_margin_8mm_ui"] < 0.5
    assert figures["setup_margin_8mm_ui"] == pytest.approx(figures["hold_margin_8mm_ui"], abs=0.02)
    assert (tmp_path / "table_8mm.memh").is_file() and (tmp_path / "table_4mm.json").is_file()
    assert any("aperture" in text for text in notes)


def test_bench_prints_margins_when_training_fails(tmp_path, monkeypatch):
    figures, notes = run_bench(tmp_path, monkeypatch, stand_in(failure=6))
    for name in ROWS:
        assert name in figures
    assert any("failure 6" in text for text in notes)


def test_training_error_fails_the_bench(tmp_path, monkeypatch):
    def broken(path, workdir, case=None):
        raise RuntimeError("iverilog not found")
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, monkeypatch, broken)


def test_training_starts_at_each_length_s_minimum_strength(tmp_path, monkeypatch):
    train = stand_in()
    figures, notes = run_bench(tmp_path, monkeypatch, train)
    assert train.cases == [dict(min_strength=bench.MIN_STRENGTH[8]), dict(min_strength=bench.MIN_STRENGTH[4])]
    for length in (8, 4):
        assert figures[f"charged_strength_{length}mm"] in (1, 2, 3, 4, 5)
        assert any(text.startswith(f"{length} mm: setup and hold with every term charged") for text in notes)

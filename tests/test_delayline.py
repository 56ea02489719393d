import numpy as np
import pytest

from kobus import delayline, sim


def table(rise, fall):
    return {"code": list(range(len(rise))), "rise_ps": list(rise), "fall_ps": list(fall)}


def ramp(step, codes=256, start=500.0):
    return start + step * np.arange(codes)


def test_uniform_line():
    figures = delayline.figures(table(ramp(4.0), ramp(4.0) + 3.0))
    assert figures["delay_range_ps"] == pytest.approx(1020.0)
    assert figures["delay_max_step_ps"] == pytest.approx(4.0)
    assert figures["delay_min_step_ps"] == pytest.approx(4.0)
    assert figures["delay_rise_fall_ps"] == pytest.approx(3.0)
    assert figures["delay_insertion_ps"] == pytest.approx(503.0)


def test_range_takes_the_shorter_edge_in_both_orders():
    short, long = ramp(4.0), ramp(5.0)
    assert delayline.delay_range(table(short, long)) == pytest.approx(1020.0)
    assert delayline.delay_range(table(long, short)) == pytest.approx(1020.0)


def test_steps_take_the_worst_edge_in_both_orders():
    plain = ramp(4.0)
    odd = plain.copy()
    odd[100:] += 9.0   # one step of 13 ps
    odd[200:] -= 6.0   # one step of -2 ps
    for rise, fall in ((plain, odd), (odd, plain)):
        assert delayline.max_step(table(rise, fall)) == pytest.approx(13.0)
        assert delayline.min_step(table(rise, fall)) == pytest.approx(-2.0)


def test_wrap_step_of_a_coarse_group():
    # 16 coarse units at 3.6 ps each replace 15 fine units at 4 ps: the step is -2.4 ps
    codes = np.arange(256)
    delay = 500.0 + 4.0 * (codes % 16) + 16 * 3.6 * (codes // 16)
    steps = np.diff(delay)
    assert delayline.min_step(table(delay, delay)) == pytest.approx(16 * 3.6 - 15 * 4.0)
    assert delayline.min_step(table(delay, delay)) == pytest.approx(steps.min())
    assert delayline.max_step(table(delay, delay)) == pytest.approx(4.0)


def test_rise_fall_sign_does_not_matter():
    rise = ramp(4.0)
    fall = rise.copy()
    fall[7] -= 12.0
    assert delayline.rise_fall_mismatch(table(rise, fall)) == pytest.approx(12.0)
    assert delayline.rise_fall_mismatch(table(fall, rise)) == pytest.approx(12.0)


def test_insertion_is_the_later_edge_at_code_0():
    assert delayline.insertion(table(ramp(4.0, start=600.0), ramp(4.0))) == pytest.approx(600.0)
    assert delayline.insertion(table(ramp(4.0), ramp(4.0, start=600.0))) == pytest.approx(600.0)


@pytest.mark.parametrize("bad", [
    {"code": [0, 1, 2], "rise_ps": [1.0, 2.0, 3.0]},
    {"code": [0, 2, 1], "rise_ps": [1.0, 2.0, 3.0], "fall_ps": [1.0, 2.0, 3.0]},
    {"code": [1, 2, 3], "rise_ps": [1.0, 2.0, 3.0], "fall_ps": [1.0, 2.0, 3.0]},
    {"code": [0, 2, 4], "rise_ps": [1.0, 2.0, 3.0], "fall_ps": [1.0, 2.0, 3.0]},
    {"code": [0, 1, 2], "rise_ps": [1.0, 2.0], "fall_ps": [1.0, 2.0, 3.0]},
    {"code": [0, 1, 2], "rise_ps": [1.0, float("nan"), 3.0], "fall_ps": [1.0, 2.0, 3.0]},
    {"code": [0, 1, 2], "rise_ps": [1.0, "late", 3.0], "fall_ps": [1.0, 2.0, 3.0]},
    {"code": [0], "rise_ps": [1.0], "fall_ps": [1.0]},
    None,
])
def test_garbled_table_raises(bad):
    with pytest.raises(ValueError):
        delayline.figures(bad)


def test_rows_from_the_log():
    log = "noise\nROW 0 1.0E-09 1.1E-09\nROW 1 1.004E-09 1.105E-09\nROW 2 1.008E-09 1.11E-09\n"
    rows = delayline.parse_rows(log, codes=3)
    assert rows["rise_ps"] == pytest.approx([1000.0, 1004.0, 1008.0])
    assert rows["fall_ps"] == pytest.approx([1100.0, 1105.0, 1110.0])


@pytest.mark.parametrize("log", [
    "ROW 0 1.0E-09 1.1E-09\nROW 2 1.008E-09 1.11E-09\n",            # a code missing
    "ROW 0 1.0E-09 1.1E-09\nROW 1 1.004E-09\nROW 2 1.0E-09 1.1E-09\n",  # a failed measurement prints nothing
    "ROW 0 1.0E-09 1.1E-09\nROW 1 late 1.1E-09\nROW 2 1.0E-09 1.1E-09\n",
    "",
])
def test_broken_log_raises(log):
    with pytest.raises(ValueError):
        delayline.parse_rows(log, codes=3)


def test_deck_sets_every_code_bit():
    deck = delayline.deck_text("header.spice", ["strobe_rx.spice", "strobe_delay.spice"], sim.CORNERS["ss"], codes=[5, 200])
    assert "compose codes values 5 200 200" in deck
    assert "while index < 2" in deck
    for bit in range(8):
        assert f"alter vcode{bit} dc = $&level" in deck
        assert f"1.14*(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))" in deck
    assert "Xtree" not in deck
    assert "XMloadn tree_x0 dout" in deck


def test_real_tree_is_the_load_when_given():
    deck = delayline.deck_text("header.spice", ["strobe_rx.spice", "strobe_delay.spice", "rx_clktree.spice"], "tt")
    assert "Xtree dout 0 ck_even" in deck


def test_plot(tmp_path):
    path = tmp_path / "delay.png"
    delayline.plot_delay(table(ramp(4.0), ramp(4.0) + 1.0), path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(ValueError):
        delayline.plot_delay({"code": [0, 1]}, tmp_path / "none.png")


def test_subset_steps_only_between_adjacent_codes():
    # codes 0, 1, 2 then 15, 16: the jump from 2 to 15 is no step
    table = {"code": [0, 1, 2, 15, 16], "rise_ps": [100.0, 105.0, 111.0, 180.0, 183.0],
             "fall_ps": [100.0, 104.0, 109.0, 178.0, 190.0]}
    assert delayline.max_step(table) == pytest.approx(12.0)
    assert delayline.min_step(table) == pytest.approx(3.0)
    assert delayline.delay_range(table) == pytest.approx(83.0)
    swapped = {"code": table["code"], "rise_ps": table["fall_ps"], "fall_ps": table["rise_ps"]}
    assert delayline.max_step(swapped) == pytest.approx(12.0)
    assert delayline.min_step(swapped) == pytest.approx(3.0)


def test_subset_holds_every_fine_step_and_wrap():
    codes = delayline.SUBSET
    assert codes[0] == 0 and codes[-1] == 255
    pairs = {(a, b) for a, b in zip(codes, codes[1:]) if b == a + 1}
    assert all((code, code + 1) in pairs for code in range(17))
    assert all((16 * group - 1, 16 * group) in pairs for group in range(1, 16))
    assert (254, 255) in pairs


def test_rows_of_a_subset():
    log = "ROW 0 1.0E-09 1.1E-09\nROW 5 1.02E-09 1.12E-09\nROW 6 1.024E-09 1.125E-09\n"
    rows = delayline.parse_rows(log, codes=[0, 5, 6])
    assert rows["code"] == [0, 5, 6]
    with pytest.raises(ValueError):
        delayline.parse_rows(log, codes=[0, 5, 6, 7])


def test_codes_split_over_runs(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder):
        text = open(deck).read()
        decks.append(text)
        codes = [int(word) for word in text.split("compose codes values ")[1].splitlines()[0].split()[:-1]]
        return "\n".join(f"ROW {code} {(500 + 9 * code) * 1e-12} {(503 + 9 * code) * 1e-12}" for code in codes)

    monkeypatch.setattr(delayline.sim, "run", fake_run)
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    result = delayline.characterise(tmp_path, header, [header], sim.CORNERS["tt"], codes=delayline.SUBSET, parts=4)
    assert len(decks) == 4
    assert result["table"]["code"] == list(delayline.SUBSET)
    assert result["table"]["rise_ps"][-1] == pytest.approx(500 + 9 * 255)
    assert result["delay_max_step_ps"] == pytest.approx(9.0)
    firsts = sorted(int(text.split("compose codes values ")[1].split()[0]) for text in decks)
    for first in firsts:
        assert any(f"let previous = {2.5e-9 + 25e-12 * first:g}" in text for text in decks)

from pathlib import Path

import numpy as np
import pytest

from kobus import slicer

VDD = 1.2
PERIOD = 1e-9


def clock_and_output(delays, bits, period=PERIOD, step=1e-12):
    """A 50 % clock rising at (k + 0.5) periods, q moving to bits[k] delays[k] after each rising edge."""
    t = np.arange(0, (len(bits) + 0.9) * period, step)
    ck = np.where((t % period) >= period / 2, VDD, 0.0)
    q = np.full_like(t, VDD * (1 - bits[0]))
    for k, bit in enumerate(bits):
        q[t >= (k + 0.5) * period + delays[k]] = VDD * bit
    return t, ck, q


def test_clock_to_q_known_delays():
    bits = [1, 0, 1, 0, 1]
    delays = [100e-12, 150e-12, 220e-12, 90e-12, 300e-12]
    t, ck, q = clock_and_output(delays, bits)
    results = slicer.clock_to_q(t, ck, q, VDD, bits)
    measured = [delay for delay, correct in results]
    assert all(correct for delay, correct in results)
    assert measured == pytest.approx(delays[1:], abs=2e-12)


def test_clock_to_q_wrong_decision_is_flagged():
    bits = [1, 0, 1, 0]
    t, ck, q = clock_and_output([100e-12] * 4, [1, 0, 0, 0])
    results = slicer.clock_to_q(t, ck, q, VDD, bits)
    assert results[0][1] is True
    assert results[1] == (None, False)


def test_clock_to_q_swapped_output_fails_every_decision():
    bits = [1, 0, 1, 0]
    t, ck, q = clock_and_output([100e-12] * 4, bits)
    results = slicer.clock_to_q(t, ck, VDD - q, VDD, bits)
    assert not any(correct for delay, correct in results)


def test_clock_to_q_missing_edges_fails():
    bits = [1, 0, 1, 0]
    t, ck, q = clock_and_output([100e-12] * 4, bits)
    with pytest.raises(ValueError):
        slicer.clock_to_q(t, np.zeros_like(t), q, VDD, bits)


def test_charge_of_a_known_pulse():
    t = np.linspace(0, 1e-9, 1001)
    current = np.where((t > 0.2e-9) & (t < 0.3e-9), 1e-4, 0.0)
    assert slicer.charge(t, current, 0, 1e-9) == pytest.approx(1e-14, rel=0.02)
    assert slicer.peak_charge(t, -current, 0, 1e-9) == pytest.approx(-1e-14, rel=0.02)
    with pytest.raises(ValueError):
        slicer.charge(t, current, 2e-9, 3e-9)


def test_peak_charge_keeps_the_excursion_that_returns():
    t = np.linspace(0, 1e-9, 1001)
    current = np.where(t < 0.5e-9, 2e-5, -2e-5)
    assert slicer.peak_charge(t, current, 0, 1e-9) == pytest.approx(1e-14, rel=0.01)
    assert slicer.charge(t, current, 0, 1e-9) == pytest.approx(0, abs=1e-16)


def test_worst_in_both_orders():
    assert slicer.worst([120e-12, 300e-12]) == 300e-12
    assert slicer.worst([300e-12, 120e-12]) == 300e-12


def test_worst_missing_fails():
    with pytest.raises(ValueError):
        slicer.worst([])
    with pytest.raises(ValueError):
        slicer.worst([1.0, None])


def test_expected_bits_alternate():
    assert slicer.expected_bits(4) == [1, 0, 1, 0]


def test_data_source_moves_in_the_precharge():
    pwl = [float(value) for value in slicer.data_pwl(0.595, 0.605, [1, 0, 1]).split()]
    times, levels = pwl[0::2], pwl[1::2]
    assert levels[0] == pytest.approx(0.605)
    assert levels[-1] == pytest.approx(0.605)
    first_move = times[2]
    assert slicer.FIRST_EDGE + PERIOD / 2 < first_move < slicer.FIRST_EDGE + PERIOD


def test_characterise_without_netlists_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    with pytest.raises(ValueError):
        slicer.characterise(tmp_path, header, [], "tt")
    with pytest.raises(FileNotFoundError):
        slicer.characterise(tmp_path, header, [tmp_path / "missing.spice"], "tt")
    with pytest.raises(ValueError):
        slicer.characterise(tmp_path, header, [header], "nokit")


def cold_waves(delays, bits):
    t, ck, q = clock_and_output(delays, bits)
    return {"time": t, "v(ck0)": ck, "v(q0)": q}


def test_cold_decision_known_worst():
    bits = slicer.expected_bits(slicer.CYCLES)
    delays = [100e-12, 150e-12, 220e-12, 380e-12, 90e-12, 300e-12, 250e-12]
    figures = slicer.reduce_cold(cold_waves(delays, bits), VDD)
    assert figures["slicer_cold_resolves"] == 1
    assert figures["slicer_cold_5mv_ps"] == pytest.approx(380, abs=2)


def test_cold_decision_worst_in_any_order():
    bits = slicer.expected_bits(slicer.CYCLES)
    rising = [100e-12, 120e-12, 140e-12, 160e-12, 180e-12, 200e-12, 390e-12]
    falling = [100e-12, 390e-12, 200e-12, 180e-12, 160e-12, 140e-12, 120e-12]
    for delays in (rising, falling):
        assert slicer.reduce_cold(cold_waves(delays, bits), VDD)["slicer_cold_5mv_ps"] == pytest.approx(390, abs=2)


def test_cold_decision_wrong_bit_does_not_resolve():
    bits = slicer.expected_bits(slicer.CYCLES)
    wrong = list(bits)
    wrong[3] = 1 - wrong[3]
    t, ck, q = clock_and_output([100e-12] * len(bits), wrong)
    figures = slicer.reduce_cold({"time": t, "v(ck0)": ck, "v(q0)": q}, VDD)
    assert figures == {"slicer_cold_resolves": 0}


def test_cold_decision_missing_or_garbled_waveform_fails():
    bits = slicer.expected_bits(slicer.CYCLES)
    waves = cold_waves([100e-12] * len(bits), bits)
    with pytest.raises(ValueError):
        slicer.reduce_cold({"time": waves["time"], "v(ck0)": waves["v(ck0)"]}, VDD)
    garbled = dict(waves, **{"v(q0)": np.where(waves["time"] > 3e-9, np.nan, waves["v(q0)"])})
    with pytest.raises(ValueError):
        slicer.reduce_cold(garbled, VDD)


# the slicer netlist itself

NETLIST = Path(__file__).resolve().parents[1] / "circuits" / "rx_slicer.spice"


def slicer_devices():
    devices = {}
    for line in NETLIST.read_text().splitlines():
        if not line.startswith("XM"):
            continue
        fields = line.split("$")[0].split()
        values = dict(field.split("=") for field in fields[6:])
        devices[fields[0]] = {"nodes": fields[1:5], "model": fields[5],
                              **{key: float(value.rstrip("up")) for key, value in values.items()}}
    return devices


def on_grid(value, step=0.01):
    return abs(value / step - round(value / step)) < 1e-6


def test_slicer_ports_keep_their_order():
    assert ".subckt rx_slicer in ref ck q qb vdd vss" in NETLIST.read_text()


def test_slicer_devices_every_size_has_a_reason():
    lines = [line for line in NETLIST.read_text().splitlines() if line.startswith("XM")]
    assert lines
    assert all("$" in line and line.split("$")[1].strip() for line in lines)


def test_slicer_sizes_on_grid_and_fingers_wide_enough():
    for name, device in slicer_devices().items():
        assert on_grid(device["w"]) and on_grid(device["l"]), name
        assert device["w"] / device["ng"] >= 0.3 - 1e-9, name


def test_slicer_diffusion_follows_width_and_fingers():
    for name, device in slicer_devices().items():
        ng = int(device["ng"])
        finger = device["w"] / ng
        regions = [0.34] + [0.38] * (ng - 1) + [0.34]
        sources, drains = regions[0::2], regions[1::2]
        assert device["as"] == pytest.approx(sum(finger * r for r in sources), abs=1e-3), name
        assert device["ad"] == pytest.approx(sum(finger * r for r in drains), abs=1e-3), name
        assert device["ps"] == pytest.approx(sum(2 * (finger + r) for r in sources), abs=1e-3), name
        assert device["pd"] == pytest.approx(sum(2 * (finger + r) for r in drains), abs=1e-3), name


def test_slicer_precharges_p_and_n_to_full_vdd():
    # an NMOS precharge leaves p and n apart by the previous decision
    devices = slicer_devices()
    for node in ("p", "n"):
        loads = [device for device in devices.values() if node in (device["nodes"][0], device["nodes"][2])
                 and device["nodes"][1] == "ck"]
        assert any(device["model"] == "sg13_lv_pmos" and "vdd" in device["nodes"] for device in loads), node
        assert not any(device["model"] == "sg13_lv_nmos" and device["nodes"][0] == "vdd"
                       and device["nodes"][2] == node for device in devices.values()), node

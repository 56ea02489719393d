import numpy as np
import pytest
from scipy import stats

from kobus.prbs import prbs7
from model import agreement, budget, characterise, margins
from model_synthetic import characterisation, with_early_edges


# the transmit half at strength 1: 13.5 ps at half the range of 18 pins (6.253 sigma) and 3 x 5 ps; at
# strengths 2 to 4, 5.5 ps and 3 x 3 ps
TX_TERMS = 6.2529 * 13.5 + 3 * 5.0
TX_TERMS_S2 = 6.2529 * 5.5 + 3 * 3.0


@pytest.fixture(scope="module")
def char():
    return characterise.check(characterisation())


def test_budget_sums_to_its_terms(char):
    found = {term.name: term for term in budget.terms(char, delay_code=35, vref_code=31)}
    assert found["slicer aperture"].value == 20
    assert found["strobe path against supply noise"].value == pytest.approx(25.0)
    assert found["delay quantisation"].value == pytest.approx(20.0)
    assert found["Vref quantisation"].value == pytest.approx(16.0, abs=0.01)
    # code 31 sits at 0.596 V, 49.67 % of VDD, so 0.016 of the way from the 7 mV point to the 8 mV one
    assert found["slicer offset across the ladder"].value == pytest.approx(2 * 3.3336 * 7.016, abs=0.01)
    assert found["thermal noise"].value == pytest.approx(28.0)
    assert found["strobe_rx duty mismatch"].value == pytest.approx(3 * 3.5)
    assert found["clock tree even against odd mismatch"].value == pytest.approx(3 * 5.0)
    assert found["delay line rise against fall mismatch"].value == pytest.approx(3 * budget.LINE_RISE_FALL_SIGMA_PS)
    assert found["slicer sampling instant across the slice"].value == pytest.approx(2 * 3.3336 * 1.0, abs=0.01)
    line = 3 * budget.LINE_RISE_FALL_SIGMA_PS
    assert budget.charged(found.values(), "timing") == pytest.approx(20 + 25 + 2 + 10 + 20 + 10.5 + 15 + line + 6.667
                                                                     + TX_TERMS,
                                                                     abs=0.01)
    assert budget.charged(found.values(), "voltage") == pytest.approx(46.77 + 16.0 + 4 + 25 + 28, abs=0.01)
    timing_band, voltage_band = budget.training_bands(char)
    assert timing_band == pytest.approx((20 + 25 + 2) / 2 * 1e-12)
    assert voltage_band == pytest.approx((4 + 25 + 28) / 2 * 1e-3)

    # a quiet supply and no thermal noise leave the aperture, the duty error and the ripple
    timing_band, voltage_band = budget.training_bands(char, quiet=True)
    assert timing_band == pytest.approx((20 + 2) / 2 * 1e-12)
    assert voltage_band == pytest.approx(4 / 2 * 1e-3)


def test_transmit_half_is_charged_everywhere(char):
    found = {term.name: term for term in budget.terms(char, delay_code=35, vref_code=31)}
    launch, width = found["pin launch across the slice"], found["pin bit width mismatch"]
    # the 99.865 % point of the range of 18 is 6.253 sigma, below the 6.667 of 36
    assert budget.launch_sigmas() == pytest.approx(6.2529 / 2, abs=0.001)
    assert launch.value == pytest.approx(6.2529 * budget.TX_LAUNCH_SIGMA_PS[1], abs=0.01)
    assert width.value == pytest.approx(3 * budget.TX_WIDTH_SIGMA_PS[1])
    for term in (launch, width):
        assert term.kind == "timing" and term.charged and not term.seen_in_training
        assert "tx_mc" in term.source and "strength 1" in term.source
    assert "18 pins" in launch.source

    # both go into each side of the margins and into the BER's fixed shift
    without = [term for term in found.values() if term not in (launch, width)]
    full = margins.margins(char, 8, 4, 31, 35, list(found.values()))
    bare = margins.margins(char, 8, 4, 31, 35, without)
    shift = (launch.value + width.value) / 2 / 500
    assert full["setup_ui"] == pytest.approx(bare["setup_ui"] - shift, abs=1e-6)
    assert full["hold_ui"] == pytest.approx(bare["hold_ui"] - shift, abs=1e-6)
    _, shifts = margins.log10_ber(char, 8, 4, 31, 35, list(found.values()))
    _, bare_shifts = margins.log10_ber(char, 8, 4, 31, 35, without)
    assert shifts["fixed_t_ps"] - bare_shifts["fixed_t_ps"] == pytest.approx((launch.value + width.value) / 2)


def test_range_of_two_samples_in_closed_form():
    # the range of two unit normals is sqrt(2) |N|
    assert budget.range_probability(2, 1.5) == pytest.approx(2 * stats.norm.cdf(1.5 / np.sqrt(2)) - 1, abs=1e-9)
    assert budget.range_quantile(2, 0.9) == pytest.approx(np.sqrt(2) * stats.norm.ppf(0.95), abs=1e-6)


def test_worst_of_the_ladder_sits_half_the_range_away():
    # the 99.865 % point of the range of 36 is 6.667 sigma (checked by sampling 400,000 sets: 6.68)
    assert budget.offset_sigmas() == pytest.approx(3.3336, abs=0.001)
    assert budget.offset_each_mv(0.5) == pytest.approx(3.3336 * budget.SLICER_OFFSET_SIGMA_MV, abs=0.01)
    assert budget.range_quantile(36, 0.5) < budget.range_quantile(36, 0.99865) < budget.range_quantile(72, 0.99865)
    with pytest.raises(ValueError):
        budget.range_quantile(36, 1.0)
    with pytest.raises(ValueError):
        budget.range_probability(1, 1.0)


def test_offset_sigma_follows_the_vref_share():
    assert budget.offset_sigma_mv(0.5) == pytest.approx(7.0)
    assert budget.offset_sigma_mv(0.291) == pytest.approx(8.0)
    assert budget.offset_sigma_mv(0.709) == pytest.approx(11.0)
    assert budget.offset_sigma_mv(0.6045) == pytest.approx(9.0)
    assert budget.offset_sigma_mv(0.3955) == pytest.approx(7.5)
    assert budget.offset_sigma_mv() == pytest.approx(11.0)
    assert budget.offset_each_mv(0.709) == pytest.approx(3.3336 * 11.0, abs=0.01)
    for share in (0.0, 1.2, -0.5):
        with pytest.raises(ValueError):
            budget.offset_sigma_mv(share)


def test_aperture_from_the_eye_edge_overdrive(char):
    assert budget.edge_overdrive_mv(4.0) == pytest.approx((4 + 25 + 28) / 2)
    assert budget.aperture_overdrives_mv(4.0) == (28.5, 100.0, 300.0)
    found = budget.terms(char)
    band = sum(term.value for term in found if term.kind == "voltage" and term.seen_in_training) / 2
    assert band == pytest.approx(budget.edge_overdrive_mv(char["vref"]["ripple_mv"]))


@pytest.mark.parametrize("taken", [None, [40.0, 100.0, 300.0], [27.0, 100.0, 300.0]])
def test_budget_refuses_an_aperture_from_another_overdrive(taken):
    other = characterisation()
    if taken is None:
        del other["aperture"]["overdrives_mv"]
    else:
        other["aperture"]["overdrives_mv"] = taken
    with pytest.raises(characterise.CharacterisationError):
        budget.terms(other)


def test_line_rise_fall_mismatch_is_charged_at_every_code(char):
    for code in (20, 35, 200):
        found = {term.name: term for term in budget.terms(char, delay_code=code, vref_code=31)}
        term = found["delay line rise against fall mismatch"]
        assert term.charged and not term.seen_in_training
        assert term.value == pytest.approx(3 * budget.LINE_RISE_FALL_SIGMA_PS)
        assert "largest over the codes of both mux paths" in term.source
        assert "codes 160 (even mux) and 240 (odd mux)" in term.source and f"charged at code {code}" in term.source
        assert not found["delay line rise against fall"].charged


def test_line_rise_fall_mismatch_enters_margins_and_ber(char, monkeypatch):
    before = margins.margins(char, 8, 4, 31, 35)
    _, shifts_before = margins.log10_ber(char, 8, 4, 31, 35)
    monkeypatch.setattr(budget, "LINE_RISE_FALL_SIGMA_PS", budget.LINE_RISE_FALL_SIGMA_PS + 10.0)
    after = margins.margins(char, 8, 4, 31, 35)
    _, shifts_after = margins.log10_ber(char, 8, 4, 31, 35)
    # 30 ps more, half from each side of the eye
    assert after["setup_ui"] == pytest.approx(before["setup_ui"] - 15 / 500, abs=1e-6)
    assert after["hold_ui"] == pytest.approx(before["hold_ui"] - 15 / 500, abs=1e-6)
    assert shifts_after["fixed_t_ps"] == pytest.approx(shifts_before["fixed_t_ps"] + 15.0)


@pytest.mark.parametrize("stock, lane", [(20.0, 16.0), (16.0, 20.0)])
def test_aperture_is_the_wider_of_the_two_edges(stock, lane):
    other = characterisation()
    other["aperture"]["aperture_ps"] = stock
    other["aperture"]["lane_slope"]["aperture_ps"] = lane
    found = {term.name: term for term in budget.terms(other)}
    assert found["slicer aperture"].value == pytest.approx(20.0)
    assert ("lane's slowest edge" in found["slicer aperture"].source) == (lane > stock)


@pytest.mark.parametrize("garble", ["missing", "none", "nan"])
def test_budget_needs_the_aperture_at_the_lane_slope(garble):
    other = characterisation()
    if garble == "missing":
        del other["aperture"]["lane_slope"]
    elif garble == "none":
        other["aperture"]["lane_slope"] = None
    else:
        other["aperture"]["lane_slope"]["aperture_ps"] = float("nan")
    with pytest.raises(characterise.CharacterisationError):
        budget.terms(other)
    with pytest.raises(characterise.CharacterisationError):
        characterise.check(other)


def test_budget_needs_the_supply_run():
    partial = characterisation()
    partial["supply"] = None
    with pytest.raises(characterise.CharacterisationError):
        budget.terms(partial)


@pytest.mark.parametrize("strength, launch, width", [(1, 13.5, 5.0), (2, 5.5, 3.0), (3, 5.5, 3.0), (4, 5.5, 3.0),
                                                     (None, 13.5, 5.0)])
def test_transmit_sigmas_follow_the_strength(char, strength, launch, width):
    found = {term.name: term for term in budget.terms(char, 35, 31, strength)}
    assert found["pin launch across the slice"].value == pytest.approx(6.2529 * launch, abs=0.01)
    assert found["pin bit width mismatch"].value == pytest.approx(3 * width)
    assert f"tx_driver at strength {1 if strength in (1, None) else 2}" in found["pin launch across the slice"].source


def test_margins_charge_the_transmit_half_of_their_strength(char):
    weak = margins.margins(char, 8, 1, 31, 35)
    found = budget.terms(char, 35, 31, 4)
    strong = margins.margins(char, 8, 1, 31, 35, found)
    # the same eye, less transmit time charged at strength 4's sigmas
    assert strong["setup_ui"] - weak["setup_ui"] == pytest.approx((TX_TERMS - TX_TERMS_S2) / 2 / 500, abs=1e-6)


def test_a_strength_beyond_the_driver_fails(char):
    for strength in (0, 5):
        with pytest.raises(ValueError):
            budget.terms(char, 35, 31, strength)


@pytest.mark.parametrize("corner, line", [("tt", 11.5), ("ss", 22.0), ("ff", 11.5), (None, 11.5)])
def test_stated_sigmas_by_corner(char, corner, line):
    other = dict(char, corner=corner)
    found = {term.name: term for term in budget.terms(other, 35, 31, 2)}
    assert found["delay line rise against fall mismatch"].value == pytest.approx(3 * line)
    assert f"stated sigma of {line:g} ps" in found["delay line rise against fall mismatch"].source
    # a corner's own figure is never below the typical one
    assert budget.stated_sigma_ps("line_rise_fall", 30.0, corner) == 30.0


def test_stated_sigmas_refuse_an_unknown_corner(char):
    with pytest.raises(ValueError):
        budget.terms(dict(char, corner="nokit"), 35, 31, 2)


def rc_edges_of_eye(threshold, band, tau=40.0, start=260.0, ui=500.0, vdd=1.2):
    """Ends of the open span of an RC eye (ps from the driver edge), lone ones and zeros worst."""
    left = max(-tau * np.log(1 - (threshold + band) / vdd), -tau * np.log((threshold - band) / vdd))
    right = min(-tau * np.log((threshold + band) / vdd), -tau * np.log(1 - (threshold - band) / vdd))
    return start + left, start + ui + right


def test_margins_of_an_rc_eye_at_its_centre(char):
    result = margins.margins(char, 8, 4, 31, 35)
    level = characterise.vref_levels(char)[31]
    band = (4 + 25 + 28) / 2e3
    shift = budget.offset_each_mv(level / char["vdd"]) / 1e3
    lefts, rights = zip(*(rc_edges_of_eye(level + sign * shift, band) for sign in (1, -1)))
    position = 260 + 40 * np.log(2) + 250
    side = (20 + 25 + 2 + 10 + 20 + 10.5 + 15 + 3 * budget.LINE_RISE_FALL_SIGMA_PS + 6.667 + TX_TERMS_S2) / 2
    assert result["setup_ui"] == pytest.approx((position - max(lefts) - side) / 500, abs=0.004)
    assert result["hold_ui"] == pytest.approx((min(rights) - position - side) / 500, abs=0.004)


def test_pda_eyes_of_the_rc_slice(char):
    eyes = margins.pda_eyes(char, 8, 4, 0.6)
    # tau 40 ps: a lone bit reaches all but exp(-12.5) of the swing
    assert eyes["core"][0] == pytest.approx(1200, abs=1)
    left, right = rc_edges_of_eye(0.6, 0.0)
    assert eyes["bump"][1] == pytest.approx((right - left) / 500, abs=0.005)


def test_margins_move_with_the_code(char):
    centre = margins.margins(char, 8, 4, 31, 35)
    late = margins.margins(char, 8, 4, 31, 40)
    early = margins.margins(char, 8, 4, 31, 30)
    assert late["setup_ui"] == pytest.approx(centre["setup_ui"] + 0.1, abs=0.004)
    assert late["hold_ui"] == pytest.approx(centre["hold_ui"] - 0.1, abs=0.004)
    assert early["setup_ui"] == pytest.approx(centre["setup_ui"] - 0.1, abs=0.004)


def test_margins_of_a_clock_outside_the_eye_are_negative(char):
    result = margins.margins(char, 8, 4, 31, 10)
    assert min(result["setup_ui"], result["hold_ui"]) < 0


def test_ber_falls_with_less_supply_jitter():
    quiet, noisy = characterisation(), characterisation()
    noisy["supply"]["ps_per_mv"] = 6.0
    low, assumed = margins.log10_ber(characterise.check(quiet), 8, 4, 31, 35)
    high, _ = margins.log10_ber(characterise.check(noisy), 8, 4, 31, 35)
    assert np.isfinite(low) and low < high < 0
    assert assumed["sigma_v_mv"] == pytest.approx(np.hypot(2.0, 25 / 7))
    assert assumed["sigma_t_ps"] == pytest.approx(25 / 7)


STEP = 1e-12


def test_error_rate_of_a_square_eye_is_the_jitter_tail():
    # margins of 1 V within 50 ps of the instant and -1 V beyond: P = 2 Q(50 / 7.5)
    points = np.arange(-250, 251)
    margin = np.where(np.abs(points) <= 50, 1.0, -1.0)[None, :].repeat(3, axis=0)
    found = margins.log_error_rate(margin, STEP, 250, 0.0, 7.5e-12, 1e-3) / np.log(10)
    assert found == pytest.approx(np.log10(2 * stats.norm.sf(50.5 / 7.5)), abs=0.05)


def test_error_rate_follows_a_shift_to_the_nearer_edge():
    points = np.arange(-250, 251)
    margin = np.where(np.abs(points) <= 50, 1.0, -1.0)[None, :]
    found = margins.log_error_rate(margin, STEP, 250, 20e-12, 7.5e-12, 1e-3) / np.log(10)
    expected = np.log10(stats.norm.sf(30.5 / 7.5) + stats.norm.sf(70.5 / 7.5))
    assert found == pytest.approx(expected, abs=0.05)
    same = margins.log_error_rate(margin, STEP, 250, -20e-12, 7.5e-12, 1e-3) / np.log(10)
    assert same == pytest.approx(expected, abs=0.05)


def test_error_rate_of_a_flat_margin_is_the_noise_tail():
    margin = np.full((2, 101), 30e-3)
    found = margins.log_error_rate(margin, STEP, 50, 0.0, 1e-13, 4e-3) / np.log(10)
    assert found == pytest.approx(np.log10(stats.norm.sf(7.5)), abs=0.01)


def test_error_rate_counts_the_jitter_beyond_the_grid():
    # an eye open over the whole grid of +-40 ps still fails when the jitter leaves it
    margin = np.ones((1, 81))
    found = margins.log_error_rate(margin, STEP, 40, 0.0, 10e-12, 1e-3) / np.log(10)
    assert found == pytest.approx(np.log10(2 * stats.norm.sf(40.5 / 10)), abs=0.02)


def test_error_rate_averages_bits_in_either_order():
    points = np.arange(-100, 101)
    good = np.where(np.abs(points) <= 60, 1.0, -1.0)
    poor = np.where(np.abs(points) <= 30, 1.0, -1.0)
    first = margins.log_error_rate(np.stack([good, poor]), STEP, 100, 0.0, 7.5e-12, 1e-3)
    second = margins.log_error_rate(np.stack([poor, good]), STEP, 100, 0.0, 7.5e-12, 1e-3)
    assert first == pytest.approx(second)
    expected = np.log((2 * stats.norm.sf(60.5 / 7.5) + 2 * stats.norm.sf(30.5 / 7.5)) / 2)
    assert first == pytest.approx(expected, abs=0.05)


def test_error_rate_refuses_garbled_input():
    margin = np.ones((2, 11))
    broken = margin.copy()
    broken[0, 3] = np.nan
    with pytest.raises(ValueError):
        margins.log_error_rate(broken, STEP, 5, 0.0, 1e-12, 1e-3)
    with pytest.raises(ValueError):
        margins.log_error_rate(margin[0], STEP, 5, 0.0, 1e-12, 1e-3)
    with pytest.raises(ValueError):
        margins.log_error_rate(margin, STEP, 5, 0.0, 0.0, 1e-3)


def test_best_codes_take_the_widest_run_in_either_order():
    found = np.full((4, 64, 256), 9)
    found[3, 20, 40:60] = 0
    found[3, 30, 100:140] = 0
    assert margins.best_codes(found, 4) == (30, 120)
    found = np.full((4, 64, 256), 9)
    found[3, 30, 40:80] = 0
    found[3, 20, 100:120] = 0
    assert margins.best_codes(found, 4) == (30, 60)
    assert margins.best_codes(found, 1) is None


def test_fewest_errors_where_nothing_passes():
    found = np.full((4, 64, 256), 200)
    found[3, 40, 90] = 3
    found[3, 12, 200] = 5
    assert margins.fewest_errors(found, 4) == (40, 90)
    found[3, 12, 200] = 2
    assert margins.fewest_errors(found, 4) == (12, 200)
    found[3, 50, 10] = 2
    assert margins.fewest_errors(found, 4) == (50, 10)


def test_agreement_errors_in_both_orders():
    assert agreement.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert agreement.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert agreement.error_pct(1.0, 0.8) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        agreement.error_pct(1.0, 0.0)


def test_agreement_of_the_model_with_itself(char):
    bits = prbs7(160)
    time = np.arange(0, 90e-9, 2e-12)
    bump = agreement.bump_waveform(char, bits, time, 4)
    result = agreement.compare(char, time, bump, bits, 0.6, 4, 20e-9)
    assert result["height_error_pct"] == pytest.approx(0, abs=0.5)
    assert result["width_error_pct"] == pytest.approx(0, abs=2.5)
    assert result["model_width_ui"] > 0.8


@pytest.mark.parametrize("rise_ps, fall_ps", [(30.0, 60.0), (60.0, 30.0)])
def test_early_edges_after_a_lone_bit_cost_hold(char, rise_ps, fall_ps):
    # the edge that ends a lone bit closes the eye early; the edge that opens it is after a longer run
    early = with_early_edges(char, rise_ps, fall_ps)
    plain = margins.margins(char, 8, 4, 31, 35)
    found = margins.margins(early, 8, 4, 31, 35)
    assert found["setup_ui"] == pytest.approx(plain["setup_ui"], abs=0.003)
    assert found["hold_ui"] == pytest.approx(plain["hold_ui"] - max(rise_ps, fall_ps) / 500, abs=0.003)
    widths = {node: width for node, (_, width) in margins.pda_eyes(early, 8, 4, 0.6).items()}
    plain_widths = {node: width for node, (_, width) in margins.pda_eyes(char, 8, 4, 0.6).items()}
    assert widths["core"] == pytest.approx(plain_widths["core"] - max(rise_ps, fall_ps) / 500, abs=0.003)


@pytest.mark.parametrize("rise_ps, fall_ps", [(-20.0, -50.0), (-50.0, -20.0)])
def test_late_edges_after_a_lone_bit_cost_setup(char, rise_ps, fall_ps):
    # the sampled bit's own edge comes late after a lone opposite bit; a later close costs nothing
    found = margins.margins(with_early_edges(char, rise_ps, fall_ps), 8, 4, 31, 35)
    plain = margins.margins(char, 8, 4, 31, 35)
    assert found["setup_ui"] == pytest.approx(plain["setup_ui"] + min(rise_ps, fall_ps) / 500, abs=0.003)
    assert found["hold_ui"] == pytest.approx(plain["hold_ui"], abs=0.003)


def test_early_edges_after_two_bits_cost_hold(char):
    found = margins.margins(with_early_edges(char, 40.0, 40.0, run=2), 8, 4, 31, 35)
    plain = margins.margins(char, 8, 4, 31, 35)
    assert found["hold_ui"] == pytest.approx(plain["hold_ui"] - 40 / 500, abs=0.003)
    assert found["setup_ui"] == pytest.approx(plain["setup_ui"], abs=0.003)


def test_dac_out_of_order_still_gives_margins():
    char = characterisation()
    levels = np.array(char["vref"]["levels_v"])
    lsb = levels[1] - levels[0]
    levels[13] = levels[12] - 3 * lsb
    char["vref"]["levels_v"] = list(levels)
    characterise.check(char)
    terms = {term.name: term.value for term in budget.terms(char, 100, 12)}
    assert terms["Vref quantisation"] == pytest.approx(2000 * 3 * lsb, rel=1e-6)
    found = margins.margins(char, 8, 4, 12, 100)
    assert np.isfinite(found["setup_ui"]) and np.isfinite(found["hold_ui"])


def test_clock_offsets_of_the_model_against_the_lane():
    from model import timing

    char = characterisation()
    sampling = char["aperture"]["sampling_ps"] = 40.0
    even, odd = timing.clock_phases_ps(char, 8, 4)
    grid = float(characterise.bit_starts(0))
    t = np.arange(0, 40e-9, 2e-12)

    def clock(phase_ps, shift_ps):
        # rising edges every 2 UI, 20 ps ramps, at the model's pin edge plus shift
        first = grid + (phase_ps - sampling + shift_ps) * 1e-12
        rises = first + 1e-9 * np.arange(-3, 40)
        level = np.zeros_like(t)
        for rise in rises:
            level = np.maximum(level, np.clip((t - rise) / 20e-12 + 0.5, 0, 1) * (t < rise + 0.5e-9))
        return 1.2 * level

    found = agreement.clock_offsets(char, t, clock(even[35], 30.0), clock(odd[35], -12.0), 1.2, 8, 4, 35, 5e-9)
    assert found["even"] == pytest.approx(-30.0, abs=1.0)
    assert found["odd"] == pytest.approx(12.0, abs=1.0)
    with pytest.raises(ValueError):
        agreement.clock_offsets(char, t, np.zeros_like(t), clock(odd[35], 0.0), 1.2, 8, 4, 35, 5e-9)


# the weakest strength whose charged margins meet the limit

def planted_table(passing):
    """An error table of 4 strengths, 64 Vref codes and 256 delay codes, error-free from code 100 to 140 at the
    strengths in passing."""
    found = np.full((4, 64, 256), 10, dtype=int)
    for strength in passing:
        found[strength - 1, :, 100:141] = 0
    return found


def planted_margins(monkeypatch, by_strength):
    seen = []

    def fake(char, length, strength, vref_code, delay_code, found=None):
        seen.append((strength, vref_code, delay_code))
        setup, hold = by_strength[strength]
        return {"setup_ui": setup, "hold_ui": hold}

    monkeypatch.setattr(margins, "margins", fake)
    return seen


@pytest.mark.parametrize("second", [(0.16, 0.14), (0.14, 0.16)])
def test_charged_minimum_strength_needs_setup_and_hold(monkeypatch, second):
    seen = planted_margins(monkeypatch, {1: (0.08, 0.09), 2: second, 3: (0.20, 0.21), 4: (0.25, 0.24)})
    chosen, found = margins.charged_minimum_strength(None, planted_table((1, 2, 3, 4)), 8, 0.15)
    assert chosen == 3
    assert found[2] == second and found[4] == (0.25, 0.24)
    # each strength read at the middle of its passing run
    assert {delay for _, _, delay in seen} == {120}


def test_charged_minimum_strength_takes_the_limit_itself(monkeypatch):
    planted_margins(monkeypatch, {1: (0.08, 0.09), 2: (0.15, 0.15), 3: (0.20, 0.21), 4: (0.25, 0.24)})
    assert margins.charged_minimum_strength(None, planted_table((1, 2, 3, 4)), 8, 0.15)[0] == 2
    assert margins.charged_minimum_strength(None, planted_table((1, 2, 3, 4)), 8, 0.151)[0] == 3


def test_charged_minimum_strength_skips_a_strength_that_never_passes(monkeypatch):
    planted_margins(monkeypatch, {1: (0.30, 0.30), 2: (0.30, 0.30), 3: (0.20, 0.21), 4: (0.25, 0.24)})
    chosen, found = margins.charged_minimum_strength(None, planted_table((3, 4)), 8, 0.15)
    assert chosen == 3 and found[1] is None and found[2] is None


def test_charged_minimum_strength_none_when_no_strength_meets(monkeypatch):
    planted_margins(monkeypatch, {strength: (0.10, 0.12) for strength in range(1, 5)})
    chosen, found = margins.charged_minimum_strength(None, planted_table((1, 2, 3, 4)), 8, 0.15)
    assert chosen is None and len(found) == 4


def test_offset_sigma_takes_the_corner_where_it_measured_more():
    assert budget.offset_sigma_mv(0.709, "ff") == pytest.approx(11.5)
    assert budget.offset_sigma_mv(0.709, "tt") == pytest.approx(11.0)
    assert budget.offset_sigma_mv(0.5, "ff") == pytest.approx(7.0)
    assert budget.offset_sigma_mv(None, "ff") == pytest.approx(11.5)
    with pytest.raises(ValueError):
        budget.offset_sigma_mv(0.5, "nokit")


@pytest.mark.parametrize("corner, launch", [("tt", 13.5), ("ss", 16.0), ("ff", 13.5)])
def test_transmit_sigma_of_strength_1_by_corner(char, corner, launch):
    found = {term.name: term for term in budget.terms(dict(char, corner=corner), 35, 31, 1)}
    assert found["pin launch across the slice"].value == pytest.approx(6.2529 * launch, abs=0.01)

"""Setup and hold margins at trained codes, the BER estimate and the budget table."""

import numpy as np
from scipy.special import log_ndtr, logsumexp

from model import budget, characterise, edges, table, timing

UI_PS = 500.0
PHASE_STEP = 1e-12


def pda(char, length, strength, phases, node="core"):
    """Worst-case 1 and 0 at phases (s after the sampled bit's edge at the driver input), neighbours included."""
    pair = characterise.edge_pair(char, length, strength, node)
    offset = (char["neighbour"]["launch_ps"] - char["launch"]["data_ps"]) * 1e-12
    response = characterise.neighbour(char, length, strength, node)
    return edges.pda_levels(pair, phases, [(response, offset), (response, offset)])


def pda_eyes(char, length, strength, threshold):
    """Worst-case eye height (mV) and width at threshold (UI) at the RX bump and at the slicer input."""
    centre = timing.data_flight_ps(char, length, strength) + UI_PS / 2
    phases = (centre - UI_PS + np.arange(0, 2 * UI_PS, PHASE_STEP * 1e12)) * 1e-12
    found = {}
    for node in ("bump", "core"):
        worst_one, worst_zero = pda(char, length, strength, phases, node)
        _, run = edges.longest_open((worst_one > threshold) & (worst_zero < threshold))
        found[node] = (1e3 * float(np.max(worst_one - worst_zero)), run * PHASE_STEP * 1e12 / UI_PS)
    return found


def slicer_positions(char, length, strength, delay_code, insertion_shift_ps=0.0):
    """Each slicer's sampling instant (ps after the sampled bit's edge at the driver input)."""
    centre = timing.eye_centre_ps(char, length, strength)
    even, odd = timing.clock_phases_ps(char, length, strength, insertion_shift_ps)
    launch = char["launch"]["data_ps"]
    return {name: centre - launch + float(timing.offset_from_centre(phase[delay_code], centre))
            for name, phase in (("even", even), ("odd", odd))}


def margins(char, length, strength, vref_code, delay_code, found=None):
    """Setup and hold margins (UI) of the worse slicer, at Vref moved by the offset either way.

    The eye is the peak-distortion eye at the slicer input with both neighbours, open
    where the worst 1 and the worst 0 clear the threshold by the voltage noise band
    (ripple, supply and thermal). Half of every charged timing term is taken from each
    side. Returns dict(setup_ui, hold_ui, and the parts).
    """
    found = found if found is not None else budget.terms(char, delay_code, vref_code, strength)
    positions = slicer_positions(char, length, strength, delay_code)
    centre = timing.data_flight_ps(char, length, strength) + UI_PS / 2
    phases = (centre - UI_PS + np.arange(0, 2 * UI_PS, PHASE_STEP * 1e12)) * 1e-12
    worst_one, worst_zero = pda(char, length, strength, phases)
    band = sum(term.value for term in found if term.kind == "voltage" and term.seen_in_training) / 2e3
    side_terms = budget.charged(found, "timing") / 2
    threshold = characterise.vref_levels(char)[vref_code]
    shift = budget.offset_each_mv(threshold / char["vdd"], char.get("corner")) / 1e3
    result = {"setup_ui": np.inf, "hold_ui": np.inf, "side_terms_ps": side_terms, "band_mv": band * 1e3,
              "offset_mv": shift * 1e3, "threshold_v": float(threshold)}
    for name, position in positions.items():
        for sign in (1, -1):
            level = threshold + sign * shift
            open_ = (worst_one > level + band) & (worst_zero < level - band)
            index = int(round((position * 1e-12 - phases[0]) / PHASE_STEP))
            if not 0 <= index < phases.size or not open_[index]:
                setup = hold = -side_terms / UI_PS
                left = right = position
            else:
                closed = np.flatnonzero(~open_)
                before = closed[closed < index]
                after = closed[closed > index]
                if before.size == 0 or after.size == 0:
                    raise ValueError("eye open over the whole search, the phase window is too short")
                left = phases[before[-1] + 1] * 1e12
                right = phases[after[0] - 1] * 1e12
                setup = (position - left - side_terms) / UI_PS
                hold = (right - position - side_terms) / UI_PS
            if setup < result["setup_ui"]:
                result.update(setup_ui=setup, setup_slicer=name, setup_edge_ps=left - position)
            if hold < result["hold_ui"]:
                result.update(hold_ui=hold, hold_slicer=name, hold_edge_ps=right - position)
    result["height_mv"] = 1e3 * float(np.max(worst_one - worst_zero))
    return result


def best_codes(found_table, strength):
    """Vref and delay code at the middle of the widest error-free run at the middle of the passing Vref range.

    A stand-in for training's result when it fails; returns None when nothing passes.
    """
    passing = found_table[strength - 1] == 0
    if not passing.any():
        return None
    widths = []
    for vref_code in range(64):
        start, length = edges.longest_open(passing[vref_code])
        widths.append(length)
    widths = np.array(widths)
    rows = np.flatnonzero(widths == widths.max())
    vref_code = int(rows[rows.size // 2])
    start, length = edges.longest_open(passing[vref_code])
    return vref_code, start + length // 2


def charged_minimum_strength(char, found_table, length, limit_ui):
    """Weakest strength whose setup and hold, every term charged, both meet limit_ui at the error table's best
    codes for that strength (the middle of its widest passing run, as training centres it).

    Returns the strength, or None when none meets it, and each strength's (setup_ui, hold_ui), None where
    nothing passes in the table at that strength.
    """
    found = {}
    chosen = None
    for strength in range(1, np.asarray(found_table).shape[0] + 1):
        best = best_codes(found_table, strength)
        if best is None:
            found[strength] = None
            continue
        result = margins(char, length, strength, *best)
        found[strength] = (result["setup_ui"], result["hold_ui"])
        if chosen is None and min(found[strength]) >= limit_ui:
            chosen = strength
    return chosen, found


def fewest_errors(found_table, strength):
    """Vref and delay code with the fewest errors, the middle one of a tie; for a table where nothing passes."""
    counts = np.asarray(found_table)[strength - 1]
    vref_codes, delay_codes = np.nonzero(counts == counts.min())
    middle = vref_codes.size // 2
    return int(vref_codes[middle]), int(delay_codes[middle])


def log_error_rate(margins_v, step_s, index, shift_s, sigma_t, sigma_v):
    """Natural log of the mean error probability of bits sampled at one instant with Gaussian jitter and noise.

    margins_v[bit, point] is each bit's signed margin (V, positive when decided right) on a
    grid of step_s, and the instant lies shift_s after point index. For each bit the
    probability is the sum over grid points of the jitter's mass there times Phi(-margin /
    sigma_v), and the jitter's mass beyond either end of the grid counts as errors.
    """
    margins_v = np.asarray(margins_v, dtype=float)
    if margins_v.ndim != 2 or margins_v.shape[1] < 2 or not np.all(np.isfinite(margins_v)):
        raise ValueError("margins must be a finite array of bits by grid points")
    if step_s <= 0 or sigma_t <= 0 or sigma_v <= 0:
        raise ValueError("grid step and sigmas must be above zero")
    points = (np.arange(margins_v.shape[1]) - index) * step_s - shift_s
    lower = (points - step_s / 2) / sigma_t
    upper = (points + step_s / 2) / sigma_t
    mass = _log_mass(lower, upper)
    beyond = np.logaddexp(log_ndtr(lower[0]), log_ndtr(-upper[-1]))
    per_bit = logsumexp(np.append(mass[None, :] + log_ndtr(-margins_v / sigma_v),
                                  np.full((margins_v.shape[0], 1), beyond), axis=1), axis=1)
    return float(logsumexp(per_bit) - np.log(margins_v.shape[0]))


def _log_mass(lower, upper):
    """log(Phi(upper) - Phi(lower)) elementwise, taken on the side of the tail so deep tails keep their digits."""
    left = upper <= 0
    low = np.where(left, lower, -upper)
    high = np.where(left, upper, -lower)
    return log_ndtr(high) + np.log1p(-np.exp(log_ndtr(low) - log_ndtr(high)))


def log10_ber(char, length, strength, vref_code, delay_code, found=None):
    """Estimated log10 BER at trained codes over the lane's PRBS7 with both neighbours.

    Gaussian noise of the thermal sigma and of the supply noise taken as 7 sigma, and
    Gaussian jitter of the strobe path's share of the same supply noise, around the
    worse slicer with the offset, the ripple and half of the other charged timing terms
    as fixed shifts in their worst direction. The jitter is followed across the whole UI
    about the eye's centre and its mass beyond counts as errors.
    """
    found = found if found is not None else budget.terms(char, delay_code, vref_code, strength)
    supply = char["supply"]
    sigma_v = 1e-3 * np.hypot(budget.THERMAL_SIGMA_MV, budget.SUPPLY_NOISE_MV / 7)
    sigma_t = 1e-12 * supply["ps_per_mv"] * budget.SUPPLY_NOISE_MV / 7
    fixed_t = 1e-12 * sum(term.value for term in found if term.kind == "timing" and term.charged
                          and not term.name.startswith("strobe path")) / 2
    threshold = characterise.vref_levels(char)[vref_code]
    fixed_v = 1e-3 * (budget.offset_each_mv(threshold / char["vdd"], char.get("corner"))
                      + char["vref"]["ripple_mv"] / 2)

    bits, positions, samples, guard = table.bit_samples(char, length, strength, "prbs")
    step = float(positions[1] - positions[0])
    first = positions[0] * 1e12
    centre = timing.eye_centre_ps(char, length, strength)
    even, odd = timing.clock_phases_ps(char, length, strength)
    worst = -np.inf
    for phase in (even[delay_code], odd[delay_code]):
        index, _ = table.sources(phase, centre, first, positions.size)
        for shift in (-fixed_t, fixed_t):
            for level in (threshold - fixed_v, threshold + fixed_v):
                margin = np.where(bits[:, None] == 1, samples - level, level - samples)
                worst = max(worst, log_error_rate(margin, step, index, shift, sigma_t, sigma_v))
    return worst / np.log(10), {"sigma_v_mv": sigma_v * 1e3, "sigma_t_ps": sigma_t * 1e12,
                                "fixed_t_ps": fixed_t * 1e12, "fixed_v_mv": fixed_v * 1e3}


def voltage_left_mv(char, length, strength, delay_code, found):
    """Worst-case eye height at the worse slicer's instant less every charged voltage term."""
    positions = slicer_positions(char, length, strength, delay_code)
    heights = []
    for position in positions.values():
        one, zero = pda(char, length, strength, np.array([position * 1e-12]))
        heights.append(1e3 * float(one[0] - zero[0]))
    return min(heights), min(heights) - budget.charged(found, "voltage")


def budget_rows(char, length, strength, vref_code, delay_code):
    """(name, kind, value, unit, charged, source) for every term at the given codes."""
    return [(term.name, term.kind, term.value, term.unit, term.charged, term.source)
            for term in budget.terms(char, delay_code, vref_code, strength)]

"""Voltage and timing budget: every term with its value and where it comes from."""

from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy import integrate, optimize, stats

from model import characterise

# stated, not measured
SUPPLY_NOISE_MV = 25.0
SLICER_OFFSET_SIGMA_MV = 7.0

# The offset grows towards the top of the Vref range, where only the NMOS pair amplifies ahead of the
# small latch. Each point is a share of VDD and the stated sigma there, held by its own row of slicer_mc;
# the ends were raised from 7 mV to the first fixed-seed run's 7.40 and 10.6 mV, rounded up, and the low end
# again to 8 mV when a second seed set of 32 samples gave 7.92 mV (design notes, Mismatch).
OFFSET_SIGMA_BY_SHARE = ((0.291, 8.0), (0.5, SLICER_OFFSET_SIGMA_MV), (0.709, 11.0))
THERMAL_SIGMA_MV = 2.0
THERMAL_SIGMAS = 7.0

# One ladder serves every slicer, and training sums the checkers of every pin, so the
# trained Vref sits at the middle of the 36 offsets and the worst slicer half their range
# away. The share is that of a one-sided 3 sigma.
SLICERS_ON_LADDER = 36
OFFSET_SHARE = 0.99865
APERTURE_ABOVE_MV = (100.0, 300.0)
APERTURE_EDGE_TOLERANCE_MV = 0.5

# stated mismatch sigmas, each held by an own row to the sigma its mismatch bench measures
# Each is the largest sigma of three fixed-seed sets at tt, rounded up to the next half ps (design notes,
# Mismatch): 32 samples of clock_mc gave 3.43 ps for strobe_rx's duty and 4.70 ps for the tree's even
# against odd spacing. A row that fails raises its sigma to the measured figure, never lowers it.
STROBE_RX_DUTY_SIGMA_PS = 3.5
EVEN_ODD_SKEW_SIGMA_PS = 5.0
SAMPLING_SIGMA_PS = 1.0

# The line's rise less fall is taken at every code one mux carries whole (delay_mc), and the stated sigma
# is the largest of those codes over three seed sets, rounded up to the next half ps. It stands for every
# code, since the trained code moves with the length, the corner and re-centring.
LINE_RISE_FALL_SIGMA_PS = 11.5
LINE_RISE_FALL_CODES = {"even": 160, "odd": 240}

# one strobe_rx, one strobe_delay and one rx_clktree a slice
ONE_INSTANCE_SIGMAS = 3.0

# The transmit half of one pin over 8 mm (tx_mc), at strength 1 and at strength 2. One delay code serves
# every pin, so the launch is charged, like the slicers' sampling instants, at half the range of the pins
# on either side. Each stated sigma is the largest of three fixed-seed sets of 8 samples at tt, rounded up
# to the next half ps (design notes, Mismatch). At strength 1 the launch gave 9.16, 13.17 and 9.73 ps
# (rising bits) and the even bits' width 3.14, 2.49 and 4.94 ps. One segment drives the pad alone there,
# and its slow edge turns its own mismatch into time; at strength 2 the launch gave 4.60, 5.14 and 5.18 ps
# at most and the width 1.70, 1.53 and 2.89 ps, and one set at strengths 3 and 4 gave no more than at 2,
# so strength 2's figures stand for 2 to 4.
TX_PINS = 18
TX_LAUNCH_SIGMA_PS = {1: 13.5, 2: 5.5}
TX_WIDTH_SIGMA_PS = {1: 5.0, 2: 3.0}

# Stated sigmas at ss and ff where one run of make mismatch at that corner measured more than the typical
# corner's stated figure, rounded up to the next half ps (design notes, Mismatch at ss and ff). The rows
# hold the typical figures at tt; at ss and ff the budget charges the larger of the two.
CORNER_SIGMAS_PS = {
    "ss": {"line_rise_fall": 22.0, "even_odd": 5.5, "tx_launch_1": 16.0, "tx_width_1": 12.0, "tx_launch_2": 6.0,
           "tx_width_2": 4.5},
    "ff": {},
}
# the slicer's offset sigma by share of VDD at a corner, where that corner's run measured more
CORNER_OFFSET_SIGMA_MV = {"ff": {0.709: 11.5}}


@dataclass
class Term:
    name: str
    kind: str
    value: float
    source: str
    charged: bool = True
    seen_in_training: bool = False
    noise: bool = False

    @property
    def unit(self):
        return "ps" if self.kind == "timing" else "mV"


def range_probability(count, spread):
    """P(range of count unit normal samples <= spread).

    count times the integral of phi(x) (Phi(x + spread) - Phi(x))^(count - 1) over x.
    """
    if count < 2 or spread < 0:
        raise ValueError("a range needs two samples and a spread of at least 0")

    def density(x):
        return stats.norm.pdf(x) * (stats.norm.cdf(x + spread) - stats.norm.cdf(x)) ** (count - 1)

    return count * integrate.quad(density, -12.0, 12.0, limit=200)[0]


@lru_cache(maxsize=None)
def range_quantile(count, share):
    """Spread (in sigma) that the range of count unit normal samples stays within with the given share."""
    if not 0 < share < 1:
        raise ValueError("share must lie between 0 and 1")
    return optimize.brentq(lambda spread: range_probability(count, spread) - share, 1e-6, 20.0, xtol=1e-9)


def offset_sigmas():
    """Worst slicer's distance from the middle of the ladder's slicers, in offset sigmas."""
    return range_quantile(SLICERS_ON_LADDER, OFFSET_SHARE) / 2


def check_corner(corner):
    """A corner the stated sigmas know, or None for the typical figures alone."""
    if corner is not None and corner not in ("tt", *CORNER_SIGMAS_PS):
        raise ValueError(f"no stated sigmas for corner {corner!r}")
    return corner


def offset_sigma_mv(share=None, corner=None):
    """Stated offset sigma of one slicer with ref at share of VDD, between the stated points, each the larger of
    the typical figure and the corner's; the largest where no share is given."""
    check_corner(corner)
    extra = CORNER_OFFSET_SIGMA_MV.get(corner, {})
    shares, sigmas = zip(*((point, max(sigma, extra.get(point, 0.0))) for point, sigma in OFFSET_SIGMA_BY_SHARE))
    if share is None:
        return max(sigmas)
    if not 0 < share < 1:
        raise ValueError(f"ref at {share} of VDD")
    return float(np.interp(share, shares, sigmas))


def offset_each_mv(share=None, corner=None):
    """Offset of the worst slicer from the trained Vref, either way."""
    return offset_sigmas() * offset_sigma_mv(share, corner)


def sampling_each_ps(corner=None):
    """Sampling instant of the worst slicer from the middle of the ladder's slicers, either way."""
    return offset_sigmas() * stated_sigma_ps("sampling", SAMPLING_SIGMA_PS, corner)


def stated_sigma_ps(key, typical, corner=None):
    """A stated sigma at a corner: the typical figure, or the corner's where it is larger."""
    return max(typical, CORNER_SIGMAS_PS.get(check_corner(corner), {}).get(key, 0.0))


def tx_strength(strength=None):
    """The strength whose transmit sigmas stand for strength: 1 alone, 2 for 2 to 4, 1 (the largest) for None."""
    if strength is None:
        return 1
    if strength not in (1, 2, 3, 4):
        raise ValueError(f"strength {strength!r} is not 1 to 4")
    return 1 if strength == 1 else 2


def launch_sigmas():
    """Worst pin's launch from the middle of the pins on one delay code, in launch sigmas."""
    return range_quantile(TX_PINS, OFFSET_SHARE) / 2


def thermal_mv():
    """Thermal noise as a whole height, 7 sigma a side."""
    return 2 * THERMAL_SIGMAS * THERMAL_SIGMA_MV


def edge_overdrive_mv(ripple_mv):
    """Overdrive the margins leave the slicer at the eye's edge: half of every voltage term training sees."""
    return (ripple_mv + SUPPLY_NOISE_MV + thermal_mv()) / 2


def aperture_overdrives_mv(ripple_mv):
    """Overdrives of the aperture run, from the eye's edge up."""
    return (round(edge_overdrive_mv(ripple_mv), 1), *APERTURE_ABOVE_MV)


def terms(char, delay_code=None, vref_code=None, strength=None):
    """The budget's terms at the given codes and strength (the table's worst step where a code is not given,
    the weakest strength's transmit sigmas where no strength is).

    Each value is the whole width or height that the term takes, shared between the two
    sides of the eye. Terms the training run sees are marked, since the error table
    widens its threshold by them.
    """
    rise, fall = characterise.delay_codes(char)
    steps = np.diff(rise)
    if delay_code is None:
        step = float(steps.max())
    else:
        step = float(steps[min(max(delay_code - 1, 0), 254):min(delay_code + 1, 255)].max())
    levels = characterise.vref_levels(char)
    share = None if vref_code is None else float(levels[vref_code]) / char["vdd"]
    vref_steps = 1000 * np.abs(np.diff(levels))
    if vref_code is None:
        vref_step = float(vref_steps.max())
    else:
        vref_step = float(vref_steps[min(max(vref_code - 1, 0), 62):min(vref_code + 1, 63)].max())
    supply = char.get("supply") or {}
    if "ps_per_mv" not in supply:
        raise characterise.CharacterisationError("no strobe path supply sensitivity in the characterisation")
    ripple = char["vref"].get("ripple_mv")
    if ripple is None:
        raise characterise.CharacterisationError("no Vref ripple in the characterisation")
    edge = edge_overdrive_mv(ripple)
    taken = char["aperture"].get("overdrives_mv")
    if not taken or abs(taken[0] - edge) > APERTURE_EDGE_TOLERANCE_MV:
        raise characterise.CharacterisationError(
            f"aperture taken from {taken[0] if taken else 'an unknown overdrive'} mV, the budget leaves "
            f"{edge:.1f} mV at the eye's edge")
    lane_slope = char["aperture"].get("lane_slope") or {}
    if not np.isfinite(lane_slope.get("aperture_ps", np.nan)):
        raise characterise.CharacterisationError("no aperture at the lane's slope in the characterisation")
    slow = lane_slope["aperture_ps"] > char["aperture"]["aperture_ps"]
    aperture = lane_slope if slow else char["aperture"]
    edge_text = "the lane's slowest edge" if slow else "the stock edge"
    unresolved = aperture.get("unresolved") or {}
    line_skew = float(np.max(np.abs(fall - rise))) if delay_code is None else float(abs(fall[delay_code]
                                                                                      - rise[delay_code]))
    code_text = "all codes" if delay_code is None else f"code {delay_code}"
    corner = char.get("corner")
    duty_sigma = stated_sigma_ps("strobe_rx_duty", STROBE_RX_DUTY_SIGMA_PS, corner)
    line_sigma = stated_sigma_ps("line_rise_fall", LINE_RISE_FALL_SIGMA_PS, corner)
    tree_sigma = stated_sigma_ps("even_odd", EVEN_ODD_SKEW_SIGMA_PS, corner)
    tx = tx_strength(strength)
    launch_sigma = stated_sigma_ps(f"tx_launch_{tx}", TX_LAUNCH_SIGMA_PS[tx], corner)
    width_sigma = stated_sigma_ps(f"tx_width_{tx}", TX_WIDTH_SIGMA_PS[tx], corner)
    strength_text = f"strength {strength}" if strength is not None else "the weakest strength"
    return [
        Term("slicer aperture", "timing", aperture["aperture_ps"],
             f"rx_slicer aperture deck: spread of the decision flip time over {taken[0]:g} to {taken[-1]:g} mV, "
             f"both directions, from the overdrive left at the eye's edge, on {edge_text}, the wider of "
             f"{char['aperture']['aperture_ps']:.1f} and {lane_slope['aperture_ps']:.1f} ps"
             + (f"; the whole search, since {', '.join(unresolved)} did not resolve in it" if unresolved else ""),
             seen_in_training=True),
        Term("strobe path against supply noise", "timing", supply["ps_per_mv"] * SUPPLY_NOISE_MV,
             f"supply-step deck at code {supply['code']}: {supply['ps_per_mv']:.2f} ps/mV times "
             f"{SUPPLY_NOISE_MV:g} mV peak to peak (stated)", seen_in_training=True, noise=True),
        Term("strobe_rx duty error", "timing", char["strobe_rx"]["duty_ps"],
             "kobus.strobe characterise_rx, sign unknown", seen_in_training=True),
        Term("strobe_rx duty mismatch", "timing", ONE_INSTANCE_SIGMAS * duty_sigma,
             f"stated sigma of {duty_sigma:g} ps (clock_mc), one receiver a slice, {ONE_INSTANCE_SIGMAS:g} sigma"),
        Term("delay line rise against fall", "timing", line_skew,
             f"kobus.delayline table at {code_text}; in the odd slicer's phase, not charged again", charged=False),
        Term("delay line rise against fall mismatch", "timing", ONE_INSTANCE_SIGMAS * line_sigma,
             f"stated sigma of {line_sigma:g} ps (delay_mc), taken at codes "
             f"{LINE_RISE_FALL_CODES['even']} (even mux) and {LINE_RISE_FALL_CODES['odd']} (odd mux), the largest "
             f"over the codes of both mux paths, charged at {code_text}, one line a slice, "
             f"{ONE_INSTANCE_SIGMAS:g} sigma"),
        Term("clock tree even against odd", "timing", abs(char["tree"]["duty_ps"]),
             "kobus.rxclock duty error; in the odd slicer's phase, not charged again", charged=False),
        Term("clock tree even against odd mismatch", "timing", ONE_INSTANCE_SIGMAS * tree_sigma,
             f"stated sigma of {tree_sigma:g} ps (clock_mc), one tree a slice, {ONE_INSTANCE_SIGMAS:g} sigma"),
        Term("slicer sampling instant across the slice", "timing", 2 * sampling_each_ps(corner),
             f"stated sigma of {stated_sigma_ps('sampling', SAMPLING_SIGMA_PS, corner):g} ps a slicer (slicer_mc), half the range of {SLICERS_ON_LADDER} "
             f"instants on one trained code ({offset_sigmas():.2f} sigma), as the offset"),
        Term("pin launch across the slice", "timing", 2 * launch_sigmas() * launch_sigma,
             f"stated sigma of {launch_sigma:g} ps a pin for rising and for falling bits at {strength_text} (tx_mc, "
             f"tx_ser8 and tx_driver at strength {tx}, 8 mm), half the range of {TX_PINS} pins on one trained code "
             f"({launch_sigmas():.2f} sigma)"),
        Term("pin bit width mismatch", "timing", ONE_INSTANCE_SIGMAS * width_sigma,
             f"stated sigma of {width_sigma:g} ps of a pin's even bit width at {strength_text} (tx_mc, tx_ser8 and "
             f"tx_driver at strength {tx}, 8 mm), {ONE_INSTANCE_SIGMAS:g} sigma"),
        Term("skew across the slice", "timing", char["tree"]["skew_ps"],
             "kobus.rxclock nearest to farthest slicer clock (no per-bit deskew)"),
        Term("delay quantisation", "timing", 2 * step, f"one step each side, largest step near {code_text}"),
        Term("slicer offset across the ladder", "voltage", 2 * offset_each_mv(share, corner),
             f"stated sigma of {offset_sigma_mv(share, corner):.2f} mV a slicer with ref at "
             f"{'the worst Vref' if share is None else f'{100 * share:.1f} % of VDD'}, half the range of {SLICERS_ON_LADDER} offsets "
             f"({offset_sigmas():.2f} sigma, {100 * OFFSET_SHARE:g} %); the eye is judged at Vref moved by half of it"),
        Term("Vref quantisation", "voltage", 2 * vref_step, "one Vref step each side, kobus.vref table"),
        Term("Vref kickback ripple", "voltage", ripple, "kobus.vref transient with 36 slicers", seen_in_training=True),
        Term("supply noise", "voltage", SUPPLY_NOISE_MV, "stated peak to peak", seen_in_training=True, noise=True),
        Term("thermal noise", "voltage", thermal_mv(),
             f"stated sigma of {THERMAL_SIGMA_MV:g} mV, {THERMAL_SIGMAS:g} sigma a side", seen_in_training=True,
             noise=True),
    ]


def training_bands(char, quiet=False):
    """Half-widths (s, V) around the threshold crossing within which the hardware may decide either way.

    quiet leaves out the stated supply and thermal noise: a supply inside its range that does not move and no
    random noise, which leaves the narrowest closed region between eyes that training can meet.
    """
    found = [term for term in terms(char) if term.seen_in_training and not (quiet and term.noise)]
    timing = sum(term.value for term in found if term.kind == "timing") / 2
    voltage = sum(term.value for term in found if term.kind == "voltage") / 2
    return timing * 1e-12, voltage * 1e-3


def charged(found, kind):
    """Sum of the charged terms of one kind, whole width (ps or mV)."""
    return sum(term.value for term in found if term.kind == kind and term.charged)

"""Voltage and timing budget: every term with its value and where it comes from."""

from dataclasses import dataclass

import numpy as np

from model import characterise

# stated, not measured
SUPPLY_NOISE_MV = 25.0
SLICER_OFFSET_SIGMA_MV = 7.0
THERMAL_SIGMA_MV = 2.0
THERMAL_SIGMAS = 7.0
OFFSET_SIGMAS = 3.0


@dataclass
class Term:
    name: str
    kind: str
    value: float
    source: str
    charged: bool = True
    seen_in_training: bool = False

    @property
    def unit(self):
        return "ps" if self.kind == "timing" else "mV"


def offset_each_mv():
    """3-sigma offset of one slicer from the mean of the pin's two, which the Vref search absorbs."""
    return OFFSET_SIGMAS * SLICER_OFFSET_SIGMA_MV / np.sqrt(2)


def terms(char, delay_code=None, vref_code=None):
    """The budget's terms at the given codes (the table's worst step where a code is not given).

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
    line_skew = float(np.max(np.abs(fall - rise))) if delay_code is None else float(abs(fall[delay_code]
                                                                                      - rise[delay_code]))
    code_text = "all codes" if delay_code is None else f"code {delay_code}"
    return [
        Term("slicer aperture", "timing", char["aperture"]["aperture_ps"],
             "rx_slicer aperture deck: spread of the decision flip time over 40 to 300 mV and both directions",
             seen_in_training=True),
        Term("strobe path against supply noise", "timing", supply["ps_per_mv"] * SUPPLY_NOISE_MV,
             f"supply-step deck at code {supply['code']}: {supply['ps_per_mv']:.2f} ps/mV times "
             f"{SUPPLY_NOISE_MV:g} mV peak to peak (stated)", seen_in_training=True),
        Term("strobe_rx duty error", "timing", char["strobe_rx"]["duty_ps"],
             "kobus.strobe characterise_rx, sign unknown", seen_in_training=True),
        Term("delay line rise against fall", "timing", line_skew,
             f"kobus.delayline table at {code_text}; in the odd slicer's phase, not charged again", charged=False),
        Term("clock tree even against odd", "timing", abs(char["tree"]["duty_ps"]),
             "kobus.rxclock duty error; in the odd slicer's phase, not charged again", charged=False),
        Term("skew across the slice", "timing", char["tree"]["skew_ps"],
             "kobus.rxclock nearest to farthest slicer clock (no per-bit deskew)"),
        Term("delay quantisation", "timing", 2 * step, f"one step each side, largest step near {code_text}"),
        Term("slicer offset, even against odd", "voltage", 2 * offset_each_mv(),
             f"assumed sigma of {SLICER_OFFSET_SIGMA_MV:g} mV a slicer, {OFFSET_SIGMAS:g} sigma, until the mismatch "
             "run exists; the eye is judged at Vref moved by half of it"),
        Term("Vref quantisation", "voltage", 2 * vref_step, "one Vref step each side, kobus.vref table"),
        Term("Vref kickback ripple", "voltage", ripple, "kobus.vref transient with 36 slicers", seen_in_training=True),
        Term("supply noise", "voltage", SUPPLY_NOISE_MV, "stated peak to peak", seen_in_training=True),
        Term("thermal noise", "voltage", THERMAL_SIGMAS * THERMAL_SIGMA_MV,
             f"stated sigma of {THERMAL_SIGMA_MV:g} mV, {THERMAL_SIGMAS:g} sigma", seen_in_training=True),
    ]


def training_bands(char):
    """Half-widths (s, V) around the threshold crossing within which the hardware may decide either way."""
    found = terms(char)
    timing = sum(term.value for term in found if term.kind == "timing" and term.seen_in_training) / 2
    voltage = sum(term.value for term in found if term.kind == "voltage" and term.seen_in_training) / 2
    return timing * 1e-12, voltage * 1e-3


def charged(found, kind):
    """Sum of the charged terms of one kind, whole width (ps or mV)."""
    return sum(term.value for term in found if term.kind == kind and term.charged)

"""Error table of one training window at every strength, Vref code and delay code, and its memory file."""

import json
from pathlib import Path

import numpy as np
from scipy.ndimage import maximum_filter1d, minimum_filter1d

from kobus.prbs import PERIOD, prbs7, prbs7_shifted
from model import budget, characterise, edges, timing

WINDOW_WORDS = 16
WORD_BITS = 16
WINDOW_BITS = WINDOW_WORDS * WORD_BITS
SATURATE = 255
SHAPE = (4, 64, 256)
GRID_PS = 1.0
NEIGHBOUR_CASES = ("prbs", "together", "opposition")

# A window whose received bits change less than this fraction as often as the sent ones
# fails the checker's transition count, which the table shows as a saturated count.
MIN_TRANSITION_FRACTION = 0.5


class TableError(ValueError):
    pass


def neighbour_bits(case, victim):
    """Bits of neighbours a and c for one case: their own PRBS phases, the victim's bits, or their inverse."""
    if case == "prbs":
        offsets = characterise.lane.OFFSET_A, characterise.lane.OFFSET_C
        return [prbs7_shifted(victim.size, offset) for offset in offsets]
    if case == "together":
        return [victim.copy(), victim.copy()]
    if case == "opposition":
        return [1 - victim, 1 - victim]
    raise TableError(f"unknown neighbour case {case!r}")


def sample_grid(char, length, strength, guard_s=0.0):
    """Sampling positions (s from the bench ck1 edge of a bit) across one UI about the bit's centre."""
    centre = timing.eye_centre_ps(char, length, strength) * 1e-12
    ui = characterise.UI
    count = int(round(ui * 1e12 / GRID_PS))
    guard = int(np.ceil(guard_s * 1e12 / GRID_PS))
    return centre - ui / 2 + GRID_PS * 1e-12 * np.arange(-guard, count + guard), guard


def bit_samples(char, length, strength, case="prbs", guard_s=0.0, node="core"):
    """Steady-state waveform at every sampling position of every bit of one PRBS7 period.

    Returns (bits, positions, samples[bit, position], guard), where guard positions at
    each end lie outside the UI, for the timing band.
    """
    bits = prbs7(PERIOD)
    positions, guard = sample_grid(char, length, strength, guard_s)
    ui = characterise.UI
    times = (np.arange(PERIOD)[:, None] * ui + positions[None, :]).ravel()
    order = np.argsort(times)
    response = characterise.neighbour(char, length, strength, node)
    launch = char["neighbour"]["launch_ps"] * 1e-12
    neighbours = [(response, other, launch) for other in neighbour_bits(case, bits)]
    wave = edges.periodic_waveform(characterise.edge_pair(char, length, strength, node), bits,
                                   char["launch"]["data_ps"] * 1e-12, times[order], neighbours)
    samples = np.empty_like(wave)
    samples[order] = wave
    return bits, positions, samples.reshape(PERIOD, positions.size), guard


def decisions(samples, guard, thresholds, band_v):
    """(decided, uncertain)[position, bit, threshold] of every sample against every threshold.

    The guard points at either end of the positions set the timing band: a sample is
    uncertain if the waveform comes within band_v of the threshold anywhere within the
    guard of its position, and decided 1 or 0 otherwise.
    """
    size = 2 * guard + 1
    lowest = minimum_filter1d(samples, size, axis=1, mode="nearest")
    highest = maximum_filter1d(samples, size, axis=1, mode="nearest")
    if guard:
        lowest, highest = lowest[:, guard:-guard], highest[:, guard:-guard]
    thresholds = np.asarray(thresholds)[None, None, :]
    one = lowest[:, :, None] - band_v > thresholds
    zero = highest[:, :, None] + band_v < thresholds
    return np.transpose(one, (1, 0, 2)), np.transpose(~(one | zero), (1, 0, 2))


def checker_count(decided, uncertain, sources, bits):
    """Errors the PRBS7 checker counts in one window, for each threshold.

    Window bit n comes from the even slicer for even n and the odd one for odd n; sources
    gives, for each, its sample position and the pattern bit it samples relative to n.
    The seven bits before the window come in the same way. Flag n is r(n) xor r(n-6) xor
    r(n-7), as in hardware, and any flag that takes an uncertain sample counts as an error.
    """
    n = np.arange(-7, WINDOW_BITS)
    even = n % 2 == 0
    (position_even, shift_even), (position_odd, shift_odd) = sources
    received = np.where(even[:, None], decided[position_even][(n + shift_even) % PERIOD],
                        decided[position_odd][(n + shift_odd) % PERIOD])
    doubt = np.where(even[:, None], uncertain[position_even][(n + shift_even) % PERIOD],
                     uncertain[position_odd][(n + shift_odd) % PERIOD])
    flags = (received[7:] ^ received[1:-6] ^ received[:-7]) | doubt[7:] | doubt[1:-6] | doubt[:-7]
    errors = flags.sum(axis=0)

    # a window that barely toggles fails the checker's transition count
    toggles = np.count_nonzero(received[8:] != received[7:-1], axis=0)
    sent = np.count_nonzero(bits[n % PERIOD][8:] != bits[n % PERIOD][7:-1])
    errors = np.where(toggles < MIN_TRANSITION_FRACTION * sent, SATURATE, errors)
    return np.minimum(errors, SATURATE)


def sources(phase_ps, centre_ps, first_ps, positions):
    """Sample position index and bit shift of a clock edge at phase_ps after the ck1 edge of its bit."""
    ui = characterise.UI * 1e12
    shift = int(np.floor((phase_ps - centre_ps + ui / 2) / ui))
    offset = timing.offset_from_centre(phase_ps, centre_ps)
    return int(np.clip(round((centre_ps + offset - first_ps) / GRID_PS), 0, positions - 1)), shift


def error_table(char, channel_mm, neighbours="prbs", insertion_shift_ps=0.0, bands=None):
    """Checker errors in one window, int array [strength - 1, vref_code, delay_code], saturated at 255.

    neighbours: "prbs" (their own PRBS7 phases, as in the lane), "together" (the victim's
    bits) or "opposition" (its inverse). insertion_shift_ps is added to the strobe path
    at every code. bands are the (timing s, voltage V) half-widths around the threshold
    that count as errors, the budget's training bands when not given.
    """
    characterise.check(char)
    timing_band, voltage_band = budget.training_bands(char) if bands is None else bands
    if timing_band < 0 or voltage_band < 0:
        raise TableError("bands must not be negative")
    thresholds = characterise.vref_levels(char)
    table = np.zeros(SHAPE, dtype=np.int32)
    for strength in range(1, 5):
        # no strobe at strobe_rx's output, or edges that do not settle: every window at this strength fails
        if characterise.unusable(char, channel_mm, strength):
            table[strength - 1] = SATURATE
            continue
        bits, positions, samples, guard = bit_samples(char, channel_mm, strength, neighbours, timing_band)
        decided, uncertain = decisions(samples, guard, thresholds, voltage_band)
        centre = timing.eye_centre_ps(char, channel_mm, strength)
        first = positions[guard] * 1e12
        even, odd = timing.clock_phases_ps(char, channel_mm, strength, insertion_shift_ps)
        for code in range(256):
            picks = [sources(phase, centre, first, decided.shape[0]) for phase in (even[code], odd[code])]
            table[strength - 1, :, code] = checker_count(decided, uncertain, picks, bits)
    return table


def info(char, channel_mm):
    """The description that goes beside a table file."""
    rise, _ = characterise.delay_codes(char)
    return {"channel_mm": channel_mm, "corner": char["corner"], "window_words": WINDOW_WORDS,
            "ui_ps": round(characterise.UI * 1e12, 6), "delay_ps": [float(value) for value in rise - rise[0]],
            "vref_v": [float(value) for value in characterise.vref_levels(char)], "vdd": char["vdd"],
            "codes_per_ui": float(timing.codes_per_ui(char))}


def tables_from_case(path, channel_mm, neighbours="prbs", insertion_shift_ps=0.0, quiet=False):
    """Error table and its description from a committed characterisation; quiet takes the training bands
    with no supply or thermal noise."""
    char = characterise.read_case(path)
    bands = budget.training_bands(char, quiet=True) if quiet else None
    return error_table(char, channel_mm, neighbours, insertion_shift_ps, bands), info(char, channel_mm)


# memory file

INFO_KEYS = ("channel_mm", "corner", "window_words", "ui_ps", "delay_ps", "vref_v", "vdd", "codes_per_ui")


def address(strength, vref_code, delay_code):
    return ((strength - 1) * 64 + vref_code) * 256 + delay_code


def write_memh(path, table, info):
    """65,536 lines of two hex digits, and the description as JSON beside it."""
    table = np.asarray(table)
    if table.shape != SHAPE or not np.issubdtype(table.dtype, np.integer):
        raise TableError(f"table of shape {table.shape} and type {table.dtype}, not integers of shape {SHAPE}")
    if table.min() < 0 or table.max() > SATURATE:
        raise TableError("table holds counts outside 0 to 255")
    missing = [key for key in INFO_KEYS if key not in info]
    if missing:
        raise TableError(f"description lacks {missing}")
    path = Path(path)
    path.write_text("".join(f"{value:02x}\n" for value in table.reshape(-1)))
    path.with_suffix(".json").write_text(json.dumps(info, indent=1) + "\n")
    return path


def read_memh(path):
    """Table and description written by write_memh; raises on a missing or garbled file."""
    path = Path(path)
    side = path.with_suffix(".json")
    if not path.is_file() or not side.is_file():
        raise FileNotFoundError(f"no table at {path} or no description at {side}")
    lines = path.read_text().splitlines()
    if len(lines) != int(np.prod(SHAPE)):
        raise TableError(f"{path}: {len(lines)} lines where {int(np.prod(SHAPE))} are needed")
    try:
        values = np.array([int(line, 16) if len(line) == 2 else -1 for line in lines], dtype=np.int32)
    except ValueError:
        raise TableError(f"{path}: a line is not two hex digits") from None
    if np.any(values < 0):
        raise TableError(f"{path}: a line is not two hex digits")
    try:
        description = json.loads(side.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{side}: not JSON ({error})") from None
    missing = [key for key in INFO_KEYS if key not in description]
    if missing:
        raise TableError(f"{side}: description lacks {missing}")
    if len(description["delay_ps"]) != 256 or len(description["vref_v"]) != 64:
        raise TableError(f"{side}: delay or Vref list of the wrong length")
    return values.reshape(SHAPE), description

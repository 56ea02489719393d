"""Double-edge superposition of transistor step responses, and the peak-distortion eye."""

from dataclasses import dataclass, field

import numpy as np

UI = 500e-12
SETTLE_FRACTION = 0.05
MIN_SWING = 0.2


def _grid(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 8 or not np.all(np.isfinite(time)):
        raise ValueError("response grid must be a finite 1-D array of at least 8 points")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise ValueError("response grid is not uniform and increasing")
    return time


def _wave(values, time, name):
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} does not match its time grid or holds NaN")
    return values


@dataclass
class EdgePair:
    """Rising and falling step responses of one node, on a grid (s) from the input step's 50 % point.

    after_runs maps (+1 or -1, run) to what an edge of that direction adds to its step
    response when it follows a run of only that many bits, on the same grid, zero at both ends.
    """

    time: np.ndarray
    rise: np.ndarray
    fall: np.ndarray
    after_runs: dict = field(default_factory=dict)

    def __post_init__(self):
        self.time = _grid(self.time)
        self.rise = _wave(self.rise, self.time, "rising response")
        self.fall = _wave(self.fall, self.time, "falling response")
        for (sign, run), wave in list(self.after_runs.items()):
            if sign not in (1, -1) or int(run) != run or run < 1:
                raise ValueError(f"no edge direction {sign} or run {run} for a correction")
            self.after_runs[(sign, run)] = _wave(wave, self.time, f"correction after a run of {run}")
        swing = self.rise[-1] - self.rise[0]
        if swing < MIN_SWING or self.fall[0] - self.fall[-1] < MIN_SWING:
            raise ValueError("rising response does not rise or falling response does not fall (edges swapped?)")

        # both edges must settle to the other's start, else the window is short or the run garbled
        if max(abs(self.rise[0] - self.fall[-1]), abs(self.rise[-1] - self.fall[0])) > SETTLE_FRACTION * swing:
            raise ValueError("rising and falling responses do not settle to each other's levels")

    @property
    def low(self):
        return 0.5 * (self.rise[0] + self.fall[-1])

    @property
    def high(self):
        return 0.5 * (self.rise[-1] + self.fall[0])

    def level(self, bit):
        return self.high if bit else self.low

    def steps(self, tau):
        """Deviation of each edge from its start at delays tau, held at its final value past the window."""
        rise = np.interp(tau, self.time, self.rise - self.rise[0], left=0.0)
        fall = np.interp(tau, self.time, self.fall - self.fall[0], left=0.0)
        return rise, fall


@dataclass
class Crosstalk:
    """A neighbour's rising and falling responses at the victim node, victim held low and held high.

    Each array is the deviation from the victim's quiet level, on a grid (s) from the
    neighbour's 50 % point.
    """

    time: np.ndarray
    rise_low: np.ndarray
    fall_low: np.ndarray
    rise_high: np.ndarray
    fall_high: np.ndarray

    def __post_init__(self):
        self.time = _grid(self.time)
        for name in ("rise_low", "fall_low", "rise_high", "fall_high"):
            wave = _wave(getattr(self, name), self.time, name)
            setattr(self, name, wave - wave[0])

    def steps(self, tau, victim_high):
        rise = self.rise_high if victim_high else self.rise_low
        fall = self.fall_high if victim_high else self.fall_low
        return np.interp(tau, self.time, rise, left=0.0), np.interp(tau, self.time, fall, left=0.0)


def transitions(bits):
    """Indices k where bit k differs from bit k - 1, and +1 for a rise or -1 for a fall."""
    bits = np.asarray(bits).astype(int)
    if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D sequence of 0 and 1")
    index = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    return index, np.where(bits[index] == 1, 1, -1)


def _add_steps(times, starts, signs, response_time, rise, fall, out):
    """Add each edge's response, held at its final value after the window, into out at times."""
    span = response_time[-1]
    tails = np.zeros(times.size + 1)
    for start, sign in zip(starts, signs):
        wave = rise if sign > 0 else fall
        low = np.searchsorted(times, start + response_time[0])
        high = np.searchsorted(times, start + span, side="right")
        if high > low:
            out[low:high] += np.interp(times[low:high] - start, response_time, wave)
        tails[high] += wave[-1]
    out += np.cumsum(tails)[:-1]


def _add_windows(times, starts, response_time, wave, out):
    """Add wave at each start into out at times, nothing outside its window."""
    for start in starts:
        low = np.searchsorted(times, start + response_time[0])
        high = np.searchsorted(times, start + response_time[-1], side="right")
        if high > low:
            out[low:high] += np.interp(times[low:high] - start, response_time, wave)


def superpose_edges(edges, starts, signs, runs, times, start_level):
    """Victim waveform at times for edges at starts (s) with signs, each after a run of runs bits."""
    times = np.asarray(times, dtype=float)
    starts, signs, runs = (np.asarray(values) for values in (starts, signs, runs))
    out = np.full(times.size, float(start_level))
    _add_steps(times, starts, signs, edges.time, edges.rise - edges.rise[0], edges.fall - edges.fall[0], out)
    for (sign, run), wave in edges.after_runs.items():
        _add_windows(times, starts[(signs == sign) & (runs == run)], edges.time, wave, out)
    return out


def superpose(edges, bits, first_edge, times, ui=UI):
    """Victim waveform at times for bits whose bit k starts at first_edge + k ui.

    Bits before the first are taken as bits[0] held for ever.
    """
    index, signs = transitions(bits)
    # the first edge follows the held start, a run longer than any correction
    runs = np.diff(np.concatenate(([-np.iinfo(int).max // 2], index)))
    return superpose_edges(edges, first_edge + index * ui, signs, runs, times, edges.level(int(bits[0])))


def crosstalk(neighbour, bits, first_edge, times, victim, ui=UI):
    """A neighbour's contribution at times, blended between its held-low and held-high responses.

    victim is the victim's own waveform at times as a fraction of its swing (0 low, 1 high).
    """
    times = np.asarray(times, dtype=float)
    index, signs = transitions(bits)
    starts = first_edge + index * ui
    low = np.zeros(times.size)
    high = np.zeros(times.size)
    _add_steps(times, starts, signs, neighbour.time, neighbour.rise_low, neighbour.fall_low, low)
    _add_steps(times, starts, signs, neighbour.time, neighbour.rise_high, neighbour.fall_high, high)
    fraction = np.clip(victim, 0.0, 1.0)
    return low + fraction * (high - low)


def waveform(edges, bits, first_edge, times, neighbours=(), ui=UI):
    """Victim waveform with each (Crosstalk, bits, first_edge) of neighbours added."""
    victim = superpose(edges, bits, first_edge, times, ui)
    fraction = (victim - edges.low) / (edges.high - edges.low)
    total = victim.copy()
    for response, neighbour_bits, neighbour_edge in neighbours:
        total += crosstalk(response, neighbour_bits, neighbour_edge, times, fraction, ui)
    return total


def periodic_waveform(edges, bits, first_edge, times, neighbours=(), ui=UI, periods=3):
    """Steady state of a pattern repeated for ever, at times inside the pattern's first period.

    The pattern and every neighbour's bits are repeated `periods` times and the last
    period is read, so the responses of earlier periods have settled into it.
    """
    bits = np.asarray(bits)
    period = bits.size * ui
    late = np.asarray(times, dtype=float) + (periods - 1) * period
    repeated = [(response, np.tile(np.asarray(other), periods), edge) for response, other, edge in neighbours]
    for _, other, _ in repeated:
        if other.size != bits.size * periods:
            raise ValueError("a neighbour's pattern differs in length from the victim's")
    return waveform(edges, np.tile(bits, periods), first_edge, late, repeated, ui)


# peak-distortion analysis

def _chain(steps_rise, steps_fall, start_levels, fixed, worst, corrections=(), longest=0):
    """Best (worst-case) sum over a bit chain, by dynamic programming.

    steps_rise[j] and steps_fall[j] hold the contribution of a rise or fall at boundary j
    (arrays over sample phases). start_levels gives the settled level before boundary 0
    for each bit value. fixed maps a boundary index to the bit it must begin. worst is
    np.minimum or np.maximum. corrections[j], when given, maps (sign, run) to what an edge
    at boundary j adds after a run of run bits, for runs up to longest; the state then
    carries the length of the present run, with longest + 1 standing for any longer run
    (and for the settled start).
    """
    blocked = np.inf if worst is np.minimum else -np.inf
    shape = np.shape(steps_rise[0])
    cap = longest + 1
    cost = np.full((2, cap) + shape, blocked)
    for bit in (0, 1):
        cost[bit, cap - 1] = start_levels[bit]
    for j in range(len(steps_rise)):
        new = np.full_like(cost, blocked)
        for bit in (0, 1):
            # the bit goes on, its run one longer
            new[bit, 1:] = cost[bit, :-1]
            new[bit, cap - 1] = worst(new[bit, cap - 1], cost[bit, cap - 1])

            # the bit changes, after a run of run bits
            sign = 1 if bit == 0 else -1
            step = steps_rise[j] if sign > 0 else steps_fall[j]
            for run in range(1, cap + 1):
                added = step + (corrections[j].get((sign, run), 0.0) if run <= longest else 0.0)
                new[1 - bit, 0] = worst(new[1 - bit, 0], cost[bit, run - 1] + added)
        cost = new
        if j in fixed:
            cost[1 - fixed[j]] = blocked
    return worst.reduce(cost.reshape((2 * cap,) + shape), axis=0)


def pda_levels(edges, phases, neighbours=(), ui=UI, before=None, after=2):
    """Worst-case 1 and 0 at each sampling phase (s after the sampled bit's edge at the driver input).

    The sampled bit starts at boundary 0 and earlier bits reach back over the whole
    response window. Each edge that follows a short run carries its correction from
    edges.after_runs, so the worst pattern is sought over the run lengths as well.
    neighbours are (Crosstalk, offset) pairs whose bits change at offset + k ui; each
    takes its own worst pattern, with the response that belongs to the victim's sampled level.
    """
    phases = np.asarray(phases, dtype=float)
    if before is None:
        before = int(np.ceil((edges.time[-1] - edges.time[0]) / ui)) + 2
    boundaries = np.arange(-before, after + 1)
    sampled = int(np.flatnonzero(boundaries == 0)[0])
    rises, falls = zip(*(edges.steps(phases - k * ui) for k in boundaries))
    longest = max((run for _, run in edges.after_runs), default=0)
    corrections = [{key: np.interp(phases - k * ui, edges.time, wave, left=0.0, right=0.0)
                    for key, wave in edges.after_runs.items()} for k in boundaries]
    levels = (edges.low, edges.high)
    worst_one = _chain(rises, falls, levels, {sampled: 1}, np.minimum, corrections, longest)
    worst_zero = _chain(rises, falls, levels, {sampled: 0}, np.maximum, corrections, longest)

    for response, offset in neighbours:
        span = int(np.ceil((response.time[-1] - response.time[0]) / ui)) + 2
        other = np.arange(-span, after + 1)
        for victim_high in (True, False):
            rises, falls = zip(*(response.steps(phases - offset - k * ui, victim_high) for k in other))
            if victim_high:
                worst_one = worst_one + _chain(rises, falls, (0.0, 0.0), {}, np.minimum)
            else:
                worst_zero = worst_zero + _chain(rises, falls, (0.0, 0.0), {}, np.maximum)
    return worst_one, worst_zero


def longest_open(flags):
    """Start index and length of the longest run of True (not cyclic)."""
    flags = np.asarray(flags, dtype=bool)
    if not flags.any():
        return 0, 0
    edges = np.diff(np.concatenate(([0], flags.astype(int), [0])))
    starts = np.flatnonzero(edges == 1)
    lengths = np.flatnonzero(edges == -1) - starts
    best = int(np.argmax(lengths))
    return int(starts[best]), int(lengths[best])


def pda_eye(edges, phases, threshold, neighbours=(), ui=UI, band=0.0):
    """Worst-case eye over phases: height, and the open span at threshold with a noise band each side.

    Returns dict(height, height_phase, width, left, right, worst_one, worst_zero), times in s;
    left and right are the phases at the ends of the longest open run.
    """
    phases = np.asarray(phases, dtype=float)
    worst_one, worst_zero = pda_levels(edges, phases, neighbours, ui)
    heights = worst_one - worst_zero
    top = int(np.argmax(heights))
    start, length = longest_open((worst_one > threshold + band) & (worst_zero < threshold - band))
    step = phases[1] - phases[0]
    return dict(height=float(heights[top]), height_phase=float(phases[top]),
                width=length * step, left=float(phases[start]) if length else float("nan"),
                right=float(phases[start + length - 1]) if length else float("nan"),
                worst_one=worst_one, worst_zero=worst_zero)

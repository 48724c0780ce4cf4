import math

import numpy as np


class LoError(RuntimeError):
    """LO waveforms are unusable or the measurement found nothing."""


# input checks

def _signal(name, value, length=None):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise LoError(f"{name}: not a real array ({error})") from None
    if array.ndim != 1:
        raise LoError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < 2:
        raise LoError(f"{name}: {array.size} samples, at least 2 needed")
    if not np.all(np.isfinite(array)):
        raise LoError(f"{name}: contains a value that is not finite")
    if length is not None and array.size != length:
        raise LoError(f"{name}: {array.size} samples against {length} time points")
    return array


def _time(t):
    t = _signal("t", t)
    if np.any(np.diff(t) < 0):
        raise LoError("t: time goes backwards")
    return t


def _phases(t, phases):
    if len(phases) != 4:
        raise LoError(f"expected four LO phases, got {len(phases)}")
    return [_signal(f"lo{index}", phase, len(t)) for index, phase in enumerate(phases)]


def _window(t, t_start, t_stop):
    if not t_start < t_stop:
        raise LoError(f"empty window {t_start:g} to {t_stop:g} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise LoError(f"window {t_start:g} to {t_stop:g} s lies outside the record "
                      f"({t[0]:g} to {t[-1]:g} s)")


# edges and levels

def crossings(t, x, level, direction):
    """Times at which x crosses level, rising (+1) or falling (-1), linearly interpolated."""
    t = _time(t)
    x = _signal("x", x, len(t))
    if direction not in (1, -1):
        raise LoError(f"direction must be +1 or -1, got {direction!r}")
    # one test for both directions, so that rises and falls alternate even
    # where a sample sits exactly on the level
    above = x > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    x0, x1 = x[index], x[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (t1 - t0) * (level - x0) / (x1 - x0)


def high_intervals(t, x, level, t_start, t_stop):
    """Intervals inside [t_start, t_stop] where x is above level, as an (n, 2) array."""
    t = _time(t)
    x = _signal("x", x, len(t))
    _window(t, t_start, t_stop)
    rises = list(crossings(t, x, level, 1))
    falls = list(crossings(t, x, level, -1))
    if x[0] > level:
        rises.insert(0, t[0])
    if x[-1] > level:
        falls.append(t[-1])
    intervals = np.column_stack([rises, falls]) if rises else np.zeros((0, 2))
    intervals = np.clip(intervals, t_start, t_stop)
    return intervals[intervals[:, 1] > intervals[:, 0]]


def whole_periods(t_start, t_stop, period):
    """The longest window from t_start that holds a whole number of periods."""
    if not period > 0:
        raise LoError(f"period must be positive, got {period!r}")
    count = math.floor((t_stop - t_start) / period * (1 + 1e-9))
    if count < 1:
        raise LoError(f"{t_stop - t_start:g} s holds no whole period of {period:g} s")
    return t_start, t_start + count * period


def period_from_edges(t, x, level, t_start, t_stop):
    """Mean spacing of the rising edges of x inside the window."""
    edges = crossings(t, x, level, 1)
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if len(edges) < 2:
        raise LoError(f"{len(edges)} rising edges in the window, at least 2 needed for a period")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def high_fraction(t, x, level, t_start, t_stop):
    """Share of [t_start, t_stop] that x spends above level."""
    intervals = high_intervals(t, x, level, t_start, t_stop)
    return float(np.sum(intervals[:, 1] - intervals[:, 0]) / (t_stop - t_start))


def largest_overlap(t, a, b, level, t_start, t_stop):
    """Longest stretch inside the window where a and b are both above level, 0 if none."""
    first = high_intervals(t, a, level, t_start, t_stop)
    second = high_intervals(t, b, level, t_start, t_stop)
    longest = 0.0
    for start_a, stop_a in first:
        for start_b, stop_b in second:
            longest = max(longest, min(stop_a, stop_b) - max(start_a, start_b))
    return longest


def transition_times(t, x, low, high, direction, t_start, t_stop):
    """Durations of the low-to-high (or high-to-low) passages that start inside the window."""
    if not low < high:
        raise LoError(f"low level {low:g} is not below high level {high:g}")
    first_level, second_level = (low, high) if direction == 1 else (high, low)
    starts = crossings(t, x, first_level, direction)
    ends = crossings(t, x, second_level, direction)
    durations = []
    for start in starts[(starts >= t_start) & (starts <= t_stop)]:
        later = ends[ends > start]
        if len(later):
            durations.append(later[0] - start)
    if not durations:
        raise LoError("no complete transition in the window")
    return np.array(durations)


# four-phase figures

def phase_rises(t, phases, level, period, t_start, t_stop):
    """Rising edges of each phase over whole periods; every phase must rise once a period."""
    t = _time(t)
    phases = _phases(t, phases)
    _window(t, t_start, t_stop)
    start, stop = whole_periods(t_start, t_stop, period)
    count = round((stop - start) / period)
    rises = []
    for index, phase in enumerate(phases):
        edges = crossings(t, phase, level, 1)
        edges = edges[(edges >= start) & (edges < stop)]
        if len(edges) != count:
            raise LoError(f"lo{index} rises {len(edges)} times in {count} LO periods")
        rises.append(edges)
    return rises


def quarter_skew(t, phases, level, period, t_start, t_stop):
    """Each phase's mean rising-edge offset from its ideal quarter-period slot.

    Phase r belongs at r/4 of a period after lo0; the common offset of the
    four is removed, so the result sums to zero.
    """
    rises = phase_rises(t, phases, level, period, t_start, t_stop)
    reference = rises[0][0]
    offsets = []
    for index, edges in enumerate(rises):
        error = edges - reference - index * period / 4
        error = (error + period / 2) % period - period / 2
        offsets.append(np.mean(error))
    offsets = np.array(offsets)
    return offsets - np.mean(offsets)


def phase_widths(t, phases, level, period, t_start, t_stop):
    """Each phase's time above level as a fraction of the LO period, over whole periods."""
    t = _time(t)
    phases = _phases(t, phases)
    start, stop = whole_periods(t_start, t_stop, period)
    _window(t, start, stop)
    widths = np.array([high_fraction(t, phase, level, start, stop) for phase in phases])
    if np.any(widths <= 0):
        raise LoError(f"lo{int(np.argmin(widths))} never rises above {level:g} V")
    return widths


def worst_width(widths):
    """The phase width (fraction of a period) furthest from a quarter."""
    widths = _signal("widths", widths)
    return float(widths[np.argmax(np.abs(widths - 0.25))])


def adjacent_overlap(t, phases, level, period, t_start, t_stop):
    """Largest overlap above level of lo(r) with lo(r+1), lo3 with lo0 included."""
    t = _time(t)
    phases = _phases(t, phases)
    start, stop = whole_periods(t_start, t_stop, period)
    _window(t, start, stop)
    return max(largest_overlap(t, phases[index], phases[(index + 1) % 4], level, start, stop)
               for index in range(4))


def iq_gain_db(widths):
    """I over Q baseband gain of a 25% mixer from the four phase widths (fractions of a period).

    The gain of one channel scales with sin(pi * width); I takes lo0 and lo2,
    Q takes lo1 and lo3.
    """
    widths = _signal("widths", widths)
    if widths.size != 4:
        raise LoError(f"expected four widths, got {widths.size}")
    if np.any(widths <= 0) or np.any(widths >= 1):
        raise LoError(f"widths must lie between 0 and 1 of a period, got {widths}")
    gain = np.sin(np.pi * widths)
    return float(20 * np.log10((gain[0] + gain[2]) / (gain[1] + gain[3])))


def image_rejection_db(gain_db):
    """Image rejection left by an I/Q gain imbalance alone (no phase error)."""
    ratio = 10 ** (gain_db / 20)
    if ratio == 1:
        raise LoError("no gain imbalance: image rejection is unbounded")
    return float(20 * np.log10(abs((1 + ratio) / (1 - ratio))))


# alignment of two generators

def phase_index(t, phases, times, level):
    """Which phase is high at each of the given times; fails where none or several are."""
    t = _time(t)
    phases = _phases(t, phases)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise LoError("a sample time lies outside the record")
    values = np.array([np.interp(times, t, phase) for phase in phases])
    high = values > level
    count = np.sum(high, axis=0)
    if np.any(count != 1):
        bad = times[np.argmax(count != 1)]
        raise LoError(f"{int(count[np.argmax(count != 1)])} phases high at {bad:g} s, one expected")
    return np.argmax(high, axis=0)


def quiet_start(t, phases, level, period, after):
    """A window start midway between two phase rises, within an eighth of a period of after.

    A whole-period window that opened on a rising edge could count that edge
    once or not at all, depending on a fraction of a picosecond.
    """
    t = _time(t)
    phases = _phases(t, phases)
    rises = np.sort(np.concatenate([crossings(t, phase, level, 1) for phase in phases]))
    rises = rises[rises >= after]
    if rises.size == 0:
        raise LoError(f"no phase rises after {after:g} s")
    return rises[0] - period / 8


def start_offset(t, phases_a, phases_b, level, period, t_start, t_stop):
    """Phase of copy b behind copy a in quarter periods (0 when both started together).

    Both copies are sampled in the middle of each of copy a's quarter periods
    inside the window; the offset must be the same at every sample.
    """
    rises = phase_rises(t, phases_a, level, period, t_start, t_stop)
    times = np.sort(np.concatenate(rises)) + period / 8
    times = times[times <= t_stop]
    index_a = phase_index(t, phases_a, times, level)
    index_b = phase_index(t, phases_b, times, level)
    offsets = np.unique((index_a - index_b) % 4)
    if offsets.size != 1:
        raise LoError(f"copy b is not locked to copy a (quarter offsets {offsets.tolist()})")
    return int(offsets[0])

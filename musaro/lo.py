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


# conduction of the mixer switch

# a switch below this share of its on conductance counts as off
OFF_SHARE = 1e-3

def conduction_curve(gate_v, current, vdd):
    """Switch conductance against gate voltage, normalised to its value with the gate at vdd.

    The sweep must rise monotonically, start where the switch is off and end
    at vdd; the current is that of a small fixed drain offset, so it is
    proportional to the conductance.
    """
    gate = _signal("gate_v", gate_v)
    conductance = np.abs(_signal("current", current, len(gate)))
    if np.any(np.diff(gate) <= 0):
        raise LoError("gate sweep does not rise monotonically")
    if abs(gate[-1] - vdd) > 1e-3 * vdd:
        raise LoError(f"gate sweep ends at {gate[-1]:g} V, not at vdd ({vdd:g} V)")
    if not conductance[-1] > 0:
        raise LoError("the switch does not conduct with its gate at vdd")
    share = conductance / conductance[-1]
    if share[0] > OFF_SHARE:
        raise LoError(f"the switch already conducts {share[0]:.3g} of its on value at {gate[0]:g} V, "
                      "where the sweep starts")
    return gate, share


def conduction_level(gate_v, share, fraction=0.1):
    """Lowest gate voltage at which the normalised conductance reaches fraction."""
    gate = _signal("gate_v", gate_v)
    share = _signal("share", share, len(gate))
    if share[0] >= fraction:
        raise LoError(f"the switch conducts {share[0]:.3g} of its on value with its gate at {gate[0]:g} V")
    index = int(np.argmax(share >= fraction))
    if share[index] < fraction:
        raise LoError(f"the switch never reaches {fraction:g} of its on value")
    g0, g1 = share[index - 1], share[index]
    v0, v1 = gate[index - 1], gate[index]
    return float(v0 + (v1 - v0) * (fraction - g0) / (g1 - g0))


def conduction_windows(t, phases, gate_v, share, period, t_start, t_stop):
    """Complex fundamental of each switch's conductance over whole LO periods.

    Each gate waveform is turned into conductance through the swept curve,
    which holds its end value beyond the sweep.
    """
    t = _time(t)
    phases = _phases(t, phases)
    gate = _signal("gate_v", gate_v)
    share = _signal("share", share, len(gate))
    start, stop = whole_periods(t_start, t_stop, period)
    _window(t, start, stop)
    grid = start + (np.arange(round((stop - start) / period * 2000)) + 0.5) * period / 2000
    rotation = np.exp(-2j * np.pi * grid / period)
    return np.array([np.mean(np.interp(np.interp(grid, t, phase), gate, share) * rotation)
                     for phase in phases])


def image_db(windows):
    """Image over wanted of I + jQ in dB, I from lo0 against lo2 and Q from lo1 against lo3."""
    windows = np.asarray(windows)
    if windows.shape != (4,) or not np.all(np.isfinite(windows)):
        raise LoError(f"expected four finite phase windows, got {windows!r}")
    if not np.all(np.abs(windows) > 0):
        raise LoError("a phase window has no fundamental")
    i_channel = np.conj(windows[0] - windows[2])
    q_channel = np.conj(windows[1] - windows[3])
    upper = abs(i_channel + 1j * q_channel)
    lower = abs(np.conj(i_channel) + 1j * np.conj(q_channel))
    wanted, image = max(upper, lower), min(upper, lower)
    if not wanted > 0:
        raise LoError("the phase windows give no wanted sideband")
    # an exact quadrature leaves no image at all; report it 300 dB down
    return float(20 * np.log10(max(image / wanted, 1e-15)))


def dead_time(t, phases, level, period, t_start, t_stop):
    """Longest stretch inside whole periods where no phase is above level, 0 if none.

    Gaps cut by the window's ends are left out; every handover appears whole
    in the other periods.
    """
    t = _time(t)
    phases = _phases(t, phases)
    start, stop = whole_periods(t_start, t_stop, period)
    _window(t, start, stop)
    intervals = np.concatenate([high_intervals(t, phase, level, start, stop) for phase in phases])
    if intervals.shape[0] == 0:
        raise LoError(f"no phase rises above {level:g} V in the window")
    intervals = intervals[np.argsort(intervals[:, 0])]
    covered = np.maximum.accumulate(intervals[:, 1])
    gaps = intervals[1:, 0] - covered[:-1]
    return float(max(gaps.max(initial=0.0), 0.0))


# width balance

# a slot's last pulse, lo3's, may run this many periods past the slot's start
SLOT_REACH = 1.25

def period_widths(t, phases, level, period, anchor, t_start, t_stop):
    """Each phase's width in every LO period, as fractions of a period.

    Periods are slots of one period that open an eighth of a period before
    anchor plus a whole number of periods, where anchor is a settled rise of
    lo0, so that each slot holds one rise of every phase. Returns the slot
    starts and an (n, 4) array whose rows are NaN where a phase does not
    rise exactly once in the slot or its pulse does not end before the next.
    Only slots whose pulses can end inside the window are returned.
    """
    t = _time(t)
    phases = _phases(t, phases)
    _window(t, t_start, t_stop)
    if not period > 0:
        raise LoError(f"period must be positive, got {period!r}")
    first = anchor - period / 8 - math.floor((anchor - period / 8 - t_start) / period) * period
    count = math.floor(((t_stop - first) / period - SLOT_REACH) * (1 + 1e-9)) + 1
    if count < 1:
        raise LoError(f"{t_stop - t_start:g} s holds no LO period slot")
    starts = first + period * np.arange(count)
    widths = np.full((count, 4), np.nan)
    for index, phase in enumerate(phases):
        rises = crossings(t, phase, level, 1)
        falls = crossings(t, phase, level, -1)
        slot = np.floor((rises - first) / period).astype(int)
        for number in range(count):
            inside = rises[slot == number]
            if inside.size != 1:
                continue
            later = falls[falls > inside[0]]
            following = rises[rises > inside[0]]
            if later.size and (following.size == 0 or later[0] < following[0]):
                widths[number, index] = (later[0] - inside[0]) / period
    return starts, widths


def width_difference(widths):
    """(w0 + w2 - w1 - w3) / 2 of each row of four widths."""
    widths = np.asarray(widths, dtype=float)
    if widths.ndim != 2 or widths.shape[1] != 4:
        raise LoError(f"expected rows of four widths, got shape {widths.shape}")
    return (widths[:, 0] + widths[:, 2] - widths[:, 1] - widths[:, 3]) / 2


def in_window(starts, period, t_start, t_stop):
    """Which slots, with their pulses, lie inside the window."""
    margin = 1e-6 * period
    return (np.asarray(starts) >= t_start - margin) & (np.asarray(starts) + SLOT_REACH * period <= t_stop + margin)


def settled_value(starts, values, period, t_start, t_stop):
    """Mean of the per-period values whose slots and pulses lie wholly inside the window."""
    starts = np.asarray(starts, dtype=float)
    values = np.asarray(values, dtype=float)
    if starts.shape != values.shape or starts.ndim != 1:
        raise LoError("slot starts and values differ in shape")
    inside = in_window(starts, period, t_start, t_stop)
    if not np.any(inside):
        raise LoError(f"no whole LO period between {t_start:g} and {t_stop:g} s")
    if np.any(np.isnan(values[inside])):
        raise LoError(f"a phase misses a pulse in the settled window from {t_start:g} s")
    return float(np.mean(values[inside]))


def settling_time(starts, values, final, tolerance, period, t_ref, t_stop):
    """From t_ref until the per-period values enter and stay within tolerance of final.

    A period counts as outside the band when its value is off or missing;
    the result is the end of the last such slot before t_stop, and 0 when
    every slot after t_ref is inside. Fails when the last slot is outside.
    """
    starts = np.asarray(starts, dtype=float)
    values = np.asarray(values, dtype=float)
    if starts.shape != values.shape or starts.ndim != 1:
        raise LoError("slot starts and values differ in shape")
    if not tolerance > 0:
        raise LoError(f"tolerance must be positive, got {tolerance!r}")
    chosen = in_window(starts, period, -np.inf, t_stop) & (starts + period > t_ref)
    if not np.any(chosen):
        raise LoError(f"no LO period between {t_ref:g} and {t_stop:g} s")
    starts, values = starts[chosen], values[chosen]
    outside = ~(np.abs(values - final) <= tolerance)
    if outside[-1]:
        raise LoError(f"the last period before {t_stop:g} s is {values[-1] - final:+.3g} from the settled value "
                      f"(tolerance {tolerance:g}); it has not settled")
    if not np.any(outside):
        return 0.0
    return float(starts[np.flatnonzero(outside)[-1]] + period - t_ref)


def overshoot(values, before, after):
    """Largest excursion beyond the value after a step, against the step's own direction, over the step.

    The step is the largest departure from the value before it, with its
    sign, and only the values after that peak count, so that a period caught
    halfway through the step is not read as overshoot. values are the
    per-period values from the step on.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or np.any(np.isnan(values)):
        raise LoError("the record after the step has a missing period or fewer than two")
    departure = values - before
    peak = int(np.argmax(np.abs(departure)))
    step = departure[peak]
    if step == 0:
        raise LoError("the step moved nothing")
    excursion = np.max(-(values[peak:] - after) * np.sign(step))
    return float(max(excursion, 0.0) / abs(step))

import math
import re

import numpy as np
from scipy import constants


class MeasureError(RuntimeError):
    """A measurement got unusable input or found nothing to report."""


# input checks

def _vector(name, value, complex_ok=False, min_length=1):
    try:
        array = np.asarray(value)
    except Exception as error:
        raise MeasureError(f"{name}: not an array ({error})") from None
    if array.dtype == object or array.dtype.kind not in "biufc":
        raise MeasureError(f"{name}: not numeric (dtype {array.dtype})")
    if array.dtype.kind == "c" and not complex_ok:
        raise MeasureError(f"{name}: complex values where real ones are expected")
    array = array.astype(complex if array.dtype.kind == "c" else float)
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name}: empty")
    if array.size < min_length:
        raise MeasureError(f"{name}: {array.size} values, at least {min_length} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains a value that is not finite")
    return array


def _scalar(name, value, complex_ok=False):
    array = _vector(name, np.ravel(np.asarray(value)), complex_ok)
    if array.size != 1:
        raise MeasureError(f"{name}: expected one value, got {array.size}")
    return array[0]


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        listed = ", ".join(f"{name} {length}" for name, length in lengths.items())
        raise MeasureError(f"lengths do not match ({listed})")


def _time_axis(t):
    t = _vector("t", t, min_length=2)
    if np.any(np.diff(t) < 0):
        raise MeasureError("t: time goes backwards")
    return t


# tones

def fit_tones(t, x, freqs_hz, t_start, t_stop):
    """Least-squares amplitudes of tones in a transient record.

    The model over t_start <= t <= t_stop is x = c + sum Re(a_k exp(j 2 pi f_k t))
    for real x, and x = c + sum a_k exp(j 2 pi f_k t) with complex c for complex
    x, where negative frequencies are allowed. Phases refer to t = 0 of the
    record, not to the window start. Returns the complex a_k.

    Each sample is weighted by its share of the time axis (trapezoid rule),
    so that the fit approximates the integral of the squared error and the
    regions where the simulator took short steps do not dominate.
    """
    t = _time_axis(t)
    x = _vector("x", x, complex_ok=True)
    _same_length(t=t, x=x)
    freqs = _vector("freqs_hz", freqs_hz)
    t_start = float(_scalar("t_start", t_start))
    t_stop = float(_scalar("t_stop", t_stop))
    is_complex = np.iscomplexobj(x)

    # window
    span = t_stop - t_start
    if span <= 0:
        raise MeasureError(f"empty fit window ({t_start:g} s to {t_stop:g} s)")
    slack = 1e-6 * span
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(
            f"fit window {t_start:g} s to {t_stop:g} s is not inside the record "
            f"({t[0]:g} s to {t[-1]:g} s)")
    inside = (t >= t_start - slack) & (t <= t_stop + slack)
    t_fit = t[inside]
    x_fit = x[inside]
    unknowns = 2 * len(freqs) + 1
    if t_fit.size < unknowns:
        raise MeasureError(
            f"{t_fit.size} samples in the fit window for {len(freqs)} tones "
            f"(at least {unknowns} needed)")

    # resolution and sampling
    if not is_complex and np.any(freqs <= 0):
        raise MeasureError("a real signal needs positive tone frequencies")
    resolution = 0.5 / span
    points = np.append(freqs, 0.0)
    # a small margin lets a spacing of exactly 1/(2 span) pass despite rounding in span
    for first in range(len(points)):
        for second in range(first + 1, len(points)):
            if abs(points[first] - points[second]) < resolution * (1 - 1e-9):
                what = "DC" if second == len(freqs) else f"{points[second]:g} Hz"
                raise MeasureError(
                    f"{points[first]:g} Hz and {what} cannot be told apart in a "
                    f"{span:g} s window (need {resolution:g} Hz apart)")
    quarter_period = 0.25 / np.max(np.abs(freqs))
    largest_step = max(np.max(np.diff(t_fit)), t_fit[0] - t_start, t_stop - t_fit[-1])
    if largest_step > quarter_period:
        raise MeasureError(
            f"time step of {largest_step:g} s in the fit window exceeds a quarter "
            f"period of {np.max(np.abs(freqs)):g} Hz (under 4 samples a period)")

    # weights
    steps = np.diff(t_fit)
    weights = np.empty_like(t_fit)
    weights[0] = steps[0] / 2
    weights[-1] = steps[-1] / 2
    weights[1:-1] = (t_fit[2:] - t_fit[:-2]) / 2
    root_weights = np.sqrt(weights / np.mean(weights))

    # solve
    phase = 2 * np.pi * np.outer(t_fit, freqs)
    if is_complex:
        matrix = np.column_stack([np.ones_like(t_fit), np.exp(1j * phase)])
    else:
        matrix = np.empty((t_fit.size, unknowns))
        matrix[:, 0] = 1.0
        matrix[:, 1::2] = np.cos(phase)
        matrix[:, 2::2] = -np.sin(phase)
    solution, _, rank, _ = np.linalg.lstsq(
        matrix * root_weights[:, None], x_fit * root_weights, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("the tones cannot be separated in the fit window")
    if is_complex:
        return solution[1:].astype(complex)
    return solution[1::2] + 1j * solution[2::2]


def sideband_db(t, i, q, f_hz, t_start, t_stop, other_hz=()):
    """Wanted sideband (+f) over image (-f) of z = i + j q, in dB.

    One complex fit takes +f, -f and both signs of every frequency in
    other_hz, so that the other tones in the record do not leak into the
    result. other_hz must not repeat f.
    """
    i = _vector("i", i)
    q = _vector("q", q)
    _same_length(i=i, q=q)
    f_hz = float(_scalar("f_hz", f_hz))
    if f_hz <= 0:
        raise MeasureError(f"f_hz must be positive, got {f_hz:g}")
    others = np.atleast_1d(np.asarray(other_hz, dtype=object))
    others = _vector("other_hz", others.tolist()) if others.size else np.empty(0)
    if np.any(others <= 0):
        raise MeasureError("other_hz must be positive frequencies")

    freqs = [f_hz, -f_hz]
    for other in others:
        freqs += [other, -other]
    amplitudes = fit_tones(t, i + 1j * q, freqs, t_start, t_stop)
    wanted, image = np.abs(amplitudes[:2])
    if wanted == 0 or image == 0:
        raise MeasureError(
            f"no finite sideband ratio (wanted {wanted:g}, image {image:g} at {f_hz:g} Hz)")
    return float(20 * np.log10(wanted / image))


# gain, bandwidth and match

def bandwidth_hz(freqs_hz, gain_db):
    """The -3 dB frequency relative to the gain at the lowest tone.

    The point is interpolated linearly in dB against frequency between the
    last tone above the limit and the first one at or below it, and never
    extrapolated. The limit is a round 3 dB below the reference.
    """
    freqs = _vector("freqs_hz", freqs_hz, min_length=2)
    gains = _vector("gain_db", gain_db, min_length=2)
    _same_length(freqs_hz=freqs, gain_db=gains)
    order = np.argsort(freqs, kind="stable")
    freqs = freqs[order]
    gains = gains[order]
    if np.any(freqs <= 0):
        raise MeasureError("freqs_hz must be positive")
    if np.any(np.diff(freqs) == 0):
        raise MeasureError("freqs_hz repeats a frequency")

    limit = gains[0] - 3.0
    below = np.flatnonzero(gains <= limit)
    if below.size == 0:
        raise MeasureError(
            f"gain never falls 3 dB below {gains[0]:.3f} dB up to {freqs[-1]:g} Hz "
            f"(lowest {np.min(gains):.3f} dB); no tone pair brackets the -3 dB point")
    upper = below[0]
    lower = upper - 1
    fraction = (limit - gains[lower]) / (gains[upper] - gains[lower])
    return float(freqs[lower] + fraction * (freqs[upper] - freqs[lower]))


def reflection_db(v, i, z0):
    """Reflection coefficient 20 log10 |(Z - z0)/(Z + z0)| of Z = v/i, in dB.

    v and i are complex amplitudes at the port, i flowing into it. The ratio
    is formed as (v - z0 i)/(v + z0 i), so an open (i = 0) gives 0 dB. A
    perfect match has no finite figure in dB and raises.
    """
    v = _scalar("v", v, complex_ok=True)
    i = _scalar("i", i, complex_ok=True)
    z0 = _scalar("z0", z0)
    if z0 <= 0:
        raise MeasureError(f"z0 must be positive, got {z0:g}")
    if v == 0 and i == 0:
        raise MeasureError("no signal at the port (v and i are both zero)")
    numerator = v - z0 * i
    denominator = v + z0 * i
    if denominator == 0:
        raise MeasureError(f"port impedance is -z0 ({-z0:g} ohm); reflection is unbounded")
    if numerator == 0:
        raise MeasureError(f"port impedance equals z0 ({z0:g} ohm) exactly; "
                           "a perfect match has no finite reflection in dB")
    return float(20 * np.log10(abs(numerator / denominator)))


# phase error

def _wrap_deg(angle):
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0


def phase_error_deg(measured, ideal):
    """Rms phase error of measured weight vectors against their ideal ones.

    The mean of the measured vectors is subtracted first. Because the ideal
    vectors sum to zero, this removes only code-independent terms such as
    offset, and that mean is returned as the offset. The common rotation,
    the circular mean of the angle errors, is removed before the rms.
    Returns (rms_deg, offset).
    """
    measured = _vector("measured", measured, complex_ok=True, min_length=3).astype(complex)
    ideal = _vector("ideal", ideal, complex_ok=True, min_length=3).astype(complex)
    _same_length(measured=measured, ideal=ideal)

    # ideal set must sum to zero
    if np.any(ideal == 0):
        raise MeasureError("an ideal vector is zero and has no angle")
    mean_magnitude = np.mean(np.abs(ideal))
    if abs(np.sum(ideal)) > 1e-9 * mean_magnitude:
        raise MeasureError(
            f"ideal vectors sum to {abs(np.sum(ideal)):g}, not zero; the offset "
            "subtraction needs a zero-sum set of states")

    # offset removal
    offset = complex(np.mean(measured))
    vectors = measured - offset
    lengths = np.abs(vectors)
    if np.max(lengths) == 0 or np.min(lengths) < 1e-3 * np.max(lengths):
        shortest = int(np.argmin(lengths))
        raise MeasureError(
            f"state {shortest} is {lengths[shortest]:g} long after offset removal "
            f"(largest {np.max(lengths):g}); no angle to take")

    # errors and common rotation
    errors = _wrap_deg(np.degrees(np.angle(vectors) - np.angle(ideal)))
    resultant = np.mean(np.exp(1j * np.radians(errors)))
    if abs(resultant) < 1e-6:
        raise MeasureError("angle errors have no common rotation (spread around the circle)")
    rotation = np.degrees(np.angle(resultant))
    residuals = _wrap_deg(errors - rotation)
    return float(np.sqrt(np.mean(residuals ** 2))), offset


# settling

def _signal_columns(x, count):
    if isinstance(x, dict):
        if not x:
            raise MeasureError("x: no signals")
        names = list(x)
        columns = [_vector(f"x[{name!r}]", x[name]) for name in names]
    else:
        array = np.asarray(x)
        if array.ndim == 1:
            names = ["x"]
            columns = [_vector("x", array)]
        elif array.ndim == 2:
            names = [f"x[:, {index}]" for index in range(array.shape[1])]
            columns = [_vector(name, array[:, index]) for index, name in enumerate(names)]
            if not columns:
                raise MeasureError("x: no signals")
        else:
            raise MeasureError(f"x: expected 1-D or 2-D, got shape {array.shape}")
    for name, column in zip(names, columns):
        if len(column) != count:
            raise MeasureError(f"{name}: {len(column)} samples against {count} in t")
    return names, columns


def _per_signal(label, value, names, keys):
    if isinstance(value, dict):
        if keys is None or set(value) != set(keys):
            raise MeasureError(f"{label}: keys do not match the signals")
        values = [value[key] for key in keys]
    else:
        values = np.ravel(np.asarray(value, dtype=float))
        if values.size == 1:
            values = np.repeat(values, len(names))
        elif values.size != len(names):
            raise MeasureError(f"{label}: {values.size} values for {len(names)} signals")
    return [float(_scalar(f"{label} of {name}", item)) for name, item in zip(names, values)]


def settle_time(t, x, final, tol, t_ref):
    """Time from t_ref after which |x - final| <= tol holds to the end.

    Returns 0 if the band holds from t_ref on. For several signals (columns
    of a 2-D array, or a dict of arrays) it returns the latest of them, and
    final and tol may be one value or one per signal. The entry into the
    band is interpolated linearly between samples.
    """
    t = _time_axis(t)
    t_ref = float(_scalar("t_ref", t_ref))
    if t_ref > t[-1]:
        raise MeasureError(f"record ends at {t[-1]:g} s, before t_ref = {t_ref:g} s")
    if t_ref < t[0]:
        raise MeasureError(f"record starts at {t[0]:g} s, after t_ref = {t_ref:g} s")
    keys = list(x) if isinstance(x, dict) else None
    names, columns = _signal_columns(x, len(t))
    finals = _per_signal("final", final, names, keys)
    tolerances = _per_signal("tol", tol, names, keys)

    latest = 0.0
    for name, column, target, tolerance in zip(names, columns, finals, tolerances):
        if tolerance <= 0:
            raise MeasureError(f"tol of {name} must be positive, got {tolerance:g}")

        # samples from t_ref on, with the value at t_ref itself
        after = t > t_ref
        times = np.concatenate([[t_ref], t[after]])
        values = np.concatenate([[np.interp(t_ref, t, column)], column[after]])

        deviation = np.abs(values - target)
        if deviation[-1] > tolerance:
            raise MeasureError(
                f"{name} is {deviation[-1]:g} from {target:g} at the end of the record "
                f"(tolerance {tolerance:g}); it has not settled")
        outside = np.flatnonzero(deviation > tolerance)
        if outside.size == 0:
            continue
        last = outside[-1]
        edge = target + math.copysign(tolerance, values[last] - target)
        fraction = (edge - values[last]) / (values[last + 1] - values[last])
        entry = times[last] + fraction * (times[last + 1] - times[last])
        latest = max(latest, entry - t_ref)
    return float(latest)


# loop stability

def loop_gain(tv, ti):
    """Loop gain from Middlebrook's double injection.

    tv = -v_y/v_x from the voltage injection and ti = -i_y/i_x from the
    current injection, on one frequency grid. T = (tv ti - 1)/(tv + ti + 2).
    x is the forward side of the break and y the return side. i_x flows
    from the injection node into the forward side and i_y flows from the
    return side into the node, both in the direction of the loop.
    """
    tv = _vector("tv", tv, complex_ok=True).astype(complex)
    ti = _vector("ti", ti, complex_ok=True).astype(complex)
    _same_length(tv=tv, ti=ti)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("tv + ti + 2 is zero at some frequency; no loop gain there")
    return (tv * ti - 1) / denominator


def phase_margin_deg(freq_hz, loop_gain):
    """Smallest phase margin over the downward unity crossings of T.

    T must be near positive real at the lowest frequency (negative
    feedback). The phase is unwrapped from the lowest frequency, and at each
    crossing the margin is 180 plus the phase, both interpolated against log
    frequency. A loop below unity everywhere reports 180.
    """
    freqs = _vector("freq_hz", freq_hz, min_length=2)
    gain = _vector("loop_gain", loop_gain, complex_ok=True, min_length=2).astype(complex)
    _same_length(freq_hz=freqs, loop_gain=gain)
    if np.any(freqs <= 0):
        raise MeasureError("freq_hz must be positive")
    order = np.argsort(freqs, kind="stable")
    freqs = freqs[order]
    gain = gain[order]
    if np.any(np.diff(freqs) == 0):
        raise MeasureError("freq_hz repeats a frequency")
    if np.any(gain == 0):
        raise MeasureError("loop gain is zero at some frequency")

    # sign of the loop
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(
            f"loop gain phase is {phase[0]:.1f} deg at {freqs[0]:g} Hz; near 180 means "
            "positive feedback or a reversed injection")

    magnitude_db = 20 * np.log10(np.abs(gain))
    if magnitude_db[-1] >= 0:
        raise MeasureError(
            f"|T| is {magnitude_db[-1]:.2f} dB at the highest frequency {freqs[-1]:g} Hz; "
            "the unity crossing is not in the sweep")
    crossings = np.flatnonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))
    if crossings.size == 0:
        return 180.0

    # interpolate each crossing in log frequency
    margins = []
    for index in crossings:
        fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append(180.0 + crossing_phase)
    return float(min(margins))


# noise

def nf_dsb_db(n_source_a, n_front_a, n_back_b, z_node_a, z_t_b, folding_db=0.9):
    """Double-sideband noise figure, an estimate from two frozen-switch .noise runs.

    ngspice has no periodic noise analysis, so the figure is split between
    two runs with the switches frozen in phase 0.

    Run a, at LO + 20 MHz, gives the front end at the sense node (the
    differential TIA input): n_source_a is the source resistors' share in
    V^2/Hz, n_front_a the input capacitors, RF, LNTA devices and CMFB, and
    z_node_a the |impedance| from a differential test current at the TIA
    inputs to the voltage there. Run b, at 20 MHz, gives the back end at the
    differential TIA output: n_back_b is the switches, TIA, RFB and TIA CMFB
    in V^2/Hz, and z_t_b the |transimpedance| from the same test current.

    The front-end factor (n_source_a + n_front_a)/n_source_a is raised by
    folding_db for harmonic folding. The source noise, as a current into the
    switch path (n_source_a / z_node_a^2), reaches the output from both
    sidebands, each with the 25% mixer's current factor (sqrt(2)/pi)^2. The
    back end is referred to the input against that share. The run at 20 MHz
    gives the TIA a lower source impedance than the commutated mixer does,
    so the back-end term is pessimistic.
    """
    n_source_a = float(_scalar("n_source_a", n_source_a))
    n_front_a = float(_scalar("n_front_a", n_front_a))
    n_back_b = float(_scalar("n_back_b", n_back_b))
    z_node_a = float(_scalar("z_node_a", z_node_a))
    z_t_b = float(_scalar("z_t_b", z_t_b))
    folding_db = float(_scalar("folding_db", folding_db))
    for name, value in (("n_source_a", n_source_a), ("z_node_a", z_node_a), ("z_t_b", z_t_b)):
        if value <= 0:
            raise MeasureError(f"{name} must be positive, got {value:g}")
    for name, value in (("n_front_a", n_front_a), ("n_back_b", n_back_b)):
        if value < 0:
            raise MeasureError(f"{name} must not be negative, got {value:g}")

    # front end at LO + 20 MHz
    front_factor = (n_source_a + n_front_a) / n_source_a

    # source share at the output, both sidebands
    source_current = n_source_a / z_node_a ** 2
    mixer_factor = 2 / np.pi ** 2
    source_out = 2 * mixer_factor * source_current * z_t_b ** 2

    # back end at 20 MHz
    back_factor = n_back_b / source_out

    factor = front_factor * 10 ** (folding_db / 10) + back_factor
    return float(10 * np.log10(factor))


_SUMMARY_VECTORS = {"frequency", "onoise_spectrum", "inoise_spectrum"}
_PREFIX = re.compile(r"^onoise[._]")
_SUB_TERM = re.compile(r"^(.+)[._]([a-z0-9]+)$")


def classify_noise(contributions, groups):
    """Sum ngspice per-device output noise by group.

    contributions maps the noise1 vector names to V^2/Hz at one frequency.
    ngspice gives V/sqrt(Hz) in that plot unless sqrnoise is set before
    .noise, and the sum check below rejects unsquared values. A device
    appears once as its total and again as sub-terms (onoise_rs_thermal,
    onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8.id and so on). Sub-terms are
    dropped when their total is present, after checking that they add up to
    it. Group substrings are matched case-insensitively against the
    instance path, the name without its onoise prefix. Returns the sum for
    each group.
    """
    if not isinstance(contributions, dict) or not contributions:
        raise MeasureError("contributions: expected a non-empty dict of noise vectors")
    if not isinstance(groups, dict) or not groups:
        raise MeasureError("groups: expected a non-empty dict of substring lists")

    # values
    values = {}
    spectrum = None
    for name, value in contributions.items():
        key = str(name).lower()
        number = float(_scalar(f"contribution {name}", value))
        if number < 0:
            raise MeasureError(f"contribution {name} is negative ({number:g} V^2/Hz)")
        if key == "onoise_spectrum":
            spectrum = number
            continue
        if key in _SUMMARY_VECTORS:
            continue
        if not _PREFIX.match(key):
            raise MeasureError(f"{name} is not an output noise vector (onoise...)")
        if key in values:
            raise MeasureError(f"{name} is given twice")
        values[key] = number

    # sub-terms against their totals
    sub_terms = {}
    for key in values:
        match = _SUB_TERM.match(key)
        if match and match.group(1) in values:
            sub_terms.setdefault(match.group(1), []).append(key)
    for total, parts in sub_terms.items():
        summed = sum(values[part] for part in parts)
        if abs(summed - values[total]) > 1e-4 * max(values[total], summed) + 1e-300:
            raise MeasureError(
                f"sub-terms of {total} add to {summed:g} but the total is {values[total]:g}; "
                "the values must be V^2/Hz (sqrnoise), and no device name may extend "
                "another's with an underscore")
    dropped = {part for parts in sub_terms.values() for part in parts}
    devices = {key: value for key, value in values.items() if key not in dropped}
    if not devices:
        raise MeasureError("contributions: no device noise vectors")
    if spectrum is not None:
        summed = sum(devices.values())
        if abs(summed - spectrum) > 1e-4 * max(spectrum, summed) + 1e-300:
            raise MeasureError(
                f"device terms add to {summed:g} but onoise_spectrum is {spectrum:g} "
                "(values must be V^2/Hz, set sqrnoise)")

    # groups
    patterns = {}
    for group, substrings in groups.items():
        if isinstance(substrings, str):
            substrings = [substrings]
        substrings = [str(item).lower() for item in substrings]
        if not substrings or any(not item for item in substrings):
            raise MeasureError(f"group {group!r} has no substrings or an empty one")
        patterns[group] = substrings

    totals = {group: 0.0 for group in groups}
    matched = {group: 0 for group in groups}
    for key, value in devices.items():
        path = _PREFIX.sub("", key)
        owners = [group for group, substrings in patterns.items()
                  if any(item in path for item in substrings)]
        if not owners:
            raise MeasureError(f"{key} matches no group")
        if len(owners) > 1:
            raise MeasureError(f"{key} matches groups {', '.join(map(str, owners))}")
        totals[owners[0]] += value
        matched[owners[0]] += 1
    empty = [str(group) for group, count in matched.items() if count == 0]
    if empty:
        raise MeasureError(f"group {', '.join(empty)} matches no noise vector")
    return totals


def noise_power_check(measured_v2_per_hz, resistance_ohm, temp_c):
    """Ratio of a resistor's simulated noise to 4 k T R, both in V^2/Hz."""
    measured = float(_scalar("measured_v2_per_hz", measured_v2_per_hz))
    resistance = float(_scalar("resistance_ohm", resistance_ohm))
    temp_c = float(_scalar("temp_c", temp_c))
    if measured < 0:
        raise MeasureError(f"measured noise is negative ({measured:g} V^2/Hz)")
    if resistance <= 0:
        raise MeasureError(f"resistance must be positive, got {resistance:g} ohm")
    kelvin = temp_c + constants.zero_Celsius
    if kelvin <= 0:
        raise MeasureError(f"temperature {temp_c:g} C is below absolute zero")
    return measured / (4 * constants.k * kelvin * resistance)

import math

import numpy as np
import pytest

from musaro.measure import (
    MeasureError,
    bandwidth_hz,
    classify_noise,
    fit_tones,
    loop_gain,
    nf_dsb_db,
    noise_power_check,
    phase_error_deg,
    phase_margin_deg,
    reflection_db,
    settle_time,
    sideband_db,
)

CONVERSION_TONES_MHZ = [10, 20, 50, 90, 130, 170, 250]


def uneven_time(stop, seed):
    steps = np.random.default_rng(seed).uniform(2e-12, 20e-12, int(stop / 5e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < stop - 1e-12], stop)


def test_error_is_runtime_error():
    assert issubclass(MeasureError, RuntimeError)


# fit_tones

def test_fit_tones_uneven_steps():
    t = uneven_time(130e-9, 1)
    freqs = np.array([10e6, 20e6, 50e6, 250e6])
    amplitudes = np.array([0.8, 0.3, 0.05, 0.02])
    phases = np.radians([30.0, -120.0, 75.0, 170.0])
    x = 0.4 + sum(a * np.cos(2 * np.pi * f * t + p) for f, a, p in zip(freqs, amplitudes, phases))

    fitted = fit_tones(t, x, freqs, 30e-9, 130e-9)

    np.testing.assert_allclose(np.abs(fitted), amplitudes, rtol=1e-9)
    np.testing.assert_allclose(np.degrees(np.angle(fitted)), np.degrees(phases), atol=1e-7)
    assert np.degrees(np.angle(fitted[0])) == pytest.approx(30.0, abs=1e-7)


def test_fit_tones_weights_by_time_step():
    # dense steps in the first quarter of the window, and a 30 MHz tone left out of the fit;
    # an unweighted fit is off by about 0.15 here
    t = np.concatenate([np.linspace(0, 55e-9, 27501)[:-1], np.linspace(55e-9, 130e-9, 3751)])
    freqs = np.array([10e6, 20e6, 50e6])
    expected = np.array([1.0 * np.exp(0.5j), 0.3 * np.exp(-2.0j), 0.05 * np.exp(1.0j)])
    x = 0.2 + np.real(np.exp(2j * np.pi * np.outer(t, freqs)) @ expected)
    x += 0.5 * np.cos(2 * np.pi * 30e6 * t + 0.3)

    fitted = fit_tones(t, x, freqs, 30e-9, 130e-9)

    assert np.max(np.abs(fitted - expected)) < 1e-5


def test_fit_tones_complex_signal_negative_frequency():
    t = uneven_time(100e-9, 2)
    z = (0.1 - 0.2j) + 1.5 * np.exp(0.7j) * np.exp(2j * np.pi * 20e6 * t)
    z += 0.25 * np.exp(-1.1j) * np.exp(-2j * np.pi * 20e6 * t)

    fitted = fit_tones(t, z, [20e6, -20e6, 50e6], 20e-9, 100e-9)

    np.testing.assert_allclose(fitted, [1.5 * np.exp(0.7j), 0.25 * np.exp(-1.1j), 0], atol=1e-9)


def test_fit_tones_resolution_limit():
    # the s11 fit: tone 20 MHz above a 0.6 GHz LO and LO harmonics in 25 ns, exactly 1/(2 T)
    # apart; 60e-9 - 35e-9 rounds below 25 ns
    t = np.linspace(0, 60e-9, 3001)
    freqs = np.array([600e6, 620e6, 1200e6, 1800e6])
    expected = np.array([0.5, 0.01j, -0.1, 0.02 + 0.02j])
    x = 0.9 + np.real(np.exp(2j * np.pi * np.outer(t, freqs)) @ expected)

    np.testing.assert_allclose(fit_tones(t, x, freqs, 35e-9, 60e-9), expected, atol=1e-9)
    with pytest.raises(MeasureError, match="cannot be told apart"):
        fit_tones(t, x, [600e6, 615e6], 35e-9, 60e-9)


@pytest.mark.parametrize("change, message", [
    (dict(t=np.linspace(0, 100e-9, 8)), "quarter period"),
    (dict(t=np.concatenate([np.linspace(0, 9e-9, 91), np.linspace(30e-9, 100e-9, 701)]), t_start=10e-9),
     "quarter period"),
    (dict(freqs=[10e6, 12e6]), "cannot be told apart"),
    (dict(freqs=[3e6]), "DC"),
    (dict(freqs=[-10e6]), "positive"),
    (dict(t_start=80e-9, t_stop=120e-9), "not inside the record"),
    (dict(t_start=50e-9, t_stop=50e-9), "empty fit window"),
    (dict(t=np.linspace(0, 100e-9, 6), freqs=[10e6, 20e6, 30e6]), "samples in the fit window"),
    (dict(x=np.zeros(7)), "lengths do not match"),
    (dict(x="garbled"), "not numeric"),
    (dict(x=np.full(10001, np.nan)), "not finite"),
    (dict(t=np.linspace(100e-9, 0, 10001)), "backwards"),
    (dict(freqs=[]), "empty"),
])
def test_fit_tones_rejects(change, message):
    arguments = dict(t=np.linspace(0, 100e-9, 10001), freqs=[10e6, 20e6], t_start=0, t_stop=100e-9)
    arguments.update(change)
    t = arguments["t"]
    x = arguments.get("x", np.cos(2 * np.pi * 10e6 * np.asarray(t)))
    with pytest.raises(MeasureError, match=message):
        fit_tones(t, x, arguments["freqs"], arguments["t_start"], arguments["t_stop"])


# sideband_db

def sideband_record():
    t = uneven_time(130e-9, 3)
    wanted = np.exp(2j * np.pi * 20e6 * t)
    image = 0.01 * np.exp(0.4j) * np.exp(-2j * np.pi * 20e6 * t)
    other = 0.7 * np.exp(2j * np.pi * 50e6 * t) + 0.05 * np.exp(-2j * np.pi * 50e6 * t)
    z = 0.03 + 0.02j + wanted + image + other
    return t, z.real, z.imag


def test_sideband_ratio_and_sign():
    t, i, q = sideband_record()

    assert sideband_db(t, i, q, 20e6, 30e-9, 130e-9, other_hz=[50e6]) == pytest.approx(40.0, abs=1e-6)
    assert sideband_db(t, q, i, 20e6, 30e-9, 130e-9, other_hz=[50e6]) == pytest.approx(-40.0, abs=1e-6)


@pytest.mark.parametrize("f_hz, other_hz, message", [
    (-20e6, [50e6], "positive"),
    (20e6, [20e6, 50e6], "cannot be told apart"),
    (20e6, ["50 MHz"], "not numeric"),
])
def test_sideband_rejects(f_hz, other_hz, message):
    t, i, q = sideband_record()
    with pytest.raises(MeasureError, match=message):
        sideband_db(t, i, q, f_hz, 30e-9, 130e-9, other_hz=other_hz)


def test_sideband_rejects_complex_input():
    t, i, q = sideband_record()
    with pytest.raises(MeasureError, match="complex"):
        sideband_db(t, i + 1j * q, q, 20e6, 30e-9, 130e-9)


# bandwidth_hz

def single_pole_db(freqs_mhz, pole_mhz):
    return -10 * np.log10(1 + (np.asarray(freqs_mhz, dtype=float) / pole_mhz) ** 2)


@pytest.mark.parametrize("pole_mhz", [40, 100, 200])
def test_bandwidth_single_pole(pole_mhz):
    gains = single_pole_db(CONVERSION_TONES_MHZ, pole_mhz)

    # -3 dB against the 10 MHz gain, which for a 40 MHz pole is already 0.26 dB down
    expected_mhz = pole_mhz * math.sqrt(10 ** 0.3 * (1 + (10 / pole_mhz) ** 2) - 1)

    # a straight line in dB across the bracketing tones misses the curve by
    # 0.6 % at most (40 MHz pole, tones 20 and 50 MHz); a wrong bracket or
    # reference is off by 5 % or more
    measured_mhz = bandwidth_hz(np.array(CONVERSION_TONES_MHZ) * 1e6, gains) / 1e6
    assert measured_mhz == pytest.approx(expected_mhz, rel=0.01)


def test_bandwidth_unsorted():
    order = np.random.default_rng(4).permutation(len(CONVERSION_TONES_MHZ))
    freqs = np.array(CONVERSION_TONES_MHZ, dtype=float)[order] * 1e6
    gains = single_pole_db(freqs / 1e6, 100)

    sorted_result = bandwidth_hz(np.sort(freqs), single_pole_db(np.sort(freqs) / 1e6, 100))
    assert bandwidth_hz(freqs, gains) == sorted_result
    assert bandwidth_hz(freqs[::-1], gains[::-1]) == sorted_result


def test_bandwidth_first_crossing_and_exact_tone():
    # 20 MHz is 1 dB down and 50 MHz 5 dB down: 3 dB is halfway, at 35 MHz
    assert bandwidth_hz([10e6, 20e6, 50e6, 90e6], [0, -1, -5, -2]) == pytest.approx(35e6)
    assert bandwidth_hz([10e6, 20e6, 50e6, 90e6], [6, 5, 3, 0]) == pytest.approx(50e6)
    # peaking: the limit is 3 dB under the 10 MHz gain, reached 0.8 of the way from 20 to 50 MHz
    assert bandwidth_hz([10e6, 20e6, 50e6, 90e6], [6, 7, 2, 0]) == pytest.approx(44e6)


@pytest.mark.parametrize("freqs, gains, message", [
    (np.array(CONVERSION_TONES_MHZ) * 1e6, single_pole_db(CONVERSION_TONES_MHZ, 500), "brackets"),
    ([10e6, 20e6, 50e6], [0, -1], "lengths do not match"),
    ([10e6], [0], "at least 2"),
    ([10e6, 20e6, 20e6], [0, -1, -5], "repeats"),
    ([10e6, 20e6, 50e6], [0, np.nan, -5], "not finite"),
    ([10e6, 20e6, 50e6], None, "not numeric"),
])
def test_bandwidth_rejects(freqs, gains, message):
    with pytest.raises(MeasureError, match=message):
        bandwidth_hz(freqs, gains)


# reflection_db

def test_reflection_values():
    gamma_db = 20 * math.log10(1 / 3)
    assert gamma_db == pytest.approx(-9.542, abs=1e-3)
    assert reflection_db(100.0, 1.0, 50) == pytest.approx(gamma_db)
    assert reflection_db(0.1 + 0.1j, 1e-3 + 1e-3j, 50) == pytest.approx(gamma_db)
    assert reflection_db(50.0, 1.0, 100) == pytest.approx(gamma_db)
    assert reflection_db(1.0, 0.0, 50) == pytest.approx(0.0)
    assert reflection_db(0.0, 1.0, 50) == pytest.approx(0.0)

    # 50 + j50 ohm: |j50 / (100 + j50)| = 0.4472
    assert reflection_db(50 + 50j, 1.0, 50) == pytest.approx(20 * math.log10(50 / math.hypot(100, 50)))


def test_reflection_current_direction():
    # the same 100 ohm with the current taken out of the port reads +9.54 dB
    assert reflection_db(100.0, -1.0, 50) == pytest.approx(20 * math.log10(3))


@pytest.mark.parametrize("v, i, z0, message", [
    (50.0, 1.0, 50, "perfect match"),
    (100.0, 1.0, 100, "perfect match"),
    (-50.0, 1.0, 50, "unbounded"),
    (0.0, 0.0, 50, "no signal"),
    (1.0, 1.0, 0, "positive"),
    (np.nan, 1.0, 50, "not finite"),
    ([1.0, 2.0], 1.0, 50, "one value"),
])
def test_reflection_rejects(v, i, z0, message):
    with pytest.raises(MeasureError, match=message):
        reflection_db(v, i, z0)


# phase_error_deg

def eight_states():
    quadrant = np.exp(0.5j * np.pi * np.arange(4))
    return np.concatenate([15 * quadrant, 8 * quadrant + 7 * quadrant * 1j])


def test_phase_error_offset_removed():
    ideal = eight_states()
    gain = 1.7e-3 * np.exp(0.6j)
    offset = 0.3 * np.mean(np.abs(gain * ideal)) * np.exp(2.2j)

    rms, found_offset = phase_error_deg(gain * ideal + offset, ideal)

    assert rms < 1e-6
    assert found_offset == pytest.approx(offset, abs=1e-12)


def test_phase_error_planted_error():
    ideal = eight_states()
    gain = 1.7e-3 * np.exp(0.6j)
    offset = 0.3 * np.mean(np.abs(gain * ideal)) * np.exp(2.2j)
    planted = ideal.copy()
    planted[0] = 15 * np.exp(1j * math.radians(4.0))
    measured = gain * planted + offset

    # by hand, in units of the gain: the rotated state moves the mean by
    # 15 (e^j4 - 1) / 8 = -0.004567 + 0.130793j, so every state shifts by minus that
    shift = 15 * (complex(math.cos(math.radians(4)), math.sin(math.radians(4))) - 1) / 8
    assert shift == pytest.approx(-0.004567 + 0.130793j, abs=1e-6)
    shifted = planted - shift
    errors = [math.degrees(math.atan2((s / i).imag, (s / i).real)) for s, i in zip(shifted, ideal)]
    # state 0 reads 3.50 deg, the state at 180 deg 0.50 deg, the 8-against-7 states -0.55 to 0.54 deg
    assert errors[0] == pytest.approx(3.50, abs=0.01)
    rotation = math.degrees(math.atan2(sum(math.sin(math.radians(e)) for e in errors),
                                       sum(math.cos(math.radians(e)) for e in errors)))
    residuals = [e - rotation for e in errors]
    expected = math.sqrt(sum(r * r for r in residuals) / 8)
    # without the mean shift the residuals would be 3.5 and seven times -0.5, rms 1.32
    assert expected == pytest.approx(1.199, abs=1e-3)

    rms, found_offset = phase_error_deg(measured, ideal)

    assert rms == pytest.approx(expected, abs=1e-9)
    assert found_offset == pytest.approx(offset + gain * shift, abs=1e-12)


def test_phase_error_wraps_across_180():
    ideal = eight_states()
    measured = ideal * np.exp(1j * math.radians(179.0))
    measured[2] = ideal[2] * np.exp(1j * math.radians(-179.0))
    # the same 2 deg plant on state 2 without the common 179 deg rotation
    reference = ideal.copy()
    reference[2] = ideal[2] * np.exp(1j * math.radians(2.0))

    rms = phase_error_deg(measured, ideal)[0]
    assert rms == pytest.approx(phase_error_deg(reference, ideal)[0], abs=1e-9)
    assert 0.5 < rms < 1.0


@pytest.mark.parametrize("measured, ideal, message", [
    (eight_states()[:7], eight_states()[:7], "sum to"),
    (eight_states(), eight_states()[:7], "lengths do not match"),
    (np.concatenate([[-15 / 7], eight_states()[1:]]), eight_states(), "no angle"),
    (eight_states()[[0, 2]], eight_states()[[0, 2]], "at least 3"),
    (np.zeros(8), eight_states(), "no angle"),
    (np.full(8, np.nan), eight_states(), "not finite"),
])
def test_phase_error_rejects(measured, ideal, message):
    with pytest.raises(MeasureError, match=message):
        phase_error_deg(measured, ideal)


# settle_time

def decay(t, amplitude, tau, t_ref, final=0.0):
    elapsed = np.clip(t - t_ref, 0, None)
    return final + amplitude * np.exp(-elapsed / tau)


def test_settle_exponential():
    t = np.linspace(0, 200e-9, 20001)
    x = decay(t, 1.0, 5e-9, 20e-9)
    assert settle_time(t, x, 0.0, 1e-3, 20e-9) == pytest.approx(5e-9 * math.log(1e3), abs=1e-12)

    # approaching from below, around a nonzero final value
    x = decay(t, -0.4, 5e-9, 20e-9, final=0.9)
    assert settle_time(t, x, 0.9, 1e-3, 20e-9) == pytest.approx(5e-9 * math.log(400), abs=1e-12)


def test_settle_latest_of_two_in_both_orders():
    t = np.linspace(0, 200e-9, 20001)
    fast = decay(t, 1.0, 5e-9, 20e-9, final=0.9)
    slow = decay(t, -1.0, 8e-9, 20e-9, final=0.2)
    expected = 8e-9 * math.log(1e3)

    assert settle_time(t, np.column_stack([fast, slow]), [0.9, 0.2], 1e-3, 20e-9) == pytest.approx(
        expected, abs=1e-12)
    assert settle_time(t, np.column_stack([slow, fast]), [0.2, 0.9], 1e-3, 20e-9) == pytest.approx(
        expected, abs=1e-12)
    assert settle_time(t, {"a": fast, "b": slow}, {"a": 0.9, "b": 0.2}, 1e-3, 20e-9) == pytest.approx(
        expected, abs=1e-12)
    assert settle_time(t, {"b": slow, "a": fast}, {"a": 0.9, "b": 0.2}, 1e-3, 20e-9) == pytest.approx(
        expected, abs=1e-12)


def test_settle_inside_from_reference():
    t = np.linspace(0, 100e-9, 1001)
    x = np.where(t < 9.95e-9, 2.0, 1.0005)
    assert settle_time(t, x, 1.0, 1e-3, 10e-9) == 0.0

    # from 2 at 9.9 ns to 1.0005 at 10 ns, the band edge 1.001 is crossed 0.999 / 0.9995 of the way
    assert settle_time(t, x, 1.0, 1e-3, 9.9e-9) == pytest.approx(0.1e-9 * 0.999 / 0.9995, rel=1e-9)


@pytest.mark.parametrize("x, final, tol, t_ref, message", [
    (decay(np.linspace(0, 50e-9, 501), 1.0, 20e-9, 0), 0.0, 1e-3, 0, "not settled"),
    (np.zeros(501), 0.0, 1e-3, 60e-9, "before t_ref"),
    (np.zeros(500), 0.0, 1e-3, 0, "samples against"),
    (np.zeros(501), 0.0, 0.0, 0, "positive"),
    (np.full(501, np.nan), 0.0, 1e-3, 0, "not finite"),
    (np.zeros((501, 2)), [0.0, 0.0, 0.0], 1e-3, 0, "3 values for 2 signals"),
    ({"a": np.zeros(501)}, {"b": 0.0}, 1e-3, 0, "keys do not match"),
    ({}, 0.0, 1e-3, 0, "no signals"),
])
def test_settle_rejects(x, final, tol, t_ref, message):
    with pytest.raises(MeasureError, match=message):
        settle_time(np.linspace(0, 50e-9, 501), x, final, tol, t_ref)


def test_settle_rejects_unsettled_second_signal():
    t = np.linspace(0, 50e-9, 501)
    with pytest.raises(MeasureError, match=r"x\[:, 1\]"):
        settle_time(t, np.column_stack([np.zeros(501), np.ones(501)]), 0.0, 1e-3, 0)


# loop_gain and phase_margin_deg

def test_loop_gain_hand_value():
    # (3 * 5 - 1) / (3 + 5 + 2)
    assert loop_gain([3.0], [5.0])[0] == pytest.approx(1.4)


def test_loop_gain_recovers_loop():
    freqs = np.logspace(4, 10, 61)
    s = 2j * np.pi * freqs
    true_gain = 1000 / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 3e8)))
    # source over load impedance at the injection point, an RC against a resistor
    ratio = 200 / (1 + s * 200 * 1e-12) / 50
    tv = true_gain * (1 + ratio) + ratio
    ti = true_gain * (1 + 1 / ratio) + 1 / ratio

    np.testing.assert_allclose(loop_gain(tv, ti), true_gain, rtol=1e-9)


@pytest.mark.parametrize("tv, ti, message", [
    ([1.0, 2.0], [1.0], "lengths do not match"),
    ([-1.0], [-1.0], "zero"),
    ([np.inf], [1.0], "not finite"),
])
def test_loop_gain_rejects(tv, ti, message):
    with pytest.raises(MeasureError, match=message):
        loop_gain(tv, ti)


def two_pole_margin():
    dc_gain, first_hz, second_hz = 100.0, 1e6, 50e6
    freqs = np.logspace(3, 10, 701)
    gain = dc_gain / ((1 + 1j * freqs / first_hz) * (1 + 1j * freqs / second_hz))

    # |T| = 1 solved as a quadratic in f^2
    a = 1 / (first_hz ** 2 * second_hz ** 2)
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    c = 1 - dc_gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / first_hz)) - math.degrees(math.atan(crossing / second_hz))
    return freqs, gain, margin


def test_phase_margin_two_pole():
    freqs, gain, margin = two_pole_margin()
    assert margin == pytest.approx(39.59, abs=0.01)
    # 100 points a decade keep the log-frequency interpolation within 0.002 deg
    assert phase_margin_deg(freqs, gain) == pytest.approx(margin, abs=0.01)
    assert phase_margin_deg(freqs[::-1], gain[::-1]) == pytest.approx(margin, abs=0.01)


def test_phase_margin_below_unity():
    freqs = np.logspace(3, 10, 71)
    assert phase_margin_deg(freqs, 0.5 / (1 + 1j * freqs / 1e6)) == 180.0


def piecewise_loop(phase_knots):
    # magnitude and phase straight in log frequency between knots on the sweep grid,
    # so the interpolated crossings are exact: down at 10^6.667, up at 10^7.25, down at 10^7.833
    exponents = np.round(np.linspace(6, 9, 301), 10)
    magnitude_db = np.interp(exponents, [6, 7, 7.5, 8.5, 9], [20, -10, 10, -20, -30])
    phase_deg = np.interp(exponents, *zip(*phase_knots))
    return 10 ** exponents, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))


def test_phase_margin_worse_crossing_second():
    # phase -50 deg at the first crossing and -120 deg at the second
    freqs, gain = piecewise_loop([(6, -10), (9, -190)])
    assert phase_margin_deg(freqs, gain) == pytest.approx(60.0, abs=1e-6)


def test_phase_margin_worse_crossing_first():
    # phase -110 deg at the first crossing and -100 deg at the second
    freqs, gain = piecewise_loop([(6, -10), (7, -160), (7.5, -100), (9, -100)])
    assert phase_margin_deg(freqs, gain) == pytest.approx(70.0, abs=1e-6)


def test_phase_margin_rejects():
    freqs, gain, _ = two_pole_margin()
    with pytest.raises(MeasureError, match="not in the sweep"):
        phase_margin_deg(freqs[:300], gain[:300])
    with pytest.raises(MeasureError, match="positive feedback"):
        phase_margin_deg(freqs, -gain)
    with pytest.raises(MeasureError, match="lengths do not match"):
        phase_margin_deg(freqs, gain[:-1])
    with pytest.raises(MeasureError, match="at least 2"):
        phase_margin_deg(freqs[:1], gain[:1])
    with pytest.raises(MeasureError, match="not finite"):
        phase_margin_deg(freqs, np.where(freqs > 1e8, np.nan, gain))
    with pytest.raises(MeasureError, match="repeats"):
        phase_margin_deg(np.append(freqs, freqs[-1]), np.append(gain, gain[-1]))


# nf_dsb_db

def test_noise_figure_resistor_network():
    four_kt = 4 * 1.380649e-23 * 300.15

    # run a: source 100 ohm (50 per side), series 25 ohm, load 125 ohm at the sense node;
    # the divider to the node is 125 / (100 + 25 + 125) = 0.5
    n_source_a = four_kt * 100 * 0.5 ** 2
    n_front_a = four_kt * 25 * 0.5 ** 2
    z_node_a = 125 * 125 / (125 + 125)
    assert z_node_a == 62.5

    # run b: test current into the sense node, 125 ohm back to the source side,
    # 25 ohm of switch in series with a 100 ohm output resistor; half the current
    # reaches the output resistor
    z_t_b = 100 * 125 / (125 + 25 + 100)
    assert z_t_b == 50.0
    switch_at_output = four_kt * 25 * (100 / 250) ** 2
    load_at_output = four_kt * 100 * (150 / 250) ** 2
    n_back_b = switch_at_output + load_at_output
    assert n_back_b == pytest.approx(40 * four_kt)

    # front factor 31.25 / 25 = 1.25; source current 25 / 62.5^2 = 0.0064 (x 4kT);
    # source share at the output 2 (2 / pi^2) 0.0064 * 50^2 = 64 / pi^2 (x 4kT);
    # back end 40 / (64 / pi^2) = 0.625 pi^2
    expected_factor = 1.25 * 10 ** 0.09 + 0.625 * math.pi ** 2
    assert expected_factor == pytest.approx(7.7063, abs=1e-4)
    expected_db = 10 * math.log10(expected_factor)

    result = nf_dsb_db(n_source_a, n_front_a, n_back_b, z_node_a, z_t_b)

    assert result == pytest.approx(expected_db, abs=1e-9)
    assert result == pytest.approx(8.8685, abs=1e-4)


def test_noise_figure_front_end_alone():
    assert nf_dsb_db(4e-18, 1e-18, 0.0, 60.0, 800.0, folding_db=0.0) == pytest.approx(10 * math.log10(1.25))
    assert nf_dsb_db(4e-18, 1e-18, 0.0, 60.0, 800.0) == pytest.approx(10 * math.log10(1.25) + 0.9)


@pytest.mark.parametrize("arguments, message", [
    ((0.0, 1e-18, 1e-18, 60.0, 800.0), "n_source_a must be positive"),
    ((4e-18, -1e-18, 1e-18, 60.0, 800.0), "n_front_a must not be negative"),
    ((4e-18, 1e-18, 1e-18, 0.0, 800.0), "z_node_a must be positive"),
    ((4e-18, 1e-18, 1e-18, 60.0, np.nan), "not finite"),
    ((4e-18, 1e-18, [1e-18, 2e-18], 60.0, 800.0), "one value"),
])
def test_noise_figure_rejects(arguments, message):
    with pytest.raises(MeasureError, match=message):
        nf_dsb_db(*arguments)


# classify_noise

# noise1 at 10 MHz from ngspice-45 with sqrnoise set, V^2/Hz: an nfet_01v8, a
# res_high_po_0p35 (xr1) and a plain resistor (r2) inside x3.xlnta, and a source resistor rs
NGSPICE_NOISE = {
    "frequency": 1e7,
    "inoise_spectrum": 8.43690900e-15,
    "onoise_spectrum": 2.60086552e-17,
    "onoise.m.x3.xlnta.xm1.msky130_fd_pr__nfet_01v8": 3.20181831e-18,
    "onoise.m.x3.xlnta.xm1.msky130_fd_pr__nfet_01v8.1overf": 1.80000874e-18,
    "onoise.m.x3.xlnta.xm1.msky130_fd_pr__nfet_01v8.id": 1.40171602e-18,
    "onoise.m.x3.xlnta.xm1.msky130_fd_pr__nfet_01v8.igb": 0.0,
    "onoise.m.x3.xlnta.xm1.msky130_fd_pr__nfet_01v8.igd": 0.0,
    "onoise.m.x3.xlnta.xm1.msky130_fd_pr__nfet_01v8.igs": 0.0,
    "onoise.m.x3.xlnta.xm1.msky130_fd_pr__nfet_01v8.rbdb": 4.91238800e-24,
    "onoise.m.x3.xlnta.xm1.msky130_fd_pr__nfet_01v8.rbpb": 1.96491043e-23,
    "onoise.m.x3.xlnta.xm1.msky130_fd_pr__nfet_01v8.rbpd": 4.91229385e-24,
    "onoise.m.x3.xlnta.xm1.msky130_fd_pr__nfet_01v8.rbps": 4.91227594e-24,
    "onoise.m.x3.xlnta.xm1.msky130_fd_pr__nfet_01v8.rbsb": 4.91227619e-24,
    "onoise.m.x3.xlnta.xm1.msky130_fd_pr__nfet_01v8.rd": 1.01503404e-24,
    "onoise.m.x3.xlnta.xm1.msky130_fd_pr__nfet_01v8.rg": 0.0,
    "onoise.m.x3.xlnta.xm1.msky130_fd_pr__nfet_01v8.rs": 5.32329394e-23,
    "onoise_r.x3.xlnta.r2": 1.57283733e-17,
    "onoise_r.x3.xlnta.r2_1overf": 0.0,
    "onoise_r.x3.xlnta.r2_thermal": 1.57283733e-17,
    "onoise_r.x3.xlnta.xr1.x0.rbody": 5.93379051e-18,
    "onoise_r.x3.xlnta.xr1.x0.rbody_1overf": 0.0,
    "onoise_r.x3.xlnta.xr1.x0.rbody_thermal": 5.93379051e-18,
    "onoise_r.x3.xlnta.xr1.x0.rhead": 1.14211809e-18,
    "onoise_r.x3.xlnta.xr1.x0.rhead_1overf": 0.0,
    "onoise_r.x3.xlnta.xr1.x0.rhead_thermal": 1.14211809e-18,
    "onoise_rs": 2.55497119e-21,
    "onoise_rs_1overf": 0.0,
    "onoise_rs_thermal": 2.55497119e-21,
}
NOISE_GROUPS = {"lnta": [".xm1."], "resistors": ["xlnta.r2", "XLNTA.XR1."], "source": ["rs"]}


def test_classify_ngspice_names():
    totals = classify_noise(NGSPICE_NOISE, NOISE_GROUPS)

    assert list(totals) == ["lnta", "resistors", "source"]
    assert totals["lnta"] == pytest.approx(3.20181831e-18, rel=1e-12)
    assert totals["resistors"] == pytest.approx(1.57283733e-17 + 5.93379051e-18 + 1.14211809e-18, rel=1e-12)
    assert totals["source"] == pytest.approx(2.55497119e-21, rel=1e-12)
    assert sum(totals.values()) == pytest.approx(NGSPICE_NOISE["onoise_spectrum"], rel=1e-6)


def test_classify_sub_terms_without_total():
    contributions = {"onoise_rs_thermal": 2e-21, "onoise_rs_1overf": 1e-22, "onoise_r.x3.xlnta.r2": 1e-17}
    totals = classify_noise(contributions, {"source": ["rs_"], "rf": ["r2"]})
    assert totals == {"source": pytest.approx(2.1e-21), "rf": pytest.approx(1e-17)}


def test_classify_rejects_unsquared_densities():
    unsquared = {name: math.sqrt(value) for name, value in NGSPICE_NOISE.items() if name != "frequency"}
    with pytest.raises(MeasureError, match="sqrnoise"):
        classify_noise(unsquared, NOISE_GROUPS)


@pytest.mark.parametrize("change, groups, message", [
    ({}, {"lnta": [".xm1."], "resistors": ["xlnta.r2"], "source": ["rs"]}, "matches no group"),
    ({}, {**NOISE_GROUPS, "everything": ["xlnta"]}, "matches groups"),
    ({}, {**NOISE_GROUPS, "tia": ["xtia."]}, "tia matches no noise vector"),
    ({}, {**NOISE_GROUPS, "tia": []}, "no substrings"),
    ({"onoise_r.x3.xlnta.r2": 1.0e-17}, NOISE_GROUPS, "sub-terms of onoise_r.x3.xlnta.r2"),
    ({"onoise_spectrum": 3e-17}, NOISE_GROUPS, "onoise_spectrum"),
    ({"v(out)": 1e-18}, NOISE_GROUPS, "not an output noise vector"),
    ({"onoise_rs": -1e-21}, NOISE_GROUPS, "negative"),
    ({"onoise_rs": "garbled"}, NOISE_GROUPS, "not numeric"),
    ({"onoise_rs": [1e-21, 2e-21]}, NOISE_GROUPS, "one value"),
])
def test_classify_rejects(change, groups, message):
    with pytest.raises(MeasureError, match=message):
        classify_noise({**NGSPICE_NOISE, **change}, groups)


def test_classify_rejects_empty():
    with pytest.raises(MeasureError, match="contributions"):
        classify_noise({}, NOISE_GROUPS)
    with pytest.raises(MeasureError, match="groups"):
        classify_noise(NGSPICE_NOISE, {})


# noise_power_check

def test_noise_power_ratio():
    # 4 k T R for 1 kohm at 27 C: 4 * 1.380649e-23 * 300.15 * 1000
    thermal = 1.6576072e-17
    assert noise_power_check(thermal, 1000.0, 27.0) == pytest.approx(1.0, rel=1e-6)
    assert noise_power_check(thermal, 2000.0, 27.0) == pytest.approx(0.5, rel=1e-6)
    assert noise_power_check(thermal, 1000.0, -20.0) == pytest.approx(300.15 / 253.15, rel=1e-6)


@pytest.mark.parametrize("arguments, message", [
    ((1e-17, 0.0, 27.0), "resistance"),
    ((-1e-17, 1000.0, 27.0), "negative"),
    ((1e-17, 1000.0, -300.0), "absolute zero"),
    ((np.nan, 1000.0, 27.0), "not finite"),
])
def test_noise_power_rejects(arguments, message):
    with pytest.raises(MeasureError, match=message):
        noise_power_check(*arguments)

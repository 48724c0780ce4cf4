import numpy as np
import pytest

from musaro.measure import MeasureError
from musaro.posts import cartesian
from musaro.waves import WaveError
from tests.test_posts import VDD, figures, run_folder, write_dat  # noqa: F401

LO_HZ = cartesian.LO_HZ
PERIOD_S = 1 / LO_HZ
SAMPLES = 64
STEP_S = PERIOD_S / SAMPLES
AMPLITUDE = 4.47e-3
# the orders in which the second mixer's pins lo0 to lo3 take the lo phases
PLUS_J = (3, 0, 1, 2)
MINUS_J = (1, 2, 3, 0)


def commutate(time, first, second, order):
    """I and Q of one ideal slice at code 0, 25% phases, a one-period average for the tia.

    The mixer passes its p input to output k and its n input to output k + 2
    while its pin lo k is high; code 0 takes outputs 0 to 3 to i_p, q_p, i_n, q_n.
    """
    # phases from the sample index, since a floating modulo misplaces samples at the edges
    phase = (np.arange(time.size) // (SAMPLES // 4)) % 4
    outputs = np.zeros((4, time.size))
    for pin in range(4):
        own = phase == pin
        outputs[pin] += first / 2 * own
        outputs[(pin + 2) % 4] -= first / 2 * own
        other = phase == order[pin]
        outputs[pin] += second / 2 * other
        outputs[(pin + 2) % 4] -= second / 2 * other
    i_raw, q_raw = outputs[0] - outputs[2], outputs[1] - outputs[3]
    kernel = np.ones(SAMPLES) / SAMPLES
    return np.convolve(i_raw, kernel)[:time.size], np.convolve(q_raw, kernel)[:time.size]


def tone(time, freq, start=0.0, stop=np.inf):
    return AMPLITUDE * np.sin(2 * np.pi * freq * time) * ((time >= start) & (time < stop))


def cartesian_record(folder, order=PLUS_J, second_gain=1.0, leak=0.01, switch_on_s=20e-9,
                     rise=True):
    time = np.arange(int(round(265e-9 / STEP_S)) + 1) * STEP_S
    wanted, leak_tone = LO_HZ + cartesian.WANTED_HZ, LO_HZ + cartesian.LEAK_HZ
    first = 2 * tone(time, wanted, stop=cartesian.MOVE_S)
    second = 2 * (tone(time, leak_tone, stop=cartesian.MOVE_S) + tone(time, wanted, start=cartesian.MOVE_S))
    on = time >= cartesian.MODE_ON_S + switch_on_s if rise else np.zeros(time.size, bool)
    path = np.where(on, second_gain, leak)
    i_out, q_out = commutate(time, first, second * path, order)
    mode = VDD * (time >= cartesian.MODE_ON_S + 0.5e-9) if rise else np.zeros(time.size)
    supply = np.where(time >= cartesian.MODE_ON_S, 45e-3, 30e-3)
    write_dat(folder / "cartesian.dat", {
        "time": time, "v(in_p)": first / 2, "v(in_n)": -first / 2, "v(in2_p)": second / 2,
        "v(in2_n)": -second / 2, "v(out_ip)": VDD / 2 + i_out / 2, "v(out_in)": VDD / 2 - i_out / 2,
        "v(out_qp)": VDD / 2 + q_out / 2, "v(out_qn)": VDD / 2 - q_out / 2, "v(cartesian)": mode,
        "supply": supply})


def test_second_input_lands_at_plus_90_degrees(run_folder, capsys):
    cartesian_record(run_folder)
    cartesian.run()
    printed = figures(capsys)
    assert printed["in2_phase_deg"] == pytest.approx(90.0, abs=0.05)
    assert printed["in2_phase_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert printed["in2_gain_error_db"] == pytest.approx(0.0, abs=0.01)


def test_swapped_lo_order_reads_180_degrees_off(run_folder, capsys):
    cartesian_record(run_folder, order=MINUS_J)
    cartesian.run()
    printed = figures(capsys)
    assert printed["in2_phase_deg"] == pytest.approx(-90.0, abs=0.05)
    assert abs(printed["in2_phase_error_deg"]) == pytest.approx(180.0, abs=0.05)


def test_gain_isolation_and_power(run_folder, capsys):
    cartesian_record(run_folder, second_gain=0.8, leak=0.8e-2)
    cartesian.run()
    printed = figures(capsys)
    assert printed["in2_gain_error_db"] == pytest.approx(20 * np.log10(0.8), abs=0.01)
    # leakage against the first input's gain, not against the second's
    assert printed["in2_isolation_db"] == pytest.approx(-20 * np.log10(0.8e-2), abs=0.05)
    assert printed["power_mw"] == pytest.approx(45e-3 * VDD * 1e3, rel=1e-3)
    assert printed["power_vm_mw"] == pytest.approx(30e-3 * VDD * 1e3, rel=1e-3)


def test_switch_on_counts_windows_at_their_end(run_folder, capsys):
    cartesian_record(run_folder, switch_on_s=40e-9)
    cartesian.run()
    printed = figures(capsys)
    # the path turns on 40 ns after the rise; a 50 ns window that ends within a few ns
    # of 90 ns holds enough of the tone to be within 0.5 dB
    assert 80.0 <= printed["switch_on_ns"] <= 90.0


def test_switch_on_fails_when_never_settled(run_folder):
    cartesian_record(run_folder, switch_on_s=110e-9)
    with pytest.raises(MeasureError, match="not settled"):
        cartesian.run()


def test_switch_on_fails_when_the_path_stays_off(run_folder):
    cartesian_record(run_folder, switch_on_s=135e-9)
    with pytest.raises(MeasureError, match="does not switch on"):
        cartesian.run()


def test_mode_that_never_rises_fails(run_folder):
    cartesian_record(run_folder, rise=False)
    with pytest.raises(MeasureError, match="does not rise"):
        cartesian.run()


def test_missing_vector_fails(run_folder):
    write_dat(run_folder / "cartesian.dat", {"time": np.arange(10) * 1e-9, "v(in_p)": np.zeros(10)})
    with pytest.raises(WaveError, match="no vector"):
        cartesian.run()

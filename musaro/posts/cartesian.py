import numpy as np

from musaro import measure
from musaro.posts.common import load, main, supply_volts
from musaro.waves import emit

LO_HZ = 600e6
WANTED_HZ = 20e6
LEAK_HZ = 40e6
# timing of the deck: cartesian rises at 80 ns, the wanted tone moves to in2 at 200 ns
MODE_ON_S = 80e-9
MOVE_S = 200e-9
# 50 ns holds one period of 20 MHz and two of 40 MHz
SPAN_S = 50e-9
LEAK_WINDOW_S = (30e-9, 80e-9)
FIRST_WINDOW_S = (MOVE_S - SPAN_S, MOVE_S)
SECOND_WINDOW_S = (MOVE_S + 15e-9, MOVE_S + 15e-9 + SPAN_S)
STEP_S = 2.5e-9
SETTLE_DB = 0.5
# a switch-on must lift in2 at least this far above its leakage
SWITCHED_DB = 10.0
# the last window stands for the final gain only if the one 20 ns before it agrees this well
STEADY_DB = 0.1
STEADY_S = 20e-9
BASEBAND_HZ = (WANTED_HZ, LEAK_HZ)

# a tone above the lo lands at negative frequency in i + jq, the frame in which
# code 1 multiplies by +j, so both inputs are compared there


def baseband(time, i, q, window):
    """Phasors of i + jq at the wanted and leak tones, each at its negative frequency."""
    freqs = [-WANTED_HZ, -LEAK_HZ, WANTED_HZ, LEAK_HZ]
    amplitudes = measure.fit_tones(time, i + 1j * q, freqs, *window)
    return amplitudes[0], amplitudes[1]


def source(time, diff, window):
    """Phasors of a differential input at the lo plus each baseband tone."""
    wanted, leak = measure.fit_tones(time, diff, [LO_HZ + f for f in BASEBAND_HZ], *window)
    return wanted, leak


def switch_on_s(time, i, q, diff2, final_gain, leak_gain):
    """Time from cartesian rising until every window's in2 gain stays within 0.5 dB of final.

    A window counts at its end, so the figure is never earlier than the gain."""
    if 20 * np.log10(final_gain / leak_gain) < SWITCHED_DB:
        raise measure.MeasureError("in2 does not switch on: its cartesian gain is near its leakage")
    ends = np.arange(MODE_ON_S + SPAN_S, MOVE_S + STEP_S / 2, STEP_S)
    deviation_db = []
    for end in ends:
        window = (end - SPAN_S, end)
        gain = abs(baseband(time, i, q, window)[1]) / abs(source(time, diff2, window)[1])
        deviation_db.append(abs(20 * np.log10(gain / final_gain)))
    deviation_db = np.array(deviation_db)
    steady = deviation_db[np.argmin(np.abs(ends - (ends[-1] - STEADY_S)))]
    if deviation_db[-1] > SETTLE_DB or steady > STEADY_DB:
        raise measure.MeasureError(
            f"in2's gain has not settled by the end of the cartesian part ({steady:.2f} dB "
            f"between the last windows)")
    outside = deviation_db > SETTLE_DB
    if not outside.any():
        return ends[0] - MODE_ON_S
    return ends[np.flatnonzero(outside)[-1] + 1] - MODE_ON_S


def average_power(time, supply, window):
    inside = (time >= window[0]) & (time <= window[1])
    return np.trapezoid(supply[inside], time[inside]) / (window[1] - window[0]) * supply_volts()


def run():
    time, in_p, in_n, in2_p, in2_n, ip, in_, qp, qn, mode, supply = load(
        "cartesian", "time", "v(in_p)", "v(in_n)", "v(in2_p)", "v(in2_n)", "v(out_ip)", "v(out_in)",
        "v(out_qp)", "v(out_qn)", "v(cartesian)", "supply")
    i, q, diff1, diff2 = ip - in_, qp - qn, in_p - in_n, in2_p - in2_n
    vdd = supply_volts()
    if np.interp(MODE_ON_S, time, mode) > 0.1 * vdd or np.interp(FIRST_WINDOW_S[0], time, mode) < 0.9 * vdd:
        raise measure.MeasureError("cartesian does not rise between the leakage and the cartesian parts")

    # vector-modulator mode
    first_vm, leak = baseband(time, i, q, LEAK_WINDOW_S)
    rf1_vm, rf2_leak = source(time, diff1, LEAK_WINDOW_S)[0], source(time, diff2, LEAK_WINDOW_S)[1]
    isolation_db = 20 * np.log10((abs(first_vm) / abs(rf1_vm)) / (abs(leak) / abs(rf2_leak)))

    # cartesian mode, one tone moved between the inputs
    first, second_leak = baseband(time, i, q, FIRST_WINDOW_S)
    rf1 = source(time, diff1, FIRST_WINDOW_S)[0]
    rf2_leak_final = source(time, diff2, FIRST_WINDOW_S)[1]
    second = baseband(time, i, q, SECOND_WINDOW_S)[0]
    rf2 = source(time, diff2, SECOND_WINDOW_S)[0]
    ratio = (second / rf2) / (first / rf1)
    phase_error = (np.degrees(np.angle(ratio)) - 90 + 180) % 360 - 180

    settle = switch_on_s(time, i, q, diff2, abs(second_leak) / abs(rf2_leak_final), abs(leak) / abs(rf2_leak))

    emit("in2_gain_error_db", 20 * np.log10(abs(ratio)))
    emit("in2_phase_deg", np.degrees(np.angle(ratio)))
    emit("in2_phase_error_deg", phase_error)
    emit("in2_isolation_db", isolation_db)
    emit("switch_on_ns", settle * 1e9)
    emit("gain_db", 20 * np.log10(abs(first) / abs(rf1)))
    emit("in2_gain_db", 20 * np.log10(abs(second) / abs(rf2)))
    emit("power_mw", average_power(time, supply, FIRST_WINDOW_S) * 1e3)
    emit("power_vm_mw", average_power(time, supply, LEAK_WINDOW_S) * 1e3)


if __name__ == "__main__":
    main(run)

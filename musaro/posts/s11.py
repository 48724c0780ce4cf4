import numpy as np

from musaro import measure
from musaro.posts.common import load, main
from musaro.waves import emit

LO_HZ = (400e6, 500e6, 600e6)
OFFSET_HZ = 20e6
SOURCE_OHM = 50.0
# code 0 from 15 ns, |w| = 1 from 55 ns (code step at 40 ns)
WINDOWS_S = {"code0": (15e-9, 40e-9), "w1": (55e-9, 80e-9)}


def reflection(time, v_p, v_n, s_p, s_n, lo, window):
    current_p = (s_p - v_p) / SOURCE_OHM
    current_n = (s_n - v_n) / SOURCE_OHM
    tone = lo + OFFSET_HZ
    freqs = [lo - OFFSET_HZ, lo, tone, 2 * lo, 3 * lo]
    volts = measure.fit_tones(time, v_p - v_n, freqs, *window)[2]
    amps = measure.fit_tones(time, (current_p - current_n) / 2, freqs, *window)[2]
    return measure.reflection_db(volts, amps, 2 * SOURCE_OHM)


def run():
    worst = -np.inf
    for lo in LO_HZ:
        time, s_p, s_n, v_p, v_n = load(f"s11_{lo / 1e6:.0f}e6", "time", "v(sp)", "v(sn)",
                                        "v(in_p)", "v(in_n)")
        for label, window in WINDOWS_S.items():
            value = reflection(time, v_p, v_n, s_p, s_n, lo, window)
            emit(f"s11_{lo / 1e6:.0f}mhz_{label}_db", value)
            worst = max(worst, value)
    emit("s11_db", worst)


if __name__ == "__main__":
    main(run)

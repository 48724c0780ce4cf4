import sys

import numpy as np

from musaro import measure
from musaro.posts.common import load, main
from musaro.waves import emit

# lo and tone: the band's low edge is reached from an lo 20 MHz above it
TONES_HZ = {420e6: 400e6, 480e6: 500e6, 580e6: 600e6}
SOURCE_OHM = 50.0
# code 0 from 15 ns, |w| = 1 from 55 ns (code step at 40 ns)
WINDOWS_S = {"code0": (15e-9, 40e-9), "w1": (55e-9, 80e-9)}
# the second input in cartesian mode: code 0 alone, at the band edges
SECOND_TONES_HZ = {420e6: 400e6, 580e6: 600e6}
SECOND_WINDOWS_S = {"code0": (15e-9, 40e-9)}


def reflection(time, v_p, v_n, s_p, s_n, lo, tone, window):
    current_p = (s_p - v_p) / SOURCE_OHM
    current_n = (s_n - v_n) / SOURCE_OHM
    freqs = [2 * lo - tone, lo, tone, 2 * lo, 3 * lo]
    volts = measure.fit_tones(time, v_p - v_n, freqs, *window)[2]
    amps = measure.fit_tones(time, (current_p - current_n) / 2, freqs, *window)[2]
    return measure.reflection_db(volts, amps, 2 * SOURCE_OHM)


def run(second=False):
    prefix, node, tones, windows = (("s11_in2", "in2", SECOND_TONES_HZ, SECOND_WINDOWS_S) if second
                                    else ("s11", "in", TONES_HZ, WINDOWS_S))
    worst = -np.inf
    for lo, tone in tones.items():
        time, s_p, s_n, v_p, v_n = load(f"{prefix}_{lo / 1e6:.0f}e6", "time", "v(sp)", "v(sn)",
                                        f"v({node}_p)", f"v({node}_n)")
        for label, window in windows.items():
            value = reflection(time, v_p, v_n, s_p, s_n, lo, tone, window)
            emit(f"{prefix}_{tone / 1e6:.0f}mhz_{label}_db", value)
            worst = max(worst, value)
    emit(f"{prefix}_db", worst)


def second_input(arguments):
    """True for the second input's bench (argument in2), False for the first's (no argument)."""
    if arguments not in ([], ["in2"]):
        raise measure.MeasureError(f"s11 post takes no argument or in2, got {' '.join(arguments)}")
    return arguments == ["in2"]


if __name__ == "__main__":
    main(lambda: run(second=second_input(sys.argv[1:])))

import numpy as np

from musaro import measure
from musaro.posts.common import load, main
from musaro.waves import emit

ZIN_HZ = 20e6


def margin(name):
    freq, vx, vy = load(f"{name}_voltage", "frequency", "vx", "vy")
    freq_i, ix, iy = load(f"{name}_current", "frequency", "ix", "iy")
    if freq.shape != freq_i.shape or not np.allclose(freq, freq_i, rtol=1e-9):
        raise measure.MeasureError(f"{name}: the two injections are on different frequency grids")
    if np.any(vx == 0) or np.any(ix == 0):
        raise measure.MeasureError(f"{name}: no signal on the x side of the break")
    gain = measure.loop_gain(-vy / vx, -iy / ix)
    return measure.phase_margin_deg(freq, gain)


def run():
    freq, vin, iin = load("zin", "frequency", "vin", "iin")
    if freq.size != 1 or not np.isclose(freq[0], ZIN_HZ, rtol=1e-6):
        raise measure.MeasureError(f"zin: expected one point at {ZIN_HZ:g} Hz")
    if iin[0] == 0:
        raise measure.MeasureError("zin: no current into the tia")

    # vin and iin are differential, so their ratio is already the impedance of one side
    zin = abs(vin[0] / iin[0])
    differential = margin("dm")
    common = margin("cm")

    emit("zin_ohm", zin)
    emit("tia_margin_deg", differential)
    emit("tia_cm_margin_deg", common)


if __name__ == "__main__":
    main(run)

import numpy as np

from musaro import measure
from musaro.posts.common import load, main, supply_volts
from musaro.waves import emit

LO_HZ = 400e6
TOLERANCE_V = 20e-3
# vcm is a plain divider of matched legs, so it must land close to vdd/2
VCM_TOLERANCE_V = 30e-3
NODES = ["vcm", "tia_i", "tia_q"] + [f"lnta{k}" for k in range(1, 16)]


def lo_average(time, signal):
    """Average over one lo period, so that the switching ripple is not read as drift."""
    step = 5e-12
    grid = np.arange(time[0], time[-1], step)
    samples = np.interp(grid, time, signal)
    width = int(round(1 / LO_HZ / step))
    averaged = np.convolve(samples, np.ones(width) / width, mode="valid")
    return grid[width - 1:], averaged


def run():
    final = {name: float(value[-1]) for name, value in zip(NODES, load("startup_op", *NODES))}
    vdd = supply_volts()

    if abs(final["vcm"] - vdd / 2) > VCM_TOLERANCE_V:
        raise measure.MeasureError(f"operating point: vcm {final['vcm']:.4f} V is not near vdd/2")
    for name in NODES[1:]:
        if abs(final[name] - final["vcm"]) > TOLERANCE_V:
            raise measure.MeasureError(f"operating point: {name} {final[name]:.4f} V is not at vcm")

    time, supply, *nodes = load("startup", "time", "v(vdd)", *NODES)
    above = np.flatnonzero(supply >= 0.9 * vdd)
    if above.size == 0:
        raise measure.MeasureError("the supply never reaches 90%")
    t_ref = time[above[0]]

    columns = []
    for name, signal in zip(NODES, nodes):
        grid, averaged = lo_average(time, signal)
        if abs(averaged[-1] - final[name]) > TOLERANCE_V:
            raise measure.MeasureError(
                f"{name} ends at {averaged[-1]:.4f} V, away from its operating point {final[name]:.4f} V")
        columns.append(averaged)
    settle = measure.settle_time(grid, np.column_stack(columns), np.array([final[n] for n in NODES]),
                                 TOLERANCE_V, t_ref)

    emit("settle_ns", settle * 1e9)
    emit("vcm_v", final["vcm"])


if __name__ == "__main__":
    main(run)

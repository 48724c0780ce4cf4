import numpy as np

from musaro import lo, measure
from musaro.posts.common import load, main, supply_volts
from musaro.waves import emit

LO_HZ = 400e6
TOLERANCE_V = 20e-3
# vcm is a plain divider of matched legs, so it must land close to vdd/2
VCM_TOLERANCE_V = 30e-3
NODES = ["vcm", "tia_i", "tia_q"] + [f"lnta{k}" for k in range(1, 16)]
PHASES = [f"v(xdut.xcore.lo{k})" for k in range(4)]
# width difference band, as a fraction of an lo period, and the window of its final value
WIDTH_BAND = 1e-3
WIDTH_WINDOW_S = 10e-9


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
    width_settle, width_difference = width_balance(time, load("startup", *PHASES), vdd, t_ref)

    emit("settle_ns", max(settle, width_settle) * 1e9)
    emit("cm_settle_ns", settle * 1e9)
    emit("width_settle_ns", width_settle * 1e9)
    emit("width_difference_pct", 100 * width_difference)
    emit("vcm_v", final["vcm"])


def width_balance(time, phases, vdd, t_ref):
    """Settling of the per-period I-Q width difference from t_ref, and its final value.

    The deck holds no lone switch for the conduction level, so the widths
    are taken at vdd/2.
    """
    try:
        period = 1 / LO_HZ
        start, stop = lo.whole_periods(time[-1] - WIDTH_WINDOW_S * (1 + 1e-9), time[-1], period)
        rises = lo.crossings(time, phases[0], vdd / 2, 1)
        rises = rises[rises >= start]
        if rises.size == 0:
            raise lo.LoError("lo0 does not rise in the final window")
        starts, widths = lo.period_widths(time, phases, vdd / 2, period, rises[0], t_ref, time[-1])
        difference = lo.width_difference(widths)
        final = lo.settled_value(starts, difference, period, start, stop)
        return lo.settling_time(starts, difference, final, WIDTH_BAND, period, t_ref, time[-1]), final
    except lo.LoError as error:
        raise measure.MeasureError(f"width balance: {error}") from None


if __name__ == "__main__":
    main(run)

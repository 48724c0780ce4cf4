import sys
from pathlib import Path

import numpy as np

from musaro import lo
from musaro.waves import read_wrdata

PHASES = [f"v(lo{index})" for index in range(4)]


def load(path):
    vectors = read_wrdata(Path(path))
    return {name: np.asarray(value) for name, value in vectors.items()}


def width_difference(t, phases, level, period, after):
    """(w0 + w2 - w1 - w3) / 2 over each whole lo period from a quiet start, with each period's end."""
    start = lo.quiet_start(t, phases, level, period, after)
    count = int((t[-1] - start) / period)
    if count < 2:
        raise lo.LoError("fewer than two lo periods after the start")
    ends, values = [], []
    for index in range(count):
        first, last = start + index * period, start + (index + 1) * period
        widths = [lo.high_fraction(t, phase, level, first, last) for phase in phases]
        values.append((widths[0] + widths[2] - widths[1] - widths[3]) / 2)
        ends.append(last)
    return np.array(ends), np.array(values)


def settled(values, count=10):
    if len(values) < count:
        raise lo.LoError(f"{len(values)} periods, {count} needed for a settled value")
    return float(np.mean(values[-count:]))


def settle_time(ends, values, final, tolerance, origin):
    """Time from origin to the end of the last period outside final +- tolerance (0 if none)."""
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == len(values) - 1:
        raise lo.LoError("the width difference is still outside the band at the end of the record")
    return float(ends[outside[-1]] - origin)


def overshoot(ends, values, step_time, count=10):
    """Overshoot past the settled value after a step, over the peak deviation the step caused."""
    before = values[ends <= step_time]
    after = values[ends > step_time + 1e-12]
    if len(before) < count or len(after) < count:
        raise lo.LoError("too few periods either side of the step")
    low, high = float(np.mean(before[-count:])), settled(after, count)
    deviation = after - high
    peak_index = int(np.argmax(np.abs(deviation[:count])))
    peak = deviation[peak_index]
    if abs(peak) < 1e-4:
        raise lo.LoError("the step moves the width difference by less than 0.01%")
    opposite = -deviation[peak_index:] * np.sign(peak)
    return max(0.0, float(opposite.max())) / abs(peak), low, high


def analyse(path, fclk, origin, step_time=None):
    run = load(path)
    t = run["time"]
    vdd = float(np.median(run["v(vdd_lo)"]))
    period = 2 / fclk
    phases = [run[name] for name in PHASES]
    ends, values = width_difference(t, phases, vdd / 2, period, origin + 1e-9)
    result = {"ends": ends, "values": values, "final": settled(values)}
    if step_time is None:
        result["settle"] = settle_time(ends, values, result["final"], 1e-3, origin)
    else:
        before = ends <= step_time
        result["settle"] = settle_time(ends[before], values[before], settled(values[before]), 1e-3, origin)
        result["overshoot"], result["before"], result["after"] = overshoot(ends, values, step_time)
    inside = t > t[-1] - 10 * period
    result["balance"] = float(np.mean(run["v(xlo.balance)"][inside]))
    result["power_mw"] = float(-vdd * np.trapezoid(run["i(vlo)"][inside], t[inside]) / (t[inside][-1] - t[inside][0]) * 1e3)
    return result


if __name__ == "__main__":
    path, fclk, origin = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
    step = float(sys.argv[4]) if len(sys.argv) > 4 else None
    r = analyse(path, fclk, origin, step)
    print({k: (round(v, 6) if isinstance(v, float) else None) for k, v in r.items() if not isinstance(v, np.ndarray)})
    for e, v in list(zip(r["ends"], r["values"]))[::max(1, len(r["ends"]) // 25)]:
        print(f"  {e*1e9:8.2f} ns  {v*100:+.3f} %")

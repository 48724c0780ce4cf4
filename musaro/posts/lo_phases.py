import os
import sys
from pathlib import Path

import numpy as np

from musaro import lo
from musaro.waves import WaveError, emit, read_wrdata, vector

# lo_reset is released at 2.1 ns in the deck, and the divider runs steadily by 5 ns
SETTLE_S = 5e-9
PHASES = [f"v(lo{index})" for index in range(4)]


def load(name):
    if not os.environ.get("SIGNOFF_DIR"):
        raise WaveError("SIGNOFF_DIR is not set")
    path = Path(os.environ["SIGNOFF_DIR"]) / f"{name}.dat"
    vectors = read_wrdata(path)
    names = ["time", "v(clk2x)", *PHASES, "v(vdd_lo)", "i(vlo)"]
    return dict(zip(names, (vector(vectors, item, path) for item in names)))


def window(run):
    t = run["time"]
    vdd = float(np.median(run["v(vdd_lo)"]))
    clock_period = lo.period_from_edges(t, run["v(clk2x)"], vdd / 2, SETTLE_S, t[-1])
    period = 2 * clock_period
    start, stop = lo.whole_periods(SETTLE_S, t[-1], period)
    return t, vdd, period, start, stop


def nominal(run):
    t, vdd, period, start, stop = window(run)
    phases = [run[name] for name in PHASES]
    level = vdd / 2

    widths = lo.phase_widths(t, phases, level, period, start, stop)
    overlap = lo.adjacent_overlap(t, phases, level, period, start, stop)
    skew = lo.quarter_skew(t, phases, level, period, start, stop)
    rise = max(lo.transition_times(t, phase, 0.1 * vdd, 0.9 * vdd, 1, start, stop).max()
               for phase in phases)
    fall = max(lo.transition_times(t, phase, 0.1 * vdd, 0.9 * vdd, -1, start, stop).max()
               for phase in phases)

    inside = (t >= start) & (t <= stop)
    power = -vdd * np.trapezoid(run["i(vlo)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
    if not power > 0:
        raise lo.LoError(f"the generator draws no power ({power:g} W)")

    emit("duty_pct", 100 * lo.worst_width(widths))
    emit("overlap_ps", overlap * 1e12)
    emit("skew_ps", np.max(np.abs(skew)) * 1e12)
    emit("rise_ps", rise * 1e12)
    emit("fall_ps", fall * 1e12)
    emit("power_mw", power * 1e3)


def skewed_duty(run, duty_pct):
    t, vdd, period, start, stop = window(run)
    phases = [run[name] for name in PHASES]
    widths = lo.phase_widths(t, phases, vdd / 2, period, start, stop)
    gain_db = lo.iq_gain_db(widths)
    emit(f"iq_gain_db_at_{duty_pct}pct_duty", gain_db)
    emit(f"image_db_at_{duty_pct}pct_duty", lo.image_rejection_db(gain_db))


def main():
    try:
        nominal(load("lo_phases_50"))
        skewed_duty(load("lo_phases_49"), 49)
        skewed_duty(load("lo_phases_51"), 51)
    except (WaveError, lo.LoError) as error:
        print(f"lo_phases: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

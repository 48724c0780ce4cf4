import os
import sys
from pathlib import Path

import numpy as np

from musaro import lo, switching
from musaro.waves import WaveError, emit, read_wrdata, vector

SETTLE_S = 5e-9
PHASES = [f"v(lo{index})" for index in range(4)]


def load(name, names):
    path = Path(os.environ["SIGNOFF_DIR"]) / f"{name}.dat"
    vectors = read_wrdata(path)
    return {item: vector(vectors, item, path) for item in names}


def main(edges_only):
    run = load("lo_skew" if edges_only else "lo_edges", ["time", "v(clk2x)", *PHASES, "v(vdd_lo)", "i(vlo)"])
    t = run["time"]
    vdd = float(np.median(run["v(vdd_lo)"]))

    if not edges_only:
        sweep = load("lo_conduction", ["v-sweep", "i(vprobe_drain)", "v(vdd_lo)"])
        gate = sweep["v-sweep"]
        conductance = -sweep["i(vprobe_drain)"] / 1e-3
        keep = gate <= vdd + 1e-9
        level = switching.conduction_level(gate[keep], conductance[keep])
    else:
        level = float(os.environ["LO_LEVEL"])

    clock_period = lo.period_from_edges(t, run["v(clk2x)"], vdd / 2, SETTLE_S, t[-1])
    period = 2 * clock_period
    start, stop = lo.whole_periods(SETTLE_S, t[-1], period)
    phases = [run[name] for name in PHASES]

    skew = lo.quarter_skew(t, phases, vdd / 2, period, start, stop)
    inside = (t >= start) & (t <= stop)
    power = -vdd * np.trapezoid(run["i(vlo)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
    emit("skew_ps", np.max(np.abs(skew)) * 1e12)
    for index, value in enumerate(skew):
        emit(f"skew{index}_ps", value * 1e12)
    emit("overlap_ps", lo.adjacent_overlap(t, phases, vdd / 2, period, start, stop) * 1e12)
    emit("level_v", level)
    emit("overlap_at_level_ps", lo.adjacent_overlap(t, phases, level, period, start, stop) * 1e12)
    emit("dead_ps", switching.dead_time(t, phases, level, period, start, stop) * 1e12)
    gaps = []
    for index in range(4):
        falls = lo.crossings(t, phases[index], vdd / 2, -1)
        rises = lo.crossings(t, phases[(index + 1) % 4], vdd / 2, 1)
        for fall in falls[(falls >= start) & (falls < stop)]:
            gaps.append(rises[np.argmin(np.abs(rises - fall))] - fall)
    emit("least_gap_ps", min(gaps) * 1e12)
    emit("width_at_level_pct", 100 * lo.worst_width(lo.phase_widths(t, phases, level, period, start, stop)))
    rise = max(lo.transition_times(t, p, 0.1 * vdd, 0.9 * vdd, 1, start, stop).max() for p in phases)
    fall = max(lo.transition_times(t, p, 0.1 * vdd, 0.9 * vdd, -1, start, stop).max() for p in phases)
    emit("rise_ps", rise * 1e12)
    emit("fall_ps", fall * 1e12)
    emit("power_mw", power * 1e3)


if __name__ == "__main__":
    try:
        main(len(sys.argv) > 1 and sys.argv[1] == "skew")
    except (WaveError, lo.LoError, KeyError) as error:
        print(f"lo_edges: {error}", file=sys.stderr)
        sys.exit(1)

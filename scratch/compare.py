import sys; sys.path.insert(0, "scratch")
import numpy as np, loop_measure as m
from musaro import lo
for name, path in (("base", "build/scratch/cpu_base/spec/base_long50_12/tt/base_long50_12.dat"), ("loop", "build/scratch/cpu_loop/spec/long50_12/tt/long50_12.dat")):
    run = m.load(path)
    t = run["time"]; vdd = float(np.median(run["v(vdd_lo)"])); period = 2 / 1.2e9
    phases = [run[n] for n in m.PHASES]
    start = lo.quiet_start(t, phases, vdd / 2, period, 150e-9)
    start, stop = lo.whole_periods(start, t[-1], period)
    widths = lo.phase_widths(t, phases, vdd / 2, period, start, stop)
    skew = lo.quarter_skew(t, phases, vdd / 2, period, start, stop)
    rise = max(lo.transition_times(t, p, 0.1 * vdd, 0.9 * vdd, 1, start, stop).max() for p in phases)
    fall = max(lo.transition_times(t, p, 0.1 * vdd, 0.9 * vdd, -1, start, stop).max() for p in phases)
    inside = (t >= start) & (t <= stop)
    power = -vdd * np.trapezoid(run["i(vlo)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
    print(f"{name}: dw {100*(widths[0]+widths[2]-widths[1]-widths[3])/2:+.3f}% widths {np.round(widths*100,2)} skew {np.max(np.abs(skew))*1e12:.2f} ps rise {rise*1e12:.1f} ps fall {fall*1e12:.1f} ps power {power*1e3:.3f} mW")

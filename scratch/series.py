import sys; sys.path.insert(0,"scratch")
import numpy as np, loop_measure as m
path, f = sys.argv[1], float(sys.argv[2])
after = float(sys.argv[3]) if len(sys.argv) > 3 else 2.5e-9
every = int(sys.argv[4]) if len(sys.argv) > 4 else 1
run = m.load(path)
t = run["time"]; P = 2/f
ends, vals = m.width_difference(t, [run[n] for n in m.PHASES], np.median(run["v(vdd_lo)"])/2, P, after)
for k, (e, v) in enumerate(zip(ends, vals)):
    if k % every == 0:
        i = np.searchsorted(t, e)
        print(f"{e*1e9:7.2f} {v*100:+.3f}%  bal={run['v(xlo.balance)'][i]:.3f} mid={run['v(xlo.balance_mid)'][i]:.3f} di={1e3*(run['v(xlo.average_i)'][i]-run['v(xlo.average_q)'][i]):+.1f}mV")

import sys; sys.path.insert(0, "scratch")
import numpy as np, loop_measure as m
folder, corner = sys.argv[1], sys.argv[2]
for tag, f in (("08", 0.8e9), ("12", 1.2e9)):
    for k, vb in enumerate([0.5, 0.7, 0.9, 1.1, 1.3]):
        try:
            run = m.load(f"{folder}/spec/open_{tag}/{corner}/open_{tag}_{k}.dat")
            t = run["time"]
            ends, vals = m.width_difference(t, [run[n] for n in m.PHASES], np.median(run["v(vdd_lo)"]) / 2, 2 / f, 8e-9)
            s = t > 10e-9
            di = np.mean(run["v(xlo.average_i)"][s] - run["v(xlo.average_q)"][s])
            print(tag, vb, f"dw={np.mean(vals[-4:])*100:+.3f}%  di={di*1e3:+.2f} mV  gate_mean={np.mean(run['v(xlo.clock_gate)'][s]):.3f} mid={run['v(xlo.balance_mid)'][-1]:.3f}")
        except Exception as e:
            print(tag, vb, "error", e)

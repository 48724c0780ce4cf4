import sys, glob
sys.path.insert(0, "scratch")
import numpy as np, loop_measure as m
rows = []
for folder in sorted(glob.glob(f"{sys.argv[1]}/spec/mid50_08/*sample_*"), key=lambda p: int(p.rsplit("_", 1)[1])):
    run = m.load(f"{folder}/mid50_08.dat")
    t = run["time"]
    s = t > t[-1] - 20e-9
    offset = np.trapezoid(run["v(xlo.average_i)"][s] - run["v(xlo.average_q)"][s], t[s]) / (t[s][-1] - t[s][0])
    r = m.analyse(f"{folder}/mid50_08.dat", 0.8e9, 2.2e-9)
    rows.append((offset, r["final"], r["settle"]))
    print(folder.rsplit("/", 1)[1], f"input {offset*1e3:+.2f} mV  dw {r['final']*100:+.3f}%  settle {r['settle']*1e9:.1f} ns")
o = np.array([r[0] for r in rows])
print(f"integrator input: mean {o.mean()*1e3:+.2f} mV, sigma {o.std(ddof=1)*1e3:.2f} mV, 3 sigma {3*o.std(ddof=1)*1e3:.2f} mV")

import sys, itertools
import numpy as np
from scipy import signal
def resp(ka, gmc, r1, c1, r2, c2, tc, to=0.5e-9, t_end=120e-9, start=0.007):
    k = 1.8 * ka * gmc
    den_f = [r1*c1*r2*c2, r1*c1 + r1*c2 + r2*c2, 1]
    den = np.polymul(np.polymul(den_f, [tc, 1]), [to, 1])
    num = np.polymul([1, 0], den)
    cl = np.polyadd(num, [k])
    t = np.linspace(0, t_end, 1201)
    _, y = signal.step((num, cl), T=t)
    s = np.nonzero(np.abs(y) > 0.001/start)[0]
    ripple = 1.15 / abs(np.polyval(den_f, 2j*np.pi*0.8e9))
    return max(0, -y.min()), (t[s[-1]] if s.size else 0), ripple
if __name__ == "__main__":
    for to in (0.5e-9, 1e-9, 2e-9):
        print(to, [tuple(round(float(x), 4) if x < 1 else round(float(x)*1e9,1) for x in resp(ka, 4.1e8, 4.2e3, 0.4e-12, 4e3, 0.35e-12, 1.5e-9, to, start=0.035)) for ka in (0.08, 0.128)])

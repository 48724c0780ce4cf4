import numpy as np
from scipy import signal

def response(ka, gm, cint, r1, c1, r2, c2, tc, to=0.5e-9, t_end=200e-9):
    ks = 1.8
    k = ks * ka * gm / cint
    a2 = r1 * c1 * r2 * c2
    a1 = r1 * c1 + r1 * c2 + r2 * c2
    den_f = [a2, a1, 1]
    den = np.polymul(np.polymul(den_f, [tc, 1]), [to, 1])
    # loop L = k / s / den ; error = D / (1 + L) = s den / (s den + k)
    num = np.polymul([1, 0], den)
    cl_den = np.polyadd(num, [k])
    t = np.linspace(0, t_end, 20001)
    _, y = signal.step((num, cl_den), T=t)
    under = max(0.0, -y.min())
    settle_idx = np.nonzero(np.abs(y) > 0.1 / 0.7)[0]  # 0.7% start to 0.1%
    settle = t[settle_idx[-1]] if settle_idx.size else 0
    w = 2 * np.pi * 0.8e9
    ripple = 1.15 * abs(1 / np.polyval(den_f, 1j * w))
    return under, settle, ripple

if __name__ == "__main__":
    import itertools
    base = dict(gm=0.4e-3, cint=0.7e-12, r1=11.6e3, c1=100e-15, r2=25.8e3, c2=450e-15, tc=3.5e-9)
    for ka in (0.082, 0.128):
        print("now", ka, response(ka, **base))

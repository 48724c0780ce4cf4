import sys; sys.path.insert(0, "scratch")
import numpy as np, loop_measure as m
folder, corner = sys.argv[1], sys.argv[2]
def path(b): return f"{folder}/spec/{b}/{corner}/{b}.dat"
for tag, f in (("08", 0.8e9), ("12", 1.2e9)):
    out = [f"{corner} {f/1e9:.1f} GHz"]
    try:
        r = m.analyse(path(f"mid50_{tag}"), f, 2.2e-9)
        out.append(f"mid50: final {r['final']*100:+.3f}% settle {r['settle']*1e9:.1f} ns bal {r['balance']:.3f} P {r['power_mw']:.2f} mW")
    except Exception as e:
        out.append(f"mid50: {e}")
    try:
        r = m.analyse(path(f"step_{tag}"), f, 2.2e-9, 80e-9)
        out.append(f"step: 48% {r['before']*100:+.3f}% 52% {r['after']*100:+.3f}% overshoot {r['overshoot']*100:.1f}% start-settle {r['settle']*1e9:.1f} ns")
    except Exception as e:
        out.append(f"step: {e}")
    for duty in (48, 52):
        for start in ("low", "high"):
            try:
                r = m.analyse(path(f"rail_{start}{duty}_{tag}"), f, 0.0)
                out.append(f"rail {start} {duty}%: final {r['final']*100:+.3f}% settle {r['settle']*1e9:.1f} ns bal {r['balance']:.3f}")
            except Exception as e:
                out.append(f"rail {start} {duty}%: {e}")
    print("\n  ".join(out))

"""Image from the switches' conduction windows, from the settled 48% and 52% parts of the step decks."""
import subprocess, sys, tempfile
from pathlib import Path
sys.path.insert(0, "scratch")
import numpy as np
import loop_measure as m

DECK = """sweep
.include {header}
.param delta=10m
vcm vcm 0 {{vdd/2}}
vg gate 0 0
bd d 0 v=v(vcm)+delta
xs d gate vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.control
dc vg 0 2 0.01
wrdata {out} v(gate) i(bd)
.endc
.end
"""


def switch_curve(corner):
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "sweep.sp"
        out = Path(folder) / "sweep.dat"
        deck.write_text(DECK.format(header=Path(f"scratch/header_{corner}.sp").resolve(), out=out))
        subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, check=True)
        data = np.loadtxt(out)
    gate, current = data[:, 1], np.abs(data[:, 3])
    return gate, current / current[-1]


def windows(t, phases, gate_v, conductance, period, start, stop):
    grid = np.arange(start, stop, period / 2000)
    result = []
    for phase in phases:
        share = np.interp(np.interp(grid, t, phase), gate_v, conductance)
        result.append(np.mean(share * np.exp(-2j * np.pi * grid / period)))
    return np.array(result)


def image_db(w):
    g_i, g_q = w[0] - w[2], w[1] - w[3]
    a, b = abs(g_i + 1j * g_q), abs(g_i - 1j * g_q)
    return 20 * np.log10(min(a, b) / max(a, b))


if __name__ == "__main__":
    folder, corner = sys.argv[1], sys.argv[2]
    gate_v, conductance = switch_curve(corner)
    for tag, f in (("08", 0.8e9), ("12", 1.2e9)):
        run = m.load(f"{folder}/spec/step_{tag}/{corner}/step_{tag}.dat")
        t = run["time"]
        phases = [run[n] for n in m.PHASES]
        period = 2 / f
        level = np.median(run["v(vdd_lo)"]) / 2
        for duty, end in ((48, 80e-9), (52, t[-1])):
            start = m.lo.quiet_start(t, phases, level, period, end - 12 * period)
            stop = start + 10 * period
            w = windows(t, phases, gate_v, conductance, period, start, stop)
            widths = m.lo.phase_widths(t, phases, level, period, start, stop)
            print(f"{corner} {f/1e9:.1f} GHz {duty}%: image {image_db(w):.1f} dB (windows), widths dw {100*(widths[0]+widths[2]-widths[1]-widths[3])/2:+.3f}%")

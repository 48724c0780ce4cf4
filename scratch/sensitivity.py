"""Usage: python3 -m scratch.sensitivity write, then the lo_sens bench of scratch/lofix.toml."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from musaro import lo
from musaro.waves import read_wrdata, vector

ROOT = Path(__file__).resolve().parents[1]
STEP_V = 0.01
SKIP = re.compile(r"_c$|_c_|mode|flop|reset|_out_b$|_out_c$|enable")


def devices(netlist):
    lines = netlist.read_text().replace("\n+", " ").splitlines()
    found = []
    for line in lines:
        if line.startswith("X"):
            words = line.split()
            params = dict(re.findall(r"(\w+)=('[^']*'|\S+)", line))
            found.append((words[0], words[1:6], params))
    return found


def sigma_mv(model, w, l, mult=1.0):
    if "pfet" in model:
        return 5.856 / math.sqrt(w * l * mult)
    base = 3.356 / math.sqrt(w * l * mult)
    return base * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def write_deck(stop="8.6n"):
    netlist = ROOT / "build/netlist/lo_generator.spice"
    text = netlist.read_text().replace("\n+", " ")
    chosen = []
    out = []
    for line in text.splitlines():
        if line.startswith(".subckt lo_generator"):
            line = line.replace(".subckt lo_generator", ".subckt lo_sens")
        if line.startswith("X"):
            words = line.split()
            name = words[0][1:]
            if not SKIP.search(name):
                gate = words[2]
                words[2] = f"gate_{name}"
                line = " ".join(words)
                out.append(f"vg_{name} gate_{name} {gate} {{dv_{name}}}")
                chosen.append(name)
        out.append(line)
    body = "\n".join(out)
    deck = (ROOT / "scratch/lo_skew.sp").read_text()
    deck = deck.replace("lo_skew:", "lo_sens:", 1)
    deck = deck.replace(".include build/netlist/lo_generator.spice",
                        ".param " + " ".join(f"dv_{n}=0" for n in chosen) + "\n" + body)
    deck = deck.replace("lo_generator\n", "lo_sens\n")
    control = ["tran 5p " + stop + " 0 20p",
               "wrdata sens_base.dat v(clk2x) v(lo0) v(lo1) v(lo2) v(lo3) v(vdd_lo) i(vlo)"]
    for name in chosen:
        control += [f"alterparam dv_{name}={STEP_V}", "reset", "tran 5p " + stop + " 0 20p",
                    f"wrdata sens_{name}.dat v(clk2x) v(lo0) v(lo1) v(lo2) v(lo3) v(vdd_lo) i(vlo)",
                    f"alterparam dv_{name}=0"]
    deck = re.sub(r"tran 5p 11.8n 0 20p\nwrdata lo_skew.dat[^\n]*", "\n".join(control), deck)
    (ROOT / "scratch/lo_sens.sp").write_text(deck)
    (ROOT / "scratch/lo_sens.list").write_text("\n".join(chosen) + "\n")


def offsets(path):
    vectors = read_wrdata(path)
    t = vector(vectors, "time", path)
    phases = [vector(vectors, f"v(lo{k})", path) for k in range(4)]
    vdd = float(np.median(vector(vectors, "v(vdd_lo)", path)))
    clock = lo.period_from_edges(t, vector(vectors, "v(clk2x)", path), vdd / 2, 5e-9, t[-1])
    start, stop = lo.whole_periods(5e-9, t[-1], 2 * clock)
    return lo.quarter_skew(t, phases, vdd / 2, 2 * clock, start, stop)


def report(folder):
    folder = Path(folder)
    names = (ROOT / "scratch/lo_sens.list").read_text().split()
    params = {n[1:]: (p, w) for n, w, p in devices(ROOT / "build/netlist/lo_generator.spice")}
    base = offsets(folder / "sens_base.dat")
    rows = []
    total = np.zeros(4)
    for name in names:
        p, words = params[name]
        s = (offsets(folder / f"sens_{name}.dat") - base) / (STEP_V * 1e3)
        sigma = sigma_mv(words[4], float(p["W"]), float(p["L"]))
        contribution = s * sigma * 1e12
        total += contribution ** 2
        rows.append((np.max(np.abs(contribution)), name, sigma, contribution))
    rows.sort(reverse=True)
    print(f"nominal skew ps {np.round(base * 1e12, 3)}")
    for worst, name, sigma, c in rows[:40]:
        print(f"{name:24s} sigma {sigma:5.1f} mV  ps/sigma {np.round(c, 3)}")
    print(f"rss sigma of each phase, ps: {np.round(np.sqrt(total), 3)}")
    print("done = 0")


if __name__ == "__main__":
    if sys.argv[1] == "write":
        write_deck()
    else:
        report(sys.argv[2] if len(sys.argv) > 2 else os.environ["SIGNOFF_DIR"])

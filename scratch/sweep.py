"""Usage: python3 -m scratch.sweep write PATTERN W1,W2,..., then the lo_sweep bench of scratch/lofix.toml."""
import fnmatch
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from scratch.sensitivity import ROOT, offsets


def write(pattern, values):
    text = (ROOT / "build/netlist/lo_generator.spice").read_text().replace("\n+", " ")
    out = []
    for line in text.splitlines():
        if line.startswith(".subckt lo_generator"):
            line = line.replace(".subckt lo_generator", ".subckt lo_sweep")
        if line.startswith("X") and any(fnmatch.fnmatchcase(line.split()[0][1:], p) for p in pattern.split(",")):
            line = re.sub(r" W=\S+", " W={width_sweep}", line)
        out.append(line)
    deck = (ROOT / "scratch/lo_skew.sp").read_text().replace("lo_skew:", "lo_sweep:", 1)
    deck = deck.replace(".include build/netlist/lo_generator.spice",
                        f".param width_sweep={values[0]}\n" + "\n".join(out))
    deck = deck.replace("lo_generator\n", "lo_sweep\n")
    control = []
    for index, value in enumerate(values):
        control += [f"alterparam width_sweep={value}", "reset", "tran 5p 8.6n 0 20p",
                    f"wrdata sweep_{index}.dat v(clk2x) v(lo0) v(lo1) v(lo2) v(lo3) v(vdd_lo) i(vlo)"]
    deck = re.sub(r"tran 5p 11.8n 0 20p\nwrdata lo_skew.dat[^\n]*", "\n".join(control), deck)
    (ROOT / "scratch/lo_sweep.sp").write_text(deck)
    (ROOT / "scratch/lo_sweep.json").write_text(json.dumps([pattern, values]))


def report(folder):
    pattern, values = json.loads((ROOT / "scratch/lo_sweep.json").read_text())
    for index, value in enumerate(values):
        s = offsets(Path(folder) / f"sweep_{index}.dat") * 1e12
        duty = (s[1] + s[3] - s[0] - s[2]) / 4
        print(f"{pattern} W={value}: skew {np.round(s, 2)} max {np.max(np.abs(s)):.2f} "
              f"duty part {duty:+.2f} slave {s[2] - s[0]:+.2f} master {s[3] - s[1]:+.2f}")
    print("done = 0")


if __name__ == "__main__":
    if sys.argv[1] == "write":
        write(sys.argv[2], sys.argv[3].split(","))
    else:
        report(os.environ["SIGNOFF_DIR"])

"""Append the width-balance loop to xschem/lo_generator.sch (scratch tool, rerun from the base file)."""
import re, sys, json
from pathlib import Path

sch = Path("xschem/lo_generator.sch")
base = Path("scratch/lo_generator.base.sch")
sizes = json.loads(Path(sys.argv[1]).read_text()) if len(sys.argv) > 1 else {}
text = base.read_text()
text = text.replace("{name=l2 lab=clk2x}", "{name=l2 lab=clock_gate}")
text = text.replace("{name=l6 lab=clk2x}", "{name=l6 lab=clock_gate}")

label = [5000]
lines = []
X0, Y0 = -400, 4700
pitch_x, pitch_y = 420, 340
slot = [0]

def pin(x, y, net, flip):
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=l{label[0]} lab={net}}}")
    label[0] += 1

def place():
    row, col = divmod(slot[0], 12)
    slot[0] += 1
    return X0 + 100 + col * pitch_x, Y0 + 110 + row * pitch_y

def note(x, y, text_):
    lines.append(f"T {{{text_}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}")

def mos(kind, name, d, g, s, b, W, L, nf=1, why=""):
    W, L = sizes.get(name, (W, L)) if isinstance(sizes.get(name), list) else (W, L)
    x, y = place()
    sym = "nfet_01v8" if kind == "n" else "pfet_01v8"
    lines.append(f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} nf={nf} mult=1 model={sym} spiceprefix=X}}")
    top, bottom = (d, s) if kind == "n" else (s, d)
    pin(x + 20, y - 30, top, True)
    pin(x - 20, y, g, False)
    pin(x + 20, y + 30, bottom, True)
    pin(x + 20, y, b, True)
    note(x, y, why)

def res(name, p, m, W, L, why=""):
    W, L = sizes.get(name, (W, L)) if isinstance(sizes.get(name), list) else (W, L)
    x, y = place()
    lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={W} L={L} model=res_high_po spiceprefix=X mult=1}}")
    pin(x, y - 30, p, True)
    pin(x, y + 30, m, True)
    pin(x - 20, y, "vss", False)
    note(x, y, why)

def cap(name, top, bottom, W, L, why=""):
    W, L = sizes.get(name, (W, L)) if isinstance(sizes.get(name), list) else (W, L)
    x, y = place()
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W={W} L={L} MF=1 model=cap_mim_m3_1 spiceprefix=X}}")
    pin(x, y - 30, top, True)
    pin(x, y + 30, bottom, True)
    note(x, y, why)

exec(Path("scratch/loop_devices.py").read_text())

title = f"T {{width-balance loop}} {X0} {Y0} 0 0 0.4 0.4 {{}}"
sch.write_text(text.rstrip("\n") + "\n\n" + title + "\n" + "\n".join(lines) + "\n")

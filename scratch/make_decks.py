"""Scratch decks for the width-balance loop: the generator alone, kit switch loads, clk2x as a PWL."""
from pathlib import Path

HEADER = """\
{title}

.param edge=60p
.include build/netlist/lo_generator.spice

vlo vdd_lo 0 {{vdd}}
vcm channel 0 {{vdd/2}}
.include {clock}
rclk clock_source clk2x 50
vreset reset_source 0 pwl({reset})
rreset reset_source lo_reset 50
vmode mode_source 0 0
rmode mode_source cartesian 1k
xlo clk2x lo_reset cartesian lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c vdd_lo 0 lo_generator

.subckt switch_load gate channel
xswitch channel gate channel 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=30 m=30
cwire gate 0 0.17p
.ends
xload0 lo0 channel switch_load
xload1 lo1 channel switch_load
xload2 lo2 channel switch_load
xload3 lo3 channel switch_load
xload0_c lo0_c channel switch_load
xload1_c lo1_c channel switch_load
xload2_c lo2_c channel switch_load
xload3_c lo3_c channel switch_load
{ic}
.options klu
.save v(clk2x) v(lo0) v(lo1) v(lo2) v(lo3) v(vdd_lo) i(vlo) v(xlo.balance) v(xlo.average_i) v(xlo.average_q) v(xlo.clock_gate) v(xlo.balance_mid)

.control
set wr_vecnames
set wr_singlescale
tran 5p {stop} 0 20p
wrdata {name}.dat v(clk2x) v(lo0) v(lo1) v(lo2) v(lo3) v(vdd_lo) i(vlo) v(xlo.balance) v(xlo.average_i) v(xlo.average_q) v(xlo.clock_gate) v(xlo.balance_mid)
.endc

.end
"""


def clock(path, fclk, segments, stop, vdd_name="vdd"):
    """segments: list of (t_from, duty); clk2x rises at 0.3 ns + k periods."""
    period = 1 / fclk
    edge = 60e-12
    points = [(0.0, "0")]
    t = 0.3e-9
    while t < stop + period:
        duty = [d for start, d in segments if t >= start][-1]
        high = duty * period - edge
        points += [(t, "0"), (t + edge, "{vdd}"), (t + edge + high, "{vdd}"), (t + 2 * edge + high, "0")]
        t += period
    body = " ".join(f"{a:.6e} {b}" for a, b in points)
    text = "vclk clock_source 0 pwl(" + body + ")\n"
    # wrap long lines
    words = text.split(" ")
    lines, line = [], ""
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+ "
        line += word + " "
    lines.append(line)
    Path(path).write_text("\n".join(lines) + "\n")


def deck(name, fclk, segments, stop, start):
    clock(f"scratch/decks/{name}.inc", fclk, segments, stop)
    if start == "mid":
        reset = "0 {vdd} 2.1n {vdd} 2.2n 0"
        ic = ""
    else:
        reset = "0 {vdd} 100p 0"
        ic = ".ic v(xlo.balance)=" + ("0" if start == "low" else "{vdd}")
    Path(f"scratch/decks/{name}.sp").write_text(HEADER.format(
        title=f"{name}: width-balance loop, clk2x {fclk/1e9:g} GHz",
        clock=f"scratch/decks/{name}.inc", reset=reset, ic=ic, stop=f"{stop*1e9:g}n", name=name))
    return name


if __name__ == "__main__":
    Path("scratch/decks").mkdir(parents=True, exist_ok=True)
    names = []
    for fclk, tag in ((0.8e9, "08"), (1.2e9, "12")):
        names.append(deck(f"mid50_{tag}", fclk, [(0, 0.50)], 80e-9, "mid"))
        names.append(deck(f"step_{tag}", fclk, [(0, 0.48), (80e-9, 0.52)], 160e-9, "mid"))
        for duty in (48, 52):
            for start in ("low", "high"):
                names.append(deck(f"rail_{start}{duty}_{tag}", fclk, [(0, duty / 100)], 200e-9, start))
    names.append(deck("long50_12", 1.2e9, [(0, 0.5)], 200e-9, "mid"))
    toml = Path("scratch/loop.toml").read_text().split("[[bench]]")[0]
    for name in names:
        toml += f'[[bench]]\nname = "{name}"\ndeck = "scratch/decks/{name}.sp"\n\n'
    Path("scratch/loop.toml").write_text(toml)

lo_alignment: two LO generators on one clk2x, lo_reset released at eight points of a clk2x period

.param fclk=1.2g period={1/fclk} edge=60p
.param reset_edge=100p skew=20p
* a trial lasts 8 1/8 clk2x periods, so each release lands an eighth of a
* period later against clk2x than the one before; the first lands a
* sixteenth of a period after the third clk2x rising edge (0.33 ns + 2 periods)
.param trial={65*period/8} running={5.5*period} first={2*period+0.33n+period/16-reset_edge/2}

.include build/netlist/lo_generator.spice

vlo vdd_lo 0 {vdd}
vcm channel 0 {vdd/2}

vclk clock_source 0 pulse(0 {vdd} 0.3n {edge} {edge} {period/2-edge} {period})
rclk clock_source clk2x 50

* lo_reset high through the operating point, then low for running in each trial;
* copy b is released skew after copy a
vreset_a reset_a_source 0 pulse({vdd} 0 {first} {reset_edge} {reset_edge} {running} {trial})
rreset_a reset_a_source lo_reset_a 50
vreset_b reset_b_source 0 pulse({vdd} 0 {first+skew} {reset_edge} {reset_edge} {running} {trial})
rreset_b reset_b_source lo_reset_b 50

* vector-modulator mode: the cartesian banks idle unloaded
xlo_a clk2x lo_reset_a 0 lo0_a lo1_a lo2_a lo3_a idle0_a idle1_a idle2_a idle3_a vdd_lo 0 lo_generator
xlo_b clk2x lo_reset_b 0 lo0_b lo1_b lo2_b lo3_b idle0_b idle1_b idle2_b idle3_b vdd_lo 0 lo_generator

* mixer switch gates, 30 a phase, channel at vdd/2, and wire
.subckt switch_load gate channel
* one device with m=30: a gate load needs no mismatch draw of its own
xswitch channel gate channel 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=30 m=30
cwire gate 0 0.3p
.ends
xload0_a lo0_a channel switch_load
xload1_a lo1_a channel switch_load
xload2_a lo2_a channel switch_load
xload3_a lo3_a channel switch_load
xload0_b lo0_b channel switch_load
xload1_b lo1_b channel switch_load
xload2_b lo2_b channel switch_load
xload3_b lo3_b channel switch_load

.options klu
.save v(clk2x) v(lo_reset_a) v(lo_reset_b) v(vdd_lo)
+ v(lo0_a) v(lo1_a) v(lo2_a) v(lo3_a) v(lo0_b) v(lo1_b) v(lo2_b) v(lo3_b)

.control
set wr_vecnames
set wr_singlescale
* the last trial's window closes 5 clk2x periods after its release, near 54 ns
tran 5p 54n 0 20p
wrdata lo_alignment.dat v(clk2x) v(lo_reset_a) v(lo_reset_b) v(vdd_lo) v(lo0_a) v(lo1_a) v(lo2_a) v(lo3_a) v(lo0_b) v(lo1_b) v(lo2_b) v(lo3_b)
.endc

.end

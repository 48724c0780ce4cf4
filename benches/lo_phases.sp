lo_phases: LO generator phases, overlap, dead time, skew, edges, power and width balance at 1.2 GHz clk2x

.param fclk=1.2g period={1/fclk} edge=60p
* alone on its line, so that the model bench can set it
.param duty=0.5
.param release=2.1n
* the loop's allowance after the release, alone on its line so that the model bench can lengthen it
.param settle=30n
* the record: release, the allowance, then a window of five LO periods
.csparam stop={release+100p+settle+10*period}

.include build/netlist/lo_generator.spice

* supplies: the generator alone on vdd_lo, so that its current is its power
vlo vdd_lo 0 {vdd}
vcm channel 0 {vdd/2}

* clk2x from 50 ohm, 60 ps edges; duty is measured at mid-swing
vclk clock_source 0 pulse(0 {vdd} 0.3n {edge} {edge} {duty*period-edge} {period})
rclk clock_source clk2x 50

* lo_reset held through the operating point, released between clk2x edges
vreset reset_source 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rreset reset_source lo_reset 50

* vector-modulator mode: the cartesian bank idles low with its own lines loaded
vmode mode_source 0 0
rmode mode_source cartesian 1k
xlo clk2x lo_reset cartesian lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c vdd_lo 0 lo_generator

* mixer switch gates, 30 a phase, channel at vdd/2, and wire: the run from the generator
* plus the drawn lo line of fifteen slices, about 6 fF each
.subckt switch_load gate channel
* one device with m=30: a gate load needs no mismatch draw of its own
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

* one mixer switch alone for the conduction level, drain 1 mV above vcm, gate swept
* over the top half of the supply, below which it is off
xprobe probe_drain probe_gate channel 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
vsweep sweep 0 0
bprobe probe_gate 0 v=v(vdd_lo)*v(sweep)
vprobe_drain probe_drain channel 1m

.options klu
.save v(clk2x) v(lo_reset) v(lo0) v(lo1) v(lo2) v(lo3) v(vdd_lo) i(vlo) v(probe_gate) i(vprobe_drain)

.control
set wr_vecnames
set wr_singlescale
dc vsweep 0.5 1 0.01
wrdata lo_phases_conduction.dat v(probe_gate) v(vdd_lo) i(vprobe_drain)
* release, the 30 ns that the loop may take from mid-range, then five LO periods (40.5 ns)
tran 5p $&stop 0 20p
wrdata lo_phases.dat v(clk2x) v(lo_reset) v(lo0) v(lo1) v(lo2) v(lo3) v(vdd_lo) i(vlo)
.endc

.end

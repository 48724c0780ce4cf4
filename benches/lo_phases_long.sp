lo_phases_long: LO image at the clk2x duty ends and the width-balance loop's settling from the rails and its duty step

.param fclk=0.8g clock_period={1/fclk} edge=60p clock_delay=0.3n
.param duty=0.48 step_duty=0.52 step_at=160n stepped=1 rail_high=0

.include build/netlist/lo_generator.spice

* supplies
vlo vdd_lo 0 {vdd}
vcm channel 0 {vdd/2}

* clk2x from 50 ohm, 60 ps edges; the second source widens every high time from the first
* clk2x cycle after step_at by shift, so that the sum keeps the same linear edges
.param step_cycle={ceil((step_at-clock_delay)/clock_period)}
.param shift={(step_duty-duty)*clock_period}
vclk clock_source clock_step pulse(0 {vdd} {clock_delay} {edge} {edge} {duty*clock_period-edge} {clock_period})
vstep clock_step 0 pulse(0 {stepped*vdd*min(shift/edge,1)} {clock_delay+step_cycle*clock_period+duty*clock_period}
+ {min(shift,edge)} {min(shift,edge)} {abs(edge-shift)} {clock_period})
rclk clock_source clk2x 50

* lo_reset released from t = 0, with the integrator started at a rail
vreset reset_source 0 pwl(0 {vdd} 100p 0)
rreset reset_source lo_reset 50
.ic v(xlo.balance)={rail_high*vdd}

* vector-modulator mode: the cartesian bank idles low with its own lines loaded
vmode mode_source 0 0
rmode mode_source cartesian 1k
xlo clk2x lo_reset cartesian lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c vdd_lo 0 lo_generator

* mixer switch gates and wire, as in lo_phases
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
.save v(clk2x) v(lo0) v(lo1) v(lo2) v(lo3) v(vdd_lo) v(probe_gate) i(vprobe_drain)

.control
set wr_vecnames
set wr_singlescale
dc vsweep 0.5 1 0.01
wrdata lo_long_conduction.dat v(probe_gate) v(vdd_lo) i(vprobe_drain)

* four records: each rail at each duty end, each duty end at each clock, the step at each clock;
* every record ends settled, so each settled window also gives its image
* from the low rail at 48%, then the step to 52%: 150 ns of settling and a 10 ns window
* before the step, 90 ns for the step's response (about 60 ns at slow) and a 10 ns window after it
tran 5p 260n 0 20p
wrdata lo_long_0p8ghz_48to52pct_low.dat v(clk2x) v(lo0) v(lo1) v(lo2) v(lo3) v(vdd_lo)

alterparam fclk=1.2g
alterparam rail_high=1
reset
* from the high rail at 48%, then the step to 52%: lengths as above
tran 5p 260n 0 20p
wrdata lo_long_1p2ghz_48to52pct_high.dat v(clk2x) v(lo0) v(lo1) v(lo2) v(lo3) v(vdd_lo)

alterparam fclk=0.8g
alterparam duty=0.52
alterparam stepped=0
reset
* from the high rail at 52%: 150 ns of settling and a 10 ns window
tran 5p 160n 0 20p
wrdata lo_long_0p8ghz_52pct_high.dat v(clk2x) v(lo0) v(lo1) v(lo2) v(lo3) v(vdd_lo)

alterparam fclk=1.2g
alterparam rail_high=0
reset
* from the low rail at 52%: lengths as above
tran 5p 160n 0 20p
wrdata lo_long_1p2ghz_52pct_low.dat v(clk2x) v(lo0) v(lo1) v(lo2) v(lo3) v(vdd_lo)
.endc

.end

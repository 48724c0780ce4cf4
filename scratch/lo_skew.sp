lo_skew: LO generator rising edges at vdd/2, 1.2 GHz clk2x

.param fclk=1.2g period={1/fclk} edge=60p duty=0.5
.param release=2.1n

.include build/netlist/lo_generator.spice

vlo vdd_lo 0 {vdd}
vcm channel 0 {vdd/2}

vclk clock_source 0 pulse(0 {vdd} 0.3n {edge} {edge} {duty*period-edge} {period})
rclk clock_source clk2x 50

vreset reset_source 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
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

* one mixer switch for the conduction level, 1 mV across its channel about vcm
vprobe_drain probe_drain 0 {vdd/2+0.5m}
vprobe_source probe_source 0 {vdd/2-0.5m}
vprobe_gate probe_gate 0 0
xprobe probe_drain probe_gate probe_source 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

.options klu
.save v(clk2x) v(lo0) v(lo1) v(lo2) v(lo3) v(vdd_lo) i(vlo) v(probe_gate) i(vprobe_drain)

.control
set wr_vecnames
set wr_singlescale
tran 5p 11.8n 0 20p
wrdata lo_skew.dat v(clk2x) v(lo0) v(lo1) v(lo2) v(lo3) v(vdd_lo) i(vlo)
.endc

.end

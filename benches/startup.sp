* musaro startup: supply ramp with the clock running at a 0.4 GHz lo
.include build/netlist/lnta.spice
.include build/netlist/mixer.spice
.include build/netlist/phase_select.spice
.include build/netlist/tia.spice
.include build/netlist/lo_generator.spice
.include build/netlist/phase_decoder.spice
.include build/netlist/bias.spice
.include $ROOT/spice/slice.spice
.include $ROOT/spice/musaro.spice

.param flo=400e6
.param tclk={1/(2*flo)}

xdut in_p in_n in2_p in2_n clk2x lo_reset cartesian c8_1 c8_0 c4_1 c4_0 c2_1 c2_0 c1_1 c1_0
+ out_ip out_in out_qp out_qn vdd 0 musaro

* the operating point takes the dc value, the transient the ramp
vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})

* vector-modulator mode: second input terminated, mode pin low
rt2_p in2_p 0 50
rt2_n in2_n 0 50
vmode mode 0 0
rmode mode cartesian 1k

* clock, 50 ohm and 60 ps edges
vclk clk 0 dc 0 pulse(0 {vdd} 0 60p 60p {tclk/2-60p} {tclk})
rclk clk clk2x 50

* lo_reset released at 25 ns, once the supply is up
vrst rst 0 dc {vdd} pwl(0 {vdd} 25n {vdd} 26n 0)
rrst rst lo_reset 1k

* every group at code 0
vcode code 0 0
rc8_1 code c8_1 1k
rc8_0 code c8_0 1k
rc4_1 code c4_1 1k
rc4_0 code c4_0 1k
rc2_1 code c2_1 1k
rc2_0 code c2_0 1k
rc1_1 code c1_1 1k
rc1_0 code c1_0 1k

* quiet 50 ohm source
rsp in_p 0 50
rsn in_n 0 50

* baseband loads
cl_ip out_ip 0 1p
cl_in out_in 0 1p
cl_qp out_qp 0 1p
cl_qn out_qn 0 1p

.options klu
.save v(vdd) v(xdut.xcore.vcm) v(out_ip) v(out_in) v(out_qp) v(out_qn)
+ v(xdut.xcore.lo0) v(xdut.xcore.lo1) v(xdut.xcore.lo2) v(xdut.xcore.lo3)
+ v(xdut.xcore.xs1.lnta_p) v(xdut.xcore.xs1.lnta_n)
+ v(xdut.xcore.xs2.lnta_p) v(xdut.xcore.xs2.lnta_n)
+ v(xdut.xcore.xs3.lnta_p) v(xdut.xcore.xs3.lnta_n)
+ v(xdut.xcore.xs4.lnta_p) v(xdut.xcore.xs4.lnta_n)
+ v(xdut.xcore.xs5.lnta_p) v(xdut.xcore.xs5.lnta_n)
+ v(xdut.xcore.xs6.lnta_p) v(xdut.xcore.xs6.lnta_n)
+ v(xdut.xcore.xs7.lnta_p) v(xdut.xcore.xs7.lnta_n)
+ v(xdut.xcore.xs8.lnta_p) v(xdut.xcore.xs8.lnta_n)
+ v(xdut.xcore.xs9.lnta_p) v(xdut.xcore.xs9.lnta_n)
+ v(xdut.xcore.xs10.lnta_p) v(xdut.xcore.xs10.lnta_n)
+ v(xdut.xcore.xs11.lnta_p) v(xdut.xcore.xs11.lnta_n)
+ v(xdut.xcore.xs12.lnta_p) v(xdut.xcore.xs12.lnta_n)
+ v(xdut.xcore.xs13.lnta_p) v(xdut.xcore.xs13.lnta_n)
+ v(xdut.xcore.xs14.lnta_p) v(xdut.xcore.xs14.lnta_n)
+ v(xdut.xcore.xs15.lnta_p) v(xdut.xcore.xs15.lnta_n)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let vcm = v(xdut.xcore.vcm)
let tia_i = (v(out_ip) + v(out_in)) / 2
let tia_q = (v(out_qp) + v(out_qn)) / 2
let lnta1 = (v(xdut.xcore.xs1.lnta_p) + v(xdut.xcore.xs1.lnta_n)) / 2
let lnta2 = (v(xdut.xcore.xs2.lnta_p) + v(xdut.xcore.xs2.lnta_n)) / 2
let lnta3 = (v(xdut.xcore.xs3.lnta_p) + v(xdut.xcore.xs3.lnta_n)) / 2
let lnta4 = (v(xdut.xcore.xs4.lnta_p) + v(xdut.xcore.xs4.lnta_n)) / 2
let lnta5 = (v(xdut.xcore.xs5.lnta_p) + v(xdut.xcore.xs5.lnta_n)) / 2
let lnta6 = (v(xdut.xcore.xs6.lnta_p) + v(xdut.xcore.xs6.lnta_n)) / 2
let lnta7 = (v(xdut.xcore.xs7.lnta_p) + v(xdut.xcore.xs7.lnta_n)) / 2
let lnta8 = (v(xdut.xcore.xs8.lnta_p) + v(xdut.xcore.xs8.lnta_n)) / 2
let lnta9 = (v(xdut.xcore.xs9.lnta_p) + v(xdut.xcore.xs9.lnta_n)) / 2
let lnta10 = (v(xdut.xcore.xs10.lnta_p) + v(xdut.xcore.xs10.lnta_n)) / 2
let lnta11 = (v(xdut.xcore.xs11.lnta_p) + v(xdut.xcore.xs11.lnta_n)) / 2
let lnta12 = (v(xdut.xcore.xs12.lnta_p) + v(xdut.xcore.xs12.lnta_n)) / 2
let lnta13 = (v(xdut.xcore.xs13.lnta_p) + v(xdut.xcore.xs13.lnta_n)) / 2
let lnta14 = (v(xdut.xcore.xs14.lnta_p) + v(xdut.xcore.xs14.lnta_n)) / 2
let lnta15 = (v(xdut.xcore.xs15.lnta_p) + v(xdut.xcore.xs15.lnta_n)) / 2
wrdata startup_op.dat vcm tia_i tia_q lnta1 lnta2 lnta3 lnta4 lnta5 lnta6 lnta7 lnta8 lnta9 lnta10 lnta11 lnta12 lnta13 lnta14 lnta15
tran 20p 200n 0 20p
let vcm = v(xdut.xcore.vcm)
let tia_i = (v(out_ip) + v(out_in)) / 2
let tia_q = (v(out_qp) + v(out_qn)) / 2
let lnta1 = (v(xdut.xcore.xs1.lnta_p) + v(xdut.xcore.xs1.lnta_n)) / 2
let lnta2 = (v(xdut.xcore.xs2.lnta_p) + v(xdut.xcore.xs2.lnta_n)) / 2
let lnta3 = (v(xdut.xcore.xs3.lnta_p) + v(xdut.xcore.xs3.lnta_n)) / 2
let lnta4 = (v(xdut.xcore.xs4.lnta_p) + v(xdut.xcore.xs4.lnta_n)) / 2
let lnta5 = (v(xdut.xcore.xs5.lnta_p) + v(xdut.xcore.xs5.lnta_n)) / 2
let lnta6 = (v(xdut.xcore.xs6.lnta_p) + v(xdut.xcore.xs6.lnta_n)) / 2
let lnta7 = (v(xdut.xcore.xs7.lnta_p) + v(xdut.xcore.xs7.lnta_n)) / 2
let lnta8 = (v(xdut.xcore.xs8.lnta_p) + v(xdut.xcore.xs8.lnta_n)) / 2
let lnta9 = (v(xdut.xcore.xs9.lnta_p) + v(xdut.xcore.xs9.lnta_n)) / 2
let lnta10 = (v(xdut.xcore.xs10.lnta_p) + v(xdut.xcore.xs10.lnta_n)) / 2
let lnta11 = (v(xdut.xcore.xs11.lnta_p) + v(xdut.xcore.xs11.lnta_n)) / 2
let lnta12 = (v(xdut.xcore.xs12.lnta_p) + v(xdut.xcore.xs12.lnta_n)) / 2
let lnta13 = (v(xdut.xcore.xs13.lnta_p) + v(xdut.xcore.xs13.lnta_n)) / 2
let lnta14 = (v(xdut.xcore.xs14.lnta_p) + v(xdut.xcore.xs14.lnta_n)) / 2
let lnta15 = (v(xdut.xcore.xs15.lnta_p) + v(xdut.xcore.xs15.lnta_n)) / 2
wrdata startup.dat v(vdd) v(xdut.xcore.lo0) v(xdut.xcore.lo1) v(xdut.xcore.lo2) v(xdut.xcore.lo3) vcm tia_i tia_q lnta1 lnta2 lnta3 lnta4 lnta5 lnta6 lnta7 lnta8 lnta9 lnta10 lnta11 lnta12 lnta13 lnta14 lnta15
.endc
.end

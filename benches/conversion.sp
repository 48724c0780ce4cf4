* musaro conversion: seven tones above a 0.6 GHz lo, all slices in phase
.include build/netlist/lnta.spice
.include build/netlist/mixer.spice
.include build/netlist/phase_select.spice
.include build/netlist/tia.spice
.include build/netlist/lo_generator.spice
.include build/netlist/phase_decoder.spice
.include build/netlist/bias.spice
.include $ROOT/spice/slice.spice
.include $ROOT/spice/musaro.spice

.param flo=600e6
.param tclk={1/(2*flo)}
* -40 dBm available from 100 ohm differential: 4.47 mV peak a side
.param atone=4.472e-3

xdut in_p in_n in2_p in2_n clk2x lo_reset cartesian c8_1 c8_0 c4_1 c4_0 c2_1 c2_0 c1_1 c1_0
+ out_ip out_in out_qp out_qn vdd 0 musaro

vdd vdd 0 {vdd}

* vector-modulator mode: second input terminated, mode pin low
rt2_p in2_p 0 50
rt2_n in2_n 0 50
vmode mode 0 0
rmode mode cartesian 1k

* clock, 50 ohm and 60 ps edges
vclk clk 0 pulse(0 {vdd} 0 60p 60p {tclk/2-60p} {tclk})
rclk clk clk2x 50

* lo_reset through the operating point, released at 1 ns
vrst rst 0 pwl(0 {vdd} 1n {vdd} 2n 0)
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

* tones at lo + 10, 20, 50, 90, 130, 170 and 250 MHz, opposite on the two sides
vp1 p1 0 sin(0 {atone} {flo+10e6} 0 0 0)
vp2 p2 p1 sin(0 {atone} {flo+20e6} 0 0 40)
vp3 p3 p2 sin(0 {atone} {flo+50e6} 0 0 110)
vp4 p4 p3 sin(0 {atone} {flo+90e6} 0 0 200)
vp5 p5 p4 sin(0 {atone} {flo+130e6} 0 0 290)
vp6 p6 p5 sin(0 {atone} {flo+170e6} 0 0 25)
vp7 p7 p6 sin(0 {atone} {flo+250e6} 0 0 160)
rsp p7 in_p 50
vn1 n1 0 sin(0 {-atone} {flo+10e6} 0 0 0)
vn2 n2 n1 sin(0 {-atone} {flo+20e6} 0 0 40)
vn3 n3 n2 sin(0 {-atone} {flo+50e6} 0 0 110)
vn4 n4 n3 sin(0 {-atone} {flo+90e6} 0 0 200)
vn5 n5 n4 sin(0 {-atone} {flo+130e6} 0 0 290)
vn6 n6 n5 sin(0 {-atone} {flo+170e6} 0 0 25)
vn7 n7 n6 sin(0 {-atone} {flo+250e6} 0 0 160)
rsn n7 in_n 50

* baseband loads
cl_ip out_ip 0 1p
cl_in out_in 0 1p
cl_qp out_qp 0 1p
cl_qn out_qn 0 1p

.options klu
.save v(in_p) v(in_n) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vdd)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* 30 ns for the tias and the lo loop to settle, then 100 ns, whole periods of every tone
tran 20p 130n 0 20p
let supply = -i(vdd)
wrdata conversion.dat v(in_p) v(in_n) v(out_ip) v(out_in) v(out_qp) v(out_qn) supply
.endc
.end

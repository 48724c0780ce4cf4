* musaro cartesian: second input's leakage, switch-on, gain and phase against the first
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
* cartesian rises at mode_on; the 20 MHz tone moves from in to in2 at move
.param mode_on=80n move=200n
.param fwanted={flo+20e6} fleak={flo+40e6}

xdut in_p in_n in2_p in2_n clk2x lo_reset cartesian c8_1 c8_0 c4_1 c4_0 c2_1 c2_0 c1_1 c1_0
+ out_ip out_in out_qp out_qn vdd 0 musaro

vdd vdd 0 {vdd}

* mode pin through 1 kohm with a 1 ns edge
vmode mode 0 pwl(0 0 {mode_on} 0 {mode_on+1n} {vdd})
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

* first input: the wanted tone until move, cancelled from then on by a copy in antiphase
vp1 p1 0 sin(0 {atone} {fwanted} 0 0 0)
vp1_stop p1_stop p1 sin(0 {-atone} {fwanted} {move} 0 {360*fwanted*move})
rsp p1_stop in_p 50
vn1 n1 0 sin(0 {-atone} {fwanted} 0 0 0)
vn1_stop n1_stop n1 sin(0 {atone} {fwanted} {move} 0 {360*fwanted*move})
rsn n1_stop in_n 50

* second input: a 40 MHz tone until move, then the wanted tone in phase with the first input's
vp2 p2 0 sin(0 {atone} {fleak} 0 0 0)
vp2_stop p2_stop p2 sin(0 {-atone} {fleak} {move} 0 {360*fleak*move})
vp2_wanted p2_wanted p2_stop sin(0 {atone} {fwanted} {move} 0 {360*fwanted*move})
rs2p p2_wanted in2_p 50
vn2 n2 0 sin(0 {-atone} {fleak} 0 0 0)
vn2_stop n2_stop n2 sin(0 {atone} {fleak} {move} 0 {360*fleak*move})
vn2_wanted n2_wanted n2_stop sin(0 {-atone} {fwanted} {move} 0 {360*fwanted*move})
rs2n n2_wanted in2_n 50

* baseband loads
cl_ip out_ip 0 1p
cl_in out_in 0 1p
cl_qp out_qp 0 1p
cl_qn out_qn 0 1p

.options klu
.save v(in_p) v(in_n) v(in2_p) v(in2_n) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(cartesian) i(vdd)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* leakage 30 to 80 ns, switch-on and the first input 80 to 200 ns, in2 from 15 ns
* after the move, so that the first input's decay stays out of its 50 ns window
tran 20p 265n 0 20p
let supply = -i(vdd)
wrdata cartesian.dat v(in_p) v(in_n) v(in2_p) v(in2_n) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(cartesian) supply
.endc
.end

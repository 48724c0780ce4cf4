* musaro model: transistor conversion gain at lo 0.6 GHz and 20 MHz, all slices in phase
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
.param fif=20e6
.param tclk={1/(2*flo)}
* -40 dBm available from 100 ohm differential
.param atone=4.472e-3

xdut in_p in_n in2_p in2_n clk2x lo_reset cartesian c8_1 c8_0 c4_1 c4_0 c2_1 c2_0 c1_1 c1_0
+ out_ip out_in out_qp out_qn vdd 0 musaro

vdd vdd 0 {vdd}

* vector-modulator mode: second input terminated, mode pin low
rt2_p in2_p 0 50
rt2_n in2_n 0 50
vmode mode 0 0
rmode mode cartesian 1k

vclk clk 0 pulse(0 {vdd} 0 60p 60p {tclk/2-60p} {tclk})
rclk clk clk2x 50

* lo_reset through the operating point, released at 1 ns
vrst rst 0 pwl(0 {vdd} 1n {vdd} 2n 0)
rrst rst lo_reset 1k

vcode code 0 0
rc8_1 code c8_1 1k
rc8_0 code c8_0 1k
rc4_1 code c4_1 1k
rc4_0 code c4_0 1k
rc2_1 code c2_1 1k
rc2_0 code c2_0 1k
rc1_1 code c1_1 1k
rc1_0 code c1_0 1k

vsp source_p 0 sin(0 {atone} {flo+fif} 0 0 0)
vsn source_n 0 sin(0 {-atone} {flo+fif} 0 0 0)
rsp source_p in_p 50
rsn source_n in_n 50

cl_ip out_ip 0 1p
cl_in out_in 0 1p
cl_qp out_qp 0 1p
cl_qn out_qn 0 1p

.options klu
.save v(in_p) v(in_n) v(out_ip) v(out_in) v(out_qp) v(out_qn)

.control
set wr_vecnames
set wr_singlescale
* 30 ns to settle, then 50 ns, one period of the 20 MHz tone
tran 20p 80n 0 20p
wrdata gain.dat v(in_p) v(in_n) v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end

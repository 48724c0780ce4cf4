* musaro two-tone: equal tones at lo + 17.5 and 22.5 MHz, all slices in phase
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

* level of each tone in dBm available from 100 ohm differential, so that
* -40 dBm is 4.472 mV peak a side
.param level=-40
.param atone={sqrt(0.2*pow(10, level/10))}
.csparam level={level}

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

* tones, opposite on the two sides
vp1 p1 0 sin(0 {atone} {flo+17.5e6} 0 0 0)
vp2 src_p p1 sin(0 {atone} {flo+22.5e6} 0 0 70)
rsp src_p in_p 50
vn1 n1 0 sin(0 {-atone} {flo+17.5e6} 0 0 0)
vn2 src_n n1 sin(0 {-atone} {flo+22.5e6} 0 0 70)
rsn src_n in_n 50

* baseband loads
cl_ip out_ip 0 1p
cl_in out_in 0 1p
cl_qp out_qp 0 1p
cl_qn out_qn 0 1p

.options klu
.save v(src_p) v(src_n) v(out_ip) v(out_in) v(out_qp) v(out_qn)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
echo "level_dbm = $&level"
* 30 ns to settle, then 400 ns, whole periods of the tones and their products
tran 20p 430n 0 20p
wrdata two_tone.dat v(src_p) v(src_n) v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end

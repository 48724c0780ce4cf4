* musaro phase: eight weights stepped in one transient, tone at the lo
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
* -25 dBm available from 100 ohm differential: 25.1 mV peak a side
.param atone=25.1e-3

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

* code states, 30 ns each after 60 ns at code 0:
* all 0, all 1, all 2, all 3, then the 8 group at k and the rest at k + 1
vc8_1 s8_1 0 pwl(0 0 90n 0 91n {vdd} 150n {vdd} 151n 0 210n 0 211n {vdd})
rc8_1 s8_1 c8_1 1k
vc8_0 s8_0 0 pwl(0 0 60n 0 61n {vdd} 90n {vdd} 91n 0 120n 0 121n {vdd} 150n {vdd} 151n 0 180n 0 181n {vdd} 210n {vdd} 211n 0 240n 0 241n {vdd})
rc8_0 s8_0 c8_0 1k
vc4_1 s4_1 0 pwl(0 0 90n 0 91n {vdd} 150n {vdd} 151n 0 180n 0 181n {vdd} 240n {vdd} 241n 0)
rc4_1 s4_1 c4_1 1k
vc4_0 s4_0 0 pwl(0 0 60n 0 61n {vdd} 90n {vdd} 91n 0 120n 0 121n {vdd} 180n {vdd} 181n 0 210n 0 211n {vdd} 240n {vdd} 241n 0)
rc4_0 s4_0 c4_0 1k
vc2_1 s2_1 0 pwl(0 0 90n 0 91n {vdd} 150n {vdd} 151n 0 180n 0 181n {vdd} 240n {vdd} 241n 0)
rc2_1 s2_1 c2_1 1k
vc2_0 s2_0 0 pwl(0 0 60n 0 61n {vdd} 90n {vdd} 91n 0 120n 0 121n {vdd} 180n {vdd} 181n 0 210n 0 211n {vdd} 240n {vdd} 241n 0)
rc2_0 s2_0 c2_0 1k
vc1_1 s1_1 0 pwl(0 0 90n 0 91n {vdd} 150n {vdd} 151n 0 180n 0 181n {vdd} 240n {vdd} 241n 0)
rc1_1 s1_1 c1_1 1k
vc1_0 s1_0 0 pwl(0 0 60n 0 61n {vdd} 90n {vdd} 91n 0 120n 0 121n {vdd} 180n {vdd} 181n 0 210n 0 211n {vdd} 240n {vdd} 241n 0)
rc1_0 s1_0 c1_0 1k

* tone at the lo
vsp sp 0 sin(0 {atone} {flo} 0 0 30)
rsp sp in_p 50
vsn sn 0 sin(0 {-atone} {flo} 0 0 30)
rsn sn in_n 50

* baseband loads
cl_ip out_ip 0 1p
cl_in out_in 0 1p
cl_qp out_qp 0 1p
cl_qn out_qn 0 1p

.options klu
.save v(out_ip) v(out_in) v(out_qp) v(out_qn)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* 60 ns at code 0 for the start and the lo loop, then eight states of 30 ns
tran 20p 270n 0 20p
wrdata phase.dat v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end

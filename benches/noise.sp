* musaro noise: switches frozen, .noise at lo + 20 MHz and at 20 MHz
.include build/netlist/lnta.spice
.include build/netlist/mixer.spice
.include build/netlist/phase_select.spice
.include build/netlist/tia.spice
.include build/netlist/lo_generator.spice
.include build/netlist/phase_decoder.spice
.include build/netlist/bias.spice
.include $ROOT/spice/slice.spice
.include $ROOT/spice/musaro.spice

* loops closed at the top so that the tia inputs can be probed and driven
xdut in_p in_n in2_p in2_n clk2x lo_reset cartesian c8_1 c8_0 c4_1 c4_0 c2_1 c2_0 c1_1 c1_0
+ out_ip out_in out_qp out_qn vdd 0
+ rx_p rx_n rx_p rx_n i_p i_n i_p i_n q_p q_n q_p q_n icm icm qcm qcm
+ lcm1 lcm1 lcm2 lcm2 lcm3 lcm3 lcm4 lcm4 lcm5 lcm5
+ lcm6 lcm6 lcm7 lcm7 lcm8 lcm8 lcm9 lcm9 lcm10 lcm10
+ lcm11 lcm11 lcm12 lcm12 lcm13 lcm13 lcm14 lcm14 lcm15 lcm15
+ rx2_p rx2_n rx2_p rx2_n
+ l2cm1 l2cm1 l2cm2 l2cm2 l2cm3 l2cm3 l2cm4 l2cm4 l2cm5 l2cm5
+ l2cm6 l2cm6 l2cm7 l2cm7 l2cm8 l2cm8 l2cm9 l2cm9 l2cm10 l2cm10
+ l2cm11 l2cm11 l2cm12 l2cm12 l2cm13 l2cm13 l2cm14 l2cm14 l2cm15 l2cm15
+ musaro_open

vdd vdd 0 {vdd}

* vector-modulator mode: second input terminated, mode pin low
rt2_p in2_p 0 50
rt2_n in2_n 0 50
vmode mode 0 0
rmode mode cartesian 1k

* switches frozen: clock low, divider held in reset
vclk clk 0 0
rclk clk clk2x 50
vrst rst 0 {vdd}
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

* 50 ohm source
vsp sp 0 dc 0 ac 0.5
rsp sp in_p 50
vsn sn 0 dc 0 ac 0.5 180
rsn sn in_n 50

* test current into the tia inputs, differential
itest_ip 0 i_p dc 0 ac 0
itest_in 0 i_n dc 0 ac 0 180
itest_qp 0 q_p dc 0 ac 0
itest_qn 0 q_n dc 0 ac 0 180

* baseband loads
cl_ip out_ip 0 1p
cl_in out_in 0 1p
cl_qp out_qp 0 1p
cl_qn out_qn 0 1p

* lone poly resistors of every size in the design, to show that they make thermal noise
xrn_bias rn_bias 0 0 sky130_fd_pr__res_high_po W=1 L=30 mult=1 m=1
xrv_bias rv_bias 0 0 sky130_fd_pr__res_high_po W=1 L=30 mult=1 m=1
vrv_bias rv_bias 0 1
xrn_rf rn_rf 0 0 sky130_fd_pr__res_high_po W=1.41 L=5.75 mult=1 m=1
xrv_rf rv_rf 0 0 sky130_fd_pr__res_high_po W=1.41 L=5.75 mult=1 m=1
vrv_rf rv_rf 0 1
xrn_rfb rn_rfb 0 0 sky130_fd_pr__res_high_po W=2.85 L=5.75 mult=1 m=1
xrv_rfb rv_rfb 0 0 sky130_fd_pr__res_high_po W=2.85 L=5.75 mult=1 m=1
vrv_rfb rv_rfb 0 1
xrn_tail rn_tail 0 0 sky130_fd_pr__res_high_po W=0.35 L=16 mult=1 m=1
xrv_tail rv_tail 0 0 sky130_fd_pr__res_high_po W=0.35 L=16 mult=1 m=1
vrv_tail rv_tail 0 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set sqrnoise
op
wrdata noise_lo.dat v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3)
wrdata noise_poly_r.dat i(vrv_bias) i(vrv_rf) i(vrv_rfb) i(vrv_tail)

* front end at lo + 20 MHz, seen at the tia inputs
noise v(i_p, i_n) vsp lin 1 620e6 620e6 1
wrdata noise_a_i.dat all
destroy all
noise v(q_p, q_n) vsp lin 1 620e6 620e6 1
wrdata noise_a_q.dat all
destroy all

* switches and tias at 20 MHz, seen at the outputs
noise v(out_ip, out_in) vsp lin 1 20e6 20e6 1
wrdata noise_b_i.dat all
destroy all
noise v(out_qp, out_qn) vsp lin 1 20e6 20e6 1
wrdata noise_b_q.dat all
destroy all

* poly resistor check at 1 MHz
noise v(rn_bias) vsp lin 1 1e6 1e6 1
wrdata noise_poly_bias.dat onoise_spectrum
destroy all
noise v(rn_rf) vsp lin 1 1e6 1e6 1
wrdata noise_poly_rf.dat onoise_spectrum
destroy all
noise v(rn_rfb) vsp lin 1 1e6 1e6 1
wrdata noise_poly_rfb.dat onoise_spectrum
destroy all
noise v(rn_tail) vsp lin 1 1e6 1e6 1
wrdata noise_poly_tail.dat onoise_spectrum
destroy all

* impedance at the tia inputs and transimpedance to the outputs
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @itest_ip[acmag] = 0.5
alter @itest_in[acmag] = 0.5
ac lin 1 620e6 620e6
wrdata noise_z_i_a.dat v(i_p) v(i_n)
ac lin 1 20e6 20e6
wrdata noise_z_i_b.dat v(out_ip) v(out_in)
alter @itest_ip[acmag] = 0
alter @itest_in[acmag] = 0
alter @itest_qp[acmag] = 0.5
alter @itest_qn[acmag] = 0.5
ac lin 1 620e6 620e6
wrdata noise_z_q_a.dat v(q_p) v(q_n)
ac lin 1 20e6 20e6
wrdata noise_z_q_b.dat v(out_qp) v(out_qn)
.endc
.end

* musaro stability: loop gain of every loop by double injection, switches frozen
.include build/netlist/lnta.spice
.include build/netlist/mixer.spice
.include build/netlist/phase_select.spice
.include build/netlist/tia.spice
.include build/netlist/lo_generator.spice
.include build/netlist/phase_decoder.spice
.include build/netlist/bias.spice
.include $ROOT/spice/slice.spice
.include $ROOT/spice/musaro.spice

xdut in_p in_n in2_p in2_n clk2x lo_reset cartesian c8_1 c8_0 c4_1 c4_0 c2_1 c2_0 c1_1 c1_0
+ out_ip out_in out_qp out_qn vdd 0
+ rx_p rx_n lfb_p lfb_n i_p i_n ifb_p ifb_n q_p q_n qfb_p qfb_n icm_out icm_ctl qcm_out qcm_ctl
+ lcm_out1 lcm_ctl1 lcm_out2 lcm_ctl2 lcm_out3 lcm_ctl3 lcm_out4 lcm_ctl4 lcm_out5 lcm_ctl5
+ lcm_out6 lcm_ctl6 lcm_out7 lcm_ctl7 lcm_out8 lcm_ctl8 lcm_out9 lcm_ctl9 lcm_out10 lcm_ctl10
+ lcm_out11 lcm_ctl11 lcm_out12 lcm_ctl12 lcm_out13 lcm_ctl13 lcm_out14 lcm_ctl14 lcm_out15 lcm_ctl15
+ rx2_p rx2_n l2fb_p l2fb_n
+ l2cm_out1 l2cm_ctl1 l2cm_out2 l2cm_ctl2 l2cm_out3 l2cm_ctl3 l2cm_out4 l2cm_ctl4 l2cm_out5 l2cm_ctl5
+ l2cm_out6 l2cm_ctl6 l2cm_out7 l2cm_ctl7 l2cm_out8 l2cm_ctl8 l2cm_out9 l2cm_ctl9 l2cm_out10 l2cm_ctl10
+ l2cm_out11 l2cm_ctl11 l2cm_out12 l2cm_ctl12 l2cm_out13 l2cm_ctl13 l2cm_out14 l2cm_ctl14 l2cm_out15 l2cm_ctl15
+ musaro_open

vdd vdd 0 {vdd}

* mode: 0 vector modulator, 1 cartesian combining
.param cartesian=0
vmode mode 0 {cartesian*vdd}
rmode mode cartesian 1k
.csparam cartesian_mode={cartesian}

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
rsp in_p 0 50
rsn in_n 0 50
rs2p in2_p 0 50
rs2n in2_n 0 50

* baseband loads
cl_ip out_ip 0 1p
cl_in out_in 0 1p
cl_qp out_qp 0 1p
cl_qn out_qn 0 1p

* injection: a series source from the forward side to the return side and a
* current into the forward side at every break
vti_p i_p ifb_p dc 0 ac 0
vti_n i_n ifb_n dc 0 ac 0 180
iti_p 0 i_p dc 0 ac 0
iti_n 0 i_n dc 0 ac 0 180
vtq_p q_p qfb_p dc 0 ac 0
vtq_n q_n qfb_n dc 0 ac 0 180
itq_p 0 q_p dc 0 ac 0
itq_n 0 q_n dc 0 ac 0 180
vci icm_ctl icm_out dc 0 ac 0
ici 0 icm_ctl dc 0 ac 0
vcq qcm_ctl qcm_out dc 0 ac 0
icq 0 qcm_ctl dc 0 ac 0
vl_p rx_p lfb_p dc 0 ac 0
vl_n rx_n lfb_n dc 0 ac 0 180
il_p 0 rx_p dc 0 ac 0
il_n 0 rx_n dc 0 ac 0 180
vlc1 lcm_ctl1 lcm_out1 dc 0 ac 0
ilc1 0 lcm_ctl1 dc 0 ac 0
vlc2 lcm_ctl2 lcm_out2 dc 0 ac 0
ilc2 0 lcm_ctl2 dc 0 ac 0
vlc3 lcm_ctl3 lcm_out3 dc 0 ac 0
ilc3 0 lcm_ctl3 dc 0 ac 0
vlc4 lcm_ctl4 lcm_out4 dc 0 ac 0
ilc4 0 lcm_ctl4 dc 0 ac 0
vlc5 lcm_ctl5 lcm_out5 dc 0 ac 0
ilc5 0 lcm_ctl5 dc 0 ac 0
vlc6 lcm_ctl6 lcm_out6 dc 0 ac 0
ilc6 0 lcm_ctl6 dc 0 ac 0
vlc7 lcm_ctl7 lcm_out7 dc 0 ac 0
ilc7 0 lcm_ctl7 dc 0 ac 0
vlc8 lcm_ctl8 lcm_out8 dc 0 ac 0
ilc8 0 lcm_ctl8 dc 0 ac 0
vlc9 lcm_ctl9 lcm_out9 dc 0 ac 0
ilc9 0 lcm_ctl9 dc 0 ac 0
vlc10 lcm_ctl10 lcm_out10 dc 0 ac 0
ilc10 0 lcm_ctl10 dc 0 ac 0
vlc11 lcm_ctl11 lcm_out11 dc 0 ac 0
ilc11 0 lcm_ctl11 dc 0 ac 0
vlc12 lcm_ctl12 lcm_out12 dc 0 ac 0
ilc12 0 lcm_ctl12 dc 0 ac 0
vlc13 lcm_ctl13 lcm_out13 dc 0 ac 0
ilc13 0 lcm_ctl13 dc 0 ac 0
vlc14 lcm_ctl14 lcm_out14 dc 0 ac 0
ilc14 0 lcm_ctl14 dc 0 ac 0
vlc15 lcm_ctl15 lcm_out15 dc 0 ac 0
ilc15 0 lcm_ctl15 dc 0 ac 0

vl2_p rx2_p l2fb_p dc 0 ac 0
vl2_n rx2_n l2fb_n dc 0 ac 0 180
il2_p 0 rx2_p dc 0 ac 0
il2_n 0 rx2_n dc 0 ac 0 180
vl2c1 l2cm_ctl1 l2cm_out1 dc 0 ac 0
il2c1 0 l2cm_ctl1 dc 0 ac 0
vl2c2 l2cm_ctl2 l2cm_out2 dc 0 ac 0
il2c2 0 l2cm_ctl2 dc 0 ac 0
vl2c3 l2cm_ctl3 l2cm_out3 dc 0 ac 0
il2c3 0 l2cm_ctl3 dc 0 ac 0
vl2c4 l2cm_ctl4 l2cm_out4 dc 0 ac 0
il2c4 0 l2cm_ctl4 dc 0 ac 0
vl2c5 l2cm_ctl5 l2cm_out5 dc 0 ac 0
il2c5 0 l2cm_ctl5 dc 0 ac 0
vl2c6 l2cm_ctl6 l2cm_out6 dc 0 ac 0
il2c6 0 l2cm_ctl6 dc 0 ac 0
vl2c7 l2cm_ctl7 l2cm_out7 dc 0 ac 0
il2c7 0 l2cm_ctl7 dc 0 ac 0
vl2c8 l2cm_ctl8 l2cm_out8 dc 0 ac 0
il2c8 0 l2cm_ctl8 dc 0 ac 0
vl2c9 l2cm_ctl9 l2cm_out9 dc 0 ac 0
il2c9 0 l2cm_ctl9 dc 0 ac 0
vl2c10 l2cm_ctl10 l2cm_out10 dc 0 ac 0
il2c10 0 l2cm_ctl10 dc 0 ac 0
vl2c11 l2cm_ctl11 l2cm_out11 dc 0 ac 0
il2c11 0 l2cm_ctl11 dc 0 ac 0
vl2c12 l2cm_ctl12 l2cm_out12 dc 0 ac 0
il2c12 0 l2cm_ctl12 dc 0 ac 0
vl2c13 l2cm_ctl13 l2cm_out13 dc 0 ac 0
il2c13 0 l2cm_ctl13 dc 0 ac 0
vl2c14 l2cm_ctl14 l2cm_out14 dc 0 ac 0
il2c14 0 l2cm_ctl14 dc 0 ac 0
vl2c15 l2cm_ctl15 l2cm_out15 dc 0 ac 0
il2c15 0 l2cm_ctl15 dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
wrdata stability_lo.dat v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(cartesian)

* tia differential loops
alter @vti_p[acmag] = 0.5
alter @vti_n[acmag] = 0.5
ac dec 20 1e4 1e11
wrdata stability_tia_i_v.dat v(i_p) v(i_n) v(ifb_p) v(ifb_n) i(vti_p) i(vti_n)
alter @vti_p[acmag] = 0
alter @vti_n[acmag] = 0
alter @iti_p[acmag] = 0.5
alter @iti_n[acmag] = 0.5
ac dec 20 1e4 1e11
wrdata stability_tia_i_i.dat v(i_p) v(i_n) v(ifb_p) v(ifb_n) i(vti_p) i(vti_n)
alter @iti_p[acmag] = 0
alter @iti_n[acmag] = 0
alter @vtq_p[acmag] = 0.5
alter @vtq_n[acmag] = 0.5
ac dec 20 1e4 1e11
wrdata stability_tia_q_v.dat v(q_p) v(q_n) v(qfb_p) v(qfb_n) i(vtq_p) i(vtq_n)
alter @vtq_p[acmag] = 0
alter @vtq_n[acmag] = 0
alter @itq_p[acmag] = 0.5
alter @itq_n[acmag] = 0.5
ac dec 20 1e4 1e11
wrdata stability_tia_q_i.dat v(q_p) v(q_n) v(qfb_p) v(qfb_n) i(vtq_p) i(vtq_n)
alter @itq_p[acmag] = 0
alter @itq_n[acmag] = 0

* tia common-mode loops
alter @vci[acmag] = 1
ac dec 20 1e4 1e11
wrdata stability_tia_i_cm_v.dat v(icm_ctl) v(icm_out) i(vci)
alter @vci[acmag] = 0
alter @ici[acmag] = 1
ac dec 20 1e4 1e11
wrdata stability_tia_i_cm_i.dat v(icm_ctl) v(icm_out) i(vci)
alter @ici[acmag] = 0
alter @vcq[acmag] = 1
ac dec 20 1e4 1e11
wrdata stability_tia_q_cm_v.dat v(qcm_ctl) v(qcm_out) i(vcq)
alter @vcq[acmag] = 0
alter @icq[acmag] = 1
ac dec 20 1e4 1e11
wrdata stability_tia_q_cm_i.dat v(qcm_ctl) v(qcm_out) i(vcq)
alter @icq[acmag] = 0

* lnta rf loop, all fifteen slices at once
alter @vl_p[acmag] = 0.5
alter @vl_n[acmag] = 0.5
ac dec 20 1e4 1e11
wrdata stability_lnta_v.dat v(rx_p) v(rx_n) v(lfb_p) v(lfb_n) i(vl_p) i(vl_n)
alter @vl_p[acmag] = 0
alter @vl_n[acmag] = 0
alter @il_p[acmag] = 0.5
alter @il_n[acmag] = 0.5
ac dec 20 1e4 1e11
wrdata stability_lnta_i.dat v(rx_p) v(rx_n) v(lfb_p) v(lfb_n) i(vl_p) i(vl_n)
alter @il_p[acmag] = 0
alter @il_n[acmag] = 0

* lnta common-mode loops, all fifteen broken together
alter @vlc1[acmag] = 1
alter @vlc2[acmag] = 1
alter @vlc3[acmag] = 1
alter @vlc4[acmag] = 1
alter @vlc5[acmag] = 1
alter @vlc6[acmag] = 1
alter @vlc7[acmag] = 1
alter @vlc8[acmag] = 1
alter @vlc9[acmag] = 1
alter @vlc10[acmag] = 1
alter @vlc11[acmag] = 1
alter @vlc12[acmag] = 1
alter @vlc13[acmag] = 1
alter @vlc14[acmag] = 1
alter @vlc15[acmag] = 1
ac dec 20 1e4 1e11
wrdata stability_lnta_cm_v.dat v(lcm_ctl1) v(lcm_out1) i(vlc1) v(lcm_ctl2) v(lcm_out2) i(vlc2) v(lcm_ctl3) v(lcm_out3) i(vlc3) v(lcm_ctl4) v(lcm_out4) i(vlc4) v(lcm_ctl5) v(lcm_out5) i(vlc5) v(lcm_ctl6) v(lcm_out6) i(vlc6) v(lcm_ctl7) v(lcm_out7) i(vlc7) v(lcm_ctl8) v(lcm_out8) i(vlc8) v(lcm_ctl9) v(lcm_out9) i(vlc9) v(lcm_ctl10) v(lcm_out10) i(vlc10) v(lcm_ctl11) v(lcm_out11) i(vlc11) v(lcm_ctl12) v(lcm_out12) i(vlc12) v(lcm_ctl13) v(lcm_out13) i(vlc13) v(lcm_ctl14) v(lcm_out14) i(vlc14) v(lcm_ctl15) v(lcm_out15) i(vlc15)
alter @vlc1[acmag] = 0
alter @vlc2[acmag] = 0
alter @vlc3[acmag] = 0
alter @vlc4[acmag] = 0
alter @vlc5[acmag] = 0
alter @vlc6[acmag] = 0
alter @vlc7[acmag] = 0
alter @vlc8[acmag] = 0
alter @vlc9[acmag] = 0
alter @vlc10[acmag] = 0
alter @vlc11[acmag] = 0
alter @vlc12[acmag] = 0
alter @vlc13[acmag] = 0
alter @vlc14[acmag] = 0
alter @vlc15[acmag] = 0
alter @ilc1[acmag] = 1
alter @ilc2[acmag] = 1
alter @ilc3[acmag] = 1
alter @ilc4[acmag] = 1
alter @ilc5[acmag] = 1
alter @ilc6[acmag] = 1
alter @ilc7[acmag] = 1
alter @ilc8[acmag] = 1
alter @ilc9[acmag] = 1
alter @ilc10[acmag] = 1
alter @ilc11[acmag] = 1
alter @ilc12[acmag] = 1
alter @ilc13[acmag] = 1
alter @ilc14[acmag] = 1
alter @ilc15[acmag] = 1
ac dec 20 1e4 1e11
wrdata stability_lnta_cm_i.dat v(lcm_ctl1) v(lcm_out1) i(vlc1) v(lcm_ctl2) v(lcm_out2) i(vlc2) v(lcm_ctl3) v(lcm_out3) i(vlc3) v(lcm_ctl4) v(lcm_out4) i(vlc4) v(lcm_ctl5) v(lcm_out5) i(vlc5) v(lcm_ctl6) v(lcm_out6) i(vlc6) v(lcm_ctl7) v(lcm_out7) i(vlc7) v(lcm_ctl8) v(lcm_out8) i(vlc8) v(lcm_ctl9) v(lcm_out9) i(vlc9) v(lcm_ctl10) v(lcm_out10) i(vlc10) v(lcm_ctl11) v(lcm_out11) i(vlc11) v(lcm_ctl12) v(lcm_out12) i(vlc12) v(lcm_ctl13) v(lcm_out13) i(vlc13) v(lcm_ctl14) v(lcm_out14) i(vlc14) v(lcm_ctl15) v(lcm_out15) i(vlc15)
alter @ilc1[acmag] = 0
alter @ilc2[acmag] = 0
alter @ilc3[acmag] = 0
alter @ilc4[acmag] = 0
alter @ilc5[acmag] = 0
alter @ilc6[acmag] = 0
alter @ilc7[acmag] = 0
alter @ilc8[acmag] = 0
alter @ilc9[acmag] = 0
alter @ilc10[acmag] = 0
alter @ilc11[acmag] = 0
alter @ilc12[acmag] = 0
alter @ilc13[acmag] = 0
alter @ilc14[acmag] = 0
alter @ilc15[acmag] = 0

* the second lnta is off in the vector-modulator mode, so its loops are opened only in cartesian mode
if cartesian_mode > 0.5
* second lnta rf loop, all fifteen slices at once
alter @vl2_p[acmag] = 0.5
alter @vl2_n[acmag] = 0.5
ac dec 20 1e4 1e11
wrdata stability_lnta2_v.dat v(rx2_p) v(rx2_n) v(l2fb_p) v(l2fb_n) i(vl2_p) i(vl2_n)
alter @vl2_p[acmag] = 0
alter @vl2_n[acmag] = 0
alter @il2_p[acmag] = 0.5
alter @il2_n[acmag] = 0.5
ac dec 20 1e4 1e11
wrdata stability_lnta2_i.dat v(rx2_p) v(rx2_n) v(l2fb_p) v(l2fb_n) i(vl2_p) i(vl2_n)
alter @il2_p[acmag] = 0
alter @il2_n[acmag] = 0

* second lnta common-mode loops, all fifteen broken together
alter @vl2c1[acmag] = 1
alter @vl2c2[acmag] = 1
alter @vl2c3[acmag] = 1
alter @vl2c4[acmag] = 1
alter @vl2c5[acmag] = 1
alter @vl2c6[acmag] = 1
alter @vl2c7[acmag] = 1
alter @vl2c8[acmag] = 1
alter @vl2c9[acmag] = 1
alter @vl2c10[acmag] = 1
alter @vl2c11[acmag] = 1
alter @vl2c12[acmag] = 1
alter @vl2c13[acmag] = 1
alter @vl2c14[acmag] = 1
alter @vl2c15[acmag] = 1
ac dec 20 1e4 1e11
wrdata stability_lnta2_cm_v.dat v(l2cm_ctl1) v(l2cm_out1) i(vl2c1) v(l2cm_ctl2) v(l2cm_out2) i(vl2c2) v(l2cm_ctl3) v(l2cm_out3) i(vl2c3) v(l2cm_ctl4) v(l2cm_out4) i(vl2c4) v(l2cm_ctl5) v(l2cm_out5) i(vl2c5) v(l2cm_ctl6) v(l2cm_out6) i(vl2c6) v(l2cm_ctl7) v(l2cm_out7) i(vl2c7) v(l2cm_ctl8) v(l2cm_out8) i(vl2c8) v(l2cm_ctl9) v(l2cm_out9) i(vl2c9) v(l2cm_ctl10) v(l2cm_out10) i(vl2c10) v(l2cm_ctl11) v(l2cm_out11) i(vl2c11) v(l2cm_ctl12) v(l2cm_out12) i(vl2c12) v(l2cm_ctl13) v(l2cm_out13) i(vl2c13) v(l2cm_ctl14) v(l2cm_out14) i(vl2c14) v(l2cm_ctl15) v(l2cm_out15) i(vl2c15)
alter @vl2c1[acmag] = 0
alter @vl2c2[acmag] = 0
alter @vl2c3[acmag] = 0
alter @vl2c4[acmag] = 0
alter @vl2c5[acmag] = 0
alter @vl2c6[acmag] = 0
alter @vl2c7[acmag] = 0
alter @vl2c8[acmag] = 0
alter @vl2c9[acmag] = 0
alter @vl2c10[acmag] = 0
alter @vl2c11[acmag] = 0
alter @vl2c12[acmag] = 0
alter @vl2c13[acmag] = 0
alter @vl2c14[acmag] = 0
alter @vl2c15[acmag] = 0
alter @il2c1[acmag] = 1
alter @il2c2[acmag] = 1
alter @il2c3[acmag] = 1
alter @il2c4[acmag] = 1
alter @il2c5[acmag] = 1
alter @il2c6[acmag] = 1
alter @il2c7[acmag] = 1
alter @il2c8[acmag] = 1
alter @il2c9[acmag] = 1
alter @il2c10[acmag] = 1
alter @il2c11[acmag] = 1
alter @il2c12[acmag] = 1
alter @il2c13[acmag] = 1
alter @il2c14[acmag] = 1
alter @il2c15[acmag] = 1
ac dec 20 1e4 1e11
wrdata stability_lnta2_cm_i.dat v(l2cm_ctl1) v(l2cm_out1) i(vl2c1) v(l2cm_ctl2) v(l2cm_out2) i(vl2c2) v(l2cm_ctl3) v(l2cm_out3) i(vl2c3) v(l2cm_ctl4) v(l2cm_out4) i(vl2c4) v(l2cm_ctl5) v(l2cm_out5) i(vl2c5) v(l2cm_ctl6) v(l2cm_out6) i(vl2c6) v(l2cm_ctl7) v(l2cm_out7) i(vl2c7) v(l2cm_ctl8) v(l2cm_out8) i(vl2c8) v(l2cm_ctl9) v(l2cm_out9) i(vl2c9) v(l2cm_ctl10) v(l2cm_out10) i(vl2c10) v(l2cm_ctl11) v(l2cm_out11) i(vl2c11) v(l2cm_ctl12) v(l2cm_out12) i(vl2c12) v(l2cm_ctl13) v(l2cm_out13) i(vl2c13) v(l2cm_ctl14) v(l2cm_out14) i(vl2c14) v(l2cm_ctl15) v(l2cm_out15) i(vl2c15)
end
.endc
.end

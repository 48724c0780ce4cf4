* musaro receiver: fifteen slices, two tias, lo generator, decoders, bias

* the stability bench opens every loop here; musaro below closes them
.subckt musaro_open in_p in_n in2_p in2_n clk2x lo_reset cartesian phase8_1 phase8_0 phase4_1 phase4_0 phase2_1 phase2_0 phase1_1 phase1_0 out_ip out_in out_qp out_qn vdd vss
+ rx_p rx_n lfb_p lfb_n i_p i_n ifb_p ifb_n q_p q_n qfb_p qfb_n icm_out icm_ctl qcm_out qcm_ctl
+ lcm_out1 lcm_ctl1 lcm_out2 lcm_ctl2 lcm_out3 lcm_ctl3 lcm_out4 lcm_ctl4 lcm_out5 lcm_ctl5
+ lcm_out6 lcm_ctl6 lcm_out7 lcm_ctl7 lcm_out8 lcm_ctl8 lcm_out9 lcm_ctl9 lcm_out10 lcm_ctl10
+ lcm_out11 lcm_ctl11 lcm_out12 lcm_ctl12 lcm_out13 lcm_ctl13 lcm_out14 lcm_ctl14 lcm_out15 lcm_ctl15
+ rx2_p rx2_n l2fb_p l2fb_n
+ l2cm_out1 l2cm_ctl1 l2cm_out2 l2cm_ctl2 l2cm_out3 l2cm_ctl3 l2cm_out4 l2cm_ctl4 l2cm_out5 l2cm_ctl5
+ l2cm_out6 l2cm_ctl6 l2cm_out7 l2cm_ctl7 l2cm_out8 l2cm_ctl8 l2cm_out9 l2cm_ctl9 l2cm_out10 l2cm_ctl10
+ l2cm_out11 l2cm_ctl11 l2cm_out12 l2cm_ctl12 l2cm_out13 l2cm_ctl13 l2cm_out14 l2cm_ctl14 l2cm_out15 l2cm_ctl15

* input coupling, 30.9 pF mim a side
xcin_p in_p rx_p sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=17 m=17
xcin_n in_n rx_n sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=17 m=17
xcin2_p in2_p rx2_p sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=17 m=17
xcin2_n in2_n rx2_n sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=17 m=17

* bias and clocks
xbias vcm vdd vss bias
xlo clk2x lo_reset cartesian lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c vdd vss lo_generator
xdec8 phase8_0 phase8_1 sel8_0 sel8_1 sel8_2 sel8_3 vdd vss phase_decoder
xdec4 phase4_0 phase4_1 sel4_0 sel4_1 sel4_2 sel4_3 vdd vss phase_decoder
xdec2 phase2_0 phase2_1 sel2_0 sel2_1 sel2_2 sel2_3 vdd vss phase_decoder
xdec1 phase1_0 phase1_1 sel1_0 sel1_1 sel1_2 sel1_3 vdd vss phase_decoder

* slice column, groups interleaved so each has its centroid at the middle
xs1 rx_p rx_n lfb_p lfb_n lcm_out1 lcm_ctl1 rx2_p rx2_n l2fb_p l2fb_n l2cm_out1 l2cm_ctl1
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel8_0 sel8_1 sel8_2 sel8_3 i_p q_p i_n q_n cartesian vcm vdd vss slice
xs2 rx_p rx_n lfb_p lfb_n lcm_out2 lcm_ctl2 rx2_p rx2_n l2fb_p l2fb_n l2cm_out2 l2cm_ctl2
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel4_0 sel4_1 sel4_2 sel4_3 i_p q_p i_n q_n cartesian vcm vdd vss slice
xs3 rx_p rx_n lfb_p lfb_n lcm_out3 lcm_ctl3 rx2_p rx2_n l2fb_p l2fb_n l2cm_out3 l2cm_ctl3
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel8_0 sel8_1 sel8_2 sel8_3 i_p q_p i_n q_n cartesian vcm vdd vss slice
xs4 rx_p rx_n lfb_p lfb_n lcm_out4 lcm_ctl4 rx2_p rx2_n l2fb_p l2fb_n l2cm_out4 l2cm_ctl4
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel2_0 sel2_1 sel2_2 sel2_3 i_p q_p i_n q_n cartesian vcm vdd vss slice
xs5 rx_p rx_n lfb_p lfb_n lcm_out5 lcm_ctl5 rx2_p rx2_n l2fb_p l2fb_n l2cm_out5 l2cm_ctl5
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel8_0 sel8_1 sel8_2 sel8_3 i_p q_p i_n q_n cartesian vcm vdd vss slice
xs6 rx_p rx_n lfb_p lfb_n lcm_out6 lcm_ctl6 rx2_p rx2_n l2fb_p l2fb_n l2cm_out6 l2cm_ctl6
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel4_0 sel4_1 sel4_2 sel4_3 i_p q_p i_n q_n cartesian vcm vdd vss slice
xs7 rx_p rx_n lfb_p lfb_n lcm_out7 lcm_ctl7 rx2_p rx2_n l2fb_p l2fb_n l2cm_out7 l2cm_ctl7
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel8_0 sel8_1 sel8_2 sel8_3 i_p q_p i_n q_n cartesian vcm vdd vss slice
xs8 rx_p rx_n lfb_p lfb_n lcm_out8 lcm_ctl8 rx2_p rx2_n l2fb_p l2fb_n l2cm_out8 l2cm_ctl8
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel1_0 sel1_1 sel1_2 sel1_3 i_p q_p i_n q_n cartesian vcm vdd vss slice
xs9 rx_p rx_n lfb_p lfb_n lcm_out9 lcm_ctl9 rx2_p rx2_n l2fb_p l2fb_n l2cm_out9 l2cm_ctl9
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel8_0 sel8_1 sel8_2 sel8_3 i_p q_p i_n q_n cartesian vcm vdd vss slice
xs10 rx_p rx_n lfb_p lfb_n lcm_out10 lcm_ctl10 rx2_p rx2_n l2fb_p l2fb_n l2cm_out10 l2cm_ctl10
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel4_0 sel4_1 sel4_2 sel4_3 i_p q_p i_n q_n cartesian vcm vdd vss slice
xs11 rx_p rx_n lfb_p lfb_n lcm_out11 lcm_ctl11 rx2_p rx2_n l2fb_p l2fb_n l2cm_out11 l2cm_ctl11
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel8_0 sel8_1 sel8_2 sel8_3 i_p q_p i_n q_n cartesian vcm vdd vss slice
xs12 rx_p rx_n lfb_p lfb_n lcm_out12 lcm_ctl12 rx2_p rx2_n l2fb_p l2fb_n l2cm_out12 l2cm_ctl12
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel2_0 sel2_1 sel2_2 sel2_3 i_p q_p i_n q_n cartesian vcm vdd vss slice
xs13 rx_p rx_n lfb_p lfb_n lcm_out13 lcm_ctl13 rx2_p rx2_n l2fb_p l2fb_n l2cm_out13 l2cm_ctl13
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel8_0 sel8_1 sel8_2 sel8_3 i_p q_p i_n q_n cartesian vcm vdd vss slice
xs14 rx_p rx_n lfb_p lfb_n lcm_out14 lcm_ctl14 rx2_p rx2_n l2fb_p l2fb_n l2cm_out14 l2cm_ctl14
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel4_0 sel4_1 sel4_2 sel4_3 i_p q_p i_n q_n cartesian vcm vdd vss slice
xs15 rx_p rx_n lfb_p lfb_n lcm_out15 lcm_ctl15 rx2_p rx2_n l2fb_p l2fb_n l2cm_out15 l2cm_ctl15
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel8_0 sel8_1 sel8_2 sel8_3 i_p q_p i_n q_n cartesian vcm vdd vss slice

* baseband tias
xtia_i i_p i_n ifb_p ifb_n out_ip out_in icm_out icm_ctl vcm vdd vss tia
xtia_q q_p q_n qfb_p qfb_n out_qp out_qn qcm_out qcm_ctl vcm vdd vss tia

* estimated wire loads
* the drawn slices carry the 522 um column, so only the runs to its ends are left here
* lo: 150 um of shielded metal from the generator to the column, about 0.5 fF/um
cw_lo0 lo0 vss 0.075p
cw_lo1 lo1 vss 0.075p
cw_lo2 lo2 vss 0.075p
cw_lo3 lo3 vss 0.075p
cw_lo0_c lo0_c vss 0.075p
cw_lo1_c lo1_c vss 0.075p
cw_lo2_c lo2_c vss 0.075p
cw_lo3_c lo3_c vss 0.075p
* select: the lines run beside the column, outside the slices, 522 um plus 50 um from the
* decoders at about 0.2 fF/um
cw_sel8_0 sel8_0 vss 0.11p
cw_sel8_1 sel8_1 vss 0.11p
cw_sel8_2 sel8_2 vss 0.11p
cw_sel8_3 sel8_3 vss 0.11p
cw_sel4_0 sel4_0 vss 0.11p
cw_sel4_1 sel4_1 vss 0.11p
cw_sel4_2 sel4_2 vss 0.11p
cw_sel4_3 sel4_3 vss 0.11p
cw_sel2_0 sel2_0 vss 0.11p
cw_sel2_1 sel2_1 vss 0.11p
cw_sel2_2 sel2_2 vss 0.11p
cw_sel2_3 sel2_3 vss 0.11p
cw_sel1_0 sel1_0 vss 0.11p
cw_sel1_1 sel1_1 vss 0.11p
cw_sel1_2 sel1_2 vss 0.11p
cw_sel1_3 sel1_3 vss 0.11p
* input: 100 um from the coupling capacitors at about 0.3 fF/um, plus the fb strap that runs
* 522 um beside the column to tie each slice's fb pin to rx at about 0.2 fF/um
cw_rx_p rx_p vss 0.13p
cw_rx_n rx_n vss 0.13p
cw_rx2_p rx2_p vss 0.13p
cw_rx2_n rx2_n vss 0.13p
* coupling capacitor bottom plates: 15,300 um2 of metal3 a side at about 0.0185 fF/um2 to substrate
cb_rx_p rx_p vss 0.28p
cb_rx_n rx_n vss 0.28p
cb_rx2_p rx2_p vss 0.28p
cb_rx2_n rx2_n vss 0.28p
* mode line: 50 um from the pin to the column at about 0.2 fF/um
cw_cartesian cartesian vss 0.01p
* tia inputs: 100 um from the column end to the tias at about 0.3 fF/um
cw_i_p i_p vss 0.03p
cw_i_n i_n vss 0.03p
cw_q_p q_p vss 0.03p
cw_q_n q_n vss 0.03p
* baseband outputs: 100 um to the output pins
cw_out_ip out_ip vss 0.02p
cw_out_in out_in vss 0.02p
cw_out_qp out_qp vss 0.02p
cw_out_qn out_qn vss 0.02p
.ends musaro_open

.subckt musaro in_p in_n in2_p in2_n clk2x lo_reset cartesian phase8_1 phase8_0 phase4_1 phase4_0 phase2_1 phase2_0 phase1_1 phase1_0 out_ip out_in out_qp out_qn vdd vss
xcore in_p in_n in2_p in2_n clk2x lo_reset cartesian phase8_1 phase8_0 phase4_1 phase4_0 phase2_1 phase2_0 phase1_1 phase1_0 out_ip out_in out_qp out_qn vdd vss
+ rx_p rx_n rx_p rx_n i_p i_n i_p i_n q_p q_n q_p q_n icm icm qcm qcm
+ lcm1 lcm1 lcm2 lcm2 lcm3 lcm3 lcm4 lcm4 lcm5 lcm5
+ lcm6 lcm6 lcm7 lcm7 lcm8 lcm8 lcm9 lcm9 lcm10 lcm10
+ lcm11 lcm11 lcm12 lcm12 lcm13 lcm13 lcm14 lcm14 lcm15 lcm15
+ rx2_p rx2_n rx2_p rx2_n
+ l2cm1 l2cm1 l2cm2 l2cm2 l2cm3 l2cm3 l2cm4 l2cm4 l2cm5 l2cm5
+ l2cm6 l2cm6 l2cm7 l2cm7 l2cm8 l2cm8 l2cm9 l2cm9 l2cm10 l2cm10
+ l2cm11 l2cm11 l2cm12 l2cm12 l2cm13 l2cm13 l2cm14 l2cm14 l2cm15 l2cm15
+ musaro_open
.ends musaro

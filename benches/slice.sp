* musaro slice: conversion transconductance of one slice in its receiver loads at code 0
.include build/netlist/lnta.spice
.include build/netlist/mixer.spice
.include build/netlist/phase_select.spice
.include build/netlist/tia.spice
.include build/netlist/lo_generator.spice
.include build/netlist/phase_decoder.spice
.include build/netlist/bias.spice
.include $ROOT/spice/slice.spice

.param flo=600e6
.param fif=20e6
.param tclk={1/(2*flo)}
* -46 dBm available from 100 ohm differential: one slice hardly loads the source,
* so rx swings about as far as in the matched receiver at -40 dBm
.param atone=2.236e-3

vdd vdd 0 {vdd}
vslice vdd_slice 0 {vdd}
xbias vcm vdd 0 bias

* 50 ohm source through the receiver's input coupling
vsp src_p 0 sin(0 {atone} {flo+fif} 0 0 0)
vsn src_n 0 sin(0 {-atone} {flo+fif} 0 0 0)
rsp src_p in_p 50
rsn src_n in_n 50
xcin_p in_p rx_p sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=17 m=17
xcin_n in_n rx_n sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=17 m=17

* vector-modulator mode: second input terminated, second lnta and the cartesian bank off
rt2_p in2_p 0 50
rt2_n in2_n 0 50
xcin2_p in2_p rx2_p sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=17 m=17
xcin2_n in2_n rx2_n sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=17 m=17
vmode mode 0 0
rmode mode cartesian 1k

* slice with its rf and cmfb loops closed
xslice rx_p rx_n rx_p rx_n cmfb cmfb rx2_p rx2_n rx2_p rx2_n cmfb2 cmfb2
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3
+ i_p q_p i_n q_n cartesian vcm vdd_slice 0 slice

* clock, 50 ohm and 60 ps edges, 50% duty at mid-swing
vclk clk 0 pulse(0 {vdd} 0 60p 60p {tclk/2-60p} {tclk})
rclk clk clk2x 50

* lo_reset through the operating point, released at 1 ns
vrst rst 0 pwl(0 {vdd} 1n {vdd} 2n 0)
rrst rst lo_reset 1k
xlo clk2x lo_reset cartesian lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c vdd 0 lo_generator

* mixer gates of the other fourteen slices, both banks: kit switches of the mixer's size,
* two a slice on every line, channel at vcm
vchannel channel 0 {vdd/2}
xgates_lo0 channel lo0 channel 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=28 m=28
xgates_lo1 channel lo1 channel 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=28 m=28
xgates_lo2 channel lo2 channel 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=28 m=28
xgates_lo3 channel lo3 channel 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=28 m=28
xgates_lo0_c channel lo0_c channel 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=28 m=28
xgates_lo1_c channel lo1_c channel 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=28 m=28
xgates_lo2_c channel lo2_c channel 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=28 m=28
xgates_lo3_c channel lo3_c channel 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=28 m=28

* code 0
vcode code 0 0
rcode0 code code0 1k
rcode1 code code1 1k
xdec code0 code1 sel0 sel1 sel2 sel3 vdd 0 phase_decoder

* bench ammeters at the tia inputs
vam_ip i_p ti_p 0
vam_in i_n ti_n 0
vam_qp q_p tq_p 0
vam_qn q_n tq_n 0

* both tias at m=1/15, which scales every device inside them, so each input shows fifteen
* times the receiver tia's impedance and the outputs swing as in the receiver
xtia_i ti_p ti_n ti_p ti_n out_ip out_in icm icm vcm vdd 0 tia m={1/15}
xtia_q tq_p tq_n tq_p tq_n out_qp out_qn qcm qcm vcm vdd 0 tia m={1/15}
cl_ip out_ip 0 {1p/15}
cl_in out_in 0 {1p/15}
cl_qp out_qp 0 {1p/15}
cl_qn out_qn 0 {1p/15}

* estimated wire loads as in the receiver, shared ones at a fifteenth
* lo: the run from the generator plus the drawn lo lines of fourteen more slices, about 6 fF each
cw_lo0 lo0 0 0.16p
cw_lo1 lo1 0 0.16p
cw_lo2 lo2 0 0.16p
cw_lo3 lo3 0 0.16p
cw_sel0 sel0 0 0.06p
cw_sel1 sel1 0 0.06p
cw_sel2 sel2 0 0.06p
cw_sel3 sel3 0 0.06p
cw_rx_p rx_p 0 {0.08p/15}
cw_rx_n rx_n 0 {0.08p/15}
cw_ip ti_p 0 {0.03p/15}
cw_in ti_n 0 {0.03p/15}
cw_qp tq_p 0 {0.03p/15}
cw_qn tq_n 0 {0.03p/15}
cw_out_ip out_ip 0 {0.02p/15}
cw_out_in out_in 0 {0.02p/15}
cw_out_qp out_qp 0 {0.02p/15}
cw_out_qn out_qn 0 {0.02p/15}

.options klu
.save v(src_p) v(src_n) v(in_p) v(in_n) v(rx_p) v(rx_n) v(out_ip) v(out_in) i(vam_ip) i(vam_in) i(vam_qp) i(vam_qn) i(vslice)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 20p 80n 0 20p
let i_ip = i(vam_ip)
let i_in = i(vam_in)
let i_qp = i(vam_qp)
let i_qn = i(vam_qn)
let supply = -i(vslice)
wrdata slice.dat v(src_p) v(src_n) v(in_p) v(in_n) v(rx_p) v(rx_n) v(out_ip) v(out_in) i_ip i_in i_qp i_qn supply
.endc
.end

* musaro model: spread of gain and phase over fifteen separate slices with the kit's mismatch
.include build/netlist/bias.spice
.include $ROOT/spice/slice.spice

.param frf=620e6
.param rload=400
.param MC_MM_SWITCH=1

vdd vdd 0 {vdd}
vfrf frf 0 {frf}
xbias vcm vdd 0 bias

* the receiver's input network, shared by every slice
vsource_p source_p 0 dc 0 ac 0.5
vsource_n source_n 0 dc 0 ac 0.5 180
rsource_p source_p in_p 50
rsource_n source_n in_n 50
xcin_p in_p rx_p sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=17 m=17
xcin_n in_n rx_n sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=17 m=17

* vector-modulator mode: second input terminated, second lntas and the cartesian bank off
rt2_p in2_p 0 50
rt2_n in2_n 0 50
xcin2_p in2_p rx2_p sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=17 m=17
xcin2_n in2_n rx2_n sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=17 m=17
vmode mode 0 0
rmode mode cartesian 1k

* switches frozen in phase 0 at code 0
vlo0 lo0 0 {vdd}
vlo1 lo1 0 0
vlo2 lo2 0 0
vlo3 lo3 0 0
vlo0_c lo0_c 0 0
vlo1_c lo1_c 0 0
vlo2_c lo2_c 0 0
vlo3_c lo3_c 0 0
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0

* each slice into fifteen times the tia input resistance a side, with its own ammeters
.subckt loaded_slice rx_p rx_n rx2_p rx2_n lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3
+ cartesian load vcm vdd
xslice rx_p rx_n rx_p rx_n cm cm rx2_p rx2_n rx2_p rx2_n cm2 cm2
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3 i_p q_p i_n q_n cartesian vcm vdd 0 slice
vip i_p ip 0
vin i_n in 0
rip ip load {rload}
rin in load {rload}
rqp q_p load {rload}
rqn q_n load {rload}
.ends
bload load 0 v=v(vcm)
xs1 rx_p rx_n rx2_p rx2_n lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3
+ cartesian load vcm vdd loaded_slice
xs2 rx_p rx_n rx2_p rx2_n lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3
+ cartesian load vcm vdd loaded_slice
xs3 rx_p rx_n rx2_p rx2_n lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3
+ cartesian load vcm vdd loaded_slice
xs4 rx_p rx_n rx2_p rx2_n lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3
+ cartesian load vcm vdd loaded_slice
xs5 rx_p rx_n rx2_p rx2_n lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3
+ cartesian load vcm vdd loaded_slice
xs6 rx_p rx_n rx2_p rx2_n lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3
+ cartesian load vcm vdd loaded_slice
xs7 rx_p rx_n rx2_p rx2_n lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3
+ cartesian load vcm vdd loaded_slice
xs8 rx_p rx_n rx2_p rx2_n lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3
+ cartesian load vcm vdd loaded_slice
xs9 rx_p rx_n rx2_p rx2_n lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3
+ cartesian load vcm vdd loaded_slice
xs10 rx_p rx_n rx2_p rx2_n lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3
+ cartesian load vcm vdd loaded_slice
xs11 rx_p rx_n rx2_p rx2_n lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3
+ cartesian load vcm vdd loaded_slice
xs12 rx_p rx_n rx2_p rx2_n lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3
+ cartesian load vcm vdd loaded_slice
xs13 rx_p rx_n rx2_p rx2_n lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3
+ cartesian load vcm vdd loaded_slice
xs14 rx_p rx_n rx2_p rx2_n lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3
+ cartesian load vcm vdd loaded_slice
xs15 rx_p rx_n rx2_p rx2_n lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3
+ cartesian load vcm vdd loaded_slice

.control
set wr_vecnames
set wr_singlescale
op
let rf = v(frf)
set rfhz = "$&rf"
ac lin 1 $rfhz $rfhz
let rx = v(rx_p)-v(rx_n)
let slice1 = (i(v.xs1.vip)-i(v.xs1.vin))/rx
let slice2 = (i(v.xs2.vip)-i(v.xs2.vin))/rx
let slice3 = (i(v.xs3.vip)-i(v.xs3.vin))/rx
let slice4 = (i(v.xs4.vip)-i(v.xs4.vin))/rx
let slice5 = (i(v.xs5.vip)-i(v.xs5.vin))/rx
let slice6 = (i(v.xs6.vip)-i(v.xs6.vin))/rx
let slice7 = (i(v.xs7.vip)-i(v.xs7.vin))/rx
let slice8 = (i(v.xs8.vip)-i(v.xs8.vin))/rx
let slice9 = (i(v.xs9.vip)-i(v.xs9.vin))/rx
let slice10 = (i(v.xs10.vip)-i(v.xs10.vin))/rx
let slice11 = (i(v.xs11.vip)-i(v.xs11.vin))/rx
let slice12 = (i(v.xs12.vip)-i(v.xs12.vin))/rx
let slice13 = (i(v.xs13.vip)-i(v.xs13.vin))/rx
let slice14 = (i(v.xs14.vip)-i(v.xs14.vin))/rx
let slice15 = (i(v.xs15.vip)-i(v.xs15.vin))/rx
wrdata mismatch.dat rx slice1 slice2 slice3 slice4 slice5 slice6 slice7 slice8 slice9 slice10 slice11 slice12 slice13 slice14 slice15
.endc

.end

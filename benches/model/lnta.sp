* musaro model: lnta transconductance, output impedance and cubic term
.include build/netlist/lnta.spice
.include build/netlist/bias.spice

.param frf=620e6
.param rload=400
.param span=100m

vdd vdd 0 {vdd}
vspan span 0 {span}
vfrf frf 0 {frf}
xbias vcm vdd 0 bias

* small signal: a fifteenth of the 50 ohm source and of the coupling capacitor's area
vsource_p source_p 0 dc 0 ac 0.5
vsource_n source_n 0 dc 0 ac 0.5 180
rsource_p source_p in_p 750
rsource_n source_n in_n 750
xcin_p in_p rx_p sky130_fd_pr__cap_mim_m3_1 W=30 L=34 MF=1 m=1
xcin_n in_n rx_n sky130_fd_pr__cap_mim_m3_1 W=30 L=34 MF=1 m=1
xlnta rx_p rx_n rx_p rx_n out_p out_n cm cm vcm vdd vdd 0 lnta
vdrive drive 0 dc 0 ac 0
bout_p out_p 0 v=v(vcm)+v(drive)/2
bout_n out_n 0 v=v(vcm)-v(drive)/2

* large signal: differential input swept at dc about vcm, output into its load
xlnta_dc dc_p dc_n dc_p dc_n dc_out_p dc_out_n dc_cm dc_cm vcm vdd vdd 0 lnta
vinput input 0 0
bdc_p dc_p 0 v=v(vcm)+v(input)/2
bdc_n dc_n 0 v=v(vcm)-v(input)/2
rload_p dc_out_p load {rload}
rload_n dc_out_n load {rload}
bload load 0 v=v(vcm)

.control
set wr_vecnames
set wr_singlescale
op
let limit = v(span)
let step = limit/50
let rf = v(frf)
set rfhz = "$&rf"
dc vinput -$&limit $&limit $&step
wrdata lnta_dc.dat v(dc_out_p) v(dc_out_n) v(load)
ac lin 1 $rfhz $rfhz
let rx = v(rx_p)-v(rx_n)
let current = i(bout_p)-i(bout_n)
wrdata lnta_gm.dat rx current
alter vsource_p ac=0
alter vsource_n ac=0
alter vdrive ac=1
ac lin 1 $rfhz $rfhz
let drive = v(out_p)-v(out_n)
let current = i(bout_p)-i(bout_n)
wrdata lnta_zout.dat drive current
.endc

.end

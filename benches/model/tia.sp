* musaro model: tia transimpedance, input impedance and cubic term
.include build/netlist/tia.spice
.include build/netlist/bias.spice

.param span=150u

vdd vdd 0 {vdd}
vspan span 0 {span}
xbias vcm vdd 0 bias

* small signal: the ratio of output to the current into the tia does not depend on the source
xtia tia_p tia_n tia_p tia_n out_p out_n cm cm vcm vdd 0 tia
vinto_p in_p tia_p 0
vinto_n in_n tia_n 0
iin_p 0 in_p dc 0 ac 0.5
iin_n 0 in_n dc 0 ac 0.5 180
cl_p out_p 0 1p
cl_n out_n 0 1p

* large signal: differential input current swept at dc
xtia_dc dc_p dc_n dc_p dc_n dc_out_p dc_out_n dc_cm dc_cm vcm vdd 0 tia
vcurrent current 0 0
bdc_p 0 dc_p i=v(current)/2
bdc_n 0 dc_n i=-v(current)/2

.control
set wr_vecnames
set wr_singlescale
op
let limit = v(span)
let step = limit/75
dc vcurrent -$&limit $&limit $&step
wrdata tia_dc.dat v(dc_out_p) v(dc_out_n) v(dc_p) v(dc_n)
ac dec 20 1e6 1e9
let zt = v(out_p)-v(out_n)
let into = i(vinto_p)-i(vinto_n)
let zt = zt/into
let zin = (v(in_p)-v(in_n))/into
wrdata tia_ac.dat zt zin
.endc

.end

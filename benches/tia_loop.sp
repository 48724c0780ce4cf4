* musaro tia loops: input impedance and double-injection loop gain, fed by fifteen lnta slices
.include build/netlist/lnta.spice
.include build/netlist/tia.spice
.include build/netlist/bias.spice

* mixer switch and select switch in series, both on as in a frozen lo phase
.subckt switch_path in out vdd vss
xmix in vdd mid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xsel mid vdd out vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=6 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends switch_path

* one slice as the tia sees it
.subckt source_slice rx_p rx_n bb_p bb_n vcm vdd vss
xlnta rx_p rx_n rx_p rx_n out_p out_n cm cm vcm vdd vdd vss lnta
xpath_p out_p bb_p vdd vss switch_path
xpath_n out_n bb_n vdd vss switch_path
.ends source_slice

vdd vdd 0 {vdd}
xbias vcm vdd 0 bias

* 50 ohm source through the on-chip coupling capacitors
rsource_p source_p 0 50
rsource_n source_n 0 50
xcin_p source_p rx_p sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=17 m=17
xcin_n source_n rx_n sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=17 m=17
cwire_rx_p rx_p 0 0.15p
cwire_rx_n rx_n 0 0.15p

xslice1 rx_p rx_n bb_p bb_n vcm vdd 0 source_slice
xslice2 rx_p rx_n bb_p bb_n vcm vdd 0 source_slice
xslice3 rx_p rx_n bb_p bb_n vcm vdd 0 source_slice
xslice4 rx_p rx_n bb_p bb_n vcm vdd 0 source_slice
xslice5 rx_p rx_n bb_p bb_n vcm vdd 0 source_slice
xslice6 rx_p rx_n bb_p bb_n vcm vdd 0 source_slice
xslice7 rx_p rx_n bb_p bb_n vcm vdd 0 source_slice
xslice8 rx_p rx_n bb_p bb_n vcm vdd 0 source_slice
xslice9 rx_p rx_n bb_p bb_n vcm vdd 0 source_slice
xslice10 rx_p rx_n bb_p bb_n vcm vdd 0 source_slice
xslice11 rx_p rx_n bb_p bb_n vcm vdd 0 source_slice
xslice12 rx_p rx_n bb_p bb_n vcm vdd 0 source_slice
xslice13 rx_p rx_n bb_p bb_n vcm vdd 0 source_slice
xslice14 rx_p rx_n bb_p bb_n vcm vdd 0 source_slice
xslice15 rx_p rx_n bb_p bb_n vcm vdd 0 source_slice
cwire_bb_p bb_p 0 0.15p
cwire_bb_n bb_n 0 0.15p

* tia on its own supply, with the source current into it measured at the input
vtia vdd_tia 0 {vdd}
vsource_p bb_p in_p 0
vsource_n bb_n in_n 0
xtia in_p in_n fb_p fb_n out_p out_n cm_y cm_x vcm vdd_tia 0 tia
cload_p out_p 0 1.02p
cload_n out_n 0 1.02p

* injection for the input impedance
izin_p 0 bb_p dc 0 ac 0
izin_n 0 bb_n dc 0 ac 0

* differential loop broken between in (x) and fb (y)
* the current through vinj runs from the y side into the junction, so the post script
* takes ti = -iy/ix without a sign change
vx_p join_p in_p 0
vx_n join_n in_n 0
vinj_p fb_p join_p dc 0 ac 0
vinj_n fb_n join_n dc 0 ac 0
iinj_p 0 join_p dc 0 ac 0
iinj_n 0 join_n dc 0 ac 0

* common-mode loop broken between cm_ctl (x) and cm_out (y)
vx_cm join_cm cm_x 0
vinj_cm cm_y join_cm dc 0 ac 0
iinj_cm 0 join_cm dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* a figure out of any sane range is left unprinted, so the run fails
op
let out_cm_v = (v(out_p) + v(out_n)) / 2
let cm_error_mv = (out_cm_v - v(vcm)) * 1e3
let power_mw = -i(vtia) * v(vdd) * 1e3
if (out_cm_v > 0.2) & (out_cm_v < 1.7)
  echo out_cm_v = $&out_cm_v
  echo cm_error_mv = $&cm_error_mv
end
if (power_mw > 0.5) & (power_mw < 50)
  echo power_mw = $&power_mw
end

alter @izin_p[acmag] = 1
alter @izin_n[acmag] = -1
ac lin 1 20meg 20meg
let vin = v(in_p) - v(in_n)
let iin = i(vsource_p) - i(vsource_n)
wrdata zin.dat vin iin
alter @izin_p[acmag] = 0
alter @izin_n[acmag] = 0

alter @vinj_p[acmag] = 1
alter @vinj_n[acmag] = -1
ac dec 20 1k 20g
let vx = v(in_p) - v(in_n)
let vy = v(fb_p) - v(fb_n)
wrdata dm_voltage.dat vx vy
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0

alter @iinj_p[acmag] = 1
alter @iinj_n[acmag] = -1
ac dec 20 1k 20g
let ix = i(vx_p) - i(vx_n)
let iy = i(vinj_p) - i(vinj_n)
wrdata dm_current.dat ix iy
alter @iinj_p[acmag] = 0
alter @iinj_n[acmag] = 0

alter @vinj_cm[acmag] = 1
ac dec 20 1k 20g
let vx = v(cm_x)
let vy = v(cm_y)
wrdata cm_voltage.dat vx vy
alter @vinj_cm[acmag] = 0

alter @iinj_cm[acmag] = 1
ac dec 20 1k 20g
let ix = i(vx_cm)
let iy = i(vinj_cm)
wrdata cm_current.dat ix iy
.endc
.end

* musaro lnta operating point: transconductance per inverter and output common mode
.include build/netlist/lnta.spice
.include build/netlist/tia.spice
.include build/netlist/bias.spice

vdd vdd 0 {vdd}
xbias vcm vdd 0 bias

* lnta in the receiver: mixer and select switches on, into the tia input
vlnta vdd_lnta 0 {vdd}
xlnta rx_p rx_n rx_p rx_n out_p out_n lnta_cm lnta_cm vcm vdd_lnta vdd_lnta 0 lnta
xmix_p out_p vdd mid_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xsel_p mid_p vdd bb_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=6 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmix_n out_n vdd mid_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xsel_n mid_n vdd bb_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=6 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtia bb_p bb_n bb_p bb_n tia_p tia_n tia_cm tia_cm vcm vdd 0 tia
cl_p tia_p 0 1.02p
cl_n tia_n 0 1.02p

* second lnta with both outputs held by copies of vcm, which draw nothing from the divider
* fb is tied to out so that rf carries no current while in_p is stepped
vdd_held vdd_held 0 {vdd}
vss_held vss_held 0 0
xheld in_p in_n held_p held_n held_p held_n held_cm held_cm vcm vdd_held vdd_held vss_held lnta
ehold_p held_p 0 vcm 0 1
ehold_n held_n 0 vcm 0 1
ein_n in_n 0 vcm 0 1
ein_p in_p step vcm 0 1
vstep step 0 dc 0

.control
set num_threads=1

* a figure out of any sane range is left unprinted, so the run fails
op
let out_cm_v = (v(out_p) + v(out_n)) / 2
let cm_error_mv = (out_cm_v - v(vcm)) * 1e3
let power_mw = -i(vlnta) * v(vdd) * 1e3
if (out_cm_v > 0.2) & (out_cm_v < 1.7)
  echo out_cm_v = $&out_cm_v
  echo cm_error_mv = $&cm_error_mv
end
if (power_mw > 0.05) & (power_mw < 10)
  echo power_mw = $&power_mw
end

* short-circuit transconductance, 5 mV either side of vcm
dc vstep -5m 5m 10m
let gm_n_ms = (i(vss_held)[1] - i(vss_held)[0]) / 10m * 1e3
let gm_p_ms = (i(vdd_held)[1] - i(vdd_held)[0]) / 10m * 1e3
let gm_ms = gm_n_ms + gm_p_ms
if (gm_n_ms > 0.1) & (gm_n_ms < 20) & (gm_p_ms > 0.1) & (gm_p_ms < 20)
  echo gm_n_ms = $&gm_n_ms
  echo gm_p_ms = $&gm_p_ms
  echo gm_ms = $&gm_ms
end

* drain currents, with in_p far enough below and above vcm to turn each device off
dc vstep -0.95 0.95 0.95
let id_ma = (i(vss_held)[1] - i(vss_held)[0]) * 1e3
let ip_ma = (i(vdd_held)[2] - i(vdd_held)[1]) * 1e3
if (id_ma > 0.01) & (id_ma < 5) & (ip_ma > 0.01) & (ip_ma < 5)
  echo id_ma = $&id_ma
  echo ip_ma = $&ip_ma
end
.endc
.end

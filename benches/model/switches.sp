* musaro model: switch conductance and the mixer and phase-select connections at vcm
.include build/netlist/mixer.spice
.include build/netlist/phase_select.spice
.include build/netlist/phase_decoder.spice
.include build/netlist/bias.spice

.param delta=10m

vdd vdd 0 {vdd}
xbias vcm vdd 0 bias

* mixer: one phase on, one rail driven delta above vcm, outputs held at vcm
xmix mix_p mix_n mg0 mg1 mg2 mg3 mb0 mb1 mb2 mb3 0 mixer
vgate0 gate0 0 0
vgate1 gate1 0 0
vgate2 gate2 0 0
vgate3 gate3 0 0
bmg0 mg0 0 v=v(vdd)*v(gate0)
bmg1 mg1 0 v=v(vdd)*v(gate1)
bmg2 mg2 0 v=v(vdd)*v(gate2)
bmg3 mg3 0 v=v(vdd)*v(gate3)
vdrivep drivep 0 0
vdriven driven 0 0
bmix_p mix_p 0 v=v(vcm)+delta*v(drivep)
bmix_n mix_n 0 v=v(vcm)+delta*v(driven)
bmb0 mb0 0 v=v(vcm)
bmb1 mb1 0 v=v(vcm)
bmb2 mb2 0 v=v(vcm)
bmb3 mb3 0 v=v(vcm)

* phase select behind its decoder: one code, one input driven delta above vcm
xdec code0 code1 sel0 sel1 sel2 sel3 vdd 0 phase_decoder
xsel si0 si1 si2 si3 sel0 sel1 sel2 sel3 so0 so1 so2 so3 0 phase_select
vbit0 bit0 0 0
vbit1 bit1 0 0
bcode0 code0 0 v=v(vdd)*v(bit0)
bcode1 code1 0 v=v(vdd)*v(bit1)
vdrive0 drive0 0 0
vdrive1 drive1 0 0
vdrive2 drive2 0 0
vdrive3 drive3 0 0
bsi0 si0 0 v=v(vcm)+delta*v(drive0)
bsi1 si1 0 v=v(vcm)+delta*v(drive1)
bsi2 si2 0 v=v(vcm)+delta*v(drive2)
bsi3 si3 0 v=v(vcm)+delta*v(drive3)
bso0 so0 0 v=v(vcm)
bso1 so1 0 v=v(vcm)
bso2 so2 0 v=v(vcm)
bso3 so3 0 v=v(vcm)

* lone switch for the conductance against gate voltage
xsweep sweep_p sweep_n sweep_gate 0 0 0 sw0 sw1 sw2 sw3 0 mixer
vsweep sweep_gate 0 0
bsweep_p sweep_p 0 v=v(vcm)+delta
bsweep_n sweep_n 0 v=v(vcm)
bsw0 sw0 0 v=v(vcm)
bsw1 sw1 0 v=v(vcm)
bsw2 sw2 0 v=v(vcm)
bsw3 sw3 0 v=v(vcm)

.control
set wr_vecnames
set wr_singlescale

foreach phase 0 1 2 3
  alter vgate$phase dc=1
  foreach rail p n
    alter vdrive$rail dc=1
    op
    wrdata mixer_{$phase}{$rail}.dat v(vcm) i(bmb0) i(bmb1) i(bmb2) i(bmb3)
    alter vdrive$rail dc=0
  end
  alter vgate$phase dc=0
end

foreach code 0 1 2 3
  let low = $code % 2
  let high = floor($code / 2)
  alter vbit0 dc=low
  alter vbit1 dc=high
  foreach input 0 1 2 3
    alter vdrive$input dc=1
    op
    wrdata select_{$code}{$input}.dat v(vcm) v(sel0) v(sel1) v(sel2) v(sel3) i(bso0) i(bso1) i(bso2) i(bso3)
    alter vdrive$input dc=0
  end
end

op
let supply = v(vdd)
dc vsweep 0 $&supply 10m
wrdata switch_sweep.dat v(sweep_gate) v(vcm) i(bsw0) i(bsw1) i(bsw2) i(bsw3)
.endc

.end

* musaro s11 of the second input in cartesian mode: tones at 0.40 and 0.60 GHz, code 0
.include build/netlist/lnta.spice
.include build/netlist/mixer.spice
.include build/netlist/phase_select.spice
.include build/netlist/tia.spice
.include build/netlist/lo_generator.spice
.include build/netlist/phase_decoder.spice
.include build/netlist/bias.spice
.include $ROOT/spice/slice.spice
.include $ROOT/spice/musaro.spice

* -40 dBm available from 100 ohm differential: 4.47 mV peak a side
.param atone=4.472e-3
.csparam supply={vdd}
.csparam amplitude={atone}

xdut in_p in_n in2_p in2_n clk2x lo_reset cartesian c8_1 c8_0 c4_1 c4_0 c2_1 c2_0 c1_1 c1_0
+ out_ip out_in out_qp out_qn vdd 0 musaro

vdd vdd 0 {vdd}

* cartesian mode from the start, first input terminated
rt1_p in_p 0 50
rt1_n in_n 0 50
vmode mode 0 {vdd}
rmode mode cartesian 1k

* clock, 50 ohm and 60 ps edges; the control block sets its period for each lo
vclk clk 0 pulse(0 {vdd} 0 60p 60p 357p 833p)
rclk clk clk2x 50

* lo_reset through the operating point, released at 1 ns
vrst rst 0 pwl(0 {vdd} 1n {vdd} 2n 0)
rrst rst lo_reset 1k

* code 0
vlow low 0 0
rc8_1 low c8_1 1k
rc8_0 low c8_0 1k
rc4_1 low c4_1 1k
rc4_0 low c4_0 1k
rc2_1 low c2_1 1k
rc2_0 low c2_0 1k
rc1_1 low c1_1 1k
rc1_0 low c1_0 1k

* tone 20 MHz from the lo, below it at the band's low edge so that the lo stays in its range;
* the control block sets both
vsp sp 0 sin(0 {atone} 600e6)
rsp sp in2_p 50
vsn sn 0 sin(0 {-atone} 600e6)
rsn sn in2_n 50

* baseband loads
cl_ip out_ip 0 1p
cl_in out_in 0 1p
cl_qp out_qp 0 1p
cl_qn out_qn 0 1p

.options klu
.save v(sp) v(sn) v(in2_p) v(in2_n)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach flo 420e6 580e6
  let tclk = 1 / (2 * $flo)
  let high = tclk / 2 - 60e-12
  let ftone = $flo + 20e6
  if $flo < 450e6
    let ftone = $flo - 20e6
  end
  let negative = -amplitude
  alter @vclk[pulse] = [ 0 $&supply 0 60p 60p $&high $&tclk ]
  alter @vsp[sin] = [ 0 $&amplitude $&ftone ]
  alter @vsn[sin] = [ 0 $&negative $&ftone ]
  * one state a lo: code 0 fitted from 15 to 40 ns
  tran 20p 40n 0 20p
  wrdata s11_in2_{$flo}.dat v(sp) v(sn) v(in2_p) v(in2_n)
  destroy all
end
.endc
.end

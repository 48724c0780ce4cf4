* musaro s11: tones at 0.40, 0.50 and 0.60 GHz, 20 MHz from the lo, code 0 then |w| = 1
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

* vector-modulator mode: second input terminated, mode pin low
rt2_p in2_p 0 50
rt2_n in2_n 0 50
vmode mode 0 0
rmode mode cartesian 1k

* clock, 50 ohm and 60 ps edges; the control block sets its period for each lo
vclk clk 0 pulse(0 {vdd} 0 60p 60p 357p 833p)
rclk clk clk2x 50

* lo_reset through the operating point, released at 1 ns
vrst rst 0 pwl(0 {vdd} 1n {vdd} 2n 0)
rrst rst lo_reset 1k

* code 0, then c8 = 0 and c4 = c2 = c1 = 2 (|w| = 1) from 40 ns
vlow low 0 0
vhalf half 0 pwl(0 0 40n 0 41n {vdd})
rc8_1 low c8_1 1k
rc8_0 low c8_0 1k
rc4_1 half c4_1 1k
rc4_0 low c4_0 1k
rc2_1 half c2_1 1k
rc2_0 low c2_0 1k
rc1_1 half c1_1 1k
rc1_0 low c1_0 1k

* tone 20 MHz from the lo, below it at the band's low edge so that the lo stays in its range;
* the control block sets both
vsp sp 0 sin(0 {atone} 600e6)
rsp sp in_p 50
vsn sn 0 sin(0 {-atone} 600e6)
rsn sn in_n 50

* baseband loads
cl_ip out_ip 0 1p
cl_in out_in 0 1p
cl_qp out_qp 0 1p
cl_qn out_qn 0 1p

.options klu
.save v(sp) v(sn) v(in_p) v(in_n)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach flo 420e6 480e6 580e6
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
  * two states a lo: code 0 fitted from 15 to 40 ns, |w| = 1 from 55 to 80 ns
  tran 20p 80n 0 20p
  wrdata s11_{$flo}.dat v(sp) v(sn) v(in_p) v(in_n)
  destroy all
end
.endc
.end

lo_decision: two LO generators on one clk2x, lo_reset released at eight points of a clk2x period, and the retiming flop's decision point

.param fclk=1.2g period={1/fclk} edge=60p
.param reset_edge=100p skew=20p
* a trial lasts 8 1/8 clk2x periods, so each release lands an eighth of a
* period later against clk2x than the one before; the first lands a
* sixteenth of a period after the third clk2x rising edge (0.33 ns + 2 periods)
.param trial={65*period/8} running={5.5*period} first={2*period+0.33n+period/16-reset_edge/2}
.param first_b={first+skew}

.include build/netlist/lo_generator.spice

vlo vdd_lo 0 {vdd}
vhalf half 0 {vdd/2}
vcm channel 0 {vdd/2}

vclk clock_source 0 pulse(0 {vdd} 0.3n {edge} {edge} {period/2-edge} {period})
rclk clock_source clk2x 50

* lo_reset high through the operating point, then low for running in each trial;
* copy b is released skew after copy a
vreset_a reset_a_source 0 pulse({vdd} 0 {first} {reset_edge} {reset_edge} {running} {trial})
rreset_a reset_a_source lo_reset_a 50
vreset_b reset_b_source 0 pulse({vdd} 0 {first_b} {reset_edge} {reset_edge} {running} {trial})
rreset_b reset_b_source lo_reset_b 50

* vector-modulator mode: the cartesian banks idle unloaded
xlo_a clk2x lo_reset_a 0 lo0_a lo1_a lo2_a lo3_a idle0_a idle1_a idle2_a idle3_a vdd_lo 0 lo_generator
xlo_b clk2x lo_reset_b 0 lo0_b lo1_b lo2_b lo3_b idle0_b idle1_b idle2_b idle3_b vdd_lo 0 lo_generator

* mixer switch gates, 30 a phase, channel at vdd/2, and wire
.subckt switch_load gate channel
* one device with m=30: a gate load needs no mismatch draw of its own
xswitch channel gate channel 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=30 m=30
cwire gate 0 0.3p
.ends
xload0_a lo0_a channel switch_load
xload1_a lo1_a channel switch_load
xload2_a lo2_a channel switch_load
xload3_a lo3_a channel switch_load
xload0_b lo0_b channel switch_load
xload1_b lo1_b channel switch_load
xload2_b lo2_b channel switch_load
xload3_b lo3_b channel switch_load

.options klu
.save v(clk2x) v(lo_reset_a) v(lo_reset_b) v(vdd_lo) v(half)
+ v(lo0_a) v(lo1_a) v(lo2_a) v(lo3_a) v(lo0_b) v(lo1_b) v(lo2_b) v(lo3_b)

.control
set wr_vecnames
set wr_singlescale
* the last trial's window closes 5 clk2x periods after its release, near 54 ns
tran 5p 2.5n 0 20p
* wrdata lo_alignment.dat v(clk2x) v(lo_reset_a) v(lo_reset_b) v(vdd_lo) v(lo0_a) v(lo1_a) v(lo2_a) v(lo3_a) v(lo0_b) v(lo1_b) v(lo2_b) v(lo3_b)

* decision point: copy a alone is released once a run against the third clk2x
* rising edge at the pins, and its start (the first lo1 rise) tells which edge
* took the release; copy b stays in reset. The values live in shell variables,
* because each tran starts a new plot and a vector made by let stays behind
let level = v(half)[0]
set level = "$&level"
meas tran edge when v(clk2x)=$level rise=3 > /dev/null
set edge = "$&edge"
alterparam first_b=1
alterparam running=10n
alterparam trial=20n
set early = -200e-12
set late = 100e-12
set step = 0
echo "step commanded_s released_s clocked_s started_s" > lo_alignment_decision.txt
* the two ends, then eight halvings of 300 ps: 1.2 ps of resolution
repeat 10
  if $step = 0
    set offset = $early
  else
    if $step = 1
      set offset = $late
    else
      let middle = ($early + $late) / 2
      set offset = "$&middle"
    end
  end
  * the source's mid-swing is half its 100 ps edge after first
  let release = $edge + $offset - 50e-12
  alterparam first = $&release
  reset
  tran 5p 5.2n 0 20p
  meas tran released when v(lo_reset_a)=$level fall=1 > /dev/null
  meas tran clocked when v(clk2x)=$level rise=3 > /dev/null
  meas tran started when v(lo1_a)=$level rise=1 > /dev/null
  echo "$step $offset $&released $&clocked $&started" >> lo_alignment_decision.txt
  if $step = 0
    set start_early = "$&started"
  end
  if $step = 1
    set start_late = "$&started"
  end
  if $step > 1
    if started < ($start_early + $start_late) / 2
      set early = $offset
    else
      set late = $offset
    end
  end
  let next = $step + 1
  set step = "$&next"
end
.endc

.end

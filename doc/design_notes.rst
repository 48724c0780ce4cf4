Design notes
============

Each entry records a design failure met during the work, its cause and its fix. Figures name the run that
made them and come from the schematic unless said otherwise.

Switch on-resistance at vcm
---------------------------

The plan took the mixer and select switches to be near 100 ohm. A lone nfet_01v8_lvt of 10/0.15 um with its
channel at 0.9 V and its gate at 1.8 V measured 315 ohm at tt, 447 ohm at ss and 232 ohm at ff (an operating
point with 10 mV across the channel, kit models at each corner). The cause is body effect: the source sits
0.9 V above the substrate, which raises the threshold and leaves about 0.35 V of overdrive. Widening the mixer
switches would raise the LO load and the LO power, because they are driven at the LO rate. The static
phase-select switches were widened to 30/0.15 um instead (105 ohm at tt, 148 ohm at ss), since their gate
load costs no LO power. The mixer switches stay at 10/0.15 um.

TIA input impedance
-------------------

The TIA was to present at most 20 ohm at 20 MHz, so that the input match holds when the slices' currents
cancel at \|w\| = 1. A plain inverter at 2.7 mA gave about 27 mS, and its nMOS to pMOS balance drifted with
the corner. The TIA was therefore built as an inverter pair on a shared nMOS footer that the CMFB controls,
with a wide lvt nMOS in moderate inversion (41 mS) and an lvt pMOS that sets the current at
\|vgs\| = vdd - vcm (13 mS). It reaches 29.6 ohm at tt, 50.6 ohm at slow and 25.5 ohm at fast (tia_loop
bench, schematic). A single stage is bounded near 1/gm + RFB/(gm ro), and 20 ohm would need about 5.7 mA
an inverter, or about 41 mW in the two TIAs against a receiver budget of 60 mW. The target stays open on
signoff/pending. The s11 bench still meets its row with \|w\| = 1 included (worst of the six cases
-15.9 dB at tt, -17.3 dB at slow and -14.7 dB at fast, schematic, in the CI run that the README names).

LNTA pMOS
---------

A standard pfet_01v8 at L of 0.25 um or more barely conducts with \|vgs\| = 0.9 V and tracks the nMOS
poorly over the corners, so the LNTA inverter could not be centred at vdd/2. The pMOS is an lvt device,
sized weaker than the nMOS so that the common-mode trim only ever adds current. The trim then needs from
about 5 to 120 uA across the corners. At 10.5 um the trim was off at ff, 85 C and 1.71 V, and the pMOS was
narrowed to 9 um (see the entry on the LNTA common-mode trim below).

Current-injection sign in the stability post script
---------------------------------------------------

The first stability run reported a loop gain of -1.65 at 10 kHz for the TIA loop, which read as positive
feedback. The series injection sources carry the return-side current away from the injection node, while
Middlebrook's current ratio counts it towards the node. The post script had used the ratio with the wrong
sign. With ti = +i/(1 - i) for the measured current i, every loop is positive real at low frequency, and the
TIA common-mode loop crosses unity near 35 MHz with 58.6 degrees of margin at tt. The direction of both
currents is now stated in the docstring of ``loop_gain``.

Sideband sign
-------------

A tone above the LO comes out at negative frequency in I + jQ, because Q samples the LO a quarter period
after I. The conversion post script takes the wanted sideband at positive frequency in I - jQ. With the
wrong sign the ratio would read -48.7 dB instead of +48.7 dB at tt, so a swapped phase order cannot pass the
function row.

ngspice traps met
-----------------

- In a control loop, ``wrdata s11_$flo.dat`` reads ``flo.dat`` as the variable name and stops the run.
  The name is written ``s11_{$flo}.dat``.
- signoff runs ngspice with the kit's ``ngbehavior=hsa``. Scratch decks without it gave drain currents about
  10% apart at nf=4, so block sizing was repeated through ``signoff sim``.
- The binned models in the kit's ngspice folder stop with parameter errors for some W and nf pairs. signoff
  loads the combined continuous models, so this does not touch the benches, but the LO generator keeps its
  finger widths at 7 um or more and no device above 100 um.
- When a subcircuit is defined twice in one deck and an instance of it carries ``m``, ngspice 45 breaks the
  next subcircuit of the netlist ("Too few parameters for subcircuit type phase_decoder"). A schematic run of
  the slice bench defines ``mixer`` twice, once inside the slice and once as a listed cell, so the fourteen
  load mixers of that bench are separate instances. ``m`` on the TIA, defined once, scales every device
  inside it exactly (input impedance 28.17 and 422.54 ohm at 20 MHz for m = 1 and 1/15, tt, schematic).
- A vector made by ``let`` belongs to the plot that is current, and every ``tran`` opens a new plot, so a
  loop of transients loses its bookkeeping vectors after the first pass. The lo_alignment bench keeps its
  bisection state in shell variables (``set early = "$&offset"``) and sends its ``meas`` output to
  /dev/null.

Noise estimate against the input capacitors
-------------------------------------------

The review asked that doubling the input coupling capacitors move the noise estimate by less than 0.3 dB.
It moved by 0.33 dB, from 10.44 dB to 10.11 dB (noise bench, tt, schematic, one run with MF=34 in a scratch
copy). The front-end share barely changed (6.97 dB to 6.92 dB). The change comes from the 20 MHz
transimpedance used to refer the switch and TIA terms (476 ohm to 491 ohm). At 20 MHz the frozen LNTAs see
the input capacitors as a few hundred ohm, which sets their output impedance and so the TIA's loop gain.
The check stays a listed miss on signoff/pending.

LNTA common-mode compensation
-----------------------------

The review asked that halving every slice's common-mode compensation capacitor lower the LNTA common-mode
margin. With C1 at 5.66 um square instead of 8 um in every slice, the margin went from 102.8 to
103.4 degrees (stability bench, tt, schematic, one run in a scratch copy). The capacitor (0.15 pF) is a
small part of the 0.5 pF on the control node, most of which is the gate capacitance of the two trim
devices, and the loop crosses unity far below its second pole. The check stays a listed miss on
signoff/pending.

A second scratch run broke the loop of slice 1 alone, with the other fourteen closed. It read 16.0 dB of
low-frequency loop gain and 98.0 degrees of margin, against 14.7 dB and 102.8 degrees with all fifteen
broken together (stability bench, tt, schematic). In this design the single break reads the margin lower,
not higher as the review expected, so the bench's choice of breaking all fifteen does not flatter it.

Crossings tried while sizing
----------------------------

The LO generator and the TIA were run at some of the crossings of the specification's ranges while they
were sized, in scratch copies of their block benches with the corner's model section swapped in (schematic).
The LO generator divides at 1.2 GHz at ss, 85 C and 1.71 V with 4.0 ps of skew (the lo_skew row allows
4.2 ps), and at ff, -20 C and 1.89 V with 1.05 ps. The TIA reaches 38.7 ohm at ss, 85 C and 1.71 V with its
margins above 70 degrees, and 54.1 degrees of common-mode margin at ff, -20 C and 1.89 V. The LNTA output
common mode sits 8.2 mV above vcm at ff, 85 C and 1.71 V, where its trim current is nearly zero. The other
blocks and the passive-against-transistor crossings were run later (see the crossings entry below).

Divider state with the clock stopped
------------------------------------

The noise bench at the slow corner first reported 313.6 dB. Its operating point, taken with clk2x held low
and lo_reset high, had all four LO phases at 0 V, so no mixer switch conducted. The reset only forced the
master latch's data input, which sets the state through a clock edge, so the latch that holds while the
clock is stopped had no defined DC state. At tt the solver happened to land on state 0 and at slow on a
metastable point. The stability bench at slow had run in the same state, which is why its TIA common-mode
margin read 103.0 degrees there against 58.6 at tt. Each divider latch now has a small nMOS that pulls its
true node low while the internal reset is asserted, with an off dummy of the same size on the other node to
keep the loads equal. The divider now holds state 0 (lo0 high) whenever lo_reset is high, as its port
description says, with or without a clock. The frozen-switch benches (noise, stability) write the four LO
levels at their operating point, and their post scripts fail unless lo0 alone is high. After the change,
the slow corner gives a TIA common-mode margin of 58.6 degrees and a noise estimate of 12.1 dB (the noise row
is set at tt, where it reads 10.4 dB). The LO generator keeps its skew within 3.1 ps and its lo_reset window
(lo_phases and lo_alignment benches at tt, slow and fast, schematic).

Crossings of the specification's ranges
---------------------------------------

The supply and temperature ranges (1.71 to 1.89 V, -20 to 85 C) cross the process and passive corners in
places that the CI corners leave out. Each block's shortest testbench was run once at five of them, and once
at each CI corner for comparison. Every figure is from the schematic with the column wire loads estimated in
spice/musaro.spice (0.3 pF on each LO line, 0.15 pF on each rx and TIA input line), one run a testbench and
corner with mismatch off (``signoff sim`` with ``--samples 0``). The table was taken before the three
changes that it led to (the LNTA pMOS at 9 um, the divider latches' NOR at 1.1 um and vcm at 0.8 pF), which
the entries after it describe. The supply and temperature ends of the current design are held by the
project rows ending in ``_range`` and by startup_hot_slow, at every CI corner on the extracted slices, and
their figures are in the README. The columns are these runs:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Column
     - Run
   * - tt
     - ``signoff sim signoff/musaro.toml BENCH --corner tt`` (tt, 1.8 V, 27 C)
   * - slow
     - ``--corner slow`` (ss, 1.71 V, -20 C, high R and C)
   * - fast
     - ``--corner fast`` (ff, 1.89 V, 85 C, low R and C)
   * - ss 85 C
     - ``--corner slow --at temp=85`` (ss, 1.71 V, 85 C, high R and C)
   * - ff 1.71 V
     - ``--corner fast --at vdd=1.71`` (ff, 1.71 V, 85 C, low R and C)
   * - ff -20 C
     - ``--corner fast --at temp=-20`` (ff, 1.89 V, -20 C, low R and C)
   * - tt high RC
     - a scratch configuration of kind models with a corner of tt, 1.8 V, 27 C, high R and C
   * - tt low RC
     - the same with low R and C

.. list-table::
   :header-rows: 1
   :widths: 26 12 8 8 8 8 8 8 8 8

   * - Testbench and figure
     - Row
     - tt
     - slow
     - fast
     - ss 85 C
     - ff 1.71 V
     - ff -20 C
     - tt high RC
     - tt low RC
   * - lnta_op gm_ms (mS)
     - at least 2.2
     - 3.37
     - 2.58
     - 3.77
     - 2.50
     - 3.10
     - 4.50
     - 3.37
     - 3.37
   * - lnta_op cm_error_mv (mV)
     - within 20
     - -1.6
     - -0.5
     - -2.9
     - 0.5
     - 8.1
     - -3.1
     - -1.8
     - -1.2
   * - tia_loop zin_ohm (ohm)
     - at most 20
     - 29.6
     - 50.6
     - 25.5
     - 38.7
     - 28.5
     - 22.5
     - 30.9
     - 28.1
   * - lo_phases skew_ps (ps)
     - at most 4.2
     - 1.15
     - 3.10
     - 2.30
     - 4.196
     - 2.23
     - 1.00
     - 1.15
     - 1.15
   * - lo_phases overlap_ps (ps)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - lo_alignment misaligned_starts
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - startup settle_ns (ns)
     - at most 150
     - 63.7
     - 76.2
     - 70.6
     - 91.6
     - 69.6
     - 74.4
     - 91.4
     - 55.5
   * - stability tia_margin_deg
     - at least 45
     - 91.8
     - 87.9
     - 94.7
     - 90.8
     - 93.0
     - 93.3
     - 92.4
     - 90.5
   * - stability tia_cm_margin_deg
     - at least 45
     - 58.6
     - 58.6
     - 70.3
     - 68.4
     - 75.2
     - 51.4
     - 55.4
     - 62.5
   * - stability lnta_margin_deg
     - at least 45
     - 139.6
     - 138.7
     - 140.2
     - 136.3
     - 140.1
     - 142.8
     - 137.3
     - 142.2
   * - stability lnta_cm_margin_deg
     - at least 45
     - 102.8
     - 103.7
     - 101.3
     - 108.2
     - 180 (no crossing)
     - 101.4
     - 103.8
     - 101.7
   * - LNTA common-mode loop gain at 10 kHz (dB), stability testbench
     -
     - 14.7
     - 14.6
     - 14.5
     - 10.7
     - -11.4
     - 16.6
     - 14.7
     - 14.7

Every row holds at every column except tia_input_impedance, which misses everywhere and stays on
signoff/pending. The closest passes are lo_skew at ss, 85 C and 1.71 V (4.196 ps against 4.2 ps) and the TIA
common-mode margin at ff, -20 C and 1.89 V (51.4 degrees). The LNTA common-mode margin of 180 degrees at ff,
85 C and 1.71 V is the stability post script's reading for a loop that stays below unity at every frequency.
That loop is not working there, as the next entry explains. The lo_skew figures in this table predate the
LO generator change described under "LO skew at ss, 85 C and 1.71 V".

ss at -20 C and 1.89 V, which the list above leaves out, gives the least TIA common-mode margin of the
design: 46.1 degrees on the extracted slices (stability bench, slow corner at 1.89 V, in the CI run of commit
5287286) and 45.8 degrees on the schematic, against the 45 degrees of the row. The row
tia_cm_stability_range keeps both supply ends in CI. A larger C5 would add margin but would slow the TIA's
start-up, which is the longest start-up term at fast.

The LNTA output common mode at ff, 85 C and 1.71 V was also run under mismatch (``--corner fast --at
vdd=1.71``). 200 samples (``--samples 200 --seed 7``) gave 2.8 to 15.0 mV (mean 8.5 mV, sigma 2.4 mV) and 30
samples with the default seeds gave 5.5 to 14.1 mV. Every sample holds the 20 mV band.

LNTA common-mode trim at ff, 85 C and 1.71 V
--------------------------------------------

At ff, 85 C and 1.71 V the LNTA inverter alone already sits above vcm, because the lvt pMOS gains more over
the nMOS there than at any other crossing. The trim can only add pMOS current, so its gate goes to within
0.37 V of vdd and the trim is off. The common-mode loop gain falls to -11.4 dB, and the output common mode is
set by the inverter's own balance at 8.1 mV above vcm (lnta_op and stability testbenches, ``--corner fast
--at vdd=1.71``, schematic). The lnta_common_mode row still holds with every mismatch sample, so the design
meets its rows there, but the loop has no margin left to absorb a further shift of the nMOS to pMOS balance.

The main pMOS devices MP1 and MP2 were narrowed from 10.5 to 9 um (L 0.35 um, nf 4), in the schematic and in
the drawn slice, so that the trim keeps conducting. The figures below were first taken in a scratch copy of
the LNTA netlist with that one change, at the same corners. The noise pair and the W = 9 um margins at tt,
slow and fast were run with the column wire loads that spice/musaro.spice now holds for the drawn slice, the
rest with the estimated loads above.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - W = 10.5 um
     - W = 9 um
   * - trim vsg at ff, 85 C, 1.71 V
     - 0.37 V
     - 0.52 V
   * - LNTA common-mode loop gain at 10 kHz, ff, 85 C, 1.71 V
     - -11.4 dB
     - 6.5 dB
   * - lnta_cm_margin_deg, ff, 85 C, 1.71 V
     - 180 (no crossing)
     - 117.7
   * - lnta_cm_margin_deg, tt / slow / fast
     - 102.8 / 103.7 / 101.3
     - 100.4 / 101.5 / 98.1
   * - cm_error_mv, ff, 85 C, 1.71 V
     - 8.1
     - 1.7
   * - cm_error_mv, 200 samples at ff, 85 C, 1.71 V
     - 2.8 to 15.0
     - -6.0 to 9.6
   * - cm_error_mv, worst of the other seven columns
     - -3.1
     - -5.0
   * - gm_ms, lowest (ss, 85 C, 1.71 V)
     - 2.50
     - 2.40
   * - noise nf_dsb_db, tt
     - 10.43
     - 10.65
   * - startup settle_ns, ff, -20 C, 1.89 V
     - 74.4
     - 83.8

The sigma of the sampled common mode rises from 2.4 to 3.2 mV because the loop now carries the CMFB pair's
own offset, but the worst sample moves from 15.0 to 9.6 mV. Start-up at ff, -20 C and 1.89 V slows by
9.4 ns, because the trim gates have further to travel. The stability post script now prints the loop's
low-frequency gain (lnta_cm_gain_db), and the project rows lnta_cm_loop_gain, lnta_gm_range,
lnta_common_mode_range and lnta_common_mode_trim_low keep the supply and temperature ends in CI, the last
with 30 mismatch samples at ff, 85 C and 1.71 V.

LO skew at ss, 85 C and 1.71 V
------------------------------

Once the drawn slices carried the LO lines along the column, the estimated LO wire load of the lo_phases
bench fell from 0.3 to 0.17 pF, and the skew at ss, 85 C and 1.71 V rose from 4.196 to 4.240 ps, over the
4.2 ps of the lo_skew row (``signoff sim signoff/musaro.toml lo_phases --corner slow --at temp=85``,
schematic). The phases sat at +4.02, -4.24, +0.57 and -0.35 ps from their quarter-period places, so lo0 was
late and lo1 early. In both divider latches the node driven by the NOR fell later than its complement
driven by the NAND, because one 1 um nMOS pulled it down against the NAND's two 2 um nMOS in series. The
earlier sizing had matched the two gates' input loads, not their pull-down strength. A smaller part, which
moves with temperature, comes from the clock pass gate (MP_clock_pass), which passes the rising edge of
``clock`` 17 ps after ``clock_bar`` and so opens the master latch slightly late against the slave.

The NOR pull-down nMOS of both latches went from 1 to 1.1 um and the NOR pMOS from 3 to 2.9 um, which keeps
the input at 4 um of gate. The NOR-side fall now lags by 1.5 to 1.7 ps instead of about 3.2 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - lo_phases skew_ps, schematic
     - before
     - after
   * - tt (1.8 V, 27 C)
     - 1.444
     - 0.396
   * - slow (1.71 V, -20 C)
     - 2.776
     - 1.524
   * - fast (1.89 V, 85 C)
     - 2.282
     - 1.784
   * - ss, 85 C, 1.71 V
     - 4.240
     - 2.657
   * - worst of the twelve supply and temperature ends at the three corners
     - 4.240
     - 2.657

Overlap stays at 0 ps everywhere, and the LO power at tt rises by 0.01 mW. The skew moves by about 1.7 ps for
each 0.1 um of the NOR nMOS at ss, 85 C, so those widths are critical. Six other changes were tried first and
failed: the clock pass gate widened to 3 um (5.95 ps), the NOR nMOS at 1.5 or 1.2 um (8.71 and 4.44 ps), the
second NOR nMOS at 0.42 um (4.30 ps), the true-side pass nMOS at 2.4 um (4.27 ps) and the NOR pMOS at 2.8 um
alone (4.41 ps). The row lo_skew_range now keeps the twelve ends in CI.

The lo_alignment post script then failed at ff, 85 C and 1.71 V with "lo3 rises 0 times in 1 LO periods".
Every trial had started aligned, but the one-period window opened three clk2x periods after the later
release, and lo3 rose 0.2 ps before it. The window now opens midway between two phase rises
(``quiet_start`` in musaro/lo.py), and every saved lo_alignment record reads 0 misaligned starts. The row
lo_alignment_range keeps the twelve ends in CI.

Start-up limit
--------------

At power-up vcm, the TIA footer gates and the LNTA trim gates all start at the wrong rail, and the startup
figure is the latest of three settling terms. The first analysis below was made with the first bias cell
(3.2 pF on vcm) and the LNTA pMOS at 10.5 um (startup testbench, schematic, the runs of the crossings table).

- vcm is a divider of two 10.1 kohm high-po legs with 3.22 pF of MIM capacitance at tt (11.8 kohm and
  3.61 pF at ss, 85 C with high R and C), a time constant of 16 ns at tt and 21 ns with high R and C. It comes
  within 20 mV of vdd/2 62 ns after the supply reaches 90% at tt and 80 ns with high R and C.
- While the TIA outputs sit near the upper rail (about 1.68 V), the whole CMFB tail current flows in the sense
  pair and ML2 charges the footer gate (cm_out). The tail sits at 0.42 V, so R3 (16.9 kohm at tt) passes about
  25 uA, not the 16 uA of the balanced loop, into C5 (1.17 pF) plus the footer gate, about 1.7 pF together.
  The footer gate rises at 14 mV/ns at tt and 12 mV/ns with high R and C. The outputs leave the rail once the
  footer gate passes about 0.55 V and then fall at up to 38 mV/ns.
- The LNTA trim gates start at vdd, coupled up by C1, so each LNTA output starts at its inverter's own
  balance point. While the TIA outputs sit at the rail they push current through RFB and the switches into
  the LNTA outputs, and the trim settles against that current. When the TIAs leave the rail the LNTA outputs
  dip below their final value and then follow vcm up, with a lag of about 16 mV while vcm is still rising.

With the LNTA pMOS at 10.5 um the dip was 18 mV at tt, just inside the 20 mV band, and the figure was 63.7 ns
at tt. Narrowing the pMOS to 9 um moves each inverter's own balance further below vcm, and the dip grew to
30 mV. On the extracted slices the figure went to 109.4 ns at tt, 87.8 ns at slow and 123.0 ns at fast (CI
run of commit 79753ee), and to 132.8 ns at tt with high R and C, or 134.3 to 135.7 ns with three mismatch
samples there (scratch configuration, extracted). That left 14 ns against the 150 ns of the startup row.

Doubling the LNTA CMFB tail current (R3 at 8 um, scratch copy, schematic) brought the LNTA term forward but
left the figure where it was (107.3 ns at tt against 102.4 ns), because the TIAs then settled last, dragged
by the same vcm ramp. The vcm capacitor was cut from 3.2 to 0.8 pF instead (a 20 um square MIM), which gives
a 4 ns time constant, so the common-mode loops start from a settled vcm. The noise estimate did not move
(10.54 dB, noise bench, tt, extracted). Every figure below is on the extracted slices; the CI corners come
from ``signoff sim signoff/musaro.toml startup`` and the other columns from a scratch configuration with
those corners.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Column
     - vcm 3.2 pF
     - vcm 0.8 pF
     - last node
   * - tt
     - 109.4 ns
     - 82.2 ns
     - LNTA outputs
   * - slow
     - 87.8 ns
     - 74.9 ns
     - TIA outputs
   * - fast
     - 123.0 ns
     - 100.8 ns
     - TIA outputs
   * - ss, 85 C, 1.71 V
     - 94.1 ns
     - 93.9 ns
     - TIA outputs
   * - tt, high R and C
     - 132.8 ns
     - 94.0 ns
     - LNTA outputs
   * - tt, high R and C, 3 mismatch samples
     - 134.3 to 135.7 ns
     - 95.3 to 96.4 ns
     - LNTA outputs
   * - ff, 85 C, 1.71 V
     - 73.4 ns
     - 72.7 ns
     - TIA outputs
   * - ff, -20 C, 1.89 V
     - 85.7 ns
     - 64.2 ns
     - TIA outputs
   * - tt, low R and C
     - 88.8 ns
     - 71.2 ns
     - LNTA outputs

At fast the TIA outputs leave the rail last, at about 14 mV/ns, limited by their CMFB tail current into the
footer gate, and undershoot vcm by 25 mV before they settle. That is now the longest term, at 100.8 ns, which
leaves 49 ns against the row. A larger TIA CMFB tail current would be the next step if more room is needed.

Schematic against extracted slices
----------------------------------

The receiver benches were run on the schematic slice (``signoff sim signoff/musaro.toml BENCH --schematic
--samples 0`` at each corner, commit 5287286) and on the extracted slice in all fifteen positions (the CI
run of the same commit that the README reports). Both use the same estimated wire loads outside the
column, so the difference is what the drawn slice adds: its wiring capacitance (400 fF a slice) and its
devices as drawn, finger by finger. That run used signoff's own extraction, before the merged extraction of
the next entry, which reproduces its figures (conversion at tt: 18.267 dB and 47.79 dB of sideband, against
18.267 and 47.74).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, schematic / extracted
     - tt
     - slow
     - fast
   * - conversion gain (dB)
     - 17.93 / 18.27
     - 14.21 / 14.22
     - 18.05 / 18.50
   * - sideband of I + jQ (dB)
     - 48.84 / 47.74
     - 39.23 / 40.14
     - 46.83 / 48.36
   * - S11, worst of six (dB)
     - -16.02 / -15.74
     - -17.40 / -17.68
     - -15.00 / -14.67
   * - bandwidth (MHz)
     - 97.1 / 95.2
     - 77.7 / 75.4
     - 121.7 / 119.1
   * - phase error (deg)
     - 0.725 / 0.775
     - 0.394 / 0.411
     - 0.854 / 0.886
   * - noise figure estimate (dB)
     - 10.65 / 10.54
     - 
     - 
   * - power (mW)
     - 47.86 / 48.87
     - 
     - 
   * - TIA margin (deg)
     - 91.8 / 92.2
     - 87.9 / 88.0
     - 94.7 / 95.2
   * - TIA common-mode margin (deg)
     - 58.5 / 58.7
     - 58.2 / 58.7
     - 69.9 / 70.1
   * - LNTA margin (deg)
     - 139.4 / 138.1
     - 138.1 / 135.9
     - 140.2 / 139.1
   * - LNTA common-mode margin (deg)
     - 99.7 / 99.8
     - 100.8 / 100.8
     - 97.3 / 97.8
   * - start-up (ns)
     - 76.3 / 82.2
     - 79.8 / 74.9
     - 94.3 / 100.8

Only the sideband moved by more than 1 dB (-1.1 dB at tt, +0.9 dB at slow, +1.5 dB at fast). The image sits
40 to 48 dB down, where 1 dB is a change of about 0.1% in the combined I/Q gain and phase error, and the
drawn slice is not exactly symmetric: its lnta_p node carries 34.1 fF and lnta_n 30.9 fF, while the four
baseband lines and the four LO lines match within 0.1 fF. The bandwidth fell by 2 to 3 MHz because each TIA
input line now carries 15 times 33.5 fF of drawn select-switch and line capacitance. Power rose by 1.0 mW at
tt, which was not broken down further. Start-up moved by 5 to 6 ns either way because it ends on a slow
common-mode tail (see the start-up entry). No figure moved by more than 1 degree.

Part of each difference is not layout. The schematic writes a device as its total width with nf fingers,
and the kit can then pick another model bin than the drawn fingers of W/nf: the LNTA nMOS drew 379 uA in its
schematic form against 349 uA as drawn fingers at one bias. The table counts that as a layout effect, which
it is not.

Noise terms of the extracted slice
----------------------------------

The first CI run with the extracted slice gave no noise figure. The noise post script failed with
"onoise.m.xdut.xs1.x0.msky130_fd_pr__nfet_01v8_lvt matches no group" (noise bench, tt, commit 79753ee),
because it grouped device terms by schematic instance names (xlnta, xmix, xsel), which the extraction
replaces with numbered devices. The script now reads the slice subcircuit from the run's cells.spice and
puts each extracted MOS whose gate is an LO phase or a select line in the back end and every other slice
device in the front end. It still fails on a term that matches no group. The estimate reads 10.54 dB on the
extracted slices against 10.65 dB on the schematic at tt.

CI time with the extracted slice
--------------------------------

The first whole CI run with the extracted slice in all fifteen positions took 38 minutes and 248
CPU-minutes on 8 cores (commit 5287286), against the 30 minutes that CI aims at and the 1.3 times the
schematic rate that the plan budgeted. signoff's extraction lists every finger as a device of its own
(151 devices a slice in place of 40), and ngspice spends nearly all of its time evaluating devices, so the
receiver benches ran about 1.9 times slower than on the schematic (phase at tt: 885 s of one core).

The slice now carries its own extraction, layout/extract.tcl, which runs Magic's extraction on a flat copy
of the drawn cell with ``ext2spice merge conservative``. Parallel fingers of one device become one device
with ``m``, which ngspice evaluates once, and the wiring capacitance is the same. signoff takes it through
the ``extracted`` key of both configurations, and its LVS and pex checks pass on it. The LNTA outputs carry
labels (lnta_p, lnta_n) in the layout so that the start-up bench can probe them in this netlist. Conversion
at tt gave 18.267 dB of gain against 18.267 dB with the finger-by-finger netlist, in 129 CPU-seconds
against 455. The whole CI run then took 13.2 minutes and 81 CPU-minutes (commit 9531534), and phase at tt
took 286 s. Two CI runs of that commit gave the same figures except at the fast corner, where the sideband
read 48.45 and 48.55 dB and the gain 18.4946 and 18.4952 dB. Two extractions of identical geometry list
the same capacitors in a different order, which changes ngspice's node order and is the likely cause. It was
not traced further.

Later CI runs kept their times in the README until the second input landed. The CI run of commit 1b19e46
took 28.7 minutes and 152 CPU-minutes on 8 cores. The model bench took 165 to 175 s a corner and the flow
166 s. The benches that were already there ran 1.9 to 2.3 times slower than in the run of commit 9531534
with the same concurrency (conversion at tt 265 s against 113 s, phase at tt 533 s against 286 s), although
the benches had not changed. The CI run of commit 210fa8f, which changed only documents and refactored the
model and plotting code, took 15.7 minutes and 88 CPU-minutes, with the same figures except at the fast
corner in the third or fourth digit (function 48.57 against 48.64 dB). That points to the machine's load
during the slower run, which was not measured. The CI run of commit b1593e2, a refactor of the model bench,
took 16.3 minutes.

Drawing the slice
-----------------

These failures were met while drawing layout/slice.tcl. Each was found by the DRC or LVS of
``signoff run signoff/slice.toml`` unless said otherwise.

- The kit's device generators drew corrupted devices once the script had set ``units microns``, because they
  assume Magic's internal units. The script leaves the units alone and gives every coordinate with a ``um``
  suffix.
- Magic reported 432 via errors (via.4a, via.5a). The generators' source and drain strips of metal1 are
  0.23 um wide, narrower than a via1 with its enclosure. Each via1 now paints its own 0.26 um of metal1.
- The metal3 pad that takes the top plate of the CMFB capacitor down was 0.37 um from the MIM, against
  1.34 um from capm in Magic's rules and 1.2 um from the bottom plate in the KLayout deck. The MIM was moved
  0.6 um right, and the vdd line to x = 11.35 um to keep its via2s clear of capm.
- Found by reading the layout, not by a check: the edge tap strips and the vss via pads stopped 0.1 um short
  of the cell edge, which would leave a gap of that size between abutting slices. Both now reach the edge.
- At L = 0.15 um the generator puts gate contacts on alternate ends of the fingers without joining them. In
  the select switches the two gate bars meet only through the select connectors at the right edge, so a
  missing via2 there would float half the fingers and only LVS would show it.

A scratch stack of three slices, placed at 17.4 um pitch by a few lines of Magic, has no error in signoff's
DRC (the KLayout deck and Magic's full rules, ``signoff run --only drc`` on a scratch configuration). This
stack is not part of CI.

The LNTA pMOS fingers went from 2.625 to 2.25 um with the change to W = 9 um. They are placed 0.1875 um lower
so that their gate edge stays where the drawn gate straps meet it, and DRC and LVS passed again.

Second input in the vector-modulator mode
-----------------------------------------

The second LNTA must be off with cartesian low, so each LNTA got a pMOS header in series with its supply,
and LNTA1's header is tied on so that both inputs see the same drop. The header was sized on the lnta_op
bench with a pfet_01v8 of 1000, 80, 40 and 20 um (schematic, tt, slow and fast, scratch copy). At 40 um it
dropped 50 mV at tt and 68 mV at fast, but the supply current fell by only 1.2% at tt, because the CMFB
trim makes up the current that the lower rail takes from the inverter pMOS, and the output common mode moved
by less than 1.3 mV. The header is 60 um (about 33 mV at tt), which keeps the current within 1% of the
unswitched LNTA.

The LO generator's second bank takes the AND gates' outputs through a shared first inverter into a NAND2
with the bank's enable in each driver chain. The first cut, with the first inverter at 15/20 um (nMOS/pMOS),
overlapped adjacent phases by 19.1 ps at tt (lo_phases bench, schematic), because the larger load on the
AND gate's weak pull-up delayed the end of each phase more than its start. The first inverter is now 19/16
um, so its weak pMOS again delays the start of a phase more than its nMOS delays the end. The overlap is 0 at
all three corners, the skew 0.39 to 2.05 ps and the narrowest phase 23.2% at tt against 23.8% before the
change. The idle bank's gate load costs about 1.2 mW of generator power at tt (11.3 against 10.1 mW).

Mixer switch size for both banks
--------------------------------

A mixer switch of 10/0.15 um reads 688 ohm at slow against 329 ohm at tt (model bench switch run), 2.09
times, where the plan asked for 1.5. The ratio is set by the gate overdrive left at slow (vdd - vcm less an
lvt threshold raised by body effect), not by the width, so no width meets it, and the plan's 1.5 can only be
read as an absolute resistance. 14 um would give about 490 ohm at slow (1.5 times 329). The lo_phases bench
put its cost at 0.86 mW of LO power a bank at tt (12.17 against 11.31 mW) and 5 ps of slower LO rise (58
against 53 ps, nearer the 60 ps that the drivers are sized for), with 40% more switch capacitance on the
LNTA outputs and the TIA inputs in both mixers. Its gain at slow is small: the noise estimate at slow read
12.35 dB with 14 um against 12.50 dB with 10 um (noise bench, slow, schematic, scratch copies), and the
conversion gain at slow keeps more than 4 dB above its row either way. The switches stay at 10 um in both
mixers, and both banks drive the same 30 switch gates a line.

Stability bench with the second LNTA off
----------------------------------------

The first stability run after the second input landed gave no figure in the vector-modulator mode: the
post script failed with "loop gain phase is 178.5 deg at 10000 Hz" (stability bench, tt, schematic). The
bench opened the second LNTA's loops in both modes, and with its header off that LNTA has no loop gain, so
the double injection reads noise. Its loops are now opened only when the mode pin is high, and the post
script reads the mode pin's level at the operating point and then requires those records. In the same run
the second LNTA's common-mode loop read 361 degrees of margin in Cartesian mode, because the current
injections of the first LNTA's common-mode loops were left on after their own analysis. They are now reset,
and the second LNTA's margins match the first's (137.3 and 99.5 degrees at tt, extracted slices).

Noise groups for the second input
---------------------------------

The noise post script failed on "onoise.m.xdut.xs1.xlnta2.xma1..." (noise bench, slow, schematic), a term
that matched no group. The second LNTA, its coupling capacitors and the 50 ohm that terminates in2 are now
front-end terms, the second mixer and the lines lo0_c to lo3_c are back-end terms, and the mode pin's
resistor is a bench term.

Cartesian post script on synthetic records
------------------------------------------

The post script's known-answer test commutates equal tones on both inputs through ideal 25% phases in numpy,
with the second mixer in either order. Its first version placed samples on the phases by a floating modulo
of time, which put some edge samples into the wrong phase. The records were then not stationary, and the
second input read 89.2 degrees where exact commutation gives 90.00. Phases now come from the sample index.
The switch-on figure had two blind spots. With the second path still rising in the last window before the
tone moves, the final gain was taken from an unsettled window, and with the path never switching on every
window matched the leakage and read 50 ns. The script now fails unless the window 20 ns before the last
agrees with it within 0.1 dB, and unless the Cartesian gain stands at least 10 dB above the leakage.

Cost of the second input in the vector-modulator mode
-----------------------------------------------------

Every row of the specification is judged with cartesian low and the second input's devices in place. The
table holds the CI run of commit 056fd0f against the figures of the CI run of commit 1b19e46, which the README
reported until then and whose circuits the CI run of commit b1593e2 repeated unchanged (that run's own
figures were not kept). Both are on the extracted slices.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, before / with the second input
     - tt
     - slow
     - fast
   * - conversion gain (dB)
     - 18.27 / 17.80
     - 14.22 / 13.83
     - 18.50 / 17.93
   * - S11, worst (dB)
     - -15.7 / -14.4
     - -17.7 / -16.0
     - -14.7 / -13.5
   * - bandwidth (MHz)
     - 95.2 / 94.6
     - 75.4 / 74.6
     - 119.1 / 118.0
   * - phase error (deg)
     - 0.78 / 0.66
     - 0.42 / 0.48
     - 0.89 / 0.80
   * - noise figure estimate (dB)
     - 10.54 / 10.73
     -
     -
   * - power (mW)
     - 48.9 / 50.2
     -
     -
   * - start-up (ns)
     - 82.2 / 105.1
     - 75.0 / 124.2
     - 100.8 / 118.1

Not all of each change is the second input's. The S11 row also moved for two other reasons: its tones now
sit at 0.40, 0.50 and 0.60 GHz instead of 0.42, 0.52 and 0.62 GHz, and the coupling capacitors' bottom
plates (0.28 pF a side) are now in the wire loads. One s11 run at fast without the bottom plates read
-14.25 dB against -13.53 dB with them (s11 bench, fast, extracted slices, scratch copy of commit 056fd0f),
so they take 0.7 dB there, and the new tones and the second input the remaining 0.5 dB. The second mixer's
off switches add capacitance to the TIA inputs, and the bandwidth fell by 0.6 to 1.1 MHz. The conversion
gain fell by 0.4 to 0.6 dB, which was not split between the header's drop, the second mixer's off
capacitance and the bottom plates. Power rose by 1.3 mW at tt, of which the lo_phases bench puts 1.2 mW in
the LO generator (the idle bank's gate load and the larger first driver stage). The noise estimate rose by
0.19 dB. Start-up grew by 17 to 49 ns, most at slow. In the slow record of that run the last nodes to
settle are the LNTA outputs' common mode (averaged over an LO period), which dips to 0.829 V, 24 mV under its
final 0.853 V, while the TIAs' common mode comes down from 1.27 V at 80 to 100 ns, and then recovers with a
time constant near 40 ns, entering the 20 mV band 124 ns after the supply reaches 90%. Why the dip and the
recovery grew against the earlier design was not traced, since no earlier record was kept. The row keeps
26 ns of margin at slow and 31 ns at ss, 85 C (118.7 ns).

The slice's extracted spread in the model bench is now 1.16% and 0.34 degrees at tt, 3.65% and 0.98
degrees at slow and 0.64% and 0.16 degrees at fast (CI run of commit 056fd0f), against 1.55% and 0.39
degrees at tt before. The merged extraction had written each device with M = N fingers and left the kit's
mult at 1, and the kit scales mismatch by 1/sqrt(l w mult), so every merged device drew one finger's sigma
for all its fingers. layout/extract.tcl now writes mult = N beside M = N on every merged MOS. mult enters the
kit's models only in their mismatch terms. In a scratch run of 60 mismatch samples at tt, a lone switch of
6 fingers of 5 um spread its current by 3.1% with mult = 6 against 9.2% without it.

Control node of the disabled LNTA
---------------------------------

With its header off, the second LNTA's CMFB output (cm_out, tied to its own cm_ctl in the column) had no
driver. The supply ramp lifted it through C1, and it then discharged through the reference pair XMB1 and
XMB2, whose gates sit on the shared vcm line (about 30 kohm Thevenin and 0.8 pF from the bias divider). The
pair's channel and gate charge pulled vcm down by about 11 mV between 60 and 80 ns, and the first LNTA's
common-mode loops, which take vcm as their reference, stalled there. Each LNTA now holds an nfet_01v8 of
1/0.15 um (MN_hold) from cm_out to vss with its gate on header_gate. It is off in the enabled LNTA, and in
the disabled one it holds cm_out and the trim gates at vss with no static current, because the header is
off. In scratch runs of the startup bench (slow, schematic, ``--samples 0``), the start-up took 112.9 ns
before the change and 101.5 ns after it, against 96.6 ns with the second input removed. The device is drawn
in both halves of the slice beside the enable nMOS, with its gate taken over the first input's enable tie
on metal2.

Start-up growth with the second input
-------------------------------------

Start-up at slow grew from 75.0 to 124.2 ns when the second input came in (CI runs of commits 1b19e46 and
056fd0f, extracted slices). Four scratch copies of commit 2f299ae traced it, one startup run each at slow on
the schematic slice (``--schematic --samples 0 --at temp=-20``), with the LNTA control node of slice 1, vcm
and the header's output saved as well.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Scratch copy
     - settle_ns
   * - as it stood
     - 112.9
   * - the disabled LNTA's cm_out held at vss (MN_hold, as above)
     - 101.5
   * - second LNTA and second mixer removed
     - 96.6
   * - second input removed and the first LNTA's header shorted
     - 79.6

In every copy the last node to settle is the LNTA output common mode, set by its CMFB control node. That
node starts near the supply, where the trim is off, and comes down at about 6 mV/ns, the slew that the CMFB
amplifier's tail current allows into the trim gates and C1. Two things lengthen its way. The header drops 17
to 24 mV at slow, so the first LNTA needs more trim current and its control node ends at 0.76 V instead of
0.82 V, which costs about 17 ns. The disabled LNTA's floating cm_out disturbed vcm, which cost the rest, and
is fixed as the previous entry says. The header's share is kept: it is the price of switching the second
input off, and the row keeps its margin. No run after the fix was made on the extracted slices before the CI
run recorded in the README.

CI time with the second input
-----------------------------

The whole CI run of commit 056fd0f took 82.4 minutes and about 480 CPU-minutes on 8 cores, where the plan
budgeted about 240. The plan took the second input's devices to add about half to every receiver bench. A
40 ns conversion run on the schematic measured 114 s of analysis against 68 s before them (1.67 times),
with about the same number of iterations, so the cost is device evaluation. The phase bench at 7 runs and
133 minutes, and the startup bench at 7 runs and 85 minutes, pass the budget on their own. The Cartesian
bench took 62 minutes over three corners against the 20 of the plan. Its rows stand last among the project
rows, so its three runs started late and ran nearly alone for the last 20 minutes of the spec check. The
README gives the time of each bench. No bench was shortened, since the phase and startup records are set by
their rows (30 ns a state, a 200 ns start-up record).

Loop stuck at its low rail
--------------------------

In the CI run of commit 843ea81 the long lo_phases deck gave no figure at slow. In its record that starts the
integrator at the low rail (``.ic`` on balance, lo_reset released at t = 0) with clk2x at 48% and 0.8 GHz,
the LO phases switch for about 50 ns and then all four sit at the supply from 60 ns to the end. With balance
near vss, the AC-coupled clock at the first inverter's gate swings about 0.75 V either side of it and stops
crossing the inverter's switching point, so the divider freezes. The two averages are then equal, the
integrator sees no error, and nothing brings balance back. The same record had settled in 78 ns before the
lo_reset input pMOS went from 1.4 to 1.75 um (one signoff sim run of commit c1168fc), so the start from that
rail is marginal rather than always stuck. A start with lo_reset asserted begins at mid-range and is not
affected. The fix, not made yet, is to keep balance inside the range in which the first inverter still
toggles, for example by clamping the integrator's output or by pulling it towards balance_mid whenever the
clock stops. The lo_image, lo_settle_rail and lo_overshoot rows stand on signoff/pending until then.

Receiver figures before and after the width-balance loop
---------------------------------------------------------

The table holds the figures that the loop could move, at tt and slow, on the extracted slices. Before is the
LO generator of commit 2f299ae, one signoff sim run a bench and corner with the 0.05 fF extraction threshold
(the phase at tt and slow, the conversion at slow and the model at tt and slow in a scratch copy, the
conversion at tt in a second copy). After is the CI run of commit 843ea81, whose LO generator also carries
the resized divider, gates and drivers and the 1.75 um lo_reset input pMOS, and whose slices carry the
disabled LNTA's hold device.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, before / after
     - tt
     - slow
   * - conversion gain (dB)
     - 17.80 / 17.74
     - 13.83 / 13.69
   * - sideband of I + jQ (dB)
     - 49.96 / 53.35
     - 39.80 / 55.72
   * - bandwidth (MHz)
     - 94.6 / 94.5
     - 74.6 / 74.6
   * - phase error (deg)
     - 0.66 / 0.70
     - 0.48 / 0.50
   * - model gain / transistor gain (dB)
     - 17.84 / 17.80 before, 17.78 / 17.74 after
     - 13.92 / 13.83 before, 13.80 / 13.71 after
   * - rejection, worse duty end (dB)
     - 24.2 / 27.8
     - 20.5 / 27.3

The sideband at slow rises by 16 dB because the loop removes the width difference that the divider leaves
at 50% clk2x. Gain falls by 0.06 dB at tt and 0.14 dB at slow, and the phase error moves by 0.02 to 0.04
degrees. The loop starts every bench from mid-range within the divider's own error, so none of these
benches needed a longer record. Supply power at tt rose from 50.2 to 52.2 mW (CI runs of commits 056fd0f
and 843ea81), most of it the resized divider and first driver stage (1.6 mW in the lo_phases bench) and
0.14 mW the loop.

CI time after the width-balance loop
------------------------------------

Five changes were made to keep CI inside its limit. The phase, Cartesian, s11 and startup benches set
``minutes`` (50, 50, 40 and 40), about twice their quiet runs. The project's rows stand longest run first,
since signoff starts runs in row order after the locked rows. .ci/run runs the slice's configuration beside
the receiver's. The Cartesian record moved from 310 to 265 ns, with the tone moved to in2 at 200 ns and the
in2 window from 15 ns after the move. The extraction drops capacitors under 0.05 fF (155 of 473, 0.8 of
706 fF). On the conversion bench at tt, run side by side on the same machine load with and without the
threshold (commit 2f299ae, extracted slices), the run took 467 against 496 CPU-seconds, the gain read 17.796
dB in both, the sideband 49.964 against 49.926 dB, the bandwidth 94.557 against 94.555 MHz and the power
50.213 against 50.215 mW.

The model bench was not split into a model bench and a model-agreement bench. The locked rows name the bench
``model`` for both figures (model.rejection_db and model.gain_error_db), so a second bench could hold
neither, and the decoder fault still reruns the 80 ns receiver run at three corners.

The CI run of commit 843ea81 on a clean clone with an empty HOME took 104.5 minutes on 8 cores, the
receiver's configuration with seven runs at a time. Its spec check took 82 minutes and about 575
CPU-minutes, counted from each run folder's first and last file, so slightly over the CPU time where the
slice's configuration shared the cores. The loop's own runs (the long lo_phases deck, the short deck's 45
points and the bisection in lo_alignment) added about 85 CPU-minutes, and the faults 21.7 minutes of
wall time at the end. A 2-core machine would need about 5 hours, more than twice CI's 120-minute limit.

The CI runs of commits 12d3547, ca2d679 and eb5ab2e, a day later on one machine with the same benches and
netlists and the receiver's configuration on all 8 cores, took 45.5, 40.1 and 43.8 minutes: 36.8, 32.2 and
33.0 for the spec check (292, 256 and 261 CPU-minutes, counted the same way) and 8.1, 7.4 and 10.4 for the
faults. Every bench took about half its time in the run of commit 843ea81 (phase 82.2, 70.7 and 72.3
against 137.2 CPU-minutes), and the loop's own runs about 35 CPU-minutes; the cause of the factor of two was
not traced. A 2-core machine would need about 2.4 hours at the speed of the last run, still over CI's
120-minute limit.

Extraction order
----------------

The sideband of I + jQ at tt read 53.4, 55.4, 53.5 and 53.4 dB in the CI runs of commits 843ea81, 12d3547,
ca2d679 and eb5ab2e, from the same layout and benches, while every other printed figure agreed; a single
conversion run at tt on the extraction of the 12d3547 run read 55.4 dB again. Magic's ext2spice writes the
extracted capacitors in a different order on each run. Between each pair of the last three runs the slice's
netlist held the same 322 capacitors with the same values and no other difference, and the conversion decks
were identical, so the order alone, through ngspice's round-off, moves the image, which sits about 55 dB below
the wanted sideband. The same runs differ in the fourth or fifth digit of the bandwidth, the phase error at
tt, the power, slice_gm and model_agreement. The fix, not made yet, is to write the capacitors in a fixed
order (sorted by their nodes, then renumbered) in the post-processing of layout/extract.tcl, so that every run
of a commit simulates the same netlist.

Model input network
-------------------

The first model runs read the input coupling capacitor as 14.8 ohm a side at 620 MHz at the slow corner,
which is 17 pF and half of its 35 pF there. The slice bench's differential voltages had been divided by a
side's current, so the capacitor's impedance came out twice too large and the slice's input admittance half
too small. Their product, and so the gain, was right, but the input impedance seen from the source and with
it the model's IIP3 were wrong. The model bench now divides a side's voltage (half the differential) by a
side's current, and the receiver's input reads 50 ohm a side, as the s11 bench shows (model bench at slow,
extracted slice, before commit e8f8e62).

Cubic terms of the model
------------------------

A fifth-order fit over the TIA's whole sweep of 300 uA read its a3/a1 as 2.97e5 per A^2, about 10% below
the 3.27e5 per A^2 that fits of third to seventh order agree on over the inner quarter of the sweep (tia run
of the model bench at slow). The sweeps were halved to 150 uA for the TIA and 100 mV for the LNTA, where
the fifth-order fit is within 1% of the small-signal value. At every corner the LNTA compresses (a3/a1 near
-1 per V^2) and the TIA expands at DC, so the two terms partly cancel and the model's IIP3 depends on their
balance. The model takes both from DC sweeps, where the TIA's loop gain is higher than at 20 MHz. The
two-tone record on transistors (``make two_tone``) is kept beside it in the datasheet for that reason.

Mismatch seed of the spread run
-------------------------------

The spread run first set its own ``.option seed`` after the corner's header. Two runs with seeds 11 and 12
gave identical slices (3.8% and 0.85 degrees at slow), while a header with another seed changed them: the
header's seed is the one that ngspice uses. The deck no longer sets a seed, and the spread comes from the
header's fixed seed of the corner. Note that the spread differs between corners for that reason and because
the overdrive differs (4.5% at slow, 1.5% at tt, 0.85% at fast, model bench of each corner before commit
e8f8e62).

Choosing the model's planted fault
----------------------------------

A decoder whose codes 1 and 3 select each other's rotations does not move the rejection (27.5 dB against
27.6 dB, model at slow with the select map swapped by hand). The arctangent estimate is then mirrored, and
so are the codes that the calibration applies, and the two mirrors cancel. Crossing the outputs of codes 0
and 1 breaks the match between codes and weights, and the 5th percentile falls to 0.13 dB. The planted
fault tests/faults/decoder_select_crossed.patch is that slip. It leaves code 0 converting, so the model's
gain agreement still holds (0.061 dB at tt) while the rejection reads 0.15 dB (model bench at tt on a
patched copy, extracted slice).

The R2-1 test and the attenuator step
-------------------------------------

The first form of the test that a model must read better with the relative phase held at zero did not
separate the two cases (27.0 against 26.8 dB over 40 draws). With the relative level drawn over one 1 dB
step, both were limited by the attenuator's magnitude error of up to 0.5 dB, and the image was 40 dB down.
The test now uses phases of 23.5% and 26.5%, which put the image 26.5 dB down. The images of the two paths
cancel only when the interferer reaches both in phase, so holding the phase at zero now reads 7 dB better.

Control logic
-------------

- The first per-corner slack script called ``sta::worst_slack_corner``, which OpenROAD 26Q2 does not have
  because its timer calls corners scenes. flow/corner_slack.tcl now finds each corner with
  ``sta::find_scene`` and reads ``sta::worst_slack_scene``. It fails on an infinite slack, which means that
  the corner has no timed path.
- With a hold margin of 0.1 ns in the flow, the routed block ended at 0.097 ns of hold slack at the fast
  corner, because the flow repairs hold on estimated parasitics. The margin is 0.2 ns, which leaves 0.20 ns
  after routing at the cost of about 44 more buffers (``signoff sim signoff/musaro.toml flow``).
- The first testbench passed a bit count that wraps at 16 without saturating, which accepts a 25-bit frame,
  and outputs that follow the shadow register while update is high instead of on its rising edge. A 25-bit
  frame and a frame sent with update held high were added, and both slips are now caught.
- When reset is released in the middle of a frame, the synchronisers restart from their reset values, so
  the bit count starts again and the cut frame is discarded unless exactly nine more bits follow. If sclk is
  high at release, the logic sees a rising edge. The testbench therefore releases reset only while sclk is
  low, at least twelve clk periods before the next sclk rise.

Two-tone record
---------------

- With a 200 ns window the -40 dBm run failed: the third-order product at 12.5 MHz read -106.0 dBm against
  a fit floor of -105.1 dBm. Over 200 ns the least-squares fit could not keep the second-order products at
  35 to 45 MHz apart from the third-order frequencies. Every product falls on a 2.5 MHz grid, so the window
  is now 400 ns (one period of that grid), and the floor dropped to -136 dBm at twice the CPU time
  (``make two_tone``, tt, extracted slice).
- At -50 dBm the Q product (-143 dBm) fell under the floor (-141 dBm), and I and Q disagreed by 11 dB, so the
  numerical floor sets the lowest usable level. The record runs at -40 and -30 dBm.
- The upper product (2f2 - f1, 27.5 MHz) rises about 22 dB for 10 dB of input, against 28.5 dB for the lower
  one. A partly cancelled third-order term with higher orders showing, or memory in the baseband path, would
  explain it. The cause was not traced. The record prints the lower of the two IIP3 figures.
- A run with ``reltol=1e-4`` at -40 dBm raised the floor to -112 dBm and took 938 CPU-s. It neither confirms
  nor refutes the figures at the default tolerance, which I and Q confirm to 0.3 dB.

Width-balance loop
------------------

The LO generator holds the I and Q phase widths equal with a loop around the first clock inverter. Two
matched RC ladders average lo0 + lo2 (average_i) and lo1 + lo3 (average_q) after the first bank's drivers,
and a five-transistor OTA integrates their difference on C_integrator (node balance). balance sets the DC
level of the inverter's gate through R_clock_bias, and C_clock_couple brings clk2x to that gate. A higher
balance lengthens the I phases, so the OTA takes average_i on the input whose drain is balance. The
difference of the averages is vdd times the width difference (w0 + w2 - w1 - w3)/2, so 0.1% of a period is
1.8 mV at the OTA and no reference voltage is needed. While lo_reset is asserted, MN_hold ties balance to
balance_mid, the output of a self-biased copy of the first inverter, and both averages are equalized.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Part
     - Size
     - Reason
   * - C_clock_couple, R_clock_bias
     - 100 fF, 13 kohm
     - 1.5 ns with 5x the inverter's gate capacitance, and 60 mV of clock ripple on balance
   * - R_sense (four), C_sense
     - 6 kohm, 0.4 pF
     - first pole; 0.2 mW from the lo lines
   * - R_average, C_average
     - 4 kohm, 35 fF
     - second pole with the pair's gate (0.35 pF)
   * - MP_input_i, MP_input_q
     - 100/1 um, weak inversion
     - 0.8 mV of pair offset at one sigma
   * - MN_load_q, MN_mirror_q
     - 5/3 um, 0.4 V overdrive
     - their share of the offset stays near 0.4 mV
   * - MP_tail, beta multiplier
     - 62 uA at tt
     - gm of 0.46 mS at tt
   * - C_integrator
     - 1.1 pF
     - 12% overshoot at 1.2 GHz, the loop's highest gain
   * - MN_hold
     - 6/0.15 um, 620 ohm
     - 0.7 ns with C_integrator
   * - R_equalize_delay, C_equalize_delay
     - 30 kohm, 0.84 pF
     - the OTA inputs stay equal for about 10 ns after lo_reset falls

A duty change of 1% at the inverter needs about 0.12 V of balance at 0.8 GHz and 0.08 V at 1.2 GHz, so the
loop gain differs by 1.6 between the clock frequencies. The sky130 pfet's threshold near 1 V lets the pair's
drain, and so balance, rise to about 1.3 V in saturation, which covers the 0.66 to 1.24 V the duty ends need
across the corners.

The figures below come from scratch decks of the generator alone (schematic, the lo_phases loads, clk2x from
50 ohm with 60 ps edges), run with signoff sim at each corner. Settling is counted from the release of
lo_reset for the mid-range start and from t = 0 for the rail starts (``.ic`` on balance with lo_reset falling
over the first 100 ps), to within 0.1% of a period of the final width difference. The image is taken from
the switches' conduction windows (a kit nfet_01v8_lvt of the mixer's size at vdd/2) over ten settled periods.

.. list-table::
   :header-rows: 1
   :widths: 16 20 14 16 14 20

   * - Corner, clk2x
     - settled at 48 / 50 / 52%
     - mid-range start
     - rail starts (four)
     - overshoot 48 to 52%
     - image at 48 / 52%
   * - tt, 0.8 GHz
     - -0.01 / -0.00 / +0.04%
     - 24.0 ns
     - 58 to 74 ns
     - 0.8%
     - -55.2 / -58.5 dB
   * - tt, 1.2 GHz
     - -0.03 / +0.04 / +0.09%
     - 26.4 ns
     - 75 to 84 ns
     - 14.4%
     - -51.7 / -52.6 dB
   * - slow, 0.8 GHz
     - +0.01 / -0.00 / -0.04%
     - 24.1 ns
     - 69 to 81 ns
     - 0.6%
     - -44.3 / -50.0 dB
   * - slow, 1.2 GHz
     - -0.01 / +0.02 / +0.09%
     - 21.5 ns
     - 91 to 111 ns
     - 14.2%
     - -47.7 / -45.4 dB
   * - fast, 0.8 GHz
     - -0.06 / +0.02 / +0.08%
     - 23.9 ns
     - 28 to 59 ns
     - 0.9%
     - -57.4 / -56.9 dB
   * - fast, 1.2 GHz
     - -0.06 / +0.02 / +0.07%
     - 23.0 ns
     - 47 to 71 ns
     - 11.8%
     - -55.2 / -55.6 dB

The settled width difference reaches 0.11% of a period at worst, in the rail-start records at fast, 0.8 GHz
and 52%, where balance sits about 0.2 V below the OTA's own balance point. The OTA's finite gain is the
likely cause, which was not traced further. With ten fixed-seed mismatch samples at tt (0.8 GHz, 50%) the
settled input of the integrator has a sigma of 0.95 mV (2.9 mV at 3 sigma), and the mid-range start settles
in 4 to 39 ns, because the replica's own mismatch adds to the start error. The loop draws 77 uA at tt (51 uA
at slow, 107 uA at fast), and the replica conducts only in reset. At 1.2 GHz and 50% the generator's power
rises from 11.33 to 11.74 mW, the slowest lo edge from 53.0 to 53.4 ps, and lo_skew from 0.37 to 0.85 ps.
The lo_phases bench of that time (11.8 ns, lo_reset released at 2.1 ns) ended before the loop acted, because
the integrator's inputs are held equal until about 12 ns. Its duty-end images therefore still show the
divider without correction (33.3 dB at 51%, tt), its power rises by 3.3 to 4.2% over the corners and its
slowest edge by 0.4 to 0.9 ps, and lo_skew reads 1.66, 2.12 and 1.40 ps at tt, slow and fast against 0.39,
2.05 and 1.58 ps without the loop. lo_alignment still finds no misaligned start at tt.
A 200 ns record at 1.2 GHz costs 73.1 CPU-s against 68.7 CPU-s without the loop (tt, one signoff sim run of
each, side by side), 6% more.

Several failures were met on the way.

- A first cut with a 40/1 um pair behind 25 kohm rang with about 50% undershoot. The pair's gate capacitance
  made the second filter section 9 ns slow. The filter resistors were cut to 6 and 4 kohm.
- A symmetrical OTA gave the range but added about 3 ns of lag in its nMOS and pMOS mirrors, with 23%
  overshoot at 1.2 GHz and tt. The five-transistor OTA has one mirror pole, which touches only half the
  signal.
- The coupling capacitor is charged with clk2x low at the operating point, so the gate's mean starts about
  0.75 V high and decays through R_clock_bias, and its charge lands on balance. A switch that precharged the
  gate to balance_mid made it worse: the nMOS conducts harder on the low half-period and pumped balance up by
  about 0.1 V. It was removed, and the hold was made stronger with a replica of the first inverter's own size.
- The divider leaves reset with lo0 high, so an integrator that starts with the filters integrates a quarter
  period of I before Q, and the loop undershot by 0.5 to 0.9% of a period after every mid-range start. The OTA inputs are
  now held equal through an RC delay from lo_reset until the coupling transient and the first periods have
  passed, and the mid-range start settles in 21 to 26 ns instead of up to 42 ns (slow, 1.2 GHz).
- With the equalizers on the retimed reset, a start from the vdd rail stalled: the gate never crossed the
  inverter's threshold, the retimed reset never released, and the equalized inputs held balance there for
  140 ns (slow, 1.2 GHz). The equalizers now follow lo_reset itself.
- MP_tail has 0.24 V across it at tt and 0.12 V at slow, short of its saturation voltage, because the pair
  needs about 1.1 V of gate drive at a 0.42 V input. The tail current then follows the headroom (39 uA at
  slow against 62 uA at tt) rather than the beta multiplier. The figures above are met with it. An lvt pair
  would give headroom but take the range that the high threshold gives.

LO skew under mismatch
----------------------

Thirty fixed-seed mismatch samples spread the lo_skew figure to 0.56 to 5.08 ps at tt (2 samples over the
4.2 ps of the row) and to 1.04 to 8.71 ps at ss, 85 C and 1.71 V (14 samples over), against 0.39 and 2.64 ps
without mismatch (lo_phases bench, ``signoff sim`` with a scratch row of 30 samples, schematic).

The kit varies only the threshold under mismatch. Its sigma is 5.86 mV um / sqrt(WL) for pfet_01v8, and
3.36 mV um / sqrt(WL) for nfet_01v8 times three geometry factors that reach 4.2 at 0.42/0.15 um, so a minimum
keeper nMOS draws 55 mV. To find the devices that matter, a scratch copy of the netlist put a source in
series with every gate, and one deck stepped each by 10 mV in turn (90 transients at ss, 85 C, 1.71 V). Each
phase's edge shift was scaled by the device's own sigma and summed in squares, which gave 1.9 to 2.2 ps a
phase against 2.1 to 2.6 ps from the samples. Three devices in the rising path of each phase set most of it:
the latch's output pMOS (2.2 um, 1.2 ps a sigma), the AND gate's rise-input nMOS (3 um, 1.1 ps) and the weak
first-stage pMOS (16 um, 0.6 ps). The clock buffers added 0.4 to 0.5 ps a device in the pattern of a duty
error, which moves lo1 and lo3 against lo0 and lo2.

The rising path was made fast and its devices large, and the devices that delay the rise on purpose were
made long instead of narrow.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Devices (both latches, all four gates)
     - before (W/L um)
     - after (W/L um)
   * - latch output pMOS, nMOS
     - 2.2, 1.5
     - 10, 5
   * - latch pass gates
     - 2
     - 4.5
   * - latch keepers
     - 0.42/0.15
     - 0.42/0.3
   * - latch data nor (nMOS a, b, pMOS a, b)
     - 1.1, 1, 2.9, 3
     - 2.2, 2, 5.8, 6
   * - latch data nand nMOS (master, slave)
     - 2, 2
     - 4.1, 4.05
   * - latch data nand pMOS
     - 2
     - 4
   * - AND gate nMOS, fall-input pMOS
     - 3, 3
     - 10, 10
   * - first driver stage nMOS, pMOS
     - 19, 16
     - 40, 32/0.26
   * - clock stage nMOS, pMOS
     - 3, 6
     - 6, 6.7
   * - clock_bar stage nMOS, pMOS
     - 3, 6
     - 10, 10

A 32 um first-stage pMOS at L 0.15 made the next phase rise 37 ps (tt) and 71 ps (slow) before the last one
fell at vdd/2, against the lo_overlap row. At L 0.22 the slow corner still overlapped by 19 ps. At L 0.26
the slow corner keeps 9.0 ps of gap at vdd/2 (13.2 ps before), and the pMOS draws 2.0 mV of sigma against
3.8 mV. The nand's nMOS is critical in the same way
as the nor's was (see "LO skew at ss, 85 C and 1.71 V"): 4.4 um in both latches moved the skew of lo2
against lo0 by 4 ps at ss, -20 C, so each latch has its own width.

After the resizing, the sensitivity run gives 1.24 to 1.41 ps a phase at ss, 85 C, 1.71 V. The largest
terms left are the clock_middle nMOS (0.6 to 0.7 ps) and the input inverter's nMOS (0.4 ps), both in the duty
pattern, then the latch output pMOS, the first-stage pMOS and the AND gate nMOS (0.3 to 0.46 ps each).
Widening or lengthening clock_middle moved the duty by 10 ps or more and widened its drift over temperature
(next entry), so it stays at 1.5/3 um.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - lo_skew, 30 samples, schematic
     - before
     - after
   * - tt
     - 0.56 to 5.08 ps, 2 over 4.2 ps
     - 0.70 to 3.11 ps, none over
   * - ss, 85 C, 1.71 V
     - 1.04 to 8.71 ps, 14 over
     - 0.73 to 3.91 ps, none over
   * - tt, slow, fast without mismatch
     - 0.39, 2.05, 1.58 ps
     - 1.19, 1.80, 1.25 ps
   * - worst of the twelve supply and temperature ends
     - 2.64 ps (slow, 85 C, 1.71 V)
     - 2.06 ps (tt, -20 C, 1.89 V)

The generator draws 12.87 mW at tt against 11.30 mW before (9.75 to 11.18 mW at slow, 13.95 to 15.69 mW at
fast, both banks in place with the second idle, clk2x at 1.2 GHz). The ss, 85 C, 1.71 V samples keep 0.29 ps
to the row, so the skew of a sample there is still a close pass. The image that the widths at vdd/2 leave at
the worse clk2x duty end moved from 34.3 to 34.7 dB at tt (51%), from 30.6 to 32.4 dB at slow (51%) and from
32.7 to 31.8 dB at fast (49%) (lo_phases bench, schematic). The model bench, which takes the image from the
conduction windows, was not rerun with the new sizes.

Clock duty over temperature
---------------------------

With the divider resized, the duty part of the skew (lo1 and lo3 against lo0 and lo2) read +3.6 ps at ss,
-20 C and -1.0 ps at ss, 85 C (1.71 V, schematic). The first clock inverter, which the width-balance loop
will drive, passes its pMOS-to-nMOS drift with temperature to both clock phases, and the stages after it
either add to that drift or cancel part of it. Width sweeps in one deck showed that the clock_middle and
pass-gate sizes move the duty by 10 to 20 ps and widen the drift, while a stronger clock_bar stage narrows
it: with MN_clock_bar and MP_clock_bar at 10 um the drift from -20 to 85 C fell from 4.6 to about 2.2 ps,
and MP_clock at 6.7 um centres it. The width-balance loop removes the duty part that is left, since a duty
error makes the I and Q widths unequal.

Dead time at the conduction level
---------------------------------

No mixer switch conducts at vdd/2, so the lo_overlap row says little about the switches. The conduction
level is the gate voltage at which one mixer switch (nfet_01v8_lvt, 10 um, nf 2, L 0.15, channel at vcm)
reaches 10% of its conductance with its gate at vdd, found by a .dc sweep of that device at the same corner.
It is 1.591 V at tt, 1.584 V at slow and 1.579 V at fast, and 1.462 V (fast, 85 C, 1.71 V) to 1.712 V (slow,
-20 C, 1.89 V) at the supply and temperature ends. The measurement is ``conduction_level`` and ``dead_time``
in musaro/lo.py.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - at the conduction level, schematic
     - before
     - after
   * - overlap
     - 0 ps at the corners and samples
     - 0 ps at the corners, ends and samples
   * - dead time at tt, slow, fast
     - 78.2, 89.6, 70.7 ps
     - 79.7, 88.7, 70.8 ps
   * - dead time at the twelve ends
     -
     - 59.4 ps (fast, -20 C, 1.89 V) to 97.7 ps (slow, 85 C, 1.71 V)
   * - dead time, 30 samples at tt and at ss, 85 C, 1.71 V
     -
     - 77.6 to 83.1 ps and 95.3 to 103.7 ps

The dead time was not shortened. It is the gap at vdd/2 plus the parts of one falling and one rising edge
between vdd/2 and the conduction level, about 88 to 93% of the swing. The first of these is held up by the
lo_overlap row at the coldest slow end, where the gap is least (4.5 ps at ss, -20 C, 1.89 V, and 9.0 ps at
the slow corner, against 13.2 ps before). Every faster rise that was tried (the first-stage pMOS at L 0.15
and 0.22) cut the dead time to 20 to 63 ps and overlapped at vdd/2 by 19 to 71 ps at slow. The edge parts
are set by the output stage, whose rise (53 ps from 10 to 90% at tt) is slower than its fall (45 ps) in spite
of the 3:1 pMOS, so a shorter dead time needs a stronger pull-up there, at the cost of LO power.

Decision point of the lo_reset retiming flop
--------------------------------------------

The lo_alignment bench releases lo_reset at eight fixed points of a clk2x period, so it saw nothing between
+10 and +51 ps or between -137 and -70 ps, at the very edges of the lo_reset window. It now also bisects
the release of one generator against the third clk2x rising edge at the pins: the two ends (-200 and +100 ps)
and eight halvings, each a 5.2 ns transient, bracket to 1.2 ps the release at which the first lo1 rise moves
one clk2x period later. The post script prints this decision point and its distance to each edge of the
window, and fails unless the two ends start one clk2x period apart and every run falls on the side of the
bracket that its release implies.

The first bisection of the resized generator put the decision point at +3.5 ps at tt and +9.4 ps at fast,
0.6 ps inside the window's late edge (schematic). The stronger clock stages reach the retiming flop later
than before, while the lo_reset input inverter was unchanged. Its pMOS, which releases the flop's data,
went from 2 to 1.4 um, which moves the decision point 19 to 33 ps earlier over the corners. A narrower
(1.2 um) or longer (2/0.3 um) pMOS moves it further but spreads it more, to -68 and -120 ps at slow.

The width-balance loop then moved it earlier again. Its AC-coupled first inverter, biased near its own
switching point, delays the clock against clk2x at the pins, and with the 1.4 um pMOS the decision point read
-34.0 ps at tt, -64.5 ps at slow and -22.2 ps at fast, 5.5 ps inside the early edge at slow (lo_alignment
bench, one run a corner at its own supply and temperature, schematic, commit 65bf676). The pMOS went back up
to 1.75 um, which gives -17.6, -43.4 and -9.3 ps, at least 19.3 ps inside both edges (same bench and runs).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - lo_alignment decision_ps, schematic
     - decision
     - to -70 ps
     - to +10 ps
   * - tt, slow, fast
     - -20.0, -48.1, -9.4 ps
     - 50.0, 21.9, 60.6 ps
     - 30.0, 58.1, 19.4 ps
   * - twelve supply and temperature ends
     - -48.1 to -9.4 ps
     - at least 21.9 ps
     - at least 19.4 ps

The ends are bounded by the corners themselves (ss, -20 C, 1.71 V and ff, 85 C, 1.89 V), and every run
still reads 0 misaligned starts. The bisection adds ten short transients to each run, which now takes 58 to
252 CPU-s (26 CPU-minutes for the 15 runs of both rows, against 10 in the CI run of commit 056fd0f).

LO phase benches for the width-balance loop
-------------------------------------------

- The conduction level of a lone mixer switch (10/0.15 um nfet_01v8_lvt, channel at vcm) is 1.591 V at tt,
  1.557 V at -20 C and 1.71 V and 1.678 V at -20 C and 1.89 V (lo_phases short deck, schematic of today's
  generator). It lies above vdd/2, so two phases that overlap above the conduction level overlap more above
  vdd/2. The lo_overlap row therefore keeps its figure at vdd/2, as the row states, and the deck prints the
  overlap and the dead time at the conduction level beside it (0 and 78.2 ps at tt).
- A gate sweep from 0 to vdd in 5 mV steps cost 13 s of CPU, more than the 40 ns transient it serves,
  because every point of the .dc solves the whole generator again in about 45 Newton iterations. The sweep
  now covers the top half of the supply in 1% steps (51 points, about 2 s), where the switch conducts at
  least 1e-3 of its on value. Against 0.1% steps the conduction level moved by 0.5 mV and the 50% image by
  0.005 dB (lo_phases short deck, tt, schematic).
- The first overshoot figure read 50% on today's generator, which has no loop. The LO period that holds the
  duty step carries half of the new widths, so it sat between the old and new width differences and was
  counted as an excursion beyond the new value. Only the periods after the largest departure now count, and
  the figure reads 0.0001% on that record (lo_phases long deck, tt, schematic).
- ngspice stops on an .ic of a node that does not exist (".ic syntax error"), so the long deck, which starts
  the integrator at a rail with ``.ic v(xlo.balance)``, runs only on a generator that has the loop. Its other
  records were checked on today's generator with that line removed. An .ic written with a parameter follows
  ``alterparam`` and ``reset`` between the records.
- Without the loop the image from the conduction windows is -28.5 dB at 48% and 0.8 GHz, -27.5 dB at 48% and
  1.2 GHz, -27.5 dB at 52% and 0.8 GHz and -25.8 dB at 52% and 1.2 GHz, against the target of 40 dB down, and
  the settled width difference is 2.3% of a period at the duty ends (lo_phases long deck, tt, schematic of
  today's generator, .ic removed). The 50% record gives -50.3 dB with 0.16% of width difference.
- The long deck caught the loop's first cut stalling from the vdd rail at slow and 1.2 GHz (no LO phase
  switched until 143 ns), and the short deck read 31.2 ns of settling from mid-range at slow against the
  30 ns row. The revision described under "Width-balance loop" starts every record. The table gives its
  figures from the two decks (schematic, nominal supply and temperature of each corner). Over the short
  deck's range points at slow and fast the slowest mid-range settling is 29.5 ns, at slow, 85 C and 1.71 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - image_db (dB)
     - -51.7
     - -46.5
     - -53.4
   * - settle_rail_ns
     - 76.8
     - 107.5
     - 61.5
   * - overshoot_pct
     - 12.5
     - 9.9
     - 11.7
   * - width_difference_pct, worst settled (long deck)
     - 0.094
     - 0.085
     - 0.131
   * - settle_mid_ns
     - 26.1
     - 24.5
     - 22.6
   * - skew_ps
     - 0.89
     - 1.98
     - 0.51

- With the divider, gates and drivers resized as well (commit c1168fc), tt reads an image 50.5 dB down,
  74.9 ns from the rails, 17.5% of overshoot at 1.2 GHz, 0.102% of settled width difference and 24.4 ns
  from mid-range (lo_phases short and long decks, tt, schematic). A short-deck run then costs 35 CPU-s and a
  long-deck run 322 CPU-s at tt.
- The startup bench counts the width balance in settle_ns. Its deck holds no lone switch for the
  conduction level, so the widths there are taken at vdd/2. At tt the width difference settles
  33.5 ns after the supply reaches 90% and ends at -0.006% of a period, inside the 104.8 ns of the common
  modes (startup bench, tt, extracted slices, one signoff sim run). Without the loop it settled at 11.0 ns,
  when the divider starts, and ended at 0.149%.
- The model bench first took its 48 and 52% windows from short-deck runs at those duties. From mid-range
  the loop needs 44 to 46 ns there at tt and up to 79.5 ns at slow, because the duty ends start about 2% of
  a period further from balance, so a 30 ns allowance left the width difference still moving and the
  windows were refused. The duty-end runs now get 100 ns before their window (lo_phases deck with
  settle=100n, tt, slow and fast, schematic with the loop's first cut).

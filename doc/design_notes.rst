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
about 5 to 120 uA across the corners. At ff, 85 C and 1.71 V it is nearly off and the output common mode
sits about 8 mV high, inside the 20 mV band but with little room for mismatch.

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
blocks and the passive-against-transistor crossings were not run, and the crossings stay open on
signoff/pending.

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

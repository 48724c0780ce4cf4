Musaro datasheet
================

Musaro is an IF vector-modulator receiver in SKY130 for a multibeam phased-array receiver. It downconverts
a 0.4 to 0.6 GHz IF from one mmWave subarray to zero-IF I/Q baseband and applies a programmable complex
weight on the way, so that several copies can combine subarrays or cancel an interferer that reaches two
beams before the ADC.

Fifteen identical slices share the differential input. Each slice converts the input voltage to current in
an inverter LNTA with resistive feedback and its own CMFB, commutates that current in a double-balanced
passive mixer driven by four 25% LO phases, and steers the four mixer outputs into the virtual grounds of
the I and Q TIAs through a static phase-selection block that rotates them by 0, 90, 180 or 270 degrees. The
slices are grouped 8-4-2-1 with one 2-bit code per group. Every slice stays on whatever the weight, so the
input match and the total transconductance do not move with the code. A static divide-by-two with AND
gating makes the four LO phases from a clock at twice the LO, and a small control block loads the codes,
lo_reset and the mode through a serial port. A second input, with its own LNTA and mixer in every slice,
serves Cartesian combining when the cartesian pin is high.

::

              +-------------------- 15 slices (groups 8, 4, 2, 1) --------------------+
   in_p -Cin-+-> LNTA1 (inverters, RF, CMFB) -> mixer1 (lo0..lo3) ------+               |
   in_n -Cin-+                                                         +-> phase select -+-> I TIA -> out_ip, out_in
   in2_p -Cin+-> LNTA2 (header on cartesian) -> mixer2 (lo3_c..lo2_c) -+                 +-> Q TIA -> out_qp, out_qn
   in2_n -Cin+                                          ^ select lines from the phase decoders
   clk2x, lo_reset, cartesian -> LO generator (retiming flop, divide-by-2, AND gating, two driver banks)
   phase8..phase1 -> phase decoders         bias (vcm) -> every CMFB

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Description
   * - in_p, in_n
     - input
     - IF input, 0.4 to 0.6 GHz, differential, matched to 50 ohm a side, AC-coupled on chip (31 pF a side at tt)
   * - in2_p, in2_n
     - input
     - Second IF input for Cartesian combining, 0.4 to 0.6 GHz, differential, matched to 50 ohm a side in
       Cartesian mode, AC-coupled on chip as the first input. Terminate it in 50 ohm a side when unused
   * - cartesian
     - input
     - 1 turns the second input on (Cartesian mode), 0 gives the vector-modulator mode, CMOS levels
   * - clk2x
     - input
     - Clock at twice the LO (0.8 to 1.2 GHz), CMOS levels, duty cycle 48 to 52%, edges of 60 ps or less
   * - lo_reset
     - input
     - Holds the divider in state 0 (lo0 high) while asserted. It is retimed on the rising edge of clk2x,
       and its release must not fall from 70 ps before to 10 ps after a rising clk2x edge at the pins.
       Copies that must share an LO phase take lo_reset from one source that is synchronous to clk2x and
       common to all of them, with less skew between copies than the clk2x period less this 80 ps window
       (753 ps at 1.2 GHz). Any other reset of such copies calls for a new calibration, because a divider
       that starts one clk2x period late turns its LO by 180 degrees.
   * - phase8_1, phase8_0 ... phase1_1, phase1_0
     - input
     - Phase code of each slice group (0, 1, 2, 3 for 0, 90, 180, 270 degrees), CMOS levels
   * - out_ip, out_in, out_qp, out_qn
     - output
     - Baseband I and Q, differential, common mode at vcm (vdd/2), for 1 pF a side
   * - vdd, vss
     - supply
     - 1.8 V (1.71 to 1.89 V) and ground

The weight is w = 8 j^c8 + 4 j^c4 + 2 j^c2 + j^c1, where c8 to c1 are the group codes, so the 256 codes
form a diamond of weights up to \|w\| = 15 on the axes and 10.6 near 45 degrees. Code 0 on every group puts
all slices in phase. A tone above the LO appears at negative frequency in I + jQ.

The duty cycle of clk2x sets the widths of the four LO phases, because the divider uses both of its edges.
A width-balance loop in the LO generator removes that dependence. Matched RC filters average lo0 + lo2 and
lo1 + lo3 after the drivers, and an integrator drives their difference to zero by moving the switching point
of the first clock inverter, whose gate is AC-coupled to clk2x. The difference is zero exactly when the I and
Q phases are equally wide. While lo_reset is asserted the integrator is held at the inverter's own switching
point, so every start begins within the divider's own error. A threshold moved on a 60 ps edge reaches a few
percent of duty, so clk2x must stay within 48 to 52%.

Cartesian mode
--------------

The reference receiver sums a second IF input, the imaginary part of a Cartesian-combined subarray, after a
90 degree shift. In Musaro every slice holds a second LNTA and a second mixer, identical to the first, and
both mixers feed the same four nodes ahead of the phase-select block, so one weight applies to the sum and
the output is w (V1 + j V2). The second mixer takes lo3_c, lo0_c, lo1_c and lo2_c where the first takes lo0
to lo3, a quarter LO period later, which puts the second input 90 degrees ahead of the first in the I + jQ
frame in which code 1 multiplies by +j. Each pin of the second mixer takes the phase that code 1 routes to
the same TIA input, so the quarter turn is as exact as the LO's own quadrature and does not depend on the
clk2x duty cycle.

The lines lo0_c to lo3_c come from a second bank of drivers in the LO generator, identical to the first and
fed from the same AND gates, which holds its lines low while cartesian is low. Each LNTA has a pMOS header
in series with its supply. The second LNTA's header follows cartesian and the first LNTA's is tied on, so
both inputs see the same supply drop, and the first bank carries the same enable gate, tied on, so both
banks have one delay. With cartesian low the second LNTA and its mixer are off and draw nothing, which is
the vector-modulator mode of every row above. In Cartesian mode each TIA sees thirty LNTA outputs, so the
first input's own gain falls by 1.0 to 1.5 dB against the vector-modulator mode.

Control logic
-------------

The control block (rtl/musaro_ctrl.sv) runs on one 50 MHz clock. It synchronises sclk, sdi, cs_n and update
with two flops each and shifts a 10-bit frame in, most significant bit first, on each rising edge of sclk
while cs_n is low. When cs_n rises after exactly ten bits the frame is copied into the shadow register, and
any other bit count discards it. The registered outputs take the shadow register on the synchronised rising
edge of update, which every copy of the receiver shares, so all copies change weight within one clk period
of each other. Reset gives every group code 0 with lo_reset asserted and cartesian at 0.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 50 MHz
   * - rst_n
     - input
     - Asynchronous assertion, synchronous release
   * - sclk, sdi, cs_n
     - input
     - Serial write port, sampled on clk; sclk at most clk/4
   * - update
     - input
     - Copies the shadow register to the outputs on its rising edge
   * - phase8[1:0] ... phase1[1:0]
     - output
     - Group codes to the receiver
   * - lo_reset
     - output
     - To the LO generator, which retimes it on clk2x
   * - cartesian
     - output
     - To the receiver's cartesian pin. 1 turns the second IF input on for Cartesian combining, and 0 gives the
       vector-modulator mode

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Frame bit
     - Field
   * - 9
     - cartesian
   * - 8
     - lo_reset
   * - 7:6, 5:4, 3:2, 1:0
     - phase8, phase4, phase2, phase1

The lo_reset output of the control block is released from the 50 MHz domain, so it serves a single copy or a
first start. Copies that must keep one LO phase across a reset hold this bit at 0 and take lo_reset from the
shared clk2x-synchronous source of the port table.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply vdd
     - 1.71 to 1.89 V, 1.8 V typical
   * - Temperature
     - -20 to 85 C, 27 C typical
   * - IF input
     - 0.4 to 0.6 GHz (LO 0.4 to 0.6 GHz), baseband up to the -3 dB bandwidth
   * - clk2x
     - 0.8 to 1.2 GHz, duty cycle 48 to 52%, 60 ps edges from 50 ohm in the benches
   * - Baseband load
     - 1 pF a side

Performance
-----------

Every figure below comes from the ``signoff run`` of ``.ci/run`` on a clean clone of commit 056fd0f on
2026-12-21, before the width-balance loop, unless a row names another run. The README gives every row from
the later CI run of commit eb5ab2e, with the loop. The corners are tt (1.8 V, 27 C), slow (ss, 1.71 V, -20 C, high
R and C) and fast (ff, 1.89 V, 85 C, low R and C). Source says where a figure comes from. Extracted means
the receiver with the extracted layout of the slice (capacitance only) in all fifteen positions, and the LO
generator, TIAs, decoders and bias as schematics with estimated wire loads. Model means the Python model
of the model bench, whose parameters are block simulations at the same corner. Every row of the
specification is judged in the vector-modulator mode, with cartesian low and in2 terminated in 50 ohm a
side.

.. list-table::
   :header-rows: 1
   :widths: 24 14 11 11 11 11 18

   * - Figure
     - Limit
     - Source
     - tt
     - slow
     - fast
     - Status
   * - Conversion gain, all slices in phase, LO 0.6 GHz, 20 MHz
     - at least 10 dB
     - extracted
     - 17.80 dB
     - 13.83 dB
     - 17.93 dB
     - met
   * - Wanted over image sideband (function)
     - at least 20 dB
     - extracted
     - 49.9 dB
     - 39.8 dB
     - 44.3 dB
     - met
   * - S11, worst of tones at 0.40, 0.50, 0.60 GHz at code 0 and \|w\| = 1
     - at most -10 dB
     - extracted
     - -14.4 dB
     - -16.0 dB
     - -13.5 dB
     - met
   * - Baseband -3 dB bandwidth
     - at least 50 MHz
     - extracted
     - 94.6 MHz
     - 74.6 MHz
     - 118.0 MHz
     - met
   * - Rms phase error over eight states
     - at most 3 deg
     - extracted
     - 0.66 deg
     - 0.48 deg
     - 0.80 deg
     - met
   * - Rms phase error, 4 mismatch samples at tt
     - at most 3 deg
     - extracted
     - 0.56 to 0.70 deg
     -
     -
     - met
   * - Double-sideband noise figure at 20 MHz (estimate from .noise)
     - at most 12 dB
     - extracted
     - 10.73 dB
     -
     -
     - met
   * - Supply power
     - at most 60 mW
     - extracted
     - 50.2 mW
     -
     -
     - met
   * - Interferer rejection after calibration, 5th percentile of 100 draws, worse clk2x duty end
     - at least 20 dB
     - model
     - 24.2 dB
     - 20.5 dB
     - 22.9 dB
     - met
   * - Rejection, stretch
     - at least 25 dB
     - model
     - 24.2 dB
     - 20.5 dB
     - 22.9 dB
     - missed
   * - In-band IIP3, stretch
     - at least -5 dBm
     - model
     - 1.6 dBm
     - -2.6 dBm
     - 8.6 dBm
     - met
   * - Model against transistors, conversion gain
     - at most 0.5 dB
     - model and extracted
     - 0.048 dB
     - 0.098 dB
     - 0.069 dB
     - met
   * - TIA loop phase margin
     - at least 45 deg
     - extracted
     - 92.4 deg
     - 88.1 deg
     - 95.4 deg
     - met
   * - TIA common-mode loop phase margin
     - at least 45 deg
     - extracted
     - 58.9 deg
     - 58.9 deg
     - 70.2 deg
     - met
   * - LNTA loop and common-mode loop phase margins
     - at least 45 deg
     - extracted
     - 137.3, 99.6 deg
     - 134.6, 100.5 deg
     - 138.3, 97.3 deg
     - met
   * - Start-up, supply at 90% to every common mode within 20 mV
     - at most 150 ns
     - extracted
     - 105.1 ns
     - 124.2 ns
     - 118.1 ns
     - met
   * - Control logic testbench failures, unknown outputs after reset
     - 0, 0
     - Icarus
     - 0, 0
     -
     -
     - met
   * - Control logic routing violations, worst setup and hold slack (slow and fast, 5% derate)
     - 0, at least 0 ns
     - OpenROAD
     - 0, 13.50 ns, 0.26 ns
     -
     -
     - met
   * - TIA input impedance at 20 MHz (project row)
     - at most 20 ohm
     - schematic
     - 29.4 ohm
     - 50.2 ohm
     - 25.4 ohm
     - missed

The remaining project rows of signoff/musaro.toml (LNTA transconductance and common mode, LO skew, overlap
and alignment, the ends of the supply and temperature range, and the slice's own transconductance) are met
in the same run. They are listed with their figures in the README. The TIA input impedance stays open on
signoff/pending: one inverter stage sits near 1/gm + RFB/(gm ro), and 20 ohm would need about 41 mW in the
two TIAs. The input match still meets its row with \|w\| = 1 included.

Rejection is taken at the worse end of the clk2x duty range at each corner: 51% at tt and slow, 49% at fast
(24.2 against 25.3 dB at tt, 20.5 against 26.7 dB at slow, 22.9 against 25.9 dB at fast). At slow the phase
widths at 51% leave the model's image 27.2 dB down, so the row clears 20 dB by only 0.49 dB there. The
images of the two paths cancel only when the interferer reaches both in phase, so the residual image limits
the 5th percentile, and the 25 dB stretch row is missed at every corner. With the width-balance loop the
duty range is 48 to 52%, and the CI runs of commits 843ea81 and eb5ab2e (the second recorded in the README)
read 27.8, 27.3 and 27.9 dB at tt, slow and fast, with the image 50.6, 54.5 and 49.9 dB down at the worse end.

The Cartesian mode is judged by the project's own rows on one transient a corner (cartesian bench), the
second input's S11 bench and the stability bench with cartesian high, all on the extracted slices.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure, Cartesian mode
     - Limit
     - tt
     - slow
     - fast
   * - Second input's gain over the first's, one 20 MHz tone moved between the inputs
     - within 0.5 dB
     - -0.031 dB
     - -0.045 dB
     - -0.024 dB
   * - Second input's phase against the first's in the frame of w, less 90 degrees
     - within 2 deg
     - 0.08 deg
     - 0.14 deg
     - 0.05 deg
   * - First input's gain over the second's with cartesian low
     - at least 30 dB
     - 59.9 dB
     - 60.3 dB
     - 59.9 dB
   * - Cartesian rising to the second input's gain within 0.5 dB (50 ns windows at their end)
     - at most 200 ns
     - 55 ns
     - 60 ns
     - 52.5 ns
   * - First input's conversion gain in Cartesian mode, 20 MHz
     -
     - 16.7 dB
     - 12.3 dB
     - 16.9 dB
   * - S11 of the second input, tones at 0.40 and 0.60 GHz, code 0
     - at most -10 dB
     - -16.0 dB
     - -17.6 dB
     - -14.4 dB
   * - TIA, TIA common-mode, LNTA and LNTA common-mode margins, both inputs
     - at least 45 deg
     - 58.9 to 137.3 deg
     - 58.9 to 134.6 deg
     - 70.2 to 138.3 deg
   * - Supply power
     - at most 85 mW at tt
     - 77.7 mW
     - 41.3 mW
     - 127.4 mW

Supply power in the vector-modulator mode is 50.2 mW at tt, 24.9 mW at slow and 85.6 mW at fast
(conversion bench), against 77.7, 41.3 and 127.4 mW in Cartesian mode (cartesian bench, both inputs
driven). The second LNTAs and the second driver bank take the difference.

Curves
------

The plots are generated by doc/plots.py from the run folder of the CI run named above (spec/values.csv and
the bench records), with ``python3 doc/plots.py build/signoff/musaro --label "CI run of commit 056fd0f"``.
They are committed with the script.

.. figure:: conversion_gain.png

   Conversion gain against baseband frequency, all slices in phase, LO 0.6 GHz (extracted).

.. figure:: constellation.png

   The eight phase states at tt with a tone at the LO (extracted).

.. figure:: s11.png

   S11 against tone frequency, 20 MHz from the LO, at code 0 and at \|w\| = 1 (extracted).

.. figure:: rejection.png

   Distribution of the interferer rejection over the 100 calibrated draws at each corner, at the worse end of
   the clk2x duty range (model).

.. figure:: slice_layout.png

   The unit slice with both inputs, 76.6 x 34.8 um, drawn by layout/slice.tcl (layout, made by
   ``make picture``).

Model and calibration
---------------------

The model (musaro/model.py) computes each receiver's I and Q output for a tone at a baseband offset. Each of
the fifteen slices carries its own gain and phase, drawn from the spread of the mismatch run. Its current
leaves the LNTA on two rails and reaches the four mixer outputs through the switch conduction windows of
the four LO phases. The phase select then routes the mixer outputs to the TIA inputs of the slice's code,
and the TIA response turns the summed currents into voltages. A cubic term compresses each tone, and the
calibration reads every power with the output noise of a 1 us record. The model bench
(musaro/model_bench.py) takes every parameter from a block simulation at the corner, through the corner's
models and netlists.

.. list-table::
   :header-rows: 1
   :widths: 32 38 10 10 10

   * - Block run
     - Parameter
     - tt
     - slow
     - fast
   * - Slice bench, commutated by the LO generator at 50% clk2x, fifteen times the TIA input impedance
     - Slice conversion transconductance at 20 MHz
     - 0.706 mS
     - 0.412 mS
     - 0.817 mS
   * - Switches at vcm with the decoder, .op and a gate sweep
     - Mixer and select maps, conduction against gate voltage
     -
     -
     -
   * - LO generator, 49% and 51% clk2x (48% and 52%, with the loop settled, since commit 843ea81)
     - Phase windows, so the image at code 0 (49%, 51%)
     - -34.2, -31.9 dB
     - -38.4, -27.2 dB
     - -30.1, -35.9 dB
   * - TIA, .ac
     - Transimpedance at 20 MHz
     - 753 ohm
     - 813 ohm
     - 670 ohm
   * - Fifteen separate slices with the PDK's mismatch, .ac
     - Spread of slice gain and phase (one sigma)
     - 1.16%, 0.34 deg
     - 3.65%, 0.98 deg
     - 0.64%, 0.16 deg
   * - LNTA and TIA, .dc sweeps
     - Cubic terms, so the in-band IIP3
     - 1.6 dBm
     - -2.6 dBm
     - 8.6 dBm
   * - Frozen receiver, .noise
     - Output noise density of I
     - 23.7 nV/rtHz
     - 19.2 nV/rtHz
     - 23.1 nV/rtHz
   * - Receiver, 80 ns at LO 0.6 GHz and 20 MHz
     - Transistor gain that the model's gain is held to
     - 17.79 dB
     - 13.83 dB
     - 17.94 dB

The model's gain is 17.84 dB at tt, 13.92 dB at slow and 18.01 dB at fast. The slice's input admittance and
the coupling capacitor come from the same slice bench, so the model also gives the input node's share of the
source (-6.1 dB at tt against -6.0 dB for an exact match).

The calibration (musaro/calibration.py) runs on two model instances. The main path sits at code 0 behind
4 dB of attenuation, and the cancellation path behind an attenuator of 1 dB steps with 0 dB as its minimum.
It measures the combined output power at the four quadrant weights of the cancellation path and takes the
cancellation angle by arctangent. It picks the longest code within 6 degrees of that angle and re-steps the
attenuator for the code's magnitude. It then searches that code and its eight nearest neighbours, one
attenuator step either way, and the main path's codes 15, 14 + j and 14 - j, by measured power with noise
in it. Each of the 100 draws (fixed seed) draws both paths' slices, the interferer's relative phase over 360
degrees and its relative level over one attenuator step, and the image counts in the residual. The same
100 draws run with the phase windows of each end of the clk2x duty range (48% and 52%), the draws and the
measurement noise taking separate streams of the seed, and rejection_db is the lower of the two 5th
percentiles.

The model also takes the second input, each input with its own slice draws, and its mixer's pins take the
windows of the LO phases a quarter period away. At code 0 with equal tones it puts the second input at
exactly +90 degrees and 0 dB against the first, whatever the windows, because each pin of the second mixer
takes the phase that code 1 routes to the same TIA input. Over 100 draws of its own slices the second input
spreads by 0.035 dB and 0.12 degrees (one sigma) at tt, and by 0.11 dB and 0.33 degrees at slow.

Linearity
---------

The model's IIP3 comes from DC sweeps, where the TIA's loop gain is higher than at 20 MHz, and the LNTA's
compression and the TIA's expansion partly cancel. The two-tone record on transistors is therefore kept
beside it. ``make two_tone`` runs the receiver at tt with tones at LO + 17.5 and LO + 22.5 MHz (LO 0.6 GHz,
every group at code 0) over a 400 ns window, on the extracted slices.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Tone level
     - IM3 at 12.5 MHz, I
     - IIP3, I
     - IIP3, Q
   * - -40 dBm
     - -106.4 dBm
     - 2.3 dBm
     - 2.1 dBm
   * - -30 dBm
     - -78.0 dBm
     - 3.1 dBm
     - 3.0 dBm

The lower product rises 28.5 dB for 10 dB of input. The transistors give an IIP3 of 2.3 to 3.1 dBm against
the model's 1.4 dBm at tt, so the model reads 0.9 to 1.7 dB low. The upper product (27.5 MHz) rises only
about 22 dB for 10 dB and does not follow the third-order slope. Its cause was not traced. This record was
made with ``make two_tone`` on 2026-12-21 at commit 1b19e46, at tt only, before the second input was added,
and it was not run again since. The model's figure beside it is from that commit's CI run (1.4 dBm); the
CI run of commit 056fd0f gives 1.6 dBm.

Layout
------

The unit slice is drawn in Magic from the PDK's device generators (layout/slice.tcl), with the first
input's LNTA and mixer in its lower half and the second input's in its upper half. It measures 76.6 x
34.8 um, so the column of fifteen slices is 522 um long, and it carries 706 fF of wiring capacitance in its
extraction. It has no error in the PDK's KLayout deck or in Magic's full rules and matches its schematic in
netgen with 70 devices and 32 ports (signoff/slice.toml, same CI run). The control logic, through the PDK's OpenROAD flow on sky130hd,
occupies 2,582 um2 on a 70 x 70 um die at 77% utilisation.

Changes from the reference design
---------------------------------

Musaro follows the IF receiver of "A Wideband IF Receiver Chip for Flexibly Scalable mmWave Subarray
Combining and Interference Rejection" (R. Akbar et al., IEEE Transactions on Microwave Theory and
Techniques, 2023), which was built in 45 nm SOI at 1 V. The slicing, the phase selection at baseband and the
power-based calibration are the same. These parts were changed:

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Part
     - Reference design
     - Musaro, and why
   * - Devices and supply
     - 45 nm SOI at 1 V (section III and Table I)
     - The PDK's 1.8 V core devices. Every block is sized for headroom at 1.71 V, and the LNTA and TIA
       inverters use lvt devices so that both halves of each inverter conduct with their inputs near vdd/2.
   * - IF
     - 1.8 to 3.6 GHz (Table I), with 2 to 4 GHz in section III-A
     - 0.4 to 0.6 GHz. Four 25% phases at 2 to 4 GHz would need clk2x at 4 to 8 GHz, far beyond the
       static logic of these devices, while 1.2 GHz of clk2x keeps 60 ps edges a small part of each phase.
   * - LO divider
     - Current-mode logic divider with AND gates (section III-B)
     - A static CMOS master-slave divide-by-two with AND gating, because at 1.2 GHz of clk2x the static
       latches are fast enough and draw no standing current.
   * - Switch drive
     - LO level-shifted locally, with gates, sources and drains of the mixer switches biased at half the
       supply (section III-D)
     - The LO phases swing from 0 to vdd on the core supply and the switch channels sit at vcm, so the
       switches see vdd minus vcm of drive. They are lvt devices sized to stay near 1.5 times their
       typical on-resistance at the slow corner.
   * - Inputs
     - Two inputs for Cartesian combining (section III-D)
     - Two inputs, as in the reference. The second has its own LNTA and mixer in every slice, is put 90
       degrees ahead of the first by the LO phases its mixer takes, and is off in the vector-modulator
       mode (cartesian low).

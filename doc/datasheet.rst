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
gating makes the four LO phases from a clock at twice the LO, and a small control block loads the codes
and lo_reset through a serial port.

::

              +-------------------- 15 slices (groups 8, 4, 2, 1) --------------------+
   in_p -Cin-+-> LNTA (inverters, RF, CMFB) -> mixer (8 switches) -> phase select ----+-> I TIA -> out_ip, out_in
   in_n -Cin-+                                 ^ lo0..lo3            ^ select lines  +-> Q TIA -> out_qp, out_qn
   clk2x, lo_reset -> LO generator (retiming flop, divide-by-2, AND gating, drivers)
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
   * - clk2x
     - input
     - Clock at twice the LO (0.8 to 1.2 GHz), CMOS levels, duty cycle 49 to 51%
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
At 49% the phases of I and Q differ in width, which leaves an image of -31 to -42 dB (the model's image_db
at the three corners). This image sets the cancellation floor of two copies at the fast corner.

Control logic
-------------

The control block (rtl/musaro_ctrl.sv) runs on one 50 MHz clock. It synchronises sclk, sdi, cs_n and update
with two flops each and shifts a 9-bit frame in, most significant bit first, on each rising edge of sclk
while cs_n is low. When cs_n rises after exactly nine bits the frame is copied into the shadow register, and
any other bit count discards it. The registered outputs take the shadow register on the synchronised rising
edge of update, which every copy of the receiver shares, so all copies change weight within one clk period
of each other. Reset gives every group code 0 with lo_reset asserted.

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

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Frame bit
     - Field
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
     - 0.8 to 1.2 GHz, duty cycle 49 to 51%, 60 ps edges from 50 ohm in the benches
   * - Baseband load
     - 1 pF a side

Performance
-----------

Every figure below comes from the ``signoff run`` of ``.ci/run`` on a clean clone of commit 1b19e46 on
2026-12-21, unless a row names another run. The corners are tt (1.8 V, 27 C), slow (ss, 1.71 V, -20 C, high
R and C) and fast (ff, 1.89 V, 85 C, low R and C). Source says where a figure comes from. Extracted means
the receiver with the extracted layout of the slice (capacitance only) in all fifteen positions, and the LO
generator, TIAs, decoders and bias as schematics with estimated wire loads. Model means the Python model
of the model bench, whose parameters are block simulations at the same corner.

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
     - 18.27 dB
     - 14.22 dB
     - 18.50 dB
     - met
   * - Wanted over image sideband (function)
     - at least 20 dB
     - extracted
     - 47.8 dB
     - 40.2 dB
     - 48.6 dB
     - met
   * - S11, worst of 0.4, 0.5, 0.6 GHz at code 0 and \|w\| = 1
     - at most -10 dB
     - extracted
     - -15.7 dB
     - -17.7 dB
     - -14.7 dB
     - met
   * - Baseband -3 dB bandwidth
     - at least 50 MHz
     - extracted
     - 95.2 MHz
     - 75.4 MHz
     - 119.1 MHz
     - met
   * - Rms phase error over eight states
     - at most 3 deg
     - extracted
     - 0.78 deg
     - 0.42 deg
     - 0.89 deg
     - met
   * - Rms phase error, 4 mismatch samples at tt
     - at most 3 deg
     - extracted
     - 0.68 to 0.88 deg
     -
     -
     - met
   * - Double-sideband noise figure at 20 MHz (estimate from .noise)
     - at most 12 dB
     - extracted
     - 10.54 dB
     -
     -
     - met
   * - Supply power
     - at most 60 mW
     - extracted
     - 48.9 mW
     -
     -
     - met
   * - Interferer rejection after calibration, 5th percentile of 100 draws
     - at least 20 dB
     - model
     - 25.0 dB
     - 27.6 dB
     - 23.9 dB
     - met
   * - Rejection, stretch
     - at least 25 dB
     - model
     - 25.0 dB
     - 27.6 dB
     - 23.9 dB
     - missed at fast
   * - In-band IIP3, stretch
     - at least -5 dBm
     - model
     - 1.4 dBm
     - -2.7 dBm
     - 8.7 dBm
     - met
   * - Model against transistors, conversion gain
     - at most 0.5 dB
     - model and extracted
     - 0.063 dB
     - 0.041 dB
     - 0.043 dB
     - met
   * - TIA loop phase margin
     - at least 45 deg
     - extracted
     - 92.2 deg
     - 88.0 deg
     - 95.2 deg
     - met
   * - TIA common-mode loop phase margin
     - at least 45 deg
     - extracted
     - 58.7 deg
     - 58.7 deg
     - 70.1 deg
     - met
   * - LNTA loop and common-mode loop phase margins
     - at least 45 deg
     - extracted
     - 138.2, 99.8 deg
     - 136.0, 100.8 deg
     - 139.1, 97.8 deg
     - met
   * - Start-up, supply at 90% to every common mode within 20 mV
     - at most 150 ns
     - extracted
     - 82.2 ns
     - 75.0 ns
     - 100.8 ns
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
     - 0, 13.55 ns, 0.20 ns
     -
     -
     - met
   * - TIA input impedance at 20 MHz (project row)
     - at most 20 ohm
     - schematic
     - 29.5 ohm
     - 50.3 ohm
     - 25.4 ohm
     - missed

The remaining project rows of signoff/musaro.toml (LNTA transconductance and common mode, LO skew, overlap
and alignment, the ends of the supply and temperature range, and the slice's own transconductance) are met
in the same run. They are listed with their figures in the README. The TIA input impedance stays open on
signoff/pending: one inverter stage sits near 1/gm + RFB/(gm ro), and 20 ohm would need about 41 mW in the
two TIAs. The input match still meets its row with \|w\| = 1 included. The rejection stretch row is missed at
the fast corner, where the phase widths at 49% clk2x leave the image 31.4 dB down (model bench, fast). The
images of the two paths cancel only when the interferer reaches both in phase, so the residual image limits
the 5th percentile to 23.9 dB there.

Curves
------

The plots are generated by doc/plots.py from the run folder of the CI run named above (spec/values.csv and
the bench records), with ``python3 doc/plots.py build/signoff/musaro --label "CI run of commit 1b19e46"``.
They are committed with the script.

.. figure:: conversion_gain.png

   Conversion gain against baseband frequency, all slices in phase, LO 0.6 GHz (extracted).

.. figure:: constellation.png

   The eight phase states at tt with a tone at the LO (extracted).

.. figure:: s11.png

   S11 against LO frequency at code 0 and at \|w\| = 1 (extracted).

.. figure:: rejection.png

   Distribution of the interferer rejection over the 100 calibrated draws at each corner (model).

.. figure:: slice_layout.png

   The unit slice, 82.6 x 17.4 um, drawn by layout/slice.tcl (layout, made by ``make picture``).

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
     - 0.735 mS
     - 0.423 mS
     - 0.858 mS
   * - Switches at vcm with the decoder, .op and a gate sweep
     - Mixer and select maps, conduction against gate voltage
     -
     -
     -
   * - LO generator, 49% clk2x
     - Phase windows, so the image at code 0
     - -33.7 dB
     - -42.1 dB
     - -31.4 dB
   * - TIA, .ac
     - Transimpedance at 20 MHz
     - 753 ohm
     - 813 ohm
     - 670 ohm
   * - Fifteen separate slices with the PDK's mismatch, .ac
     - Spread of slice gain and phase (one sigma)
     - 1.55%, 0.39 deg
     - 4.53%, 1.08 deg
     - 0.85%, 0.19 deg
   * - LNTA and TIA, .dc sweeps
     - Cubic terms, so the in-band IIP3
     - 1.4 dBm
     - -2.7 dBm
     - 8.7 dBm
   * - Frozen receiver, .noise
     - Output noise density of I
     - 24.2 nV/rtHz
     - 19.2 nV/rtHz
     - 23.9 nV/rtHz
   * - Receiver, 80 ns at LO 0.6 GHz and 20 MHz
     - Transistor gain that the model's gain is held to
     - 18.26 dB
     - 14.21 dB
     - 18.49 dB

The model's gain is 18.20 dB at tt, 14.17 dB at slow and 18.45 dB at fast. The slice's input admittance and
the coupling capacitor come from the same slice bench, so the model also gives the input node's share of the
source (-6.1 dB at tt against -6.0 dB for an exact match).

The calibration (musaro/calibration.py) runs on two model instances. The main path sits at code 0 behind
4 dB of attenuation, and the cancellation path behind an attenuator of 1 dB steps with 0 dB as its minimum.
It measures the combined output power at the four quadrant weights of the cancellation path and takes the
cancellation angle by arctangent. It picks the longest code within 6 degrees of that angle and re-steps the
attenuator for the code's magnitude. It then searches that code and its eight nearest neighbours, one
attenuator step either way, and the main path's codes 15, 14 + j and 14 - j, by measured power with noise
in it. Each of the 100 draws (fixed seed) draws both paths' slices, the interferer's relative phase over 360
degrees and its relative level over one attenuator step, and the image counts in the residual.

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
made with ``make two_tone`` on 2026-12-21 at commit 1b19e46, at tt only.

Layout
------

The unit slice is drawn in Magic from the PDK's device generators (layout/slice.tcl). It measures 82.6 x
17.4 um, so the column of fifteen slices is 261 um long, and it carries 400 fF of wiring capacitance in its
extraction. It has no error in the PDK's KLayout deck or in Magic's full rules and matches its schematic in
netgen (signoff/slice.toml, same CI run). The control logic, through the PDK's OpenROAD flow on sky130hd,
occupies 2,379 um2 on a 70 x 70 um die at 71% utilisation.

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
     - One input. The second input is later work.

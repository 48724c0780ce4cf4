Design review
=============

The receiver plan was reviewed before design by reviewers who worked concrete cases through it by hand,
and a second set of cases was raised later from the specification and the plan alone. Each case that held
is listed with its fix and the test or run that covers it. A case whose part is not built yet stays on
signoff/pending until that part lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A noise figure taken from one frozen-switch .noise run at 20 MHz sees each 30 pF input capacitor
       as 265 ohm, so the source term drops by about 9 dB and the estimate reads near 15 dB.
     - serious
     - Split estimate. Source, capacitor, RF and LNTA terms come from the frozen run at LO + 20 MHz as
       current into the switch path. Switch, TIA and RFB terms come from the run at 20 MHz and are referred
       through the 25% mixer factor, with 0.9 dB added for harmonic folding.
     - ``nf_dsb_db`` test on a resistor-only network with a figure worked by hand; the noise bench
       (10.4 dB at tt). One run with the input capacitors doubled moved the figure by 0.33 dB, over the
       0.3 dB asked, and is a listed miss (design notes).
   * - DR-2
     - At -40 dBm with the tone at the LO every state is a DC vector of a few tens of mV, and a TIA offset of
       a few mV reads as 10 to 25 degrees of phase error.
     - serious
     - Tone at -25 dBm. The mean of the eight measured vectors (the ideal ones sum to zero) is subtracted
       before the angles are taken, and the bench prints the offset it removed.
     - ``phase_error_deg`` tests (offset of 0.3 of the signal gives 0 degrees, a planted 4 degree error is
       still found); the phase bench prints ``offset_mv``.
   * - DR-3
     - With the attenuator set for the quadrant weights, an interferer needing 45 degrees leaves a residual
       of 0.3 and about 10 dB of rejection.
     - serious
     - The calibration picks the longest code near the estimated angle, re-steps the attenuator for its
       magnitude and searches neighbouring codes with one attenuator step either way.
     - tests/test_model.py: an interferer needing 45 degrees reaches at least 20 dB with the attenuator at
       0 dB or more, a sweep of its phase in 15 degree steps with ideal slices stays above 20 dB, and
       quantisation alone leaves a 5th percentile of at least 23 dB (27.4 dB). The model bench at every corner.
   * - DR-4
     - At the slow corner with \|w\| = 1 the slices' currents cancel in the TIA, each LNTA loses the TIA
       impedance from its load, and the input resistance rises towards 80 to 100 ohm.
     - serious
     - TIA input impedance of at most 20 ohm at 20 MHz as the TIA target, and the s11 bench steps code 0
       and \|w\| = 1 at every LO.
     - The s11 bench at every corner; ``zin_ohm`` of the tia_loop bench.
   * - DR-5
     - A self-biased inverter at 0.2 mA gives at most 2 mS, and with the TIA's finite transimpedance the
       conversion gain is near 9 dB at the slow corner.
     - serious
     - 0.33 mA per LNTA inverter, RFB about 800 ohm with CFB about 1.9 pF, and at least 11.5 dB of
       schematic gain as the slow-corner target.
     - The lnta_op bench prints gm per inverter at each corner; the conversion bench at slow.
   * - DR-6
     - With the highest tone at 90 MHz and the pole near 100 to 130 MHz no tone pair brackets the -3 dB
       point, so the bandwidth is missing or extrapolated at two corners.
     - serious
     - Tones up to LO + 250 MHz, and interpolation only between bracketing tones. A response with no
       bracketing pair fails.
     - ``bandwidth_hz`` tests on single poles at 40, 100 and 200 MHz and on the no-bracket case.
   * - DR-7
     - Two copies on one clk2x whose lo_reset releases are 20 ps apart can start half an LO period apart,
       so a stored cancellation weight adds the interferer instead of cancelling it.
     - serious
     - A flop on clk2x inside the LO generator retimes lo_reset. The datasheet states its setup and hold
       window against clk2x.
     - The lo_alignment bench and its project row at every corner.
   * - DR-8
     - Breaking one slice's common-mode loop while fourteen hold the shared node makes the loop gain read
       about 5 dB low, so the LNTA common-mode margin looks better than it is.
     - moderate
     - The stability bench breaks the common-mode loops of all fifteen slices together.
     - The stability bench. One run with every slice's common-mode capacitor halved raised the margin
       from 102.8 to 103.4 degrees instead of lowering it, because that capacitor is not what sets the
       loop's margin. It is a listed miss (design notes).
   * - DR-9
     - The whole CI at the extracted-netlist rate needs about 240 CPU-minutes, over the time limit on a
       small machine.
     - serious
     - KLU and a 20 ps maximum step in transients, start-up at LO 0.4 GHz, planted circuit faults aimed at
       the stability and function rows only.
     - One timed CI run in a clean clone, with its wall time in the README. With signoff's
       finger-by-finger extraction of the slice it took 38 minutes and 248 CPU-minutes on 8 cores. The
       slice's own extraction merges the fingers of each device, and the whole CI then took 13.2 minutes
       and 81 CPU-minutes (commit 9531534).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - If both model instances see the interferer with the same phase, the cancelling weight is an exact
       code and the I/Q images cancel too, so rejection passes at its easiest angle only.
     - serious
     - Each of the 100 draws also draws the interferer's relative phase uniformly over 360 degrees and its
       level over at least one attenuator step, and image power counts in the residual.
     - tests/test_model.py runs the same 40 draws with the relative phase drawn and held at zero, with an
       image 26 dB down. Held at zero reads 7 dB better (27.0 against 20.0 dB), so a model that forgets
       the phase is caught. The model bench draws phase and level in each of its 100 draws.
   * - R2-2
     - Near 45 degrees the longest code is 3 dB short of a quadrant weight, so the calibration would need
       negative attenuation, which real hardware does not have.
     - serious
     - The modelled attenuator has 0 dB as its minimum, and at least 4 dB of level is reserved in the
       cancellation path.
     - musaro/calibration.py never sets the cancellation attenuator below 0 dB and keeps the main path at
       4 dB. The 45 degree test in tests/test_model.py checks both.
   * - R2-3
     - A start-up row measured against each common mode's own final value passes when vcm is still
       creeping (a 5 us divider) or a CMFB latches in a dead state.
     - serious
     - The vcm divider settles in about 16 ns (10 kohm legs, 3.2 pF). The start-up bench takes its final
       values from the converged operating point at full supply, requires that point near vdd/2, and fails
       when a common mode ends more than 20 mV from it.
     - The startup bench at every corner and its mismatch samples.
   * - R2-4
     - The divider uses both clk2x edges, so a 45% clock makes phase widths of 22.5% and 27.5% and an I/Q
       gain error of 1.4 dB that the phase row cannot see.
     - moderate
     - clk2x has a stated duty-cycle range of 49 to 51%. The lo_phases bench runs at 49% and prints the I/Q
       gain error and image that result, and the model is to take its I/Q imbalance from that end.
     - The lo_phases bench. The model bench takes its I/Q imbalance from the phase windows at 49% and
       prints ``image_db`` (-33.7 dB at tt, CI run of commit 1b19e46).

Review of the drawn slice
-------------------------

The plan for the drawn slice was reviewed again before layout, with two cases on the model and the
datasheet that the layout brought up.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Two copies whose lo_reset comes from their own 50 MHz control logic release it anywhere in the clk2x
       period. With 20 ps of skew between copies a clk2x edge falls between the two releases 2.4% of the
       time (12% at 100 ps), and an asynchronous update can resolve one clk apart. One divider then
       starts a period late, its LO is 180 degrees off, and a stored cancellation weight adds the
       interferer (+6 dB).
     - serious
     - Copies that must share an LO phase take lo_reset from one clk2x-synchronous source common to all of
       them, with less skew than the clk2x period less the retiming window, and hold the frame's lo_reset
       bit at 0. The control logic's own lo_reset serves a single copy or a first start, and any other
       reset calls for a new calibration.
     - The lo_alignment bench at every corner and at the supply and temperature ends (release outside the
       window, 20 ps of skew, no misaligned start). The port table of the datasheet.
   * - R3-2
     - A drawn cell with the loop-break pins of the open slice meets a closed schematic of fewer ports, so
       LVS fails. With the loops closed inside the cell instead, the receiver keeps instantiating the
       schematic wrapper and every row reads as extracted while all fifteen positions stay schematic.
     - serious
     - The drawn cell is ``slice``, with the break pins (fb_p, fb_n, cm_out, cm_ctl) as ports of its own.
       The closed wrapper is gone, and the receiver closes the loops in the column.
     - tests/test_netlists.py checks that every one of the fifteen positions names ``slice`` with its
       full port list. LVS of the cell in signoff/slice.toml (40 devices and 21 ports match).
   * - R3-4
     - A slice row measured on a lone slice into one TIA sees Ron plus Z_tia instead of Ron plus
       15 Z_tia, so it delivers about 2.4 dB more current with faster LO edges and passes a slice that
       has lost 2 dB.
     - moderate
     - The slice bench drives the slice from the LO generator loaded by the mixer gates of fifteen slices,
       and loads each output with a TIA at a fifteenth of its size (m = 1/15), whose input impedance is
       exactly fifteen times the TIA's at the same bias.
     - The slice bench's row slice_gm at every corner. A check of the scaling on the TIA alone gave
       28.17 and 422.54 ohm at 20 MHz (ratio 15.000, tt, schematic).
   * - R3-3
     - A model gain built from frozen-switch and .op block runs alone misses the switch conduction time
       with 60 ps edges (a switch conducts only above vcm plus its threshold), and reads 0.5 to 0.7 dB
       high before the on-resistance during the edges is counted, so model_agreement fails.
     - serious
     - The model takes each slice's conversion transconductance from the slice bench, commutated by the LO
       generator at 50% clk2x with the full gate load and fifteen times the TIA input impedance. Only the
       I/Q imbalance comes from the phases at 49%.
     - The model bench's gain_error_db at every corner (0.041 to 0.063 dB, model against the 80 ns
       transistor run with the extracted slices, CI run of commit 1b19e46).

Review of the Cartesian mode
----------------------------

The plan for the second input and for the cells still to be drawn was reviewed before design, with the
figures of the landed receiver. The cases that held are below. R4-2 concerns the drawing of the LO
generator, which is not drawn yet, so its coverage stays open until that cell lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - A second mixer on lo1, lo2, lo3, lo0 puts the second input at -90 degrees from the first in the
       I + jQ frame in which code 1 multiplies by +j, so an input that leads by 90 degrees cancels instead
       of adding, and a phase row less 90 degrees reads 180 degrees.
     - serious
     - The second mixer takes lo3, lo0, lo1, lo2 (of the second bank), which gives +90 degrees, and the
       required direction is stated as +j in the frame of w.
     - tests/test_cartesian.py commutates equal tones through ideal phases in both orders and pins +90 and
       -90 degrees; tests/test_model.py pins the same answers in the model and checks its order against
       spice/slice.spice. The Cartesian bench's in2_phase row at every corner.
   * - R4-2
     - The LO generator drawn with its four AND gates at one pitch leaves master_bar three pitches long
       against one for the other divider outputs, which moves lo3's edge by about 4.8 ps and takes
       lo_skew_range from 2.66 to about 6.3 ps.
     - serious
     - The four divider outputs on parallel tracks of one length with the same neighbours, and all eight
       driver outputs of one length.
     - Not covered yet: the LO generator is not drawn. It stays a schematic with estimated wire loads.
   * - R4-3
     - The slice's own row after every leaf is drawn still reads "has no layout yet", because the slice
       bench loads the LO lines with fourteen ``mixer`` cells, which are never drawn alone.
     - serious
     - The slice bench loads each of the eight LO lines with one kit switch of the mixer's size with
       m = 28 at vcm, so it holds only the drawn slice, kit devices and cells that are still to be drawn.
     - benches/slice.sp. The row stays on signoff/pending until the LO generator, TIAs, decoder and bias
       are drawn, with that reason.
   * - R4-4
     - After both steps the receiver grows from about 900 to about 1,370 devices, so every receiver bench
       grows by half, and new benches add about 60 CPU-minutes, about 36 minutes of CI against 30.
     - serious
     - One Cartesian transient a corner carries both gains and phases, the leakage, the power and the
       switch-on time; the second input's S11 runs at two LOs at code 0 only; the CPU time of each bench is
       recorded.
     - The timed whole CI run in a clean clone, recorded in the README with the CPU time of each bench.
   * - R4-5
     - Drawing the leaves and releasing before the second input would draw the slice and the LO generator
       twice and certify a circuit that the next step changes.
     - moderate
     - The second input comes first, with the slice redrawn. The LO generator with both banks, the TIA,
       the decoder and the bias are drawn afterwards, and the release comes last.
     - The order of the work: the slice is drawn with both inputs (LVS 70 devices and 32 ports).

Review of the width-balance loop and of the CI time
---------------------------------------------------

The plan for the width-balance loop, and its later cut of the CI time, were reviewed before design with the
figures of the landed receiver. The cases below are covered by this step. R5-5 (the calibration's main-path
search) and R7-4 (the Cartesian noise estimate) belong to the calibration and model step and are covered
there.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - A loop that holds the clock buffer's average at vdd/2 leaves the 0.7% of duty-equivalent error that
       the latches, gates and drivers add after it, and reads worse than no loop at tt and fast.
     - serious
     - The loop senses after the first bank's drivers: matched RC averages of lo0 + lo2 and lo1 + lo3 into
       an integrator, which is zero exactly when the I and Q widths are equal. No vdd/2 reference.
     - The lo_image row (lo_phases_long bench) at 48 and 52% and at 0.8 and 1.2 GHz, every corner.
   * - R5-2
     - A threshold moved on a 60 ps clk2x ramp reaches only about 2.9% of duty at 0.8 GHz and 4.3% at
       1.2 GHz, less the 0.7% that the divider already uses, so 45 or 55% cannot be corrected.
     - serious
     - The clk2x port accepts 48 to 52% with edges of 60 ps or less.
     - The lo_phases_long bench at 48 and 52%, at 0.8 and 1.2 GHz; the port table in the README.
   * - R5-3
     - An image judged from the widths at vdd/2 reads 2.6 to 4.6 dB better than the model's
       conduction-window image, and phase and width mismatch plus a 3 mV offset leave about -44 dB even
       with perfect sensing, so a 45 dB target cannot be met.
     - serious
     - The image is judged from the switches' conduction windows with their phases, against 40 dB, and
       also under mismatch samples at tt, with lo_skew.
     - The lo_image and lo_image_mismatch rows; the lo_skew_mismatch row (30 samples).
   * - R5-4
     - A start-up row that reads only the common modes passes a loop stuck at a rail, and the short
       lo_phases record cannot show the loop's settling.
     - serious
     - Settling rows from either integrator rail and from the mid-range start, and the width difference
       among the start-up figures.
     - The lo_settle_rail and lo_settle_mid rows; the startup bench's settle_ns, which is the later of the
       common modes and the width difference.
   * - R7-1
     - lo_reset holds lo0 high through the operating point, so the two averages differ by about 0.9 V and
       the integrator would start every bench at a rail and settle into the phase bench's first states.
     - serious
     - The integrator is held at mid-range while lo_reset is asserted, and settles from there within
       30 ns. The phase bench keeps its 60 ns first state.
     - The lo_settle_mid row (lo_phases bench); the before-and-after table of phase, conversion and model
       gain in the design notes.
   * - R7-2
     - An s11 record cut to 40 ns a LO holds one of its two states, and two 20 ns states leave a fit too
       short to separate the tone, its image and the feedthrough.
     - serious
     - The s11 bench keeps 80 ns a LO with both states.
     - benches/s11.sp as it is; its tran line says what sets its length.
   * - R7-3
     - A lo_phases deck whose every record settles the loop, run whole at every point of every row, in the
       model bench and under faults, costs 100 to 180 CPU-minutes against 40.
     - serious
     - A short deck (one settled record at 50%, which serves lo_skew, the overlap, the dead time and their
       range rows and samples) and a long deck (duty ends, clock frequencies, rail starts and the duty
       step) run at the three corners and its samples only. The model bench runs only the records it uses.
     - The CPU time of each bench in the README, from the CI run recorded there.
   * - R7-5
     - The stability bench freezes the switches, so the integrator sits at a rail with no small-signal path
       and the post script would report 180 degrees for the loop.
     - serious
     - The loop's margin is judged in the time domain, from the overshoot of the width difference after a
       clk2x duty step from 48 to 52%, at most 20%, both clock frequencies, every corner. The stability post
       script fails for a loop whose gain never reaches unity.
     - The lo_overshoot row (lo_phases_long bench); the stability post script's test with a loop that stays
       below unity.

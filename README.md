# Musaro

Musaro is an IF vector-modulator receiver in SKY130 for a multibeam phased-array receiver. Each copy
downconverts a 0.4 to 0.6 GHz IF from one mmWave subarray to zero-IF I/Q baseband with a programmable
complex weight, so that copies can combine subarrays or cancel inter-beam interference before the ADC.

Fifteen identical constant-gm slices share the differential input. Each slice converts the input voltage to
current in an inverter LNTA, commutates it with a 25% four-phase passive mixer, and steers the four mixer
outputs into the virtual grounds of the I and Q TIAs through a static phase-selection block that rotates them
by 0, 90, 180 or 270 degrees. The slices are grouped 8-4-2-1 with one 2-bit code per group, so the summed
current forms one of 256 weights while every slice stays on and the total gm does not move with the weight.
A static divide-by-two with AND gating makes the four LO phases from a clock at twice the LO.

A second input serves Cartesian combining. Each slice holds a second LNTA and a second mixer, identical to
the first, which feed the same four nodes ahead of the phase-select block. The second mixer runs a quarter
period later on a second bank of LO drivers, so one copy gives w (V1 + j V2). With cartesian low the second
bank holds its lines low and a header in series with the second LNTA's supply turns it off, which gives the
vector-modulator mode in which every row of the specification is judged.

```
            +------------------- 15 slices (groups 8, 4, 2, 1) -------------------+
 in_p ->Cin-+-> LNTA1 (inverters, RF, CMFB) -> mixer1 (lo0..lo3) --+                |
 in_n ->Cin-+                                                       +-> phase select -+-> I TIA -> out_ip, out_in
 in2_p ->Cin+-> LNTA2 (header on cartesian) -> mixer2 (lo3_c..lo2_c) +                +-> Q TIA -> out_qp, out_qn
 in2_n ->Cin+                                        ^ sel lines from the phase decoders
 clk2x, lo_reset, cartesian -> LO generator (retiming flop, divide-by-2, AND gating, two driver banks)
 phase8..phase1 -> phase decoders          bias (vcm) -> every CMFB
```

## Results

The datasheet, doc/datasheet.rst, describes the receiver and its control logic in full, with the main curves
and the changes from the reference design. Every figure below comes from the `signoff run` that `.ci/run`
made on a clean clone of commit eb5ab2e on 2026-12-22, at the corners tt (1.8 V, 27 C), slow (ss, 1.71 V,
-20 C, high R and C) and fast (ff, 1.89 V, 85 C, low R and C). The receiver benches (conversion, s11, phase,
noise, stability, startup, cartesian, s11_in2) and the slice bench simulate the extracted layout of the slice
(capacitance only, layout/extract.tcl) in all fifteen positions, with the LO generator, TIAs, decoders and
bias as schematics with estimated wire loads. The block benches (lnta_op, tia_loop, lo_phases,
lo_phases_long, lo_alignment) simulate schematics. The model bench runs the Python model on block simulations of the same corner, and
holds its gain to an 80 ns transistor run on the extracted slices. Worst is the worst corner or mismatch
sample, and the range spans all runs of the row. A row with `at` also runs at the supply and temperature
ends it names.

The rows of the specification are judged in the vector-modulator mode (cartesian low, in2 terminated in
50 ohm a side), with the second input's devices in place.

| Row | Limit | Netlist | Worst | Where | Range | Status |
|---|---|---|---|---|---|---|
| function (sideband of I + jQ) | at least 20 dB | extracted slices | 53.4 dB | tt | 53.4 to 57.4 dB | met |
| function_typical | at least 20 dB | extracted slices | 53.4 dB | tt | | met |
| conversion_gain | at least 10 dB | extracted slices | 13.7 dB | slow | 13.7 to 18.0 dB | met |
| input_match (S11, tones at 0.40, 0.50, 0.60 GHz, code 0 and \|w\| = 1) | at most -10 dB | extracted slices | -13.5 dB | fast | -16.2 to -13.5 dB | met |
| bandwidth | at least 50 MHz | extracted slices | 74.6 MHz | slow | 74.6 to 118.0 MHz | met |
| phase_error | at most 3 deg | extracted slices | 0.83 deg | fast | 0.50 to 0.83 deg | met |
| phase_error_mismatch (4 samples) | at most 3 deg | extracted slices | 0.80 deg | tt | 0.57 to 0.80 deg | met |
| noise_figure (DSB estimate from .noise) | at most 12 dB | extracted slices | 10.7 dB | tt | | met |
| power | at most 60 mW | extracted slices | 52.2 mW | tt | | met |
| tia_stability | at least 45 deg | extracted slices | 88.1 deg | slow | 88.1 to 95.4 deg | met |
| tia_stability_mismatch (3 samples) | at least 45 deg | extracted slices | 92.3 deg | tt | 92.3 to 92.6 deg | met |
| tia_cm_stability | at least 45 deg | extracted slices | 59.0 deg | tt | 59.0 to 70.3 deg | met |
| lnta_stability | at least 45 deg | extracted slices | 134.6 deg | slow | 134.6 to 138.3 deg | met |
| lnta_cm_stability | at least 45 deg | extracted slices | 97.3 deg | fast | 97.3 to 100.5 deg | met |
| startup (common modes and LO width balance) | at most 150 ns | extracted slices | 111.4 ns | fast | 96.0 to 111.4 ns | met |
| startup_mismatch (3 samples) | at most 150 ns | extracted slices | 100.0 ns | tt | 95.1 to 100.0 ns | met |
| rejection (5th percentile of 100 draws, worse clk2x duty end) | at least 20 dB | model | 27.3 dB | slow | 27.3 to 27.9 dB | met |
| rejection_stretch | at least 25 dB | model | 27.3 dB | slow | 27.3 to 27.9 dB | met (stretch) |
| iip3_stretch (in-band) | at least -5 dBm | model | -2.5 dBm | slow | -2.5 to 8.5 dBm | met (stretch) |
| model_agreement (conversion gain) | at most 0.5 dB | model against extracted slices | 0.095 dB | slow | 0.032 to 0.095 dB | met |
| logic_bench (testbench failures) | 0 | Icarus, RTL | 0 | | | met |
| logic_reset (unknown outputs after reset) | 0 | Icarus, RTL | 0 | | | met |
| logic_routing (routing violations) | 0 | OpenROAD, sky130hd | 0 | | | met |
| logic_setup (worst of slow and fast, 5% derate) | at least 0 ns | OpenROAD, sky130hd | 13.50 ns | | | met |
| logic_hold (worst of slow and fast, 5% derate) | at least 0 ns | OpenROAD, sky130hd | 0.26 ns | fast | | met |

The sideband of I + jQ at tt does not repeat from one CI run to the next: four CI runs of the same layout and
benches read 53.4 to 55.4 dB, because Magic writes the slice's extracted capacitors in a different order on
each extraction (design notes, "Extraction order"). Every other figure in these tables repeated to the
digits printed. The fix, a fixed order in layout/extract.tcl, is not made yet.

The project's own rows in the vector-modulator mode:

| Row | Limit | Netlist | Worst | Where | Range | Status |
|---|---|---|---|---|---|---|
| startup_hot_slow | at most 150 ns | extracted slices | 107.5 ns | slow, 85 C | | met |
| tia_cm_stability_range (both supply ends) | at least 45 deg | extracted slices | 46.4 deg | slow, 1.89 V | 46.4 to 75.2 deg | met |
| lnta_cm_loop_gain (both supply ends) | at least 0 dB | extracted slices | 10.4 dB | fast, 1.71 V | 10.4 to 19.5 dB | met |
| slice_gm (slice bench) | at least 0.31 mS | extracted slice | 0.406 mS | slow | 0.406 to 0.819 mS | met |
| lo_alignment, lo_alignment_range | 0 misaligned starts | schematic | 0 | every corner and end | | met |
| lnta_gm | at least 2.2 mS | schematic | 2.40 mS | slow | 2.40 to 3.50 mS | met |
| lnta_gm_range | at least 2.2 mS | schematic | 2.32 mS | slow, 85 C, 1.71 V | 2.32 to 4.17 mS | met |
| lnta_common_mode | within 20 mV of vcm | schematic | -6.7 mV | fast | -6.7 to -2.2 mV | met |
| lnta_common_mode_range | within 20 mV of vcm | schematic | -7.1 mV | slow, 85 C, 1.89 V | -7.1 to -0.4 mV | met |
| lnta_common_mode_trim_low (30 samples) | within 20 mV of vcm | schematic | 10.6 mV | fast, 1.71 V | -7.0 to 10.6 mV | met |
| tia_input_impedance | at most 20 ohm | schematic | 50.2 ohm | slow | 25.4 to 50.2 ohm | missed, on signoff/pending |
| lo_skew | at most 4.2 ps | schematic | 0.92 ps | tt | 0.46 to 0.92 ps | met |
| lo_skew_range | at most 4.2 ps | schematic | 1.92 ps | fast, -20 C, 1.71 V | 0.46 to 1.92 ps | met |
| lo_skew_mismatch (30 samples) | at most 4.2 ps | schematic | 2.44 ps | tt | 0.32 to 2.44 ps | met |
| lo_overlap (above vdd/2) | 0 ps | schematic | 0 ps | every corner | | met |
| lo_conduction_overlap, lo_conduction_overlap_range | 0 ps | schematic | 0 ps | every corner and end | | met |
| lo_dead_time, lo_dead_time_range (at the conduction level) | at most 115 ps | schematic | 100.0 ps | slow, 85 C, 1.71 V | 61.0 to 100.0 ps | met |
| lo_settle_mid (from the mid-range start, 50%) | at most 30 ns | schematic | 24.4 ns | tt | 7.8 to 24.4 ns | met |
| lo_image (48 and 52%, 0.8 and 1.2 GHz) | at most -40 dB | schematic | no value at slow | slow | -50.5 dB at tt, -49.5 dB at fast | missed, on signoff/pending |
| lo_image_mismatch (5 samples) | at most -40 dB | schematic | -46.2 dB | tt | -55.8 to -46.2 dB | met |
| lo_settle_rail (from either integrator rail) | at most 150 ns | schematic | no value at slow | slow | 74.9 ns at tt, 63.9 ns at fast | missed, on signoff/pending |
| lo_overshoot (48 to 52% duty step) | at most 20% | schematic | no value at slow | slow | 17.6% at tt, 12.7% at fast | missed, on signoff/pending |
| lo_reset_decision_early, _late (and at the range ends) | at least 10 ps inside the window | schematic | 19.3 ps (late) | fast | 19.3 to 60.8 ps | met |
| poly_noise_low, poly_noise_high | 0.9 to 1.1 of 4kTR | schematic | 1.00 | every corner | | met |

The Cartesian mode's rows are the project's own. The second input's gain and phase are compared with the
first's on one 20 MHz tone moved from in to in2 part-way through one transient a corner.

| Row | Limit | Netlist | Worst | Where | Range | Status |
|---|---|---|---|---|---|---|
| in2_gain_match (in2 over in, cartesian mode) | within 0.5 dB | extracted slices | 0.087 dB | slow | 0.002 to 0.087 dB | met |
| in2_phase (in2 against in, less 90 deg) | within 2 deg | extracted slices | 0.29 deg | slow | 0.04 to 0.29 deg | met |
| in2_isolation (in over in2 with cartesian low) | at least 30 dB | extracted slices | 59.4 dB | tt | 59.4 to 60.8 dB | met |
| in2_switch_on (cartesian rising to in2 within 0.5 dB) | at most 200 ns | extracted slices | 60 ns | slow | 52.5 to 60 ns | met |
| cartesian_power | at most 85 mW | extracted slices | 79.9 mW | tt | | met |
| in2_input_match (S11 of in2, 0.40 and 0.60 GHz, code 0) | at most -10 dB | extracted slices | -14.4 dB | fast | -17.6 to -14.4 dB | met |
| tia, tia_cm, lnta, lnta_cm margins in cartesian mode | at least 45 deg | extracted slices | 58.9 deg (tia_cm) | tt | 58.9 to 138.3 deg | met |
| lnta2_stability, lnta2_cm_stability | at least 45 deg | extracted slices | 97.2 deg (lnta2_cm) | fast | 97.2 to 138.3 deg | met |

Supply power is 52.2 mW in the vector-modulator mode and 79.9 mW in Cartesian mode at tt (conversion and
cartesian benches, extracted slices). The rejection row is taken at the worse end of the clk2x duty range
(48 or 52%) at each corner. A width-balance loop in the LO generator holds the I and Q widths equal, so the
model's image at the worse duty end is 50.6 dB down at tt, 54.5 dB at slow and 49.9 dB at fast (model
bench), against 27.2 dB at slow and 51% before the loop, and the rejection row clears 20 dB by 7.3 dB where
it cleared it by 0.49 dB.

The loop's rows on the long lo_phases deck miss at slow. In the record that starts the integrator at its
low rail with clk2x at 48% and 0.8 GHz, the first clock inverter stops toggling, all four LO phases sit high
and the integrator sees no error, so the run gives no figure. The rows stand on signoff/pending with their
figures at tt and fast. A receiver that starts with lo_reset asserted, as every bench and the port table
require, begins at mid-range and is not affected (lo_settle_mid, startup), but the loop has no way back from
its rail once the clock stops, which is a fault of the design and not of the bench.

The drawn slice (signoff/slice.toml) has no error in the PDK's KLayout deck or in Magic's full rules, and
matches its schematic in netgen (72 devices and 32 ports). Its extraction carries 708 fF of wiring
capacitance. Its own slice_gm row is met, but is held open on signoff/pending because its bench still holds
the LO generator, both TIAs, a decoder and the bias, which are not drawn yet, so the same row in
signoff/musaro.toml stands in. Both configurations ended SIGNOFF OPEN: every row that is missed or gave no
figure stands on signoff/pending. The four planted faults are caught: a decimal slip on the TIA common-mode compensation
capacitor by tia_cm_stability (39.5 degrees at slow), crossed select outputs in the phase decoder by
rejection (0.22 to 0.23 dB), a missing via on a CMFB gate in the layout script by LVS (in both LNTAs), and a
bit-count compare that accepts long frames by logic_bench.

The whole CI run took 43.8 minutes on the machine's 8 cores: 26 seconds to build the netlists and the layout
and run `make test`, 33.0 minutes for the receiver's spec check and 10.4 minutes for its planted faults,
which run one after another at the end. The slice's configuration ran beside it on one more core for its
first two minutes. The spec check took 261 CPU-minutes, counted from each run folder's first and last file
(one ngspice thread a run), and the faults 19 (16.0 of them the decoder fault's three model runs). The
table gives the time of each bench, summed over its runs. The phase and startup benches carry mismatch
samples (seven runs each) and records of 270 and 200 ns. The loop's own benches (lo_phases_long, the short
lo_phases deck at 45 points and the decision search of lo_alignment) add about 36 CPU-minutes. A 2-core
machine would need about 2.4 hours, more than CI's limit of 120 minutes. The history of CI times, and how
they varied between runs of the same benches, is in the design notes.

| Bench | Runs | Minutes | Bench | Runs | Minutes |
|---|---|---|---|---|---|
| phase | 7 | 72.3 | lo_phases | 45 | 11.5 |
| startup | 7 | 44.2 | lo_alignment | 15 | 10.1 |
| cartesian | 3 | 26.8 | s11_in2 | 3 | 7.3 |
| s11 | 3 | 25.3 | slice (both configurations) | 6 | 3.3 |
| conversion | 3 | 15.1 | noise | 3 | 2.0 |
| model | 3 | 15.1 | flow | 1 | 1.4 |
| lo_phases_long | 8 | 14.4 | lnta_op, tia_loop, logic | 49 | 0.4 |
| stability | 15 | 13.9 | | | |

## Setting up and running

The tools (ngspice, xschem, Magic, KLayout, the SKY130 PDK under `$PDK_ROOT`, and `signoff`) are those of
the project's machine image. On a fresh machine, from the repository root:

```
python3 -m pip install -r requirements.txt && make typical
make test
```

The first command netlists every schematic, draws the slice (`make layout`, which writes
build/gds/slice.gds) and runs the conversion bench at the typical corner on the extracted slice. The second
runs the measurement tests. CI (`.ci/run`) installs the Python packages, builds the netlists and the layout,
runs `make test` and then `signoff run` on every configuration in signoff/, and prints signoff/pending.
`make picture` redraws doc/slice_layout.png from the layout with KLayout.

`make logic` runs the control logic's testbench and reset test in Icarus, and `make flow` takes it through
the OpenROAD flow on sky130hd into build/flow. `make two_tone` runs the in-band two-tone record of the
datasheet on the transistors at tt (about 15 CPU-minutes), outside CI. `python3 doc/plots.py RUN` redraws
the datasheet's curves from a signoff run folder such as build/signoff/musaro, and needs matplotlib
(doc/requirements.txt), which nothing else imports.

`signoff` is the project's sign-off tool and is needed to run the benches at their corners. The last line of
`signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on signoff/pending, which lists what is not met or not built yet, with its figure and reason.

## Ports

| Port | Direction | Description |
|---|---|---|
| in_p, in_n | input | IF input, 0.4 to 0.6 GHz, differential, matched to 50 ohm a side, AC-coupled on chip (31 pF a side at tt) |
| clk2x | input | clock at twice the LO (0.8 to 1.2 GHz), CMOS levels, duty cycle 48 to 52%, edges of 60 ps or less |
| lo_reset | input | holds the divider in state 0 (lo0 high) while asserted; retimed on the rising edge of clk2x, and its release must not fall from 70 ps before to 10 ps after a rising clk2x edge at the pins. Copies that must share an LO phase take it from one clk2x-synchronous source common to all of them, with less skew than the clk2x period less that window, and any other reset calls for a new calibration |
| in2_p, in2_n | input | second IF input for Cartesian combining, 0.4 to 0.6 GHz, differential, matched to 50 ohm a side in Cartesian mode, AC-coupled on chip as the first |
| cartesian | input | 1 turns the second input on (Cartesian mode), 0 gives the vector-modulator mode; CMOS levels |
| phase8_1, phase8_0 ... phase1_1, phase1_0 | input | 2-bit phase code of each slice group (0, 1, 2, 3 for 0, 90, 180, 270 degrees), CMOS levels |
| out_ip, out_in, out_qp, out_qn | output | baseband I and Q, differential, common mode at vcm (vdd/2), for 1 pF a side |
| vdd, vss | supply | 1.8 V (1.71 to 1.89 V) and ground |

The weight is w = 8 j^c8 + 4 j^c4 + 2 j^c2 + j^c1, where c8 to c1 are the group codes. Code 0 on every group
puts all slices in phase. A tone above the LO appears at negative frequency in I + jQ. In Cartesian mode the
output is w (V1 + j V2): the second input lands 90 degrees ahead of the first in the I + jQ frame in which
code 1 multiplies by +j, because its mixer takes lo3, lo0, lo1 and lo2 where the first takes lo0 to lo3.

The duty cycle of clk2x sets the widths of the four LO phases, because the divider uses both of its edges. At
49% the I and Q gains differ by 0.25 dB and the image is 36.8 dB down, and at 51% by 0.34 dB with the image
34.3 dB down without correction (lo_phases bench, tt, schematic, widths at vdd/2, CI run of commit 056fd0f).
The width-balance loop in the LO generator now holds the I and Q widths equal. Judged from the switches'
conduction windows at 48 and 52% and at 0.8 and 1.2 GHz, the image is 50.5 dB down at tt and 49.5 dB at fast
(lo_phases_long bench, schematic, CI runs of commits 843ea81 and eb5ab2e). At slow neither run gave a figure, because the
loop stuck at its low rail in one record (see Results).

## Slice layout

The unit slice is drawn by layout/slice.tcl from the PDK's device generators in Magic. It is 76.6 um wide and
34.8 um tall (2694 um2), so the column of fifteen is 522 um long. The first input's LNTA and mixer fill the
lower half and the second input's the upper half, each LNTA with its two inverters interdigitated between
dummies, its two feedback resistors side by side, and its supply header in the n-well above the inverter
pMOS. The first mixer's switches sit under lo0 to lo3 and the second mixer's under lo0_c to lo3_c, with vss
shields between all eight lines. The phase-select switches sit at the right under the four baseband lines,
in four rows of one select line each. Every vertical line runs on metal3 through the full height with its
pin at the same x on both edges, so slices abut in a column.

| Line | x (um) | Line | x (um) |
|---|---|---|---|
| vdd | 11.35 | lo0, lo1, lo2, lo3 | 36.6, 39.2, 41.8, 44.4 |
| vcm | 19.05 | lo0_c, lo1_c, lo2_c, lo3_c | 47.0, 49.6, 52.2, 54.8 |
| cartesian | 20.0 | vss shields | 35.3 to 56.1, every 2.6 |
| vss | 21.0 | i_p, q_p, i_n, q_n | 62.95, 66.45, 69.95, 73.45 |
| rx_p, rx2_p, rx_n, rx2_n | 25.0, 26.7, 28.4, 30.1 | | |

The select pins sel0 to sel3 face the right edge, where the sixteen select lines of the column run. fb_p,
fb_n, cm_out and cm_ctl come out on the left edge on metal2, with fb2_p, fb2_n, cm2_out and cm2_ctl 17.4 um
above them. The column ties each fb pin to its rx line and each slice's cm_out to its own cm_ctl, and the
stability bench breaks these ties.

![Slice layout](doc/slice_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: lnta, mixer, phase_select, tia, lo_generator, phase_decoder, bias |
| spice/ | the unit slice and the receiver above the leaf cells |
| layout/ | the Magic script that draws the slice, and the KLayout script that pictures it |
| benches/ | ngspice decks, one a bench, and in benches/model the block runs of the model bench |
| musaro/ | measurement code, the benches' post scripts, the model, the calibration and the model bench |
| rtl/, tb/ | the control logic in SystemVerilog and its Icarus testbenches with their script |
| flow/ | the script and configuration that take the control logic through the OpenROAD flow |
| records/ | the configuration of the two-tone record, which CI does not run |
| tests/ | pytest tests, self-written cases in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configurations (the receiver, and the drawn slice), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, the plotting script and the pictures it and `make picture` make |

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

```
            +------------------- 15 slices (groups 8, 4, 2, 1) -------------------+
 in_p ->Cin-+-> LNTA (inverters, RF, CMFB) -> mixer (8 switches) -> phase select -+-> I TIA -> out_ip, out_in
 in_n ->Cin-+                                  ^ lo0..lo3            ^ sel lines   +-> Q TIA -> out_qp, out_qn
 clk2x, lo_reset -> LO generator (retiming flop, divide-by-2, AND gating, drivers)
 phase8..phase1 -> phase decoders          bias (vcm) -> every CMFB
```

## Results

The datasheet, doc/datasheet.rst, describes the receiver and its control logic in full, with the main curves
and the changes from the reference design. Every figure below comes from the `signoff run` that `.ci/run`
made on a clean clone of commit 1b19e46 on 2026-12-21, at the corners tt (1.8 V, 27 C), slow (ss, 1.71 V,
-20 C, high R and C) and fast (ff, 1.89 V, 85 C, low R and C). The receiver benches (conversion, s11, phase,
noise, stability, startup) and the slice bench simulate the extracted layout of the slice (capacitance only,
layout/extract.tcl) in all fifteen positions, with the LO generator, TIAs, decoders and bias as schematics
with estimated wire loads. The block benches (lnta_op, tia_loop, lo_phases, lo_alignment) simulate
schematics. The model bench runs the Python model on block simulations of the same corner, and holds its
gain to an 80 ns transistor run on the extracted slices. Worst is the worst corner or mismatch sample, and
the range spans all runs of the row. A row with `at` also runs at the supply and temperature ends it names.

| Row | Limit | Netlist | Worst | Where | Range | Status |
|---|---|---|---|---|---|---|
| function (sideband of I + jQ) | at least 20 dB | extracted slices | 40.2 dB | slow | 40.2 to 48.6 dB | met |
| function_typical | at least 20 dB | extracted slices | 47.8 dB | tt | | met |
| conversion_gain | at least 10 dB | extracted slices | 14.2 dB | slow | 14.2 to 18.5 dB | met |
| input_match (S11, code 0 and \|w\| = 1) | at most -10 dB | extracted slices | -14.7 dB | fast | -17.7 to -14.7 dB | met |
| bandwidth | at least 50 MHz | extracted slices | 75.4 MHz | slow | 75.4 to 119.1 MHz | met |
| phase_error | at most 3 deg | extracted slices | 0.89 deg | fast | 0.42 to 0.89 deg | met |
| phase_error_mismatch (4 samples) | at most 3 deg | extracted slices | 0.88 deg | tt | 0.68 to 0.88 deg | met |
| noise_figure (DSB estimate from .noise) | at most 12 dB | extracted slices | 10.5 dB | tt | | met |
| power | at most 60 mW | extracted slices | 48.9 mW | tt | | met |
| tia_stability | at least 45 deg | extracted slices | 88.0 deg | slow | 88.0 to 95.2 deg | met |
| tia_stability_mismatch (3 samples) | at least 45 deg | extracted slices | 92.0 deg | tt | 92.0 to 92.1 deg | met |
| tia_cm_stability | at least 45 deg | extracted slices | 58.7 deg | tt | 58.7 to 70.1 deg | met |
| lnta_stability | at least 45 deg | extracted slices | 136.0 deg | slow | 136.0 to 139.1 deg | met |
| lnta_cm_stability | at least 45 deg | extracted slices | 97.8 deg | fast | 97.8 to 100.8 deg | met |
| startup | at most 150 ns | extracted slices | 100.8 ns | fast | 74.9 to 100.8 ns | met |
| startup_mismatch (3 samples) | at most 150 ns | extracted slices | 85.6 ns | tt | 84.3 to 85.6 ns | met |
| startup_hot_slow (project row) | at most 150 ns | extracted slices | 93.9 ns | slow, 85 C | | met |
| tia_cm_stability_range (project row, both supply ends) | at least 45 deg | extracted slices | 46.1 deg | slow, 1.89 V | 46.1 to 75.1 deg | met |
| lnta_cm_loop_gain (project row, both supply ends) | at least 0 dB | extracted slices | 5.6 dB | fast, 1.71 V | 5.6 to 20.3 dB | met |
| slice_gm (project row, slice bench) | at least 0.31 mS | extracted slice | 0.423 mS | slow | 0.423 to 0.858 mS | met |
| lo_alignment (project row) | 0 misaligned starts | schematic | 0 | every corner | | met |
| lo_alignment_range (project row) | 0 misaligned starts | schematic | 0 | every end | | met |
| lnta_gm (project row) | at least 2.2 mS | schematic | 2.48 mS | slow | 2.48 to 3.63 mS | met |
| lnta_gm_range (project row) | at least 2.2 mS | schematic | 2.40 mS | slow, 85 C, 1.71 V | 2.40 to 4.33 mS | met |
| lnta_common_mode (project row) | within 20 mV of vcm | schematic | -5.0 mV | fast | -5.0 to -1.5 mV | met |
| lnta_common_mode_range (project row) | within 20 mV of vcm | schematic | -5.8 mV | slow, 85 C, 1.89 V | -5.8 to 1.7 mV | met |
| lnta_common_mode_trim_low (project row, 30 samples) | within 20 mV of vcm | schematic | 11.7 mV | fast, 1.71 V | -2.9 to 11.7 mV | met |
| tia_input_impedance (project row) | at most 20 ohm | schematic | 50.3 ohm | slow | 25.4 to 50.3 ohm | missed, on signoff/pending |
| lo_skew (project row) | at most 4.2 ps | schematic | 1.78 ps | fast | 0.40 to 1.78 ps | met |
| lo_skew_range (project row) | at most 4.2 ps | schematic | 2.66 ps | slow, 85 C, 1.71 V | 0.81 to 2.66 ps | met |
| lo_overlap (project row) | 0 ps | schematic | 0 ps | every corner | | met |
| poly_noise_low, poly_noise_high (project rows) | 0.9 to 1.1 of 4kTR | schematic | 1.00 | every corner | | met |
| rejection (5th percentile of 100 draws) | at least 20 dB | model | 23.9 dB | fast | 23.9 to 27.6 dB | met |
| rejection_stretch | at least 25 dB | model | 23.9 dB | fast | 23.9 to 27.6 dB | missed at fast (stretch, gates nothing) |
| iip3_stretch (in-band) | at least -5 dBm | model | -2.7 dBm | slow | -2.7 to 8.7 dBm | met (stretch) |
| model_agreement (conversion gain) | at most 0.5 dB | model against extracted slices | 0.063 dB | tt | 0.041 to 0.063 dB | met |
| logic_bench (testbench failures) | 0 | Icarus, RTL | 0 | | | met |
| logic_reset (unknown outputs after reset) | 0 | Icarus, RTL | 0 | | | met |
| logic_routing (routing violations) | 0 | OpenROAD, sky130hd | 0 | | | met |
| logic_setup (worst of slow and fast, 5% derate) | at least 0 ns | OpenROAD, sky130hd | 13.55 ns | | | met |
| logic_hold (worst of slow and fast, 5% derate) | at least 0 ns | OpenROAD, sky130hd | 0.20 ns | fast | | met |

The drawn slice (signoff/slice.toml) has no error in the PDK's KLayout deck or in Magic's full rules, and
matches its schematic in netgen (40 devices and 21 ports). Its extraction carries 400 fF of wiring
capacitance. Its slice_gm row is met, but is held open there (a `tool:` row on signoff/pending) because its
bench carries schematic loads, so the same row in signoff/musaro.toml stands in. The verdict of both
configurations is SIGNOFF OPEN: every failing item is on signoff/pending. The rejection stretch row is
missed at the fast corner, where the phase widths at 49% clk2x leave the image 31.4 dB down. It is printed
and gates nothing. The four planted faults are caught: a decimal slip on the TIA common-mode compensation
capacitor by tia_cm_stability, crossed select outputs in the phase decoder by rejection (0.14 to 0.15 dB),
a missing via on a CMFB gate in the layout script by LVS, and a bit-count compare that accepts long frames
by logic_bench (3,806 failures).

The whole CI run took 28.7 minutes on the machine's 8 cores, with 152 CPU-minutes, under the aim of 30
minutes. The model bench took 165 to 175 s a corner and the flow 166 s. The benches that were already there
ran 1.9 to 2.3 times slower than in the CI run of commit 9531534 with the same concurrency (conversion at tt
265 s against 113 s, phase at tt 533 s against 286 s), which took 13.2 minutes and 81 CPU-minutes. The benches themselves
did not change. The CI run of commit 210fa8f, which changed only documents and refactored the model and
plotting code, took 15.7 minutes and 88 CPU-minutes, with the same figures except at the fast corner in the
third or fourth digit (function 48.57 against 48.64 dB). That points to the machine's load during the slower
run, which was not measured.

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
| clk2x | input | clock at twice the LO (0.8 to 1.2 GHz), CMOS levels, duty cycle 49 to 51% |
| lo_reset | input | holds the divider in state 0 (lo0 high) while asserted; retimed on the rising edge of clk2x, and its release must not fall from 70 ps before to 10 ps after a rising clk2x edge at the pins. Copies that must share an LO phase take it from one clk2x-synchronous source common to all of them, with less skew than the clk2x period less that window, and any other reset calls for a new calibration |
| phase8_1, phase8_0 ... phase1_1, phase1_0 | input | 2-bit phase code of each slice group (0, 1, 2, 3 for 0, 90, 180, 270 degrees), CMOS levels |
| out_ip, out_in, out_qp, out_qn | output | baseband I and Q, differential, common mode at vcm (vdd/2), for 1 pF a side |
| vdd, vss | supply | 1.8 V (1.71 to 1.89 V) and ground |

The weight is w = 8 j^c8 + 4 j^c4 + 2 j^c2 + j^c1, where c8 to c1 are the group codes. Code 0 on every group
puts all slices in phase. A tone above the LO appears at negative frequency in I + jQ.

The duty cycle of clk2x sets the widths of the four LO phases, because the divider uses both of its edges. At
49% the I and Q gains differ by 0.26 dB and the image is 36.4 dB down (lo_phases bench, tt, schematic, in
the CI run named under Results).

## Slice layout

The unit slice is drawn by layout/slice.tcl from the PDK's device generators in Magic. It is 82.6 um wide and
17.4 um tall (1462 um2), so the column of fifteen is 261 um long. The LNTA sits at the left, with its two
inverters interdigitated between dummies and its two feedback resistors side by side. The mixer switches sit
in the middle under the four LO lines, which are separated by vss shields, and the phase-select switches at
the right under the four baseband lines. Every vertical line runs on metal3 through the full height with its
pin at the same x on both edges, so slices abut in a column.

| Line | x (um) | Line | x (um) |
|---|---|---|---|
| vdd | 11.35 | lo0, lo1, lo2, lo3 | 36.6, 39.2, 41.8, 44.4 |
| vcm | 19.05 | vss shields | 35.3 to 45.7, every 2.6 |
| vss | 21.0 | i_p, q_p, i_n, q_n | 54.3, 61.8, 69.3, 76.8 |
| rx_p, rx_n | 25.0, 28.4 | | |

The select pins sel0 to sel3 face the right edge, where the sixteen select lines of the column run. fb_p,
fb_n, cm_out and cm_ctl come out on the left edge on metal2, where the column ties fb_p and fb_n to the rx
lines and each slice's cm_out to its own cm_ctl. The stability bench breaks these ties.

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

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

Every figure below comes from the schematic (kit devices with junction areas and estimated wire loads), from
the `signoff run` that `.ci/run` made on a clean clone on 2026-12-20, at the corners tt (1.8 V, 27 C), slow
(ss, 1.71 V, -20 C, high R and C) and fast (ff, 1.89 V, 85 C). Worst is the worst corner or mismatch sample,
and the range spans all runs of the row. No layout is drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| function (sideband of I + jQ) | at least 20 dB | 39.8 dB | slow | 39.8 to 48.9 dB | met |
| function_typical | at least 20 dB | 48.9 dB | tt | | met |
| conversion_gain | at least 10 dB | 14.3 dB | slow | 14.3 to 18.3 dB | met (schematic); extraction open |
| input_match (S11, code 0 and \|w\| = 1) | at most -10 dB | -14.7 dB | fast | -17.3 to -14.7 dB | met (schematic); extraction open |
| bandwidth | at least 50 MHz | 77.7 MHz | slow | 77.7 to 121.7 MHz | met |
| phase_error | at most 3 deg | 0.82 deg | fast | 0.35 to 0.82 deg | met (schematic); extraction open |
| phase_error_mismatch (4 samples) | at most 3 deg | 0.79 deg | tt | 0.59 to 0.79 deg | met |
| noise_figure (DSB estimate from .noise) | at most 12 dB | 10.4 dB | tt | | met |
| power | at most 60 mW | 49.8 mW | tt | | met |
| tia_stability | at least 45 deg | 87.9 deg | slow | 87.9 to 94.7 deg | met |
| tia_stability_mismatch (3 samples) | at least 45 deg | 91.7 deg | tt | 91.7 to 91.9 deg | met |
| tia_cm_stability | at least 45 deg | 58.6 deg | slow | 58.6 to 70.3 deg | met |
| lnta_stability | at least 45 deg | 138.7 deg | slow | 138.7 to 140.2 deg | met |
| lnta_cm_stability | at least 45 deg | 101.3 deg | fast | 101.3 to 103.7 deg | met |
| startup | at most 150 ns | 76.2 ns | slow | 63.7 to 76.2 ns | met |
| startup_mismatch (3 samples) | at most 150 ns | 98.7 ns | tt | 95.5 to 98.7 ns | met |
| lo_alignment (project row) | 0 misaligned starts | 0 | every corner | | met |
| lnta_gm (project row) | at least 2.2 mS | 2.58 mS | slow | 2.58 to 3.77 mS | met |
| lnta_common_mode (project row) | within 20 mV of vcm | -2.9 mV | fast | -2.9 to -0.5 mV | met |
| tia_input_impedance (project row) | at most 20 ohm | 50.6 ohm | slow | 25.5 to 50.6 ohm | missed, on signoff/pending |
| lo_skew (project row) | at most 4.2 ps | 3.1 ps | slow | 1.1 to 3.1 ps | met |
| lo_overlap (project row) | 0 ps | 0 ps | every corner | | met |
| poly_noise_low, poly_noise_high (project rows) | 0.9 to 1.1 of 4kTR | 1.00 | every corner | | met |
| rejection, model_agreement, rejection and IIP3 stretch | | | | | not built yet (model) |
| logic_bench, logic_reset, logic_routing, logic_setup, logic_hold | | | | | not built yet (control logic) |

The rows that the specification sets on extracted transistors (conversion gain, input match, phase error) are
met on the schematic only, and stay open on signoff/pending until the drawn slice stands in all fifteen
positions. The verdict of that run is SIGNOFF OPEN: every failing item is on signoff/pending.

Two whole CI runs with the same figures took 1,381 s and 1,175 s (23 and 20 minutes) on the machine's
8 cores. The longest single bench run, phase at tt with 270 ns of transient, took 660 s and 565 s of one
core. The plan budgets about 225 CPU-minutes, or 30 to 35 minutes on 8 cores.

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

`signoff` is the project's sign-off tool and is needed to run the benches at their corners. The last line of
`signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on signoff/pending, which lists what is not met or not built yet, with its figure and reason.

## Ports

| Port | Direction | Description |
|---|---|---|
| in_p, in_n | input | IF input, 0.4 to 0.6 GHz, differential, matched to 50 ohm a side, AC-coupled on chip (30.9 pF a side) |
| clk2x | input | clock at twice the LO (0.8 to 1.2 GHz), CMOS levels, duty cycle 49 to 51% |
| lo_reset | input | holds the divider in state 0 (lo0 high) while asserted; retimed on the rising edge of clk2x, and its release must not fall from 70 ps before to 10 ps after a rising clk2x edge at the pins |
| phase8_1, phase8_0 ... phase1_1, phase1_0 | input | 2-bit phase code of each slice group (0, 1, 2, 3 for 0, 90, 180, 270 degrees), CMOS levels |
| out_ip, out_in, out_qp, out_qn | output | baseband I and Q, differential, common mode at vcm (vdd/2), for 1 pF a side |
| vdd, vss | supply | 1.8 V (1.71 to 1.89 V) and ground |

The weight is w = 8 j^c8 + 4 j^c4 + 2 j^c2 + j^c1, where c8 to c1 are the group codes. Code 0 on every group
puts all slices in phase. A tone above the LO appears at negative frequency in I + jQ.

The duty cycle of clk2x sets the widths of the four LO phases, because the divider uses both of its edges. At
49% the I and Q gains differ by 0.26 dB and the image is 36.4 dB down (lo_phases bench, tt, schematic, in
the CI run named under Results).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: lnta, mixer, phase_select, tia, lo_generator, phase_decoder, bias |
| spice/ | the unit slice and the receiver above the leaf cells |
| layout/ | the Magic script that draws the slice, and the KLayout script that pictures it |
| benches/ | ngspice decks, one a bench |
| musaro/ | measurement code and the benches' post scripts |
| tests/ | pytest tests, self-written cases in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configurations (the receiver, and the drawn slice), the locked limits and the pending list |
| doc/ | design review, design notes |

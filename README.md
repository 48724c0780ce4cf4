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
49% the I and Q gains differ by 0.26 dB and the image is 36.7 dB down (lo_phases bench, tt, schematic).

## Results

RESULTS_TABLE

## Setting up and running

The tools (ngspice, xschem, the SKY130 PDK under `$PDK_ROOT`, and `signoff`) are those of the project's
machine image. On a fresh machine, from the repository root:

```
python3 -m pip install -r requirements.txt && make typical
make test
```

The first command netlists every schematic and runs the conversion bench at the typical corner. The second
runs the measurement tests. CI (`.ci/run`) installs the Python packages, builds the netlists, runs `make test`
and then `signoff run` on every configuration in signoff/, and prints signoff/pending.

`signoff` is the project's sign-off tool and is needed to run the benches at their corners. The last line of
`signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on signoff/pending, which lists what is not met or not built yet, with its figure and reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: lnta, mixer, phase_select, tia, lo_generator, phase_decoder, bias |
| spice/ | the unit slice and the receiver above the leaf cells |
| benches/ | ngspice decks, one a bench |
| musaro/ | measurement code and the benches' post scripts |
| tests/ | pytest tests, self-written cases in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |

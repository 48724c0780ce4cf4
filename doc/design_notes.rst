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

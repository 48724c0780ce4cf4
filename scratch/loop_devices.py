# threshold actuator
cap("C_clock_couple", "clk2x", "clock_gate", 7, 7, "about 100 fF, 5x the inverter gate")
res("R_clock_bias", "balance", "clock_gate", 0.35, 12.5, "13k: 1.5 ns with the coupling, 60 mV of ripple on balance")

# averages of the first bank
res("R_sense0", "lo0", "sense_i", 0.35, 5.7, "6k a line, 2% of the lo power")
res("R_sense2", "lo2", "sense_i", 0.35, 5.7, "6k a line, 2% of the lo power")
res("R_sense1", "lo1", "sense_q", 0.35, 5.7, "6k a line, 2% of the lo power")
res("R_sense3", "lo3", "sense_q", 0.35, 5.7, "6k a line, 2% of the lo power")
cap("C_sense_i", "sense_i", "vss", 14, 14, "0.4 pF, 20 mV of ripple at the pair")
cap("C_sense_q", "sense_q", "vss", 14, 14, "0.4 pF, 20 mV of ripple at the pair")
res("R_average_i", "sense_i", "average_i", 0.35, 4, "4k into the pair's 0.35 pF")
res("R_average_q", "sense_q", "average_q", 0.35, 4, "4k into the pair's 0.35 pF")
cap("C_average_i", "average_i", "vss", 4, 4, "small, the pair's gate dominates")
cap("C_average_q", "average_q", "vss", 4, 4, "small, the pair's gate dominates")
mos("n", "MN_equalize_sense", "sense_i", "lo_reset", "sense_q", "vss", 4, 0.15, why="well under the 3k of the sense node")
res("R_equalize_delay", "lo_reset", "equalize_late", 0.35, 28, "30k")
cap("C_equalize_delay", "equalize_late", "vss", 20, 20, "0.84 pF, 25 ns: the input stays equal 10 ns after release")
mos("n", "MN_equalize_average", "average_i", "equalize_late", "average_q", "vss", 4, 0.15, why="as the sense switch")

# bias
mos("n", "MN_bias_diode", "bias_n", "bias_n", "vss", "vss", 2, 2, why="long, for a quiet bias")
mos("n", "MN_bias_wide", "bias_p", "bias_n", "bias_source", "vss", 8, 2, why="4x the diode")
res("R_bias", "bias_source", "vss", 0.35, 15, "16k, 7 uA at tt")
mos("p", "MP_bias_diode", "bias_p", "bias_p", "vdd", "vdd", 2, 1, why="1:1 mirror")
mos("p", "MP_bias_mirror", "bias_n", "bias_p", "vdd", "vdd", 2, 1, why="1:1 mirror")
mos("p", "MP_start_pull", "bias_start", "vss", "vdd", "vdd", 0.42, 10, why="weak, about 1 uA")
mos("n", "MN_start_sense", "bias_start", "bias_n", "vss", "vss", 1, 0.5, why="holds the kick off once biased")
mos("n", "MN_start_kick", "bias_p", "bias_start", "vss", "vss", 0.42, 0.5, why="pulls bias_p at zero current")

# integrator
mos("p", "MP_tail", "tail", "bias_p", "vdd", "vdd", 24, 1, why="12x the bias, 62 uA at tt, near triode at slow")
mos("p", "MP_input_i", "balance", "average_i", "tail", "vdd", 100, 1, nf=10, why="100 um2 for 0.8 mV sigma, weak inversion")
mos("p", "MP_input_q", "load_q", "average_q", "tail", "vdd", 100, 1, nf=10, why="100 um2 for 0.8 mV sigma, weak inversion")
mos("n", "MN_load_q", "load_q", "load_q", "vss", "vss", 5, 3, why="0.4 V overdrive keeps its share of the offset small")
mos("n", "MN_mirror_q", "balance", "load_q", "vss", "vss", 5, 3, why="0.4 V overdrive keeps its share of the offset small")
cap("C_integrator", "balance", "vss", 23, 23, "1.1 pF, 12% overshoot at 1.2 GHz")

# mid-range hold
mos("n", "MN_replica", "balance_mid", "balance_mid", "replica_foot", "vss", 2, 0.15, why="same size as MN_clock_in")
mos("n", "MN_replica_enable", "replica_foot", "lo_reset", "vss", "vss", 10, 0.15, why="on in reset only, drops under 10 mV")
mos("p", "MP_replica", "balance_mid", "balance_mid", "vdd", "vdd", 5.5, 0.15, why="same size as MP_clock_in")
cap("C_mid", "balance_mid", "vss", 16, 16, "0.5 pF, takes the coupling charge in reset")
mos("n", "MN_hold", "balance", "lo_reset", "balance_mid", "vss", 6, 0.15, why="620 ohm, 0.7 ns with C_integrator")

op
.include /work/wt_loop/build/netlist/lo_generator.spice
vdd vdd 0 {vdd}
vclk clk2x 0 0
vres lo_reset 0 0
vmode cartesian 0 0
xlo clk2x lo_reset cartesian lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c vdd 0 lo_generator
vforce xlo.balance 0 0.9
vi xlo.average_i 0 0.42
vq xlo.average_q 0 0.42
.control
op
print v(xlo.tail) v(xlo.bias_start) i(vforce)
print @m.xlo.xmp_tail.msky130_fd_pr__pfet_01v8[id] @m.xlo.xmp_bias_diode.msky130_fd_pr__pfet_01v8[id] @m.xlo.xmp_bias_mirror.msky130_fd_pr__pfet_01v8[id] @m.xlo.xmp_start_pull.msky130_fd_pr__pfet_01v8[id]
print @m.xlo.xmp_input_i.msky130_fd_pr__pfet_01v8[gm] @m.xlo.xmp_tail.msky130_fd_pr__pfet_01v8[vds] @m.xlo.xmp_tail.msky130_fd_pr__pfet_01v8[vdsat] @m.xlo.xmn_mirror_q.msky130_fd_pr__nfet_01v8[gm]
.endc
.end

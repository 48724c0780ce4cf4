* musaro unit slice

* rf feedback and cmfb control are pins so the stability bench can open them
.subckt slice rx_p rx_n fb_p fb_n cm_out cm_ctl rx2_p rx2_n fb2_p fb2_n cm2_out cm2_ctl
+ lo0 lo1 lo2 lo3 lo0_c lo1_c lo2_c lo3_c sel0 sel1 sel2 sel3 i_p q_p i_n q_n cartesian vcm vdd vss
xlnta rx_p rx_n fb_p fb_n lnta_p lnta_n cm_out cm_ctl vcm vdd vdd vss lnta
xlnta2 rx2_p rx2_n fb2_p fb2_n lnta2_p lnta2_n cm2_out cm2_ctl vcm cartesian vdd vss lnta
xmix lnta_p lnta_n lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vss mixer

* second input a quarter period later, lo3 first, so it lands at +j in the frame of the weight
xmix2 lnta2_p lnta2_n lo3_c lo0_c lo1_c lo2_c bb0 bb1 bb2 bb3 vss mixer
xsel bb0 bb1 bb2 bb3 sel0 sel1 sel2 sel3 i_p q_p i_n q_n vss phase_select
.ends slice

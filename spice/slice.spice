* musaro unit slice

* rf feedback and cmfb control are pins so the stability bench can open them
.subckt slice rx_p rx_n fb_p fb_n cm_out cm_ctl lo0 lo1 lo2 lo3 sel0 sel1 sel2 sel3
+ i_p q_p i_n q_n vcm vdd vss
xlnta rx_p rx_n fb_p fb_n lnta_p lnta_n cm_out cm_ctl vcm vdd vss lnta
xmix lnta_p lnta_n lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vss mixer
xsel bb0 bb1 bb2 bb3 sel0 sel1 sel2 sel3 i_p q_p i_n q_n vss phase_select
.ends slice

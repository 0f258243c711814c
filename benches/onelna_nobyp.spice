* onelna without its bypass path, the reference of the cost benches

* The top cell of spice/onelna.spice without lna_bypass and Lbyp, line for
* line. Keep it in step with that file.
.subckt onelna_nobyp rfin rfout vdd vss pd vdd_d core_off sw_on pd_lv

xlb rfin in vss lna_coil l={lb_l} q={lb_q} cturn={lb_cturn}
xle e1 vss vss lna_coil l={le_l} q={le_q} cturn={le_cturn}
xlc vrf c2 vss lna_coil l={lc_l} q={lc_q} cturn={lc_cturn}

xcore in e1 c2 rfout vb1 vb2 vc3 vdd vrf vss lna_core
xbias vdd vss bias_pd vb1 vb2 vc3 lna_bias

xshift vdd vdd_d vss pd core_off sw_on bias_pd sw sw_b pd_lv lna_shift

cw_vb1 vb1 vss 10f
.ends onelna_nobyp

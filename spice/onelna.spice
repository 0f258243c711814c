* onelna: 6.905 to 7.065 GHz LNA, core, bias, bypass path and lumped coils

* coil values, shared with the coil bench
* Lb tunes out C and Cin at 6.985 GHz, Le sets Re(Zin) = wT_eff Le near 50 ohm,
* Lc with Cout matches 50 ohm up to R'L of about 165 ohm.
* Le sits under the 50 ohm value at tt. That centres the match between ss_hot
* and ff_cold and raises Gm, tuned against the extracted core.
* Each value holds the lead inside lna_core that the capacitance-only
* extraction cannot model (printed by layout/lna_core.py): in to Cin 0 pH,
* e1 to Q1's emitters 28 pH (mean of the ten paths, 19 to 38 pH), c2 to Q2's
* collectors 68 pH. The coils themselves are then 1.10, 0.142 and 1.38 nH.
* The 4 pH out lead and the 2 pH vrf lead are left out.
* Lc and Cout put the gain peak at 6.2 to 6.9 GHz, never more than 0.6 dB
* above the band centre (extracted, every corner), and Lc returns to vrf, the
* local RF ground inside lna_core.
.param lb_l=1.10n lb_q=12 lb_cturn=20f
.param le_l=0.17n le_q=9.5 le_cturn=10f
.param lc_l=1.45n lc_q=11.5 lc_cturn=25f
.param lbyp_l=2n lbyp_q=10 lbyp_cturn=20f

.subckt onelna rfin rfout vdd vss pd vdd_d core_off sw_on pd_lv

xlb rfin in vss lna_coil l={lb_l} q={lb_q} cturn={lb_cturn}
xle e1 vss vss lna_coil l={le_l} q={le_q} cturn={le_cturn}
xlc vrf c2 vss lna_coil l={lc_l} q={lc_q} cturn={lc_cturn}

xcore in e1 c2 rfout vb1 vb2 vc3 vdd vrf vss lna_core
xbias vdd vss bias_pd vb1 vb2 vc3 lna_bias

* bypass mode
xshift vdd vdd_d vss pd core_off sw_on bias_pd sw sw_b pd_lv lna_shift
xbyp in rfout lbyp_a lbyp_b sw sw_b vdd vss lna_bypass
xlbyp lbyp_a lbyp_b vss lna_coil l={lbyp_l} q={lbyp_q} cturn={lbyp_cturn}

* bypass lines, estimates for the schematic of lna_bypass beside lna_core's
* in and out pins, and the short leads to Lbyp
cw_byp_in in vss 5f
cw_byp_out rfout vss 5f
cw_byp_la lbyp_a vss 5f
cw_byp_lb lbyp_b vss 5f

* vb1 line between the cells, an estimate
* The wiring inside lna_core and lna_bias comes from their extracted netlists.
cw_vb1 vb1 vss 10f
.ends onelna

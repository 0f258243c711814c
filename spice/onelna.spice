* onelna: 6.905 to 7.065 GHz LNA, core, bias and lumped coils

* coil values, shared with the coil bench
* Lb tunes out C and Cin at 6.985 GHz, Le sets Re(Zin) = wT_eff Le near 50 ohm,
* Lc with Cout matches 50 ohm up to R'L of about 150 ohm.
.param lb_l=1.22n lb_q=12 lb_cturn=20f
.param le_l=0.201n le_q=9.5 le_cturn=10f
.param lc_l=1.75n lc_q=11.5 lc_cturn=25f

.subckt onelna rfin rfout vdd vss pd

xlb rfin in vss lna_coil l={lb_l} q={lb_q} cturn={lb_cturn}
xle e1 vss vss lna_coil l={le_l} q={le_q} cturn={le_cturn}
xlc vdd c2 vss lna_coil l={lc_l} q={lc_q} cturn={lc_cturn}

xcore in e1 c2 rfout vb1 vb2 vc3 vdd vss lna_core
xbias vdd vss pd vb1 vb2 vc3 lna_bias

* wire loads, estimates
cw_in in vss 20f
cw_c2 c2 vss 15f
cw_vb1 vb1 vss 10f
.ends onelna

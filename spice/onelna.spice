* onelna: 6.905 to 7.065 GHz LNA, core, bias and lumped coils
.subckt onelna rfin rfout vdd vss pd

xlb rfin in vss lna_coil l=1.2n q=12
xle e1 vss vss lna_coil l=0.28n q=9.5
xlc vdd c2 vss lna_coil l=2.9n q=11.5

xcore in e1 c2 rfout vb1 vb2 vc3 vdd vss lna_core
xbias vdd vss pd vb1 vb2 vc3 lna_bias

* wire loads, estimates
cw_in in vss 20f
cw_c2 c2 vss 15f
cw_vb1 vb1 vss 10f
.ends onelna

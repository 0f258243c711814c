* lna_bias_plain: resistor-fed base bias, the reference for the replica loop
.subckt lna_bias_plain vdd vss pd vb1 vb2 vc3

* diode replica and its reference, Ic1 = 5.53 mA at tt
* The reference is set so that Q1's idle current at tt equals that of lna_bias.
* The diode runs at about three times Q1's current density, because Q1's base
* current drops about 44 mV across Riso and Rfeed on its way to b1.
xmpref ref_top pd vdd vdd sg13_hv_pmos w=80u l=0.45u ng=8
xrref ref_top diode vss rppd w=2u l=10.53u
xqd diode diode vss vss npn13G2 Nx=1

* isolation resistor, about 4 kohm
* Sized as a resistor-fed LNA usually is, a few kohm: 80 times the 50 ohm input,
* so the diode and the bias line neither load the match nor add noise at RF.
xriso diode vb1 vss rppd w=0.5u l=7.7u

* vb2 = 0.9 vdd, as in lna_bias
xmpb2 vb2_top pd vdd vdd sg13_hv_pmos w=80u l=0.45u ng=8
xrbt vb2_top vb2 vss rppd w=2u l=7.2u
xrbb vb2 vss vss rppd w=2u l=78u
xcb2 vb2 vss cap_cmim w=58u l=58u

* load of the core's replica collector, as in lna_bias
* Nothing reads vc3 here. It is loaded as lna_bias loads it, so that lna_core
* stays exactly the drawn core, and its replica current counts in the power.
xrc vdd vc3 vss rppd w=2u l=11.2u

* pd pull-downs
xmnb1 vb1 pd vss vss sg13_hv_nmos w=2u l=0.45u
xmnb2 vb2 pd vss vss sg13_hv_nmos w=2u l=0.45u
.ends lna_bias_plain

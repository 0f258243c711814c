* lna_bias: replica loop OTA, references and power-down
.subckt lna_bias vdd vss pd vb1 vb2 vc3

* replica load
xrc vdd vc3 vss rppd w=2u l=8.6u

* vref = 0.7 vdd
xmpref vref_top pd vdd vdd sg13_hv_pmos w=4u l=0.45u
xrrt vref_top vref vss rppd w=0.5u l=52u
xrrb vref vss vss rppd w=0.5u l=121u

* vb2 = 0.9 vdd
xmpb2 vb2_top pd vdd vdd sg13_hv_pmos w=10u l=0.45u
xrbt vb2_top vb2 vss rppd w=2u l=6.9u
xrbb vb2 vss vss rppd w=2u l=62u
xcb2 vb2 vss cap_cmim w=58u l=58u

* tail bias
xmptl tail_top pd vdd vdd sg13_hv_pmos w=4u l=0.45u
xrtl tail_top ntail vss rppd w=0.5u l=23u
xmtd ntail ntail vss vss sg13_hv_nmos w=10u l=2u

* 5T OTA: vc3 non-inverting, vref inverting, out vb1
xmt tail ntail vss vss sg13_hv_nmos w=10u l=2u
xm1 d1 vc3 tail vss sg13_hv_nmos w=20u l=1u
xm2 vb1 vref tail vss sg13_hv_nmos w=20u l=1u
xm3 d1 d1 vdd vdd sg13_hv_pmos w=10u l=2u
xm4 vb1 d1 vdd vdd sg13_hv_pmos w=10u l=2u
xcc vb1 vss cap_cmim w=160u l=160u

* pd pull-downs
xmnb1 vb1 pd vss vss sg13_hv_nmos w=2u l=0.45u
xmnb2 vb2 pd vss vss sg13_hv_nmos w=2u l=0.45u
xmntl ntail pd vss vss sg13_hv_nmos w=2u l=0.45u
.ends lna_bias

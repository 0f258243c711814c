* lna_bias: replica loop OTA, references and power-down
.subckt lna_bias vdd vss pd vb1 vb2 vc3

* replica load, Icq = 15 (vdd - vref) / Rc = 5.5 mA at tt
xrc vdd vc3 vss rppd w=2u l=11.2u

* vref = 0.7 vdd at 27 C, about 100 uA
* xrrt is rsil (4.9 kohm) over an rppd xrrb (12.4 kohm), so vdd - vref and with
* it Icq rise with temperature (+14% at ss_hot, -10% at ss_cold) and hold gm at
* hot. xrrt is shortened by the on resistance of xmpref (about 0.45 kohm at tt).
xmpref vref_top pd vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2
xrrt vref_top vref vss rsil w=0.5u l=364u
xrrb vref vss vss rppd w=0.5u l=24.2u

* vb2 = 0.9 vdd
* The unloaded ratio is 0.904, so that Q2's base current through the 1 kohm
* Thevenin resistance brings vb2 to 0.9 vdd at tt.
xmpb2 vb2_top pd vdd vdd sg13_hv_pmos w=80u l=0.45u ng=8
xrbt vb2_top vb2 vss rppd w=2u l=7.2u
xrbb vb2 vss vss rppd w=2u l=78u
xcb2 vb2 vss cap_cmim w=58u l=58u

* tail bias, 160 uA at tt
xmptl tail_top pd vdd vdd sg13_hv_pmos w=10u l=0.45u
xrtl tail_top ntail vss rppd w=0.5u l=44u
xmtd ntail ntail vss vss sg13_hv_nmos w=20u l=1u ng=2
xmt tail ntail vss vss sg13_hv_nmos w=80u l=1u ng=8

* 5T OTA: vc3 non-inverting, vref inverting, out vb1
* The pair runs near weak inversion because the OTA sources Q1's and Q3's base
* current, and the input offset that takes must stay small (12.5 mV at ss_hot).
xm1 d1 vc3 tail vss sg13_hv_nmos w=200u l=0.5u ng=10
xm2 vb1 vref tail vss sg13_hv_nmos w=200u l=0.5u ng=10
xm3 d1 d1 vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4
xm4 vb1 d1 vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4

* Cc, the dominant pole, 60 pF
* Eight units, because the kit allows at most 5,625 um2 in one MIM (MIM.g).
xcc1 vb1 vss cap_cmim w=70.7u l=70.7u
xcc2 vb1 vss cap_cmim w=70.7u l=70.7u
xcc3 vb1 vss cap_cmim w=70.7u l=70.7u
xcc4 vb1 vss cap_cmim w=70.7u l=70.7u
xcc5 vb1 vss cap_cmim w=70.7u l=70.7u
xcc6 vb1 vss cap_cmim w=70.7u l=70.7u
xcc7 vb1 vss cap_cmim w=70.7u l=70.7u
xcc8 vb1 vss cap_cmim w=70.7u l=70.7u

* pd pull-downs
xmnb1 vb1 pd vss vss sg13_hv_nmos w=2u l=0.45u
xmnb2 vb2 pd vss vss sg13_hv_nmos w=2u l=0.45u
xmntl ntail pd vss vss sg13_hv_nmos w=2u l=0.45u
.ends lna_bias

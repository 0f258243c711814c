* The cells of bench stab
* lna_core
.subckt lna_core in e1 c2 out vb1 vb2 vc3 vdd vss
.ends
* lna_bias
.subckt lna_bias vdd vss pd vb1 vb2 vc3
.ends

* two cascode instances and one input instance, as the extraction writes them
.subckt lna_core in e1 c2 out vb1 vb2 vc3 vdd vss
X1 e2 b1 e1 vss npn13g2 nx=3
X2 c2 well_a e2 vss npn13g2 nx=10
X3 c2 well_b e2 vss npn13g2 nx=10
X4 well_a vss cap_cmim l=20.8u w=20.8u
.ends lna_core

* lna_core: npn13G2 cascode with its scaled replica
.subckt lna_core in e1 c2 out vb1 vb2 vc3 vdd vss

* input: dc block, base feed, Cex
xcin in b1 cap_cmim w=23u l=23u
xcex b1 e1 cap_cmim w=26u l=26u
xrfeed vb1 b1 vss rsil w=0.5u l=143u

* Q1, 24 emitters
xq1a e2 b1 e1 vss npn13G2 Nx=8
xq1b e2 b1 e1 vss npn13G2 Nx=8
xq1c e2 b1 e1 vss npn13G2 Nx=8

* Q2 cascode
xq2a c2 vb2 e2 vss npn13G2 Nx=8
xq2b c2 vb2 e2 vss npn13G2 Nx=8
xq2c c2 vb2 e2 vss npn13G2 Nx=8
xrb2 vb2 b2x vss rsil w=2u l=5.7u
xcb2 b2x vss cap_cmim w=36u l=36u

* output
xcout c2 out cap_cmim w=17u l=17u
xcdec vdd vss cap_cmim w=58u l=58u

* replica, 1/12 of Q1
xrrep vb1 b3 vss rsil w=0.5u l=1716u
xcrep vb1 b3 cap_cmim w=26u l=26u
xq3 c3 b3 e3 vss npn13G2 Nx=2
xre3 e3 vss vss rsil w=2u l=1.3u
xq4 vc3 vb2 c3 vss npn13G2 Nx=2
.ends lna_core

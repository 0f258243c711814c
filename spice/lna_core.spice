* lna_core: npn13G2 cascode with its scaled replica
.subckt lna_core in e1 c2 out vb1 vb2 vc3 vdd vss

* input: dc block, base feed, Cex
xcin in b1 cap_cmim w=36u l=36u
* Cex sets C = Cpi + Cex, hence fT_eff, Gm and the input match
xcex b1 e1 cap_cmim w=16u l=16u
xrfeed vb1 b1 vss rsil w=0.5u l=143u

* Q1, 30 emitters
* Ten instances rather than three, because the kit draws HBT mismatch per
* instance. Averaging Q1 over ten cuts the spread of Ic1 against the replica.
xq1a e2 b1 e1 vss npn13G2 Nx=3
xq1b e2 b1 e1 vss npn13G2 Nx=3
xq1c e2 b1 e1 vss npn13G2 Nx=3
xq1d e2 b1 e1 vss npn13G2 Nx=3
xq1e e2 b1 e1 vss npn13G2 Nx=3
xq1f e2 b1 e1 vss npn13G2 Nx=3
xq1g e2 b1 e1 vss npn13G2 Nx=3
xq1h e2 b1 e1 vss npn13G2 Nx=3
xq1i e2 b1 e1 vss npn13G2 Nx=3
xq1j e2 b1 e1 vss npn13G2 Nx=3

* Q2 cascode, Q1's size so that Q4 gives Q3 Q1's Vce
xq2a c2 vb2 e2 vss npn13G2 Nx=10
xq2b c2 vb2 e2 vss npn13G2 Nx=10
xq2c c2 vb2 e2 vss npn13G2 Nx=10
* Rb2 damps Q2's base against the inductance of the vb2 feed
xrb2 vb2 b2x vss rsil w=4u l=4.45u
xcb2 b2x vss cap_cmim w=36u l=36u

* output
* Rdamp across Lc brings the collector's own resistance down to R'L (about
* 150 ohm), so that rfout looks like 50 ohm
xrdamp vdd c2 vss rppd w=4u l=3.28u
xcout c2 out cap_cmim w=15u l=15u
xcdec vdd vss cap_cmim w=58u l=58u

* replica, 1/15 of Q1
xrrep vb1 b3 vss rsil w=0.5u l=2163.7u
xcrep vb1 b3 cap_cmim w=26u l=26u
* Two Nx=1 instances, because the kit draws its HBT mismatch as one area
* factor per instance whatever Nx is.
xq3a c3 b3 e3 vss npn13G2 Nx=1
xq3b c3 b3 e3 vss npn13G2 Nx=1
xre3 e3 vss vss rsil w=4u l=1.11u
xq4 vc3 vb2 c3 vss npn13G2 Nx=2
.ends lna_core

* lna_core: npn13G2 cascode with its scaled replica
.subckt lna_core in e1 c2 out vb1 vb2 vc3 vdd vrf vss

* input: dc block, base feed, Cex
xcin in b1 cap_cmim w=36u l=36u
* Cex sets C = Cpi + Cex, hence fT_eff, Gm and the input match
xcex b1 e1 cap_cmim w=15.3u l=15.3u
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
* Each instance has its own Rb2 and Cb2 (30 ohm, 0.65 pF, 10 ohm and 1.94 pF
* in all), drawn at its base. The extraction cannot see the inductance of a
* lead between a base and its damping, and 50 pH there takes K below 1.
xq2a c2 b2a e2 vss npn13G2 Nx=10
xrb2a vb2 b2a vss rsil w=2u l=7.32u
xcb2a b2a vss cap_cmim w=20.8u l=20.8u
xq2b c2 b2b e2 vss npn13G2 Nx=10
xrb2b vb2 b2b vss rsil w=2u l=7.32u
xcb2b b2b vss cap_cmim w=20.8u l=20.8u
xq2c c2 b2c e2 vss npn13G2 Nx=10
xrb2c vb2 b2c vss rsil w=2u l=7.32u
xcb2c b2c vss cap_cmim w=20.8u l=20.8u

* output
* Rdamp across Lc brings the collector's own resistance down to about 190
* ohm, a little above the 165 ohm that Cout matches to 50 ohm, which buys
* 0.5 dB of gain at ss_hot for S22 still under -15 dB.
* Rdamp and Lc return to vrf, the output network's local RF ground.
xrdamp vrf c2 vss rppd w=4u l=4u
xcout c2 out cap_cmim w=14u l=14u

* local RF ground
* Rsup (5 ohm) parts vrf from the vdd pin, so that whatever lead feeds the
* pin, vrf sees it only through 5 ohm: 28 mV of Q2's headroom at 5.5 mA.
* Cdec (5 pF) keeps vrf low above the band. The three damped units (6.7 pF
* in series with 12 ohm each: 20 pF and 4 ohm) take vrf's impedance below
* the band, where Cdec alone would ring with the lead, to about 4 to 12 ohm,
* resistive, for supply leads of 1 pH to 2 nH. Units of 67 um stay within the
* MIM area rule.
xrsup vdd vrf vss rsil w=10u l=5.86u
xcdec vrf vss cap_cmim w=58u l=58u
xcdd1 vrf d1 cap_cmim w=67u l=67u
xrdd1 d1 vss vss rsil w=4u l=5.57u
xcdd2 vrf d2 cap_cmim w=67u l=67u
xrdd2 d2 vss vss rsil w=4u l=5.57u
xcdd3 vrf d3 cap_cmim w=67u l=67u
xrdd3 d3 vss vss rsil w=4u l=5.57u

* replica, 1/15 of Q1
* Rrep is 15 series units of Rfeed's own size, so the ratio is a unit count
* and the layout can interdigitate both in one array.
xrrep1 vb1 r1 vss rsil w=0.5u l=143u
xrrep2 r1 r2 vss rsil w=0.5u l=143u
xrrep3 r2 r3 vss rsil w=0.5u l=143u
xrrep4 r3 r4 vss rsil w=0.5u l=143u
xrrep5 r4 r5 vss rsil w=0.5u l=143u
xrrep6 r5 r6 vss rsil w=0.5u l=143u
xrrep7 r6 r7 vss rsil w=0.5u l=143u
xrrep8 r7 r8 vss rsil w=0.5u l=143u
xrrep9 r8 r9 vss rsil w=0.5u l=143u
xrrep10 r9 r10 vss rsil w=0.5u l=143u
xrrep11 r10 r11 vss rsil w=0.5u l=143u
xrrep12 r11 r12 vss rsil w=0.5u l=143u
xrrep13 r12 r13 vss rsil w=0.5u l=143u
xrrep14 r13 r14 vss rsil w=0.5u l=143u
xrrep15 r14 b3 vss rsil w=0.5u l=143u
xcrep vb1 b3 cap_cmim w=26u l=26u
* Two Nx=1 instances, because the kit draws its HBT mismatch as one area
* factor per instance whatever Nx is.
xq3a c3 b3 e3a vss npn13G2 Nx=1
xq3b c3 b3 e3b vss npn13G2 Nx=1
* Re3 = 15 Rdc(Le) = 3.53 ohm at 0.17 nH, split so that each Q3 has its own half
* (7.06 ohm). Two devices on the same nets would be merged by LVS into one,
* with one mismatch draw.
xre3a e3a vss vss rsil w=2u l=0.74u
xre3b e3b vss vss rsil w=2u l=0.74u
xq4 vc3 vb2 c3 vss npn13G2 Nx=2
.ends lna_core

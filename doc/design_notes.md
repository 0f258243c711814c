# Design notes

## Feasibility

Before sizing anything else we checked the operating window of the architecture (How it works, and
finding F1 of the design review) on the core and its three coils with an ideal bias block. The decks
live in benches/feasibility/ and run with plain ngspice and explicit corner libraries. The stand-in
bias in ideal_bias.cir keeps the real Rc and the replica, so Icq follows supply and resistor corners
as it does in the product, but vb1 and vb2 are stiff and make no noise.

The commands, from any scratch folder (ROOT is the project root):

```
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
export PDK=ihp-sg13g2
ngspice -b $ROOT/benches/feasibility/noise_ss_hot.sp
ngspice -b $ROOT/benches/feasibility/tran_ff_cold.sp
ngspice -b $ROOT/benches/feasibility/twotone_tt.sp
python3 $ROOT/benches/feasibility/sweep_cex.py 10 13 16 19 22 26
python3 $ROOT/benches/feasibility/stab_wiring.py 1p:1p 0.3n:20p 1n:20p 0.3n:40p 1n:40p 1n:20p:0.001 1p:50p
```

The first cut (24 emitters as 3 x Nx=8, Cex of 26 um, Lb 1.2 nH, Le 0.28 nH, Lc 2.9 nH, Rc 8.6 um
long) was run through the same two decks with its own netlists and Rc, and then the chosen design.
The chosen column is the core as sized here, with Q1 as 3 x Nx=10 and Icq of 5.8 mA. Q1 was later
split into ten Nx=3 instances and Icq cut to 5.47 mA for the power spread (see Bias, Mismatch).

| ideal bias | first cut | chosen |
|---|---|---|
| Q1 and Q2 | 24 emitters each | 30 emitters each (3 x Nx=10) |
| Cex | 1.01 pF (26 um) | 0.38 pF (16 um) |
| NF at ss_hot, worst in band | 6.36 dB | 2.61 dB |
| Ic1 at ss_hot | 4.99 mA | 5.00 mA |
| gain at ff_cold, -40 dBm | 14.83 dB | 15.90 dB |
| gain drop at -19 dBm, ff_cold | 0.025 dB | 0.040 dB |
| Ic1 fundamental at -19 dBm, ff_cold | 3.0 mA of 6.88 mA | 5.2 mA of 6.76 mA |
| Ic1 mean at -19 dBm, ff_cold | 7.09 mA | 7.43 mA |
| Vce2 at -19 dBm, ff_cold | 0.72 to 1.34 V | 0.60 to 1.44 V |

The first cut misses the 4 dB noise row by more than 2 dB. Its Gm was also lower than planned
(35 mS at tt against 41 mS, so C was nearer 1.45 pF than 1.25 pF), but the main cause is one the
architecture's noise expression leaves out. Cex sits across the external base and emitter, while
the base resistances (rbx, rbi, rbp) and re are inside the device. The signal reaches the intrinsic
junction only through the share of the input current that does not flow in Cex, whereas the noise
voltage of rb and re drops mostly across the intrinsic junction. Their noise is therefore raised by
about (C/Cpi)^2 over the rb/Rs of the textbook. The table shows the parts of F - 1 at 6.985 GHz
from ngspice's per-device noise summary (`noise v(rfout) vsrc lin 1 6.985g 6.985g 1`, then
`print all` in the noise1 plot, each square divided by the source's share), on the full netlists
with the real bias.

| part of F - 1 | first cut, tt | first cut, ss_hot | chosen, tt | chosen, ss_hot |
|---|---|---|---|---|
| Q1 base resistances | 0.85 | 1.57 | 0.12 | 0.21 |
| Q1 collector shot noise | 0.52 | 1.37 | 0.12 | 0.25 |
| Q1 emitter resistance | 0.18 | 0.31 | 0.03 | 0.04 |
| Lb | 0.09 | 0.11 | 0.09 | 0.11 |
| Rfeed | 0.04 | 0.04 | 0.05 | 0.04 |
| Rdamp | | | 0.03 | 0.05 |
| all, as NF | 4.41 dB | 6.59 dB | 1.75 dB | 2.58 dB |

The sweep below holds the product's output network and retunes Lb and Le at each Cex for a match at
tt (Newton steps on S11). NF falls steeply as Cex shrinks, because fT_eff rises and the share of C
that is intrinsic Cpi grows.

| Cex | Lb | Le | NF ss_hot | gain ff_cold | drop at -19 dBm | Ic1 fundamental | Vce2 max |
|---|---|---|---|---|---|---|---|
| 10 um, 0.15 pF | 1.84 nH | 0.113 nH | 1.92 dB | 20.6 dB | 0.041 dB | 9.1 mA | 1.72 V |
| 13 um, 0.25 pF | 1.56 nH | 0.148 nH | 2.17 dB | 18.4 dB | 0.040 dB | 7.0 mA | 1.57 V |
| 16 um, 0.38 pF | 1.33 nH | 0.188 nH | 2.70 dB | 16.3 dB | 0.036 dB | 5.5 mA | 1.46 V |
| 19 um, 0.54 pF | 1.13 nH | 0.235 nH | 3.48 dB | 14.2 dB | 0.032 dB | 4.3 mA | 1.37 V |
| 22 um, 0.73 pF | 0.97 nH | 0.287 nH | 4.45 dB | 12.4 dB | 0.026 dB | 3.5 mA | 1.31 V |
| 26 um, 1.01 pF | 0.78 nH | 0.364 nH | 5.90 dB | 10.2 dB | 0.013 dB | 2.7 mA | 1.25 V |

Linearity at -19 dBm does not bind the way the architecture expected. Because vb1 is a stiff source,
the exponential of Q1 raises its mean current under drive (6.76 to 7.43 mA at ff_cold) instead of
clipping it, so the gain drops by only 0.04 dB even with a fundamental of 0.77 Icq. Two tones of
-30 dBm at 6.945 and 7.025 GHz give an IIP3 of +1.6 dBm at tt on transistors (twotone_tt.sp). What
limits the drive is the collector swing against the Vce rows, and that is set by the output load.

We therefore chose:

- Q1 and Q2 of 30 emitters each. The largest N1 gives the lowest rb and re and the largest Cpi, so the
  least Cex for a given C. The replica ratio becomes N = 15.
- Cex of 16 um (0.38 pF), so C is about 0.88 pF and Gm is 58 mS at tt (46 mS at ss_hot, 72 mS at
  ff_cold), not the architecture's 41 mS. NF stays near 1.8 dB at tt and 2.6 dB at ss_hot, which is
  the architecture's noise budget, with the collector swing still inside the Vce rows at every corner.
  Smaller Cex would gain little noise and push Vce2 past 1.6 V at ff_cold.
- Icq of 5.8 mA at tt (Rc of 10.54 um, 1.40 kohm). More current helps noise only slightly at fixed Gm
  (6.3 mA moved NF by under 0.05 dB in a scratch run with ideal bias) and costs 0.9 mW.

## Core and coils

Q1 is driven at its base through Cin and Lb, degenerated by Le, and loaded by the Q2 cascode. Lb and
Le are chosen for a conjugate input match, Le setting Re(Zin) = wT_eff Le near 50 ohm and Lb tuning
out C and Cin. The collector node carries Lc to vdd, the damping resistor Rdamp across Lc, and Cout to
rfout.

| device | value | why |
|---|---|---|
| Q1 | 10 x npn13G2 Nx=3 | 30 emitters for the lowest rb and re, ten instances for matching to the replica |
| Q2 | 3 x npn13G2 Nx=10 | same emitter count as Q1, so Q4 gives Q3 the Vce of Q1, and less substrate capacitance at c2 |
| Cex | cap_cmim 16 x 16 um, 0.38 pF | sets fT_eff and Gm (see Feasibility) |
| Cin | cap_cmim 36 x 36 um, 1.94 pF | DC block, large so that Lb and its loss stay small |
| Rfeed | rsil 0.5 x 143 um, 1.94 kohm | base feed from vb1 |
| Rb2, Cb2 | rsil 4 x 4.45 um (10 ohm), cap_cmim 36 um | RF ground and damping at Q2's base |
| Rdamp | rppd 4 x 3.28 um, 230 ohm | brings the collector's own resistance down to R'L |
| Cout | cap_cmim 15 x 15 um, 0.34 pF | with Lc, matches 50 ohm up to R'L of 149 ohm |
| Lb | 1.22 nH, Q 12, 20 fF | input match, centred between ss_hot and ff_cold |
| Le | 0.201 nH, Q 9.5, 10 fF | Re(Zin) near 50 ohm |
| Lc | 1.75 nH, Q 11.5, 25 fF | resonates the collector node with Cout's shunt part |

### Output match

With R'L of 100 ohm and only the loss of Lc on the collector, the first cut looked like a small
resistance with a large reactance from rfout (S22 of -1.3 dB at tt). For a real match the collector's
own resistance must equal R'L, so that the Lc and Cout L-match shows 50 ohm at rfout. Cout of 0.34 pF
into 50 ohm and the 30 fF pad gives R'L = 149 ohm. On its own the collector node shows 645 ohm (Lc's
loss and Q2's output), and Rdamp brings it to 152 ohm at tt, 165 ohm at ss_hot and 138 ohm at ff_cold
(measured with Cout open and a current driving c2). Lc was then trimmed for the best S22 at the worst
corner.

With the output matched, S21 = 4 Gm^2 Rs R'L (Rc / (Rc + R'L))^2 is about Gm^2 Rs R'L. This gives
14.0 dB at tt and 11.9 dB at ss_hot, against 14.1 and 12.3 dB simulated. The collector swings by
Gm Vs (Rc || R'L), about 72 ohm times Gm Vs at ff_cold, so 0.37 V for a -19 dBm input, and Vce2 stays
between 0.60 and 1.38 V at every corner.

### Stability

The stab bench gives K of 17.7 or more from 10 MHz to 40 GHz, because the schematic has no wiring
inductance at Q2's base. With the vb2 wiring added in copies of the netlists (stab_wiring.py, at tt),
Rb2 is what holds K above 1:

| vb2 feed | lead from Rb2 and Cb2 to Q2's bases | Rb2 | K min | at |
|---|---|---|---|---|
| 1 pH | 1 pH | 10 ohm | 24.3 | 40 GHz |
| 0.3 nH | 20 pH | 10 ohm | 2.75 | 40 GHz |
| 1 nH | 20 pH | 10 ohm | 2.98 | 40 GHz |
| 0.3 nH | 40 pH | 10 ohm | 1.74 | 40 GHz |
| 1 nH | 40 pH | 10 ohm | 1.93 | 40 GHz |
| 1 nH | 20 pH | none | -0.79 | 4.2 GHz |
| 1 pH | 50 pH | 10 ohm | 0.77 | 40 GHz |

Rb2 of 10 ohm gives more margin than the first cut's 24 ohm once the lead reaches 40 pH (K of 1.74
against 1.41 with the 0.3 nH feed). The layout must place Rb2 and Cb2 at Q2's bases, with no
more than about 20 um of line between them, because the extraction keeps capacitance only and the
benches cannot see this inductance.

### Coils

The coils are lumped lna_coil models with the values in spice/onelna.spice, which the coil bench
reads as well. The loss is a ladder (Rdc, then La in series with Lb || Rb), so Q is q at 6.985 GHz and
rises above the band, and the stab bench gets no damping that a real coil lacks. The turn
capacitances (20, 10 and 25 fF, half at each end) are estimates for planar coils of these sizes. Seen
from one end they would pull Q a little below q, so the ladder is made that much better, and the coil
bench reads Q of 12, 11.5 and 9.5 at 6.985 GHz. With 30 fF on every coil and no retuning, S11, S22,
NF and K still met their rows at every corner.

### Replica sizes

N = 15 with Q3 of two emitters. Rrep is 2163.7 um of 0.5 um rsil, which is exactly 15 times Rfeed
once the contact resistance at each end (9 ohm) is counted. Re3 = 15 Rdc(Le) = 4.17 ohm, from rsil
4 x 1.11 um. Rc of 11.2 um sets Icq to 5.47 mA at tt.

### Results

The figures of this section were taken on the first sized core (Q1 of 3 x Nx=10, Icq 5.83 mA) and
are kept for the record. The present figures at every corner are in the README's table of results.

On the schematic with the real bias, from `signoff sim signoff/onelna.toml sp noise stab coil`:

| corner | S21 | S11 worst | S22 worst | NF worst | K min | B1 min |
|---|---|---|---|---|---|---|
| tt | 14.13 dB | -27.3 dB | -28.0 dB | 1.78 dB | 21.3 | 3.7e-7 |
| ss_cold | 14.12 dB | -24.9 dB | -17.5 dB | 1.69 dB | 17.9 | 4.5e-7 |
| ss_hot | 12.28 dB | -14.2 dB | -17.0 dB | 2.62 dB | 17.7 | 4.5e-7 |
| ff_cold | 15.54 dB | -13.9 dB | -17.6 dB | 1.16 dB | 22.0 | 3.0e-7 |
| ff_hot | 14.23 dB | -20.5 dB | -18.0 dB | 1.78 dB | 23.9 | 3.0e-7 |

S21 over 20 mismatch samples at tt spans 13.86 to 14.53 dB. The supply power at tt is 11.9 mW. B1 is
smallest at 10 MHz, where the output looks into Lc and the supply through Cout and |S22| is within
about 1e-7 of 1.

## Bias

The loop holds vc3 at vref = 0.7 vdd by driving vb1, so Ic3 = (vdd - vref)/Rc and Ic1 = 15 Ic3. A
5-transistor sg13_hv OTA does this, with vc3 on its non-inverting input. Its output drives vb1, which
carries the dominant pole Cc, and vb1 reaches Q1's base through Rfeed and the replica's base through
Rrep = 15 Rfeed. The loop starts by itself: with vb1 low, Q3 is off, vc3 sits at vdd and the OTA
pulls vb1 up.

| part | size | why |
|---|---|---|
| OTA pair (xm1, xm2) | sg13_hv_nmos 200/0.5 um, ng=10 | Near weak inversion, so sourcing up to 17 uA of base current costs at most 12.5 mV of offset (Ic3 within 2.5%). The short L keeps its gate capacitance off vc3. |
| mirror (xm3, xm4) | sg13_hv_pmos 40/0.5 um, ng=4 | Low Vsg keeps d1 at 0.77 V or more at ss_cold, so the pair stays saturated. |
| tail (xmt), diode (xmtd), xrtl | 80/1 um against 20/1 um, rppd 0.5 x 44 um | 160 uA at tt, 123 uA at ss_cold, 208 uA at ff_hot, about 8 times the worst base current. Tail node at 0.37 V or more. |
| Cc (xcc) | cap_cmim 200 x 200 um, 60 pF | Phase margin 65 deg at ff_cold, where the loop is fastest. 38 pF gave 62.5 deg. |
| vref divider | pmos switch 20/0.45 um, rppd 0.5 x 50.8 um over 0.5 x 121 um | About 20 uA. The top resistor is shortened by the switch's 0.45 kohm on resistance. |
| vb2 divider | pmos switch 80/0.45 um, rppd 2 x 7.2 um over 2 x 78 um, 5 pF bypass | 160 uA, Thevenin about 1 kohm. The unloaded ratio of 0.904 puts vb2 at 0.9 vdd at tt, and it stays within 15 mV of that. |
| pd switches | nmos 2/0.45 um on vb1, vb2 and ntail, and the three pmos switches | pd drives them directly, with no inverter. Leakage is 3.4 nA or less. |
| replica | Q3 of 2 x Nx=1, Q4 Nx=2, Crep 1 pF, Rrep = 15 Rfeed, Re3 = 15 Rdc(Le) | Q4 at vb2 gives Q3 the Vce of Q1 (within 2 mV) and keeps Q3's Miller capacitance off the loop. Without Crep the margin at ff_cold drops to 28 deg. |

Bias currents at tt are 0.36 mA in the replica, 0.20 mA in the OTA, 0.16 mA in the vb2 divider and
0.02 mA in the vref divider.

The loop bench opens vb1 at the port between lna_bias and lna_core and uses Middlebrook's double
injection (a series voltage source and a shunt current source, two .ac runs), so both sides stay
loaded. A bench cannot open a net inside onelna, so the loop deck repeats the top cell with vb1 split,
and tests/test_loop_bench.py checks that the copy matches spice/onelna.spice. The start-up bench ramps
the supply over 1 us, raises pd from 21 to 41 us and stops at 61 us on a 10 ns step. The power bench
runs 10 us on a 20 ns step and averages the last 2 us.

### Mismatch

The kit draws HBT mismatch as one area factor per instance with a sigma of 10%, whatever Nx is. The
replica therefore sets the spread of Ic1, and the first sized design (Q1 of 3 x Nx=10, Q3 of one
Nx=2) missed the power row over 20 samples at tt, at 13.92 mW. Q3 became two Nx=1 instances and Q1
ten Nx=3 instances, which cut the sigma of the supply power from 0.59 to 0.48 mW, and Icq was cut
from 5.83 to 5.47 mA (Rc from 10.54 to 11.2 um), which moved the mean from 11.85 to 11.21 mW. The
worst of the 20 samples is now 12.36 mW. S21 at ss_hot fell from 12.28 to 12.02 dB and NF did not
move. These runs were `signoff sim signoff/onelna.toml power --corner tt --samples 20` on the
schematic.

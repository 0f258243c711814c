# Design notes

## Feasibility

Before sizing anything else we checked the operating window of the architecture (How it works, and
finding F1 of the design review) on the core and its three coils with an ideal bias block. The stand-in
bias kept the real Rc and the replica, so Icq followed supply and resistor corners as it does in the
product, but vb1 and vb2 were stiff and made no noise. The decks (.noise at ss_hot, a -19 dBm
transient at ff_cold, and a Cex sweep that retuned Lb and Le) ran with plain ngspice on the netlists
of commit e21f722, where they are kept. They were removed from the tree later, because they read the
current netlists and stopped fitting the core once Q1 became ten instances and Rrep fifteen units.
The figures in this section come from those runs and describe that sizing, not today's core.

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
-30 dBm at 6.945 and 7.025 GHz gave an IIP3 of +1.6 dBm at tt on transistors in a two-tone deck of that sizing (commit
e21f722), since replaced by `make linearity` (doc/linearity.md). What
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
| Rb2, Cb2 | three of each, one at every Q2 instance: rsil 2 x 7.32 um (30 ohm), cap_cmim 20.8 um | RF ground and damping at Q2's base, 10 ohm and 1.94 pF in all |
| Rdamp | rppd 4 x 4 um, 277 ohm (first 230 ohm) | brings the collector's own resistance down to R'L |
| Cout | cap_cmim 14 x 14 um (first 15 x 15 um, 0.34 pF) | with Lc, matches 50 ohm up to R'L of 149 ohm (165 ohm at 14 um) |
| Lb | 1.12 nH, Q 12, 20 fF | input match, centred between ss_hot and ff_cold |
| Le | 0.18 nH, Q 9.5, 10 fF | Re(Zin) a little under 50 ohm at tt, for Gm (see Gain at hot) |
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
inductance at Q2's base. With the vb2 wiring added in scratch copies of the netlists of that time (a script kept in commit
e21f722, one Rb2 and Cb2 for all of Q2, at tt), Rb2 is what holds K above 1:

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

N = 15 with Q3 of two emitters. Rrep is 15 series units of Rfeed's own size (rsil 0.5 x 143 um), so
the ratio is a unit count, contacts included, and the layout draws all 16 units in one interdigitated
array with a dummy at each end. Re3 = 15 Rdc(Le) = 4.17 ohm, from rsil
4 x 1.11 um, sized for Le of 0.201 nH. Le is now 0.18 nH and Re3 was kept, so Ic1/(15 Ic3) sits 0.7% high
at tt and within 1.3% at every corner. Rc of 11.2 um sets Icq to 5.47 mA at tt.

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
| Cc (xcc1 to xcc8) | eight cap_cmim 70.7 x 70.7 um units, 60 pF in all | Phase margin 65 deg at ff_cold, where the loop is fastest. 38 pF gave 62.5 deg. |
| vref divider | pmos switch 20/0.45 um, rsil 0.5 x 364 um over rppd 0.5 x 24.2 um | About 100 uA. The rsil top resistor makes Icq rise with temperature (see Gain at hot). It is shortened by the switch's 0.45 kohm on resistance. |
| vb2 divider | pmos switch 80/0.45 um, rppd 2 x 7.2 um over 2 x 78 um, 5 pF bypass | 160 uA, Thevenin about 1 kohm. The unloaded ratio of 0.904 puts vb2 at 0.9 vdd at tt, and it stays within 15 mV of that. |
| pd switches | nmos 2/0.45 um on vb1, vb2 and ntail, and the three pmos switches | pd drives them directly, with no inverter. Leakage is 3.4 nA or less. |
| replica | Q3 of 2 x Nx=1, Q4 Nx=2, Crep 1 pF, Rrep = 15 Rfeed, Re3 = 15 Rdc(Le) | Q4 at vb2 gives Q3 the Vce of Q1 (within 2 mV) and keeps Q3's Miller capacitance off the loop. Without Crep the margin at ff_cold drops to 28 deg. |

Bias currents at tt are 0.36 mA in the replica, 0.20 mA in the OTA, 0.16 mA in the vb2 divider and
0.10 mA in the vref divider.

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

## Gain at hot

With Icq = 15 (vdd - vref) / Rc and an rppd Rc, the core current follows the supply and the resistor
corner but hardly the temperature, so gm = Ic/VT of Q1 falls by 16% from 27 to 85 C and the worst S21
was 11.98 dB at ss_hot. The layout will add capacitance at b1, e2 and c2, so we aimed at about 12.9 dB
worst on the schematic to keep 12.5 dB on the extracted view. Each attempt was run on a copy of the
schematic with `signoff sim signoff/onelna.toml sp noise power loop --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`.

| attempt | change | S21 tt | ss_cold | ss_hot | ff_cold | ff_hot | S11 worst | S22 worst | Ic1 ss_hot | power tt |
|---|---|---|---|---|---|---|---|---|---|---|
| before | Le 0.201 nH, Lb 1.22 nH | 13.89 | 13.89 | 11.98 | 15.37 | 14.01 | -13.1 | -16.9 | 4.63 mA | 11.21 mW |
| 1 | Rc as rhigh 2 x 1.9 um | 14.03 | 13.02 | 12.26 | 15.49 | 15.09 | -13.9 | -16.9 | 4.93 mA | 11.62 mW |
| 2a | Le 0.18 nH, Lb 1.12 nH | 14.32 | 14.32 | 12.35 | 15.88 | 14.44 | -12.0 | -16.9 | 4.64 mA | 11.24 mW |
| 2b | Le 0.19 nH, Lb 1.12 nH, Rdamp 4 x 4.4 um | 14.95 | 14.85 | 12.93 | 16.56 | 15.17 | -12.7 | -12.9 | 4.63 mA | 11.23 mW |
| 3a | vref divider of rsil over rppd | 13.92 | 13.49 | 12.56 | 14.87 | 14.26 | -14.8 | -16.9 | 5.29 mA | 11.43 mW |
| 3b, kept | 3a with Le 0.18 nH, Lb 1.12 nH | 14.35 | 13.91 | 12.94 | 15.36 | 14.70 | -13.4 | -16.9 | 5.30 mA | 11.46 mW |

S21 is in dB at 6.985 GHz. The worst S11 and S22 are at ss_hot in every line.

In attempt 1, Rc became rhigh (-2300 ppm/K). The kit's model spreads rhigh by about 24% either way
between its corners at 85 C (1540 ohm at wcs against 1246 ohm typical, for 2 x 1.9 um), and at ss_hot
that spread cancels most of the temperature slope. Ic1 rose only from 4.63 to 4.93 mA there, while at
ff_hot both add and Ic1 reached 9.09 mA (19.2 mW). ss_cold fell to 3.71 mA.

Attempt 2 retuned the coils. A smaller Le leaves Re(Zin) under 50 ohm and raises Gm, which is about
wT_eff / (w0 (Rs + wT_eff Le)). A grid over Le (0.17 to 0.19 nH), Lb (1.12 to 1.22 nH), Lc (1.70 to
1.80 nH) and Rdamp (3.28 to 4.4 um long) found no point above 12.37 dB with the coils alone while S11
and S22 stayed at -12 dB or better at every corner. S11 at ss_hot, where wT_eff is lowest, runs out
first. A longer Rdamp damps the collector less than R'L and reaches 12.93 dB (2b), but S22 and S11
fall to about -12.8 dB at ss_hot and a core device changes.

Attempt 3 makes vref track temperature. The top resistor of the vref divider is rsil (+3100 ppm/K)
over an rppd bottom (+170 ppm/K), so the share (vdd - vref) / vdd is 0.302 at tt, 0.344 at ss_hot
and 0.268 at ss_cold. Both resistors move the same way between the resistor corners, so most of their
spread cancels in the ratio, and what is left raises the current at the slow corners. At 7 ohm/sq the rsil
needs a lower-impedance divider, so it now draws 100 uA instead of 20 uA, which costs 0.15 mW. The
flatter gm also narrows the spread of wT_eff over the corners, and S11 at ss_hot improves to
-14.8 dB. That leaves room for the Le cut of attempt 2, and 3b has 12.94 dB worst with a better S11
than before. The kept design changes two resistors of lna_bias and two coils, and lna_core not at
all.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Ic1, before | 5.47 mA | 4.70 mA | 4.63 mA | 6.37 mA | 6.43 mA |
| Ic1, kept | 5.53 mA | 4.21 mA | 5.30 mA | 5.36 mA | 6.95 mA |
| vref, kept | 1.256 V | 1.252 V | 1.121 V | 1.418 V | 1.277 V |
| Vce of Q4, kept | 0.45 V | 0.59 V | 0.38 V | 0.57 V | 0.33 V |

Note that vc3 follows vref down at hot, so Q4 has less headroom than before (0.44 V at ss_hot and
0.37 V at ff_hot); Ic1/(15 Ic3) is still within 1.3% of 1 at every corner. vref and Vce of Q4 were
read from the power bench's decks of the same runs with two more prints.

The kept design on the schematic, from `signoff sim signoff/onelna.toml sp noise stab coil large power
loop startup` (each row's own corners, 20 mismatch samples at tt):

| row | worst | at |
|---|---|---|
| s21 | 12.94 dB | ss_hot |
| nf | 2.48 dB | ss_hot |
| s11 | -13.4 dB | ss_hot |
| s22 | -16.9 dB | ss_hot |
| gain_m19 | 0.16 dB | ss_hot |
| power | 11.46 mW | tt |
| vce_hot | 1.23 V | ff_hot |
| vce_cold | 0.62 V | ss_cold |
| stab_k | 13.2 | ss_hot |
| stab_b1 | 3.0e-7 | ff_cold |
| loop_pm | 66.0 deg | ff_cold |
| startup | 0.35 us | ss_hot |
| pd_off | 0.0034 uA | ff_hot |
| power_mismatch | 12.48 mW | tt sample 16 |
| s21_mismatch | 13.98 dB | tt sample 8 |

The worst mismatch sample of power was 12.22 mW before, in a run of the same command.

## Layout

Both blocks are drawn by short KLayout scripts from the kit's PCells (layout/lna_core.py and
layout/lna_bias.py, on the helpers in layout/kit.py), and `make layout` writes their GDS into
build/layout. Every bench of signoff/onelna.toml then simulates the netlists that signoff extracts
from those files (capacitance only), with the coils and the vb1 line of spice/onelna.spice around them.

### lna_core

The ten Q1 instances sit in one row with the replica at its centre (Q3a, Q4, Q3b between the fifth and
sixth Q1), all in the same orientation. Each Q3 has its own half of Re3 under it. The three Q2
instances form a second row above, each with its own Rb2 and Cb2 beside it, and e2 is a Metal3 plate
between the rows. Rfeed and the 15 Rrep units are one array of 18 rsil bars (dummy, Rrep1 to Rrep8,
Rfeed, Rrep9 to Rrep15, dummy), with both dummies tied to vss. Cex sits just below the b1 bus. The e1
plate is a TopMetal2 fan that widens at 45 degrees from a 24 um pin, so every Q1 has a straight path
to it, and it is slotted to stay under the 30 um width that needs a slit (Slt.c). c2 runs up a 24 um
trunk to its pin, where Rdamp and Cout sit. The local RF ground (see Supply and ground) takes the
left part of the cell: Cdec above the rsil array, the three damped MIM units in two rows to its left
with their rsil resistors in the gap between the rows, and Rsup under the vdd pin. A 20 um TopMetal2
strap joins the top plates of the units and Cdec to Rdamp and to the vrf pin. Ports in, e1, c2, out,
vdd and vrf are on TopMetal2 at the block's edges, and vb2 and vc3 on Metal4 at the left edge. The
cell is 342.6 x 151 um (51,725 um2).

![lna_core](lna_core_layout.png)

The picture comes from `make layout-png`.

The extraction gives no inductance, so the script prints each RF lead with Grover's straight-wire
estimate, and writes the same table to build/layout/lna_core.leads:

| lead | length | width | L | R |
|---|---|---|---|---|
| e1 to xq1a (longest) | 82.7 um | 24 um | 38 pH | 0.038 ohm |
| e1 to xq1e (shortest) | 51.8 um | 24 um | 19 pH | 0.024 ohm |
| e1, mean of ten paths | 66.0 um | 24 um | 28 pH | 0.030 ohm |
| c2 to xq2a | 144.8 um | 8.5 um | 68 pH | 0.120 ohm |
| in to Cin | 7.0 um | 28 um | 0 pH | 0.003 ohm |
| out to Cout | 11.0 um | 4 um | 4 pH | 0.030 ohm |
| vrf to Cdec | 19.5 um | 10 um | 2 pH | 0.016 ohm |
| vdd to Rsup | 5.9 um | 10 um | 0.5 pH | 0.007 ohm |
| each Q2 base to its Rb2 and Cb2 | 9.1 um | 0.58 um | 2.2 pH | 0.38 ohm |

The script fails when a Q2 base lead is longer than 20 um. The e1 and c2 figures are folded into Le
and Lc in spice/onelna.spice, and the 4 pH at out and the 2 pH at vrf are left out. The e1 plate's 0.03 ohm is not in
the extraction either. It would lower Ic1 by about 0.6% against the replica in silicon.

### Extraction and the coil retune

With the schematic's coils and the wire estimates of the schematic, the extracted core gave 12.13 dB
at ss_hot (`signoff run signoff/onelna_core.toml`, extracted). The extraction adds 34 fF from b1 to e1,
across Cex, 74 fF on c2 and 91 fF on e1. We cut Cex from 16 to 15.3 um so that b1 to e1 is back at its
schematic value, removed the estimates of wiring that is now drawn (in and c2), and swept the coils
on the extracted view with `signoff sim signoff/onelna.toml sp --corner CORNER --samples 0 --at
le_l=... --at lb_l=... --at lc_l=...`:

| Le | Lb | Lc | S21 ss_hot | S11 ss_hot | S21 ff_cold | S11 ff_cold | S21 tt |
|---|---|---|---|---|---|---|---|
| 0.16 nH | 1.04 nH | 1.65 nH | 13.01 | -10.45 | 15.60 | -13.95 | 14.49 |
| 0.17 nH | 1.10 nH | 1.65 nH | 12.83 | -11.17 | 15.37 | -15.23 | 14.29 |
| 0.18 nH | 1.10 nH | 1.65 nH | 12.68 | -11.87 | 15.13 | -15.16 | 14.09 |

S21 and S11 are in dB. We kept the middle line. It gives 12.8 dB at ss_hot with S11 still 3 dB
inside its limit, and Lc of 1.65 nH brings S22 at ss_hot from -11.8 to -14.0 dB (Lc is now 1.45 nH,
see Supply and ground). The values
include the leads, so the coils themselves are 1.10, 0.142 and 1.58 nH. Re3 follows the new Le:
15 Rdc(Le) = 3.53 ohm, two rsil halves of 2 x 0.74 um (7.06 ohm each).

The drawn core's Q1 and Q3 instances come out of the extraction with numbered names, because they
are alike on their nets. The power and startup benches therefore read Q1's current as the DC
current of Le and Q3's as the emitter current of Q4, which keeps its name. ratio_err_pct then holds
Q1's base current too, about 0.4% at tt.

### Q2 base leads in the stab bench

`make lead-stab` runs the stab bench at ss_hot and ff_cold on the extracted view, then runs the same
decks twice more by hand: once as they are, which reproduces signoff's figures, and once with the
printed base lead (2.17 pH) as an inductor between each Q2 base and its Rb2 and Cb2.

| corner | K, as extracted | K, with the leads | K, with 50 pH leads |
|---|---|---|---|
| ss_hot | 4.718 | 4.701 | 2.199 |
| ff_cold | 7.620 | 7.718 | 5.345 |

The last column is the same run with the table's base leads set to 50 pH by hand. The minimum
of K sits at 40 GHz in every line, and B1 does not move. With one Rb2 and Cb2 at each base, even
50 pH leaves K above 2, where the first cut's single Cb2 gave 0.77.

### lna_bias

The NMOS devices stand in one row on a vss rail, with a ptap column between neighbours, and the PMOS
devices in a row below the vdd rail, on one NWell tied by a 1 um ntap. The OTA pair xm1 and xm2 is
mirrored about one axis, with the mirror xm3 and xm4 mirrored about the same axis above it, and each
side has its own source stub to the tail. Signals run on Metal3 tracks between the rows. The
resistors stand in a bank below the vss rail, and the eight Cc units share a 3 x 3 grid with Cb2,
top plates joined on TopMetal1 and bottom plates in one Metal5 plane at vss. The rsil top resistor of
the vref divider (364 um) is drawn as two 182 um bars in series. The cell is 72,196 um2.

![lna_bias](lna_bias_layout.png)

This picture comes from `make layout-png` as well.

### Extracted results

From `signoff run signoff/onelna.toml -j 2 --out build/datasheet/extracted` (run A of the datasheet)
with both cells extracted and the local RF ground of the next section (20 mismatch samples at tt):

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| s21 (dB) | 14.85 | 14.40 | 13.30 | 16.09 | 15.25 |
| nf (dB) | 1.83 | 1.78 | 2.63 | 1.22 | 1.81 |
| s11 (dB) | -14.21 | -12.96 | -11.05 | -15.13 | -14.57 |
| s22 (dB) | -24.57 | -20.71 | -21.36 | -15.27 | -15.18 |
| stab_k | 4.83 | 4.26 | 3.95 | 6.32 | 5.70 |
| loop_pm (deg) | 75.4 | 75.6 | 85.9 | 65.5 | 74.0 |

The substrate-tie distance (`make latchup`) is 9.0 um in lna_core and 7.3 um in lna_bias.

## Supply and ground

Lc and Rdamp used to return to vdd, whose only RF ground on the chip was Cdec (5 pF). Whatever lead
fed the vdd pin then formed a tank with Cdec, in series with the collector load. With 0.1 nH it sat at
7.1 GHz and took S21 at ss_hot to 7.85 dB. With 0.3 to 2 nH it gave a 19 to 21 dB gain spike between
1.4 and 4.5 GHz, and a ground lead shared by the source and the load coupled that tank back to the
input (K of 0.09 with 50 pH). The benches had a fixed 0.5 nH lead and an ideal ground, so none of this
showed in the rows.

We now give the output network a ground of its own, vrf, inside lna_core:

| part | value | why |
|---|---|---|
| Rsup | rsil 10 x 5.86 um, 5.0 ohm | isolates vrf from the pin's lead, 28 mV of Q2's headroom at 5.5 mA |
| Cdec | cap_cmim 58 x 58 um, 5 pF | low impedance above the band |
| Cdd1 to Cdd3 | cap_cmim 67 x 67 um, 6.7 pF each | bulk decoupling below the band, each under the MIM area limit |
| Rdd1 to Rdd3 | rsil 4 x 5.57 um, 12 ohm each | damp the bulk capacitance, about 4 ohm for the three |

By hand, with ideal parts, vrf then looks like at most 5 ohm for leads up to 0.5 nH, 7.5 ohm at 0.9 GHz
with 1 nH and 12.8 ohm at 0.7 GHz with 2 nH, where the core has no gain left. In the band it is about
2 - j2 ohm for any lead. Rsup is what keeps K up with a shared ground lead: with the same capacitors and
no Rsup, K came to 0.96 at 3.4 GHz (0.1 nH supply lead, 50 pH ground lead, tt).

The same sweep showed that even with an ideal supply the gain peaked at 5.5 to 5.9 GHz, 0.7 to 1.6 dB
above its value at 6.985 GHz. The output network resonated near 6.4 GHz, and the degenerated input's
Gm falls as 1/f. Lc went from 1.65 to 1.45 nH and Cout from 15 to 14 um, which moves the peak to 6.1
to 6.9 GHz. Rdamp went from 230 to 277 ohm (rppd 4 x 4 um), which raises the collector's resistance a
little above the 165 ohm that Cout matches and buys 0.5 dB of S21 at ss_hot, with S22 still under
-15 dB at every corner.

These choices were made on the old extracted core with the new parts added as kit devices in a copy of
its netlist, then drawn. On the drawn and extracted core, from `signoff sim signoff/onelna.toml sp
--samples 0 --at lsup=1p,0.1n,0.3n,0.5n,1n,2n` and `signoff sim signoff/onelna.toml stab --samples 0
--at lsup=1p,0.1n,0.3n,0.5n,2n --at lgnd=1p,20p,50p`, every corner:

| figure | limit | worst | at |
|---|---|---|---|
| S21 at 6.985 GHz, lsup 1 pH to 2 nH | >= 11 dB | 13.28 dB | ss_hot, 0.3 nH |
| S22 over the band, lsup 1 pH to 2 nH | <= -8 dB | -15.13 dB | ff_hot, 2 nH |
| S11 over the band, lsup 1 pH to 2 nH | <= -8 dB | -11.03 dB | ss_hot, 0.1 nH |
| K, lsup 0.1 to 2 nH with lgnd 1 to 50 pH | >= 1 | 2.59 | ff_cold, 0.1 nH and 50 pH, at 3.0 GHz |
| largest S21 less S21 at 6.985 GHz | <= 1 dB | 0.58 dB | ss_cold, 0.1 nH and 50 pH, peak at 6.2 GHz |

The noise bench takes the same leads. NF moves by less than 0.01 dB between 1 pH and 2 nH of supply
lead (schematic, tt), so it has no row of its own. The datasheet gives the wider sweep, with the
largest lead that keeps each figure.

## Bypass mode

For inputs well above -20 dBm the gain mode runs out of room, so the block has a second mode in which
the core and its bias are off and the signal passes a switched passive path with a fixed loss. This
is a first cut, sized at tt on the extracted core. lna_shift and lna_bypass are schematics with
estimated wire loads (5 fF on each line between lna_bypass and the core's pins and on each lead to
Lbyp), and lna_ctrl is RTL that the benches run in Icarus through ngspice's d_cosim.

### The path

With Q1 off the core at in looks like about 1.5 + j22 mS (extracted, bias off), while a match behind
Lb needs about 10 + j10 mS there. The path has to add inductive susceptance, which switches,
resistors and capacitors cannot, so it carries a fourth lumped coil, Lbyp (2 nH, Q 10 at 6.985 GHz,
the lna_coil model), between its two series switches. C1 (0.73 pF) and C2 (1.95 pF) block DC and,
with Lbyp, match in to the 25 ohm that rfout presents (the load in parallel with the off output
network).

| part | size | why |
|---|---|---|
| S1, series at in | sg13_lv_nmos 80/0.13 um, 16 fingers | about 10 ohm on; its 30 fF off sets most of the gain mode's cost |
| S2, series at rfout | sg13_lv_nmos 190/0.13 um, 38 fingers | rfout takes more capacitance than in, so it is wider for less loss |
| S3, S4, shunts at la and lb | sg13_hv_nmos 20/0.45 um | closed in the gain mode for isolation; sources at vss under a 1.8 V gate |
| gate resistors | rhigh 0.5 x 20 um, about 60 kohm | the gates follow the RF swing |
| channel bias | rhigh divider, vch = vdd/3, about 3 uA, fed to n1 and n2 through rhigh | 1.1 to 1.3 V of gate drive on the thin-oxide switches, junctions reverse biased at +5 dBm |

We tried thick-oxide series switches first. sg13_hv measures about 2.2 kohm um on and 0.44 fF/um
off, so a device with a useful Ron loads in with more capacitance than the gain mode can afford
(50 fF at in costs 0.28 dB of S21 and a retune of Lb does not recover it). The best hv designs gave
about -8 dB in bypass and cost the gain mode 1 to 1.5 dB. Thin-oxide switches with the channel at
vdd/3 reach about 10 ohm at 70 um with 28 fF off.

The off output network (Cout into Lc and Rdamp) is about 50 ohm at rfout and takes half the bypass
power. Isolating it needs a switch at c2, which is not a port of lna_core and would detune Lc, and
even with 1 ohm switches the bypass S21 would only reach about -5.2 dB with these coil Q values. So
there is no output isolation, and the -5 dB goal of the budget is not met.

With the bias off, b1 rests at 0 V through Rfeed and sees the input swing through Cin. At +5 dBm it
peaks at 0.55 V at tt (large_byp prints b1_peak_v), short of Q1's turn-on.

### lna_shift

lna_shift turns the sequencer's two vdd_d outputs into the vdd-domain controls and holds the overlap
rule on its own, whatever the logic does:

- bias_pd = pd or (core_off and vdd_d_ok) or sw, so the core bias comes back only after the switches
  have opened (sw_b is read back).
- sw = sw_on and core_off and vdd_d_ok and not pd, and it may rise only once the core has been off
  for a fixed delay (rppd into a 0.6 pF MIM, 65 to 112 ns over the corners) and once the power-on
  hold has passed.
- vdd_d_ok comes from an hv NMOS on vdd_d, with 80 kohm in its source, pulling 1.3 Mohm of rhigh,
  into a Schmitt trigger, about 1 uA from vdd. It rises at 0.92 to 0.96 V and falls at 0.72 to
  0.78 V, above the 0.79 V where the up-shifters flip at ss_cold. With vdd_d absent the
  up-shifters' latches are reset low.
- The power-on hold keeps sw low for 0.9 to 2.4 us after vdd reaches 90% (rhigh into 1.7 pF of hv
  gate), long enough for the switches' channel bias to settle, since rhigh sets both.
- pd_lv is pd shifted down by an hv inverter on vdd_d.

The delay and the hold were read from supply_seq (schematic of lna_shift, extracted core): the
delay from the case where core_off and sw_on rise together, the hold from the vdd ramps with the
bypass mode asked for. The turn-off that the delay must cover is short. The off bench measures core_off rising to Q1's
current below 1% of idle at 11 to 26 ns over the corners, against a hand estimate of 50 to 80 ns: the
2 um pull-down in lna_bias empties Cc faster than estimated. The delay sits above it and below the
sequencer's t_down, so the switch follows sw_on within a gate delay in a normal mode change.

### lna_ctrl

lna_ctrl keeps its outputs in the state register, so each comes straight from a flop, and it sits
behind the kit's clock gate (sg13g2_lgcp_1), so that in a settled mode only the two synchronisers
see the clock. T_DOWN is 6 cycles (150 ns at 40 MHz), at least twice the worst turn-off, and T_WAKE
is 28 cycles (0.7 us), twice the worst start-up. A map with Yosys onto the typical 1.2 V library
gave 68 cells. Its self-checking testbench runs 40,000 cycles at each of six seeds and four sets of
T_DOWN and T_WAKE, with a reference model of the state table, the overlap invariant and the latency
bound checked every cycle, and the reset test drives unknown inputs into reset. The kit's clock-gate
model needs Icarus 13, which the command bench checks.

### Simulating the off core

With the core off, e2 sits between two cut-off transistors and floats, and the operating point of the
bypass mode is hard to find: Newton, gmin stepping and source stepping all fail at some corners, and
ngspice's transient fallback then finds it or not. The bypass benches add 1 Gohm from every node to
ground (rshunt), which moves S21 by under 0.003 dB, and large_byp uses gear integration. With that,
large_byp and power_byp converge at every corner, but sp_byp and stab_byp still find no operating
point at ss_cold and ff_cold. A nodeset at e2 and at the latches of lna_shift made them converge at
some corners and fail at others, so it was dropped. The lasting answer is a bleed resistor that
defines e2 with the core off, drawn in lna_core in the corner step. The mode bench never needs an
operating point with the core off, and supply_seq starts every case from the gain mode.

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
| Cc (xcc1 to xcc8) | eight cap_cmim 70.7 x 70.7 um units, 60 pF in all | Phase margin 65 deg at ff_cold, where the loop is fastest. 38 pF gave 62.5 deg. |
| vref divider | pmos switch 20/0.45 um, rsil 0.5 x 364 um over rppd 0.5 x 24.2 um | About 100 uA. The rsil top resistor makes Icq rise with temperature (see Gain at hot). It is shortened by the switch's 0.45 kohm on resistance. |
| vb2 divider | pmos switch 80/0.45 um, rppd 2 x 7.2 um over 2 x 78 um, 5 pF bypass | 160 uA, Thevenin about 1 kohm. The unloaded ratio of 0.904 puts vb2 at 0.9 vdd at tt, and it stays within 15 mV of that. |
| pd switches | nmos 2/0.45 um on vb1, vb2 and ntail, and the three pmos switches | pd drives them directly, with no inverter. Leakage is 3.4 nA or less. |
| replica | Q3 of 2 x Nx=1, Q4 Nx=2, Crep 1 pF, Rrep = 15 Rfeed, Re3 = 15 Rdc(Le) | Q4 at vb2 gives Q3 the Vce of Q1 (within 2 mV) and keeps Q3's Miller capacitance off the loop. Without Crep the margin at ff_cold drops to 28 deg. |

Bias currents at tt are 0.36 mA in the replica, 0.20 mA in the OTA, 0.16 mA in the vb2 divider and
0.10 mA in the vref divider.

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

## Gain at hot

With Icq = 15 (vdd - vref) / Rc and an rppd Rc, the core current follows the supply and the resistor
corner but hardly the temperature, so gm = Ic/VT of Q1 falls by 16% from 27 to 85 C and the worst S21
was 11.98 dB at ss_hot. The layout will add capacitance at b1, e2 and c2, so we aimed at about 12.9 dB
worst on the schematic to keep 12.5 dB on the extracted view. Each attempt was run on a copy of the
schematic with `signoff sim signoff/onelna.toml sp noise power loop --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`.

| attempt | change | S21 tt | ss_cold | ss_hot | ff_cold | ff_hot | S11 worst | S22 worst | Ic1 ss_hot | power tt |
|---|---|---|---|---|---|---|---|---|---|---|
| before | Le 0.201 nH, Lb 1.22 nH | 13.89 | 13.89 | 11.98 | 15.37 | 14.01 | -13.1 | -16.9 | 4.63 mA | 11.21 mW |
| 1 | Rc as rhigh 2 x 1.9 um | 14.03 | 13.02 | 12.26 | 15.49 | 15.09 | -13.9 | -16.9 | 4.93 mA | 11.62 mW |
| 2a | Le 0.18 nH, Lb 1.12 nH | 14.32 | 14.32 | 12.35 | 15.88 | 14.44 | -12.0 | -16.9 | 4.64 mA | 11.24 mW |
| 2b | Le 0.19 nH, Lb 1.12 nH, Rdamp 4 x 4.4 um | 14.95 | 14.85 | 12.93 | 16.56 | 15.17 | -12.7 | -12.9 | 4.63 mA | 11.23 mW |
| 3a | vref divider of rsil over rppd | 13.92 | 13.49 | 12.56 | 14.87 | 14.26 | -14.8 | -16.9 | 5.29 mA | 11.43 mW |
| 3b, kept | 3a with Le 0.18 nH, Lb 1.12 nH | 14.35 | 13.91 | 12.94 | 15.36 | 14.70 | -13.4 | -16.9 | 5.30 mA | 11.46 mW |

S21 is in dB at 6.985 GHz. The worst S11 and S22 are at ss_hot in every line.

In attempt 1, Rc became rhigh (-2300 ppm/K). The kit's model spreads rhigh by about 24% either way
between its corners at 85 C (1540 ohm at wcs against 1246 ohm typical, for 2 x 1.9 um), and at ss_hot
that spread cancels most of the temperature slope. Ic1 rose only from 4.63 to 4.93 mA there, while at
ff_hot both add and Ic1 reached 9.09 mA (19.2 mW). ss_cold fell to 3.71 mA.

Attempt 2 retuned the coils. A smaller Le leaves Re(Zin) under 50 ohm and raises Gm, which is about
wT_eff / (w0 (Rs + wT_eff Le)). A grid over Le (0.17 to 0.19 nH), Lb (1.12 to 1.22 nH), Lc (1.70 to
1.80 nH) and Rdamp (3.28 to 4.4 um long) found no point above 12.37 dB with the coils alone while S11
and S22 stayed at -12 dB or better at every corner. S11 at ss_hot, where wT_eff is lowest, runs out
first. A longer Rdamp damps the collector less than R'L and reaches 12.93 dB (2b), but S22 and S11
fall to about -12.8 dB at ss_hot and a core device changes.

Attempt 3 makes vref track temperature. The top resistor of the vref divider is rsil (+3100 ppm/K)
over an rppd bottom (+170 ppm/K), so the share (vdd - vref) / vdd is 0.302 at tt, 0.344 at ss_hot
and 0.268 at ss_cold. Both resistors move the same way between the resistor corners, so most of their
spread cancels in the ratio, and what is left raises the current at the slow corners. At 7 ohm/sq the rsil
needs a lower-impedance divider, so it now draws 100 uA instead of 20 uA, which costs 0.15 mW. The
flatter gm also narrows the spread of wT_eff over the corners, and S11 at ss_hot improves to
-14.8 dB. That leaves room for the Le cut of attempt 2, and 3b has 12.94 dB worst with a better S11
than before. The kept design changes two resistors of lna_bias and two coils, and lna_core not at
all.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Ic1, before | 5.47 mA | 4.70 mA | 4.63 mA | 6.37 mA | 6.43 mA |
| Ic1, kept | 5.53 mA | 4.21 mA | 5.30 mA | 5.36 mA | 6.95 mA |
| vref, kept | 1.256 V | 1.252 V | 1.121 V | 1.418 V | 1.277 V |
| Vce of Q4, kept | 0.45 V | 0.59 V | 0.38 V | 0.57 V | 0.33 V |

Note that vc3 follows vref down at hot, so Q4 has less headroom than before (0.44 V at ss_hot and
0.37 V at ff_hot); Ic1/(15 Ic3) is still within 1.3% of 1 at every corner. vref and Vce of Q4 were
read from the power bench's decks of the same runs with two more prints.

The kept design on the schematic, from `signoff sim signoff/onelna.toml sp noise stab coil large power
loop startup` (each row's own corners, 20 mismatch samples at tt):

| row | worst | at |
|---|---|---|
| s21 | 12.94 dB | ss_hot |
| nf | 2.48 dB | ss_hot |
| s11 | -13.4 dB | ss_hot |
| s22 | -16.9 dB | ss_hot |
| gain_m19 | 0.16 dB | ss_hot |
| power | 11.46 mW | tt |
| vce_hot | 1.23 V | ff_hot |
| vce_cold | 0.62 V | ss_cold |
| stab_k | 13.2 | ss_hot |
| stab_b1 | 3.0e-7 | ff_cold |
| loop_pm | 66.0 deg | ff_cold |
| startup | 0.35 us | ss_hot |
| pd_off | 0.0034 uA | ff_hot |
| power_mismatch | 12.48 mW | tt sample 16 |
| s21_mismatch | 13.98 dB | tt sample 8 |

The worst mismatch sample of power was 12.22 mW before, in a run of the same command.

## Layout

Both blocks are drawn by short KLayout scripts from the kit's PCells (layout/lna_core.py and
layout/lna_bias.py, on the helpers in layout/kit.py), and `make layout` writes their GDS into
build/layout. Every bench of signoff/onelna.toml then simulates the netlists that signoff extracts
from those files (capacitance only), with the coils and the vb1 line of spice/onelna.spice around them.

### lna_core

The ten Q1 instances sit in one row with the replica at its centre (Q3a, Q4, Q3b between the fifth and
sixth Q1), all in the same orientation. Each Q3 has its own half of Re3 under it. The three Q2
instances form a second row above, each with its own Rb2 and Cb2 beside it, and e2 is a Metal3 plate
between the rows. Rfeed and the 15 Rrep units are one array of 18 rsil bars (dummy, Rrep1 to Rrep8,
Rfeed, Rrep9 to Rrep15, dummy), with both dummies tied to vss. Cex sits just below the b1 bus. The e1
plate is a TopMetal2 fan that widens at 45 degrees from a 24 um pin, so every Q1 has a straight path
to it, and it is slotted to stay under the 30 um width that needs a slit (Slt.c). c2 runs up a 24 um
trunk to its pin, where Rdamp and Cout sit. The local RF ground (see Supply and ground) takes the
left part of the cell: Cdec above the rsil array, the three damped MIM units in two rows to its left
with their rsil resistors in the gap between the rows, and Rsup under the vdd pin. A 20 um TopMetal2
strap joins the top plates of the units and Cdec to Rdamp and to the vrf pin. Ports in, e1, c2, out,
vdd and vrf are on TopMetal2 at the block's edges, and vb2 and vc3 on Metal4 at the left edge. The
cell is 342.6 x 151 um (51,725 um2).

![lna_core](lna_core_layout.png)

The picture comes from `make layout-png`.

The extraction gives no inductance, so the script prints each RF lead with Grover's straight-wire
estimate, and writes the same table to build/layout/lna_core.leads:

| lead | length | width | L | R |
|---|---|---|---|---|
| e1 to xq1a (longest) | 82.7 um | 24 um | 38 pH | 0.038 ohm |
| e1 to xq1e (shortest) | 51.8 um | 24 um | 19 pH | 0.024 ohm |
| e1, mean of ten paths | 66.0 um | 24 um | 28 pH | 0.030 ohm |
| c2 to xq2a | 144.8 um | 8.5 um | 68 pH | 0.120 ohm |
| in to Cin | 7.0 um | 28 um | 0 pH | 0.003 ohm |
| out to Cout | 11.0 um | 4 um | 4 pH | 0.030 ohm |
| vrf to Cdec | 19.5 um | 10 um | 2 pH | 0.016 ohm |
| vdd to Rsup | 5.9 um | 10 um | 0.5 pH | 0.007 ohm |
| each Q2 base to its Rb2 and Cb2 | 9.1 um | 0.58 um | 2.2 pH | 0.38 ohm |

The script fails when a Q2 base lead is longer than 20 um. The e1 and c2 figures are folded into Le
and Lc in spice/onelna.spice, and the 4 pH at out and the 2 pH at vrf are left out. The e1 plate's 0.03 ohm is not in
the extraction either. It would lower Ic1 by about 0.6% against the replica in silicon.

### Extraction and the coil retune

With the schematic's coils and the wire estimates of the schematic, the extracted core gave 12.13 dB
at ss_hot (`signoff run signoff/onelna_core.toml`, extracted). The extraction adds 34 fF from b1 to e1,
across Cex, 74 fF on c2 and 91 fF on e1. We cut Cex from 16 to 15.3 um so that b1 to e1 is back at its
schematic value, removed the estimates of wiring that is now drawn (in and c2), and swept the coils
on the extracted view with `signoff sim signoff/onelna.toml sp --corner CORNER --samples 0 --at
le_l=... --at lb_l=... --at lc_l=...`:

| Le | Lb | Lc | S21 ss_hot | S11 ss_hot | S21 ff_cold | S11 ff_cold | S21 tt |
|---|---|---|---|---|---|---|---|
| 0.16 nH | 1.04 nH | 1.65 nH | 13.01 | -10.45 | 15.60 | -13.95 | 14.49 |
| 0.17 nH | 1.10 nH | 1.65 nH | 12.83 | -11.17 | 15.37 | -15.23 | 14.29 |
| 0.18 nH | 1.10 nH | 1.65 nH | 12.68 | -11.87 | 15.13 | -15.16 | 14.09 |

S21 and S11 are in dB. We kept the middle line. It gives 12.8 dB at ss_hot with S11 still 3 dB
inside its limit, and Lc of 1.65 nH brings S22 at ss_hot from -11.8 to -14.0 dB (Lc is now 1.45 nH,
see Supply and ground). The values
include the leads, so the coils themselves are 1.10, 0.142 and 1.58 nH. Re3 follows the new Le:
15 Rdc(Le) = 3.53 ohm, two rsil halves of 2 x 0.74 um (7.06 ohm each).

The drawn core's Q1 and Q3 instances come out of the extraction with numbered names, because they
are alike on their nets. The power and startup benches therefore read Q1's current as the DC
current of Le and Q3's as the emitter current of Q4, which keeps its name. ratio_err_pct then holds
Q1's base current too, about 0.4% at tt.

### Q2 base leads in the stab bench

`make lead-stab` runs the stab bench at ss_hot and ff_cold on the extracted view, then runs the same
decks twice more by hand: once as they are, which reproduces signoff's figures, and once with the
printed base lead (2.17 pH) as an inductor between each Q2 base and its Rb2 and Cb2.

| corner | K, as extracted | K, with the leads | K, with 50 pH leads |
|---|---|---|---|
| ss_hot | 4.718 | 4.701 | 2.199 |
| ff_cold | 7.620 | 7.718 | 5.345 |

The last column is the same run with the table's base leads set to 50 pH by hand. The minimum
of K sits at 40 GHz in every line, and B1 does not move. With one Rb2 and Cb2 at each base, even
50 pH leaves K above 2, where the first cut's single Cb2 gave 0.77.

### lna_bias

The NMOS devices stand in one row on a vss rail, with a ptap column between neighbours, and the PMOS
devices in a row below the vdd rail, on one NWell tied by a 1 um ntap. The OTA pair xm1 and xm2 is
mirrored about one axis, with the mirror xm3 and xm4 mirrored about the same axis above it, and each
side has its own source stub to the tail. Signals run on Metal3 tracks between the rows. The
resistors stand in a bank below the vss rail, and the eight Cc units share a 3 x 3 grid with Cb2,
top plates joined on TopMetal1 and bottom plates in one Metal5 plane at vss. The rsil top resistor of
the vref divider (364 um) is drawn as two 182 um bars in series. The cell is 72,196 um2.

![lna_bias](lna_bias_layout.png)

This picture comes from `make layout-png` as well.

### Extracted results

From `signoff run signoff/onelna.toml -j 2 --out build/datasheet/extracted` (run A of the datasheet)
with both cells extracted and the local RF ground of the next section (20 mismatch samples at tt):

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| s21 (dB) | 14.85 | 14.40 | 13.30 | 16.09 | 15.25 |
| nf (dB) | 1.83 | 1.78 | 2.63 | 1.22 | 1.81 |
| s11 (dB) | -14.21 | -12.96 | -11.05 | -15.13 | -14.57 |
| s22 (dB) | -24.57 | -20.71 | -21.36 | -15.27 | -15.18 |
| stab_k | 4.83 | 4.26 | 3.95 | 6.32 | 5.70 |
| loop_pm (deg) | 75.4 | 75.6 | 85.9 | 65.5 | 74.0 |

The substrate-tie distance (`make latchup`) is 9.0 um in lna_core and 7.3 um in lna_bias.

## Supply and ground

Lc and Rdamp used to return to vdd, whose only RF ground on the chip was Cdec (5 pF). Whatever lead
fed the vdd pin then formed a tank with Cdec, in series with the collector load. With 0.1 nH it sat at
7.1 GHz and took S21 at ss_hot to 7.85 dB. With 0.3 to 2 nH it gave a 19 to 21 dB gain spike between
1.4 and 4.5 GHz, and a ground lead shared by the source and the load coupled that tank back to the
input (K of 0.09 with 50 pH). The benches had a fixed 0.5 nH lead and an ideal ground, so none of this
showed in the rows.

We now give the output network a ground of its own, vrf, inside lna_core:

| part | value | why |
|---|---|---|
| Rsup | rsil 10 x 5.86 um, 5.0 ohm | isolates vrf from the pin's lead, 28 mV of Q2's headroom at 5.5 mA |
| Cdec | cap_cmim 58 x 58 um, 5 pF | low impedance above the band |
| Cdd1 to Cdd3 | cap_cmim 67 x 67 um, 6.7 pF each | bulk decoupling below the band, each under the MIM area limit |
| Rdd1 to Rdd3 | rsil 4 x 5.57 um, 12 ohm each | damp the bulk capacitance, about 4 ohm for the three |

By hand, with ideal parts, vrf then looks like at most 5 ohm for leads up to 0.5 nH, 7.5 ohm at 0.9 GHz
with 1 nH and 12.8 ohm at 0.7 GHz with 2 nH, where the core has no gain left. In the band it is about
2 - j2 ohm for any lead. Rsup is what keeps K up with a shared ground lead: with the same capacitors and
no Rsup, K came to 0.96 at 3.4 GHz (0.1 nH supply lead, 50 pH ground lead, tt).

The same sweep showed that even with an ideal supply the gain peaked at 5.5 to 5.9 GHz, 0.7 to 1.6 dB
above its value at 6.985 GHz. The output network resonated near 6.4 GHz, and the degenerated input's
Gm falls as 1/f. Lc went from 1.65 to 1.45 nH and Cout from 15 to 14 um, which moves the peak to 6.1
to 6.9 GHz. Rdamp went from 230 to 277 ohm (rppd 4 x 4 um), which raises the collector's resistance a
little above the 165 ohm that Cout matches and buys 0.5 dB of S21 at ss_hot, with S22 still under
-15 dB at every corner.

These choices were made on the old extracted core with the new parts added as kit devices in a copy of
its netlist, then drawn. On the drawn and extracted core, from `signoff sim signoff/onelna.toml sp
--samples 0 --at lsup=1p,0.1n,0.3n,0.5n,1n,2n` and `signoff sim signoff/onelna.toml stab --samples 0
--at lsup=1p,0.1n,0.3n,0.5n,2n --at lgnd=1p,20p,50p`, every corner:

| figure | limit | worst | at |
|---|---|---|---|
| S21 at 6.985 GHz, lsup 1 pH to 2 nH | >= 11 dB | 13.28 dB | ss_hot, 0.3 nH |
| S22 over the band, lsup 1 pH to 2 nH | <= -8 dB | -15.13 dB | ff_hot, 2 nH |
| S11 over the band, lsup 1 pH to 2 nH | <= -8 dB | -11.03 dB | ss_hot, 0.1 nH |
| K, lsup 0.1 to 2 nH with lgnd 1 to 50 pH | >= 1 | 2.59 | ff_cold, 0.1 nH and 50 pH, at 3.0 GHz |
| largest S21 less S21 at 6.985 GHz | <= 1 dB | 0.58 dB | ss_cold, 0.1 nH and 50 pH, peak at 6.2 GHz |

The noise bench takes the same leads. NF moves by less than 0.01 dB between 1 pH and 2 nH of supply
lead (schematic, tt), so it has no row of its own. The datasheet gives the wider sweep, with the
largest lead that keeps each figure.

## Bypass mode

For inputs well above -20 dBm the gain mode runs out of room, so the block has a second mode in which
the core and its bias are off and the signal passes a switched passive path with a fixed loss. This
is a first cut, sized at tt on the extracted core. lna_shift and lna_bypass are schematics with
estimated wire loads (5 fF on each line between lna_bypass and the core's pins and on each lead to
Lbyp), and lna_ctrl is RTL that the benches run in Icarus through ngspice's d_cosim.

### The path

With Q1 off the core at in looks like about 1.5 + j22 mS (extracted, bias off), while a match behind
Lb needs about 10 + j10 mS there. The path has to add inductive susceptance, which switches,
resistors and capacitors cannot, so it carries a fourth lumped coil, Lbyp (2 nH, Q 10 at 6.985 GHz,
the lna_coil model), between its two series switches. C1 (0.73 pF) and C2 (1.95 pF) block DC and,
with Lbyp, match in to the 25 ohm that rfout presents (the load in parallel with the off output
network).

| part | size | why |
|---|---|---|
| S1, series at in | sg13_lv_nmos 80/0.13 um, 16 fingers | about 10 ohm on; its 30 fF off sets most of the gain mode's cost |
| S2, series at rfout | sg13_lv_nmos 190/0.13 um, 38 fingers | rfout takes more capacitance than in, so it is wider for less loss |
| S3, S4, shunts at la and lb | sg13_hv_nmos 20/0.45 um | closed in the gain mode for isolation; sources at vss under a 1.8 V gate |
| gate resistors | rhigh 0.5 x 20 um, about 60 kohm | the gates follow the RF swing |
| channel bias | rhigh divider, vch = vdd/3, about 3 uA, fed to n1 and n2 through rhigh | 1.1 to 1.3 V of gate drive on the thin-oxide switches, junctions reverse biased at +5 dBm |

We tried thick-oxide series switches first. sg13_hv measures about 2.2 kohm um on and 0.44 fF/um
off, so a device with a useful Ron loads in with more capacitance than the gain mode can afford
(50 fF at in costs 0.28 dB of S21 and a retune of Lb does not recover it). The best hv designs gave
about -8 dB in bypass and cost the gain mode 1 to 1.5 dB. Thin-oxide switches with the channel at
vdd/3 reach about 10 ohm at 70 um with 28 fF off.

The off output network (Cout into Lc and Rdamp) is about 50 ohm at rfout and takes half the bypass
power. Isolating it needs a switch at c2, which is not a port of lna_core and would detune Lc, and
even with 1 ohm switches the bypass S21 would only reach about -5.2 dB with these coil Q values. So
there is no output isolation, and the -5 dB goal of the budget is not met.

With the bias off, b1 rests at 0 V through Rfeed and sees the input swing through Cin. At +5 dBm it
peaks at 0.55 V at tt (large_byp prints b1_peak_v), short of Q1's turn-on.

### lna_shift

lna_shift turns the sequencer's two vdd_d outputs into the vdd-domain controls and holds the overlap
rule on its own, whatever the logic does:

- bias_pd = pd or (core_off and vdd_d_ok) or sw, so the core bias comes back only after the switches
  have opened (sw_b is read back).
- sw = sw_on and core_off and vdd_d_ok and not pd, and it may rise only once the core has been off
  for a fixed delay (rppd into a 0.6 pF MIM, 65 to 112 ns over the corners) and once the power-on
  hold has passed.
- vdd_d_ok comes from an hv NMOS on vdd_d, with 80 kohm in its source, pulling 1.3 Mohm of rhigh,
  into a Schmitt trigger, about 1 uA from vdd. It rises at 0.92 to 0.96 V and falls at 0.72 to
  0.78 V, above the 0.79 V where the up-shifters flip at ss_cold. With vdd_d absent the
  up-shifters' latches are reset low.
- The power-on hold keeps sw low for 0.9 to 2.4 us after vdd reaches 90% (rhigh into 1.7 pF of hv
  gate), long enough for the switches' channel bias to settle, since rhigh sets both.
- pd_lv is pd shifted down by an hv inverter on vdd_d.

The delay and the hold were read from supply_seq (schematic of lna_shift, extracted core): the
delay from the case where core_off and sw_on rise together, the hold from the vdd ramps with the
bypass mode asked for. The turn-off that the delay must cover is short. The off bench measures core_off rising to Q1's
current below 1% of idle at 11 to 26 ns over the corners, against a hand estimate of 50 to 80 ns: the
2 um pull-down in lna_bias empties Cc faster than estimated. The delay sits above it and below the
sequencer's t_down, so the switch follows sw_on within a gate delay in a normal mode change.

### lna_ctrl

lna_ctrl keeps its outputs in the state register, so each comes straight from a flop, and it sits
behind the kit's clock gate (sg13g2_lgcp_1), so that in a settled mode only the two synchronisers
see the clock. T_DOWN is 6 cycles (150 ns at 40 MHz), at least twice the worst turn-off, and T_WAKE
is 28 cycles (0.7 us), twice the worst start-up. A map with Yosys onto the typical 1.2 V library
gave 68 cells. Its self-checking testbench runs 40,000 cycles at each of six seeds and four sets of
T_DOWN and T_WAKE, with a reference model of the state table, the overlap invariant and the latency
bound checked every cycle, and the reset test drives unknown inputs into reset. The kit's clock-gate
model needs Icarus 13, which the command bench checks.

### Simulating the off core

With the core off, e2 sits between two cut-off transistors and the kit's HBT model with self-heating
gives the operating point a NaN at its first iteration at some corners. The bypass benches add 1 Gohm
from every node to ground (rshunt), which moves S21 by under 0.003 dB, and large_byp uses gear
integration. A nodeset at e2 and at the latches of lna_shift made it converge at some corners and
fail at others, so it was dropped. The mode bench never needs an operating point with the core off,
and supply_seq starts every case from the gain mode.

### Results

From the run of .ci/run on a clean clone (`signoff run signoff/onelna.toml`), with lna_core and
lna_bias extracted and lna_shift and lna_bypass as schematics. Worst over the five corners unless a
corner is named.

| row | figure | limit | worst | at |
|---|---|---|---|---|
| byp_s21 | bypass S21 at 6.985 GHz | >= -7 dB | -7.30 dB (-6.70 dB at tt) | ss_hot; no operating point at ss_cold and ff_cold |
| byp_s11 | bypass S11 over the band | <= -8 dB | -10.10 dB | ss_hot, of tt, ss_hot and ff_hot |
| byp_s22 | bypass S22 over the band | <= -8 dB | -9.64 dB | ff_hot, of tt, ss_hot and ff_hot |
| byp_k, byp_b1 | K and B1, 10 MHz to 40 GHz | >= 1, >= 0 | 1.017, 0.0028 | ss_hot, of tt, ss_hot and ff_hot |
| byp_compression | gain change from -40 to +5 dBm | <= 1 dB | 0.098 dB | ss_hot |
| byp_idd | vdd current in bypass | <= 10 uA | 6.80 uA | ff_hot |
| byp_idd_d | lna_shift's vdd_d current in bypass | <= 10 uA | 0.025 uA | ff_hot |
| s12 | gain-mode S12 over the band | <= -30 dB | -46.7 dB | ss_hot |
| s21_cost | S21 lost to the open path | <= 0.3 dB | 0.318 dB | ff_hot |
| nf_cost | NF added by the open path | <= 0.2 dB | 0.202 dB | ss_hot |
| t_off | core_off to Q1 below 1% of idle | <= 0.075 us | 0.026 us | ss_hot |
| t_byp, t_gain | byp to ready, rising and falling | <= 0.3, 1.2 us | 0.213, 0.788 us | every corner |
| ic1_ready | Q1's current at ready against settled | <= 2% | 0.0013% | ss_hot |
| ipeak | largest supply current against idle | <= 1.5 | 1.31 | ff_cold |
| overlap, overlap_mode | switch closed with Q1 above 1% of idle | 0 ns | 0 ns | every corner |
| vg_max | thin-oxide switch gate voltage | <= 1.32 V | 1.379 V | ff_hot |
| ctrl_failures, ctrl_unknown | lna_ctrl testbench and reset test | 0 | 0 | no corner |

Every locked row still holds with the bypass path attached and open. Its cost shows in S11 at ss_hot
(-9.26 dB, was -11.05 dB), in S21 at ss_hot (13.04 dB, was 13.30 dB) and in the power-down current,
which now includes the detector and the channel-bias divider (6.18 uA at ff_hot against 10 uA).
The twotone_byp bench (`signoff sim signoff/onelna.toml twotone_byp`, lna_bypass and lna_shift as
schematics, core extracted) gives a bypass IIP3 of +26.9 dBm at tt, +25.2 dBm at ss_hot and +27.4 dBm
at ff_hot, from tones of -8 and -4 dBm each, where the third-order products rise 3.11 to 3.15 dB per dB.
From 0 dBm a tone they rise 3.7 dB per dB, as the crests at b1 near where the off Q1 conducts. At
ss_cold and ff_cold it finds no operating point with the core off, as sp_byp and stab_byp do.

The mode_rf bench (`signoff sim signoff/onelna.toml mode_rf --corner tt`) runs the two mode changes
under a -30 dBm tone at a 6 ps step. It drives core_off and sw_on with lna_ctrl's edges (T_DOWN
cycles between them into the bypass, one open cycle out of it, the clock of the mode bench; a test
ties these to rtl/lna_ctrl.sv), each change from its own operating point, so that 750 ns of fine step
take 3.3 minutes instead of the 2.1 us of a run that starts from reset. At tt the output tone
overshoots its gain-mode level by 0.14 dB as Q1's current overshoots on waking, the path passes
21.1 dB less than the gain mode, and the tone stays below half its bypass level for about 140 ns
going into the bypass and 125 ns coming out of it, while neither path passes.

## Planted faults

Six slips a designer could make are planted by patches in tests/faults/, each applied by signoff to
a copy of the project, and each must turn a passing row, check or own test into a failing one.

| patch | slip | where CI sees it | caught by |
|---|---|---|---|
| bias_island_via.patch | Via4 left out under the vb1 and vb2 capacitor islands | layout/lna_bias.py, rebuilt by `make layout` | lvs of signoff/onelna_bias.toml |
| rfeed_rppd.patch | Rfeed drawn and netlisted in rppd instead of rsil, Rrep left in rsil | layout/lna_core.py and spice/lna_core.spice, rebuilt by `make layout` | model row iip3 of signoff/onelna.toml |
| ota_inputs_swapped.patch | the OTA's inputs swapped | spice/lna_bias.spice, simulated as a schematic by signoff/onelna_core.toml | row s21 of signoff/onelna_core.toml |
| bypass_s1_wide.patch | S1 of lna_bypass 800 um wide instead of 80 um | spice/lna_bypass.spice, a schematic in every configuration | row s11 of signoff/onelna.toml (gain mode) |
| ctrl_early_sw.patch | lna_ctrl's down count ends one cycle early | rtl/lna_ctrl.sv, compiled by the ctrl bench | row ctrl_failures of signoff/onelna.toml |
| feed_cuts_below_metal.patch | TopVia2 cuts to the lower damped decoupling unit over its whole top plate, two rows below the TopMetal2 feed | layout/lna_core.py, rebuilt by `make layout` | `make vias` (20 TopVia2 cuts outside TopMetal2) in the faults check of signoff/onelna_core.toml |

The Rfeed slip was worked on paper before it was planted. The same 0.5 x 143 um bar in rppd is about
73 kohm instead of 1.9 kohm. The loop holds the replica, not Q1, so the extra 71 kohm carries Ib1 with
no twin at Q3. With Ic0 = 5.52 mA, beta = 791 and VT = 25.9 mV at tt, Ic1 = Ic0 exp(-Ic1 71 kohm /
(beta VT)) gives Ic1 near 0.12 Ic0. The IIP3 of a degenerated junction falls roughly with its current,
so the model's worst IIP3 (-3.15 dBm at ss_cold) should drop well past the -10 dBm limit. The drawn
fault then gave, in `signoff sim signoff/onelna.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`
on the extracted copy, Ic1 of 0.77 mA at tt (0.50 to 1.41 mA over the corners) and an IIP3 of -10.47
to -14.18 dBm, below the limit at every corner (-10.47 to -14.17 dBm in run A of the datasheet, with the
local RF ground). model_agree fails as well (0.85 to 1.97 dB), and
iP1dB at ss_cold (-19.24 dBm). The OTA slip turns the loop's feedback positive and drives vb1 to a
rail, and S21 at tt falls to -43 dB.

The wide S1 loads in with about 300 fF in the gain mode. In `signoff sim` of the sp bench on a copy
with the slip (tt, ss_hot and ff_hot, no mismatch), S11 rose to -6.0, -5.1 and -6.3 dB and S21 fell by
1.8 to 1.9 dB. A bypass fault aimed at sp_byp itself was tried first (C2 with a dropped digit), but
the operating point with the core off did not converge at ss_cold in the faulted copy, and a crash is
no catch. The early down count makes the ctrl bench report 82,000 failures over its seeds and
parameter sets, all from the overlap check and the reference model.

A first version of the Rfeed fault drew it as ten rsil units. It was caught by iip3 only as long as
the model left out the harmonics of Q1's current (doc/failures.md, section Model), so it was replaced.

## Measurement code

The raw files are read by onelna/rawfile.py, our own reader of ngspice's ASCII and binary formats.
We tried spicelib 1.6.4 (RawRead, ngspice dialect) on the raw files in tests/cases/ before keeping it.
It read the ASCII files correctly (the 1 GHz sine of rc_tran_ascii.ngraw within 5e-15), and it refused
a truncated binary file as it should. Two things stopped us from switching:

- On ngspice 45 binary files (rc_tran_binary.ngraw, tee_sp_binary.ngraw) `get_axis()` raises "This RAW
  file does not have an axis", although the traces themselves can be read by name.
- A RawRead object holds one plot. Our reader returns every plot of a file and refuses to guess when two
  plots hold a vector of the same name, which the test with a transient and an AC plot in one file
  checks. The spicelib maintainers say the same of multi-section files in the project's issue tracker
  (issue "RawFile does not read integral noise").

So onelna/rawfile.py stays, with its known-answer tests in tests/test_rawfile.py.

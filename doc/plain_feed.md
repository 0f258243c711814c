# Replica loop against a resistor feed

In onelna, Q1's base hangs from vb1 through Rfeed, and vb1 is held by the OTA of the replica loop
and by Cc, so the feed is stiff down to DC. The usual way to bias an LNA like this is a diode-connected
copy of the input device fed from a reference resistor, with a large isolation resistor between the
diode and the base. When a strong signal arrives, the rectified base current drops across that
resistor and pulls the operating point down. This page sets the two side by side on the same drawn
core and the same benches, and records what the replica loop gains and what it costs.

## The resistor feed

spice/lna_bias_plain.spice is a drop-in for lna_bias with the same ports (vdd vss pd vb1 vb2 vc3).
Everything else is unchanged. lna_core is the drawn core, extracted from build/layout/lna_core.gds,
and the coils, pads and benches are those of the product.

| device | size | role |
|---|---|---|
| xqd | npn13G2 Nx=1, diode-connected | copy of Q1's Vbe |
| xrref | rppd 2 x 10.53 um | reference, about 0.62 mA into the diode at tt |
| xmpref | sg13_hv_pmos 80/0.45 um, ng=8 | pd switch of the reference |
| xriso | rppd 0.5 x 7.7 um, about 4 kohm | isolation resistor from the diode to vb1 |
| xmpb2, xrbt, xrbb, xcb2 | as in lna_bias | vb2 divider and its bypass |
| xrc | as in lna_bias | load of the core's replica collector vc3 |
| xmnb1, xmnb2 | as in lna_bias | pd pull-downs on vb1 and vb2 |

The isolation resistor is sized the way a resistor-fed LNA usually is, a few kohm. At 4 kohm it is
80 times the 50 ohm input, so the diode and the bias line neither load the match nor add noise at RF.
Q1's base current then drops about 44 mV across Riso and Rfeed at tt, and the diode must run at about
3.4 times Q1's current density. The reference was trimmed so that Q1's idle current at tt is the
same in both designs (5.530 mA, read as the DC current of Le, see the first line of the tables).

Note that the core still contains the replica Q3 and Q4, which are fed from vb1 through Rrep and
load vc3 through Rc. Nothing uses them with the resistor feed, but they draw about Ic1/15 (roughly
0.37 mA at tt, an estimate from the 1:15 ratio) and that current is counted in its supply power.

## Results

Run before the bypass path was attached, as were the model's figures in the next section.

From `make plain-feed`. The replica loop is run by `signoff sim
benches/linearity/onelna_linearity.toml sp noise large compression blocker modelfit --corner
tt,ss_hot,ff_cold --samples 0 -j 2 --out build/plain/replica`, which is the product configuration
signoff/onelna.toml with the long RF benches added. The resistor feed is run by the same command on
benches/plain/onelna_plain.toml into build/plain/resistor, with decks that `python3 -m
onelna.plainfeed generate` makes from the product's own. Both use the extracted lna_core. lna_bias is
extracted in the first, lna_bias_plain is a schematic in the second. `python3 -m onelna.plainfeed
report` writes the tables below into build/plain/summary.md. The whole target took 50 minutes on
two threads, beside other runs, on the core with its local RF ground. The resistor feed's run ends with status 1, because it misses rows of the
specification (below), and the target goes on to the report, which fails on any missing figure.

What the replica loop gains, with the bench that gave each figure:

| figure | bench | tt, replica | tt, resistor | ss_hot, replica | ss_hot, resistor | ff_cold, replica | ff_cold, resistor |
|---|---|---|---|---|---|---|---|
| Q1 idle current (mA) | compression | 5.530 | 5.530 | 5.314 | 2.943 | 5.359 | 10.609 |
| gain at -40 dBm (dB) | compression | 14.84 | 14.87 | 13.29 | 10.30 | 16.09 | 17.95 |
| settled gain at -19 dBm (dB) | compression | 14.74 | 14.64 | 13.12 | 9.95 | 16.06 | 17.86 |
| gain drop at -19 dBm (dB) | compression | 0.104 | 0.227 | 0.173 | 0.349 | 0.024 | 0.088 |
| iP1dB (dBm) | compression | above -9 | -11.97 | -10.86 | -13.90 | above -9 | -11.42 |
| desensitisation by the blocker (dB) | blocker | 0.089 | 0.199 | 0.150 | 0.153 | 0.022 | 0.125 |
| Q1 mean current at -19 dBm, from idle | compression | +7.37% | +4.35% | +3.34% | +4.88% | +14.71% | +2.83% |
| Q1 mean current beside the blocker, from idle | blocker | +7.05% | +4.16% | +3.19% | +4.65% | +14.14% | +2.72% |

What it costs:

| figure | bench | tt, replica | tt, resistor | ss_hot, replica | ss_hot, resistor | ff_cold, replica | ff_cold, resistor |
|---|---|---|---|---|---|---|---|
| NF, worst in band (dB) | noise | 1.83 | 1.80 | 2.63 | 3.12 | 1.22 | 1.06 |
| supply power at idle (mW) | compression | 11.45 | 12.01 | 10.34 | 6.48 | 11.89 | 23.15 |
| S21 at 6.985 GHz (dB) | sp | 14.85 | 14.87 | 13.30 | 10.31 | 16.09 | 17.96 |
| S11, worst in band (dB) | sp | -14.21 | -14.17 | -11.05 | -7.39 | -15.13 | -11.65 |

| block | area | how |
|---|---|---|
| lna_bias | 72,196 um2 | drawn, bounding box of build/layout/lna_bias.gds |
| lna_bias_plain | about 6,300 um2 | estimate: the bounding boxes of its devices' kit PCells (4,023 um2) times the ratio of drawn to device area of lna_bias (1.56) |

At tt, where both designs idle at the same current, the comparison is like for like. The replica
loop keeps the gain drop at -19 dBm at 0.10 dB against 0.23 dB, moves iP1dB from -12.0 dBm to above
the end of the sweep at -9 dBm, and halves the desensitisation by a -19 dBm blocker 160 MHz away
(0.09 dB against 0.20 dB). The mechanism shows in Q1's mean current, which rises by 7.4% under a
-19 dBm tone with the stiff feed and by 4.35% through the isolation resistor. In return the replica
loop costs 0.03 dB of noise at tt, because Rfeed alone shunts b1 at RF where the resistor feed puts
Riso and the diode behind it, and about 66,000 um2 of area, most of it the 60 pF of Cc. Its supply
power is 0.56 mW lower at tt, which is about what the unused Q3 and Q4 branch draws in the resistor
feed (0.66 mW by the estimate above), so the two cost about the same power.

At the other corners the resistor feed loses its operating point. Its idle current is 2.94 mA at
ss_hot and 10.6 mA at ff_cold, because the drop of the base current across Rfeed and the feed
changes with beta. From the modelfit bench's figures (Ic1 / beta times Rfeed plus the feed's
resistance) it is 20 mV at ff_cold, 41 mV at tt and 65 mV at ss_hot. The resistor feed then misses
the specification's S21, S11 and transient gain rows at ss_hot (S21 10.31 dB, S11 -7.39 dB) and
draws 23.15 mW at ff_cold, where the specification allows 13 mW at tt, while the replica loop holds Ic1 within 4% of tt at both corners. Its iP1dB is
still lower than the replica loop's at every corner, and at ff_cold it draws twice the current for
it.

The large bench measures over 20 to 30 ns from the start of the tone, where the resistor feed has
not finished settling (it reads 14.649 dB at -19 dBm and tt, the settled sweep 14.640 dB). Its gain change from -40 to -19 dBm
(0.22 dB at tt, against 0.23 dB settled) is therefore kept out of the tables above. Its Vce figures
stay inside the specification's rows for both feeds (largest 1.54 V and smallest 0.46 V, both at
ff_cold with the resistor feed).

## The model

The model predicts both feeds from its own parameters, which the modelfit bench measures at each
corner (`python3 -m onelna.modelbench --no-transistors` for the replica loop, and with `--bias-cell
lna_bias_plain --include spice/lna_bias_plain.spice` for the resistor feed). The transistor IIP3 of
the resistor feed was not run, so its column has no transistor figure.

| figure | corner | replica, transistors | replica, model | resistor, transistors | resistor, model |
|---|---|---|---|---|---|
| settled gain at -19 dBm (dB) | tt | 14.74 | 14.75 | 14.64 | 14.67 |
| settled gain at -19 dBm (dB) | ss_hot | 13.12 | 13.15 | 9.95 | 10.02 |
| settled gain at -19 dBm (dB) | ff_cold | 16.06 | 16.05 | 17.86 | 17.87 |
| iP1dB (dBm) | tt | above -9 | -7.57 | -11.97 | -10.76 |
| iP1dB (dBm) | ss_hot | -10.86 | -9.20 | -13.90 | -12.51 |
| iP1dB (dBm) | ff_cold | above -9 | -7.83 | -11.42 | -10.77 |
| IIP3 (dBm) | tt | -0.16 | -1.46 | not run | -2.84 |
| IIP3 (dBm) | ss_hot | -2.05 | -1.59 | not run | -4.94 |
| IIP3 (dBm) | ff_cold | +3.63 | -2.25 | not run | +1.34 |

The replica's transistor IIP3 comes from `make linearity` (doc/linearity.md). The model's gain at
-19 dBm lies within 0.07 dB of the transistors for both feeds at every corner, with the replica loop
0.08 dB ahead at tt against 0.10 dB on transistors. It places the resistor feed's iP1dB 3.2 dB below
the replica loop's at tt, 3.3 dB at ss_hot and 2.9 dB at ff_cold, and where the transistors reach
their iP1dB the model is 0.7 to 1.7 dB above them, so it slightly understates what the resistor feed
loses.

## How it is measured

Each RF figure is taken once Q1's mean current has stopped moving. The compression bench
(benches/linearity/compression.sp) runs each of its levels (-40, -25, -19, -16, -14, -12, -10 and
-9 dBm at 6.985 GHz) for 490 periods from the operating point and requires the mean of Le's DC
current over periods 350 to 420 and 420 to 490 to agree within 0.1%. The largest drift was 0.033%
(replica) and 0.041% (resistor) at tt, and 0.044% anywhere. The blocker bench
(benches/plain/blocker.sp) puts a -50 dBm wanted tone at 6.985 GHz in series with a -19 dBm blocker
at 7.145 GHz. Each run lasts ten beats of 6.25 ns, the same 0.1% test compares beats 6 to 8 with 8
to 10, and all mixing products up to third order are fitted together over the last two beats. The
desensitisation is the wanted gain alone minus the wanted gain beside the blocker. Both benches also
run 10 us with no tone to find the idle current and supply power, and every RF run must start within
0.5% of that idle current.

The area of lna_bias_plain is an estimate, because the block is not drawn. benches/plain/area.py
places each device's kit PCell in KLayout, sums their bounding boxes for both bias cells and scales
the resistor feed's sum by the ratio that the drawn lna_bias shows.

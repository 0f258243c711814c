# onelna

onelna is a low-noise amplifier hard block on IHP SG13G2 for the 6.905 to 7.065 GHz Wi-Fi 6E channel,
50 ohm in and 50 ohm out, from one 1.71 to 1.89 V supply over -40 to 85 C. Its input npn13G2 cascode is
biased from a low-impedance replica loop instead of a large isolation resistor, so a strong adjacent
channel barely moves its operating point.

## Block diagram

```
           vdd ──┬──────────────── Lc (Q 11.5) ──┬── c2 ── Cout ── rfout
                 │                  Rdamp ───────┘   │
 rfin ── Lb ── in ── Cin ── b1                       Q2 (base vb2, Rb2 + Cb2)
       (Q 12)                │ \                     │
                             │  Q1 ──────────────── e2
                            Cex │
                             │  e1 ── Le (Q 9.5) ── vss
                 b1 ── Rfeed ── vb1 ◄──── 5T OTA (sg13_hv) ◄── vc3 (+), vref = 0.7 vdd (-)
                                 │                                ▲
                   Rrep = 15 Rfeed, Crep ── Q3 (1/15 of Q1) ── Q4 (base vb2) ── vc3 ── Rc ── vdd
                                              Re3 = 15 Rdc(Le)
 pd ── power-down switches: vref and vb2 dividers and tail bias open, vb1, vb2 and tail gate to vss
```

| block | file | ports | contents |
|---|---|---|---|
| onelna | spice/onelna.spice | rfin rfout vdd vss pd | lna_core, lna_bias, the three coils, estimated wire loads |
| lna_core | spice/lna_core.spice | in e1 c2 out vb1 vb2 vc3 vdd vss | Q1, Q2, replica Q3 and Q4, Cin, Cex, Cout, Rfeed, Rrep, Crep, Re3, Rb2, Cb2, Rdamp, Cdec |
| lna_bias | spice/lna_bias.spice | vdd vss pd vb1 vb2 vc3 | OTA, tail bias, Rc, vref and vb2 dividers, Cc, power-down switches |
| lna_coil | spice/lna_coil.spice | p n vss | lumped coil: DC resistance and an R-L ladder whose Q is the specified one at 6.985 GHz and rises above the band, turn capacitance at each end |

| pin | function |
|---|---|
| rfin | RF input, 50 ohm, DC-blocked inside |
| rfout | RF output, 50 ohm, DC-blocked inside |
| vdd, vss | supply, 1.71 to 1.89 V |
| pd | power-down, CMOS level, high turns the bias off and holds both bases low |

## Results

Every row of the specification's limits, from `signoff run signoff/onelna.toml` on the schematic of
lna_core and lna_bias (no layout is drawn yet), at the five corners tt, ss_cold, ss_hot, ff_cold and
ff_hot, with 20 fixed-seed mismatch samples at tt where a row asks for them. The worst value and its
corner are given.

| row | figure | limit | worst | at | view |
|---|---|---|---|---|---|
| s21 | S21 at 6.985 GHz | >= 11 dB | 12.02 dB | ss_hot | schematic |
| nf | NF over the band, from .noise | <= 4.0 dB | 2.64 dB | ss_hot | schematic |
| s11 | S11 over the band | <= -8 dB | -13.4 dB | ss_hot | schematic |
| gain_m19 | gain change from -40 to -19 dBm input | <= 1 dB | 0.15 dB | ss_hot | schematic |
| ip1db | iP1dB, from the model | >= -19 dBm | not measured | | model not built |
| iip3 | IIP3, from the model | >= -10 dBm | not measured | | model not built |
| power | supply power at idle | <= 13 mW | 11.21 mW | tt | schematic |
| main_typ | transient gain, -40 dBm tone, loop live | >= 11 dB | 13.90 dB | tt | schematic |
| main | transient gain, -40 dBm tone, loop live | >= 11 dB | 12.02 dB | ss_hot | schematic |
| vce_hot | largest Vce at -19 dBm, hot corners | <= 1.6 V | 1.21 V | ff_hot | schematic |
| vce_cold | smallest Vce at -19 dBm, cold corners | >= 0.4 V | 0.62 V | ss_cold | schematic |
| stab_k | Rollett K, 10 MHz to 40 GHz | >= 1 | 18.3 | ss_hot | schematic |
| stab_b1 | B1, 10 MHz to 40 GHz | >= 0 | 3.0e-7 | ff_cold | schematic |
| loop_pm | phase margin of the bias loop | >= 45 deg | 65.1 deg | ff_cold | schematic |
| startup | settling after supply ramp and pd falling | <= 10 us | 0.32 us | ss_hot | schematic |
| pd_off | supply current with pd high | <= 10 uA | 0.0034 uA | ff_hot | schematic |
| model_agree | model against transistors at -19 dBm | <= 0.5 dB | not measured | | model not built |
| power_mismatch | power, 20 mismatch samples | <= 13 mW | 12.36 mW | tt sample 1 | schematic |
| s21_mismatch | S21, 20 mismatch samples | >= 11 dB | 13.68 dB | tt sample 5 | schematic |
| iip3_stretch | IIP3, from the model (stretch) | >= -7 dBm | not measured | | model not built |
| nf_stretch | NF over the band at tt (stretch) | <= 3 dB | 1.78 dB | tt | schematic |
| vce_all_stretch | largest Vce at -19 dBm, every corner (stretch) | <= 1.6 V | 1.37 V | ff_cold | schematic |

Rows of the project's own configuration:

| row | figure | limit | worst | at | view |
|---|---|---|---|---|---|
| s22 | S22 over the band | <= -8 dB | -17.0 dB | ss_hot | schematic |
| coil_loss | coil loss from 7.065 to 40 GHz against 1/f from 6.985 GHz | <= 1 | 0.998 | every corner | coil model |

The B1 minimum lies at 10 MHz, where both ports look into their DC blocks and B1 is a difference of
numbers near 1. It is computed from complex S at full precision. What is not built yet is listed in
signoff/pending, which CI prints: the Python model and its rows, the layouts and their extracted
configuration, the planted faults, the plain-feed comparison and the datasheet.

## Use

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45
and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that every failing item is on the pending list.

| command | what it does |
|---|---|
| `make` | runs every bench at tt and prints its figures |
| `make test` | the test command: builds the test inputs, runs pytest, then `signoff run signoff/onelna.toml` |
| `.ci/run` | installs the Python packages of requirements.txt and runs `make test` |

The measurements that the benches call (tone amplitude, K and B1, NF, phase margin, settling) live in
the Python package onelna/ and are tested under tests/. doc/design_notes.md records how the core and
bias were sized, doc/design_review.rst the faults found in the plan and what covers each, and
doc/failures.md the design failures met so far.

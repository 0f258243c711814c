# onelna

onelna is a low-noise amplifier hard block on IHP SG13G2 for the 6.905 to 7.065 GHz Wi-Fi 6E channel,
50 ohm in and 50 ohm out, from one 1.71 to 1.89 V supply over -40 to 85 C. Its input npn13G2 cascode is
biased from a low-impedance replica loop instead of a large isolation resistor, so a strong adjacent
channel barely moves its operating point. For very strong inputs a low-gain bypass mode turns the
core and its bias off and passes the signal through a switched passive path, sequenced by a small
logic block on the radio's 1.2 V supply.

## Block diagram

```
   vdd ── Rsup ── vrf ──┬───────── Lc (Q 11.5) ──┬── c2 ── Cout ── rfout
                        ├─ Cdec  vrf ── Rdamp ───┘   │
                        └─ 3 x (Cdd + Rdd) to vss    │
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

 bypass mode, beside the core:
   in ── C1 ── S1 ── Lbyp (2 nH, Q 10) ── S2 ── C2 ── rfout      shunts S3, S4 to vss in the gain mode
   pd, core_off, sw_on ── lna_shift ── bias_pd (to lna_bias's pd), sw, sw_b (to lna_bypass), pd_lv
   clk, rst_n, byp, pd_lv ── lna_ctrl (vdd_d, stdcells) ── core_off, sw_on, ready
```

| block | file | ports | contents |
|---|---|---|---|
| onelna | spice/onelna.spice | rfin rfout vdd vss pd vdd_d core_off sw_on pd_lv | lna_core, lna_bias, lna_shift, lna_bypass, the four coils, the estimated lines between the cells |
| lna_core | spice/lna_core.spice, layout/lna_core.py | in e1 c2 out vb1 vb2 vc3 vdd vrf vss | Q1, Q2, replica Q3 and Q4, Cin, Cex, Cout, Rfeed, Rrep, Crep, Re3, Rb2, Cb2, Rdamp, and the local RF ground vrf: Rsup, Cdec, three damped MIM units |
| lna_bias | spice/lna_bias.spice, layout/lna_bias.py | vdd vss pd vb1 vb2 vc3 | OTA, tail bias, Rc, vref and vb2 dividers, Cc, power-down switches |
| lna_shift | spice/lna_shift.spice | vdd vdd_d vss pd core_off sw_on bias_pd sw sw_b pd_lv | level shifters up and down, vdd_d presence detector, power-on hold and turn-off delay of the bypass switches |
| lna_bypass | spice/lna_bypass.spice | a b la lb sw sw_b vdd vss | series switches S1 and S2 (sg13_lv, channel at vdd/3), shunt switches S3 and S4 (sg13_hv), C1, C2, gate resistors, channel bias |
| lna_ctrl | rtl/lna_ctrl.sv | clk rst_n byp pd_lv core_off sw_on ready | mode sequencer behind the kit's clock gate, two-flop synchronisers on byp and pd_lv |
| lna_coil | spice/lna_coil.spice | p n vss | lumped coil: DC resistance and an R-L ladder whose Q is the specified one at 6.985 GHz and rises above the band, turn capacitance at each end |

| pin | function |
|---|---|
| rfin | RF input, 50 ohm, DC-blocked inside |
| rfout | RF output, 50 ohm, DC-blocked inside |
| vdd, vss | supply, 1.71 to 1.89 V |
| pd | power-down, 0/vdd CMOS level, high turns the bias off, holds both bases low and opens the bypass path |
| vdd_d | the radio's 1.2 V logic supply (1.08 to 1.32 V), for lna_ctrl and the low side of lna_shift |
| clk, rst_n, byp | lna_ctrl's inputs on vdd_d: clock (40 MHz), asynchronous reset (low), bypass request (high) |
| ready | lna_ctrl's output on vdd_d: the mode asked for on byp has settled |

With vdd_d absent the block is the gain-mode LNA driven by pd alone, and the bypass path stays open.

lna_ctrl's states, with T_DOWN = 6 and T_WAKE = 28 cycles (150 ns and 0.7 us at 40 MHz). byp and pd_lv
pass two-flop synchronisers, pd_lv high sends any state to off, and a change of byp during a transition
is taken when the transition ends.

| state | core_off | sw_on | ready | leaves when |
|---|---|---|---|---|
| off (rst_n low, or pd_lv high) | 1 | 0 | 0 | rst_n high and pd_lv low: wake, or down if byp |
| wake | 0 | 0 | 0 | T_WAKE counted: gain |
| gain | 0 | 0 | 1 | byp high: down |
| down | 1 | 0 | 0 | T_DOWN counted: bypass |
| bypass | 1 | 1 | 1 | byp low: open |
| open | 1 | 0 | 0 | one cycle: wake |

lna_shift closes the switches (sw) only when sw_on and core_off are both high, vdd_d is present, pd is
low, the core has been off for its own delay of 65 to 112 ns and vdd has been up for its power-on hold,
so the overlap rule holds in the vdd domain whatever the logic does.

## Results

Every row of the specification's limits, from `signoff run signoff/onelna.toml` (run A below) with
lna_core and lna_bias drawn and extracted, lna_shift and lna_bypass as schematics with estimated wire
loads, and the coils attached, at the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot, with 20
fixed-seed mismatch samples at tt where a row asks for them. The gain-mode benches hold the bypass
path open. The worst value, its corner and its margin to the limit are given. The model rows come
from the `model` bench, whose parameters are measured on the same cells at each corner (doc/model.md).

| row | figure | limit | worst | at | margin | view | run |
|---|---|---|---|---|---|---|---|
| s21 | S21 at 6.985 GHz | >= 11 dB | 13.04 dB | ss_hot | 2.04 dB | extracted | A |
| nf | NF over the band, from .noise | <= 4.0 dB | 2.83 dB | ss_hot | 1.17 dB | extracted | A |
| s11 | S11 over the band | <= -8 dB | -9.26 dB | ss_hot | 1.26 dB | extracted | A |
| gain_m19 | gain change from -40 to -19 dBm input | <= 1 dB | 0.17 dB | ss_hot | 0.83 dB | extracted | A |
| ip1db | iP1dB, from the model | >= -19 dBm | -9.20 dBm | ss_hot | 9.80 dB | model, extracted | A |
| iip3 | IIP3, from the model | >= -10 dBm | -2.96 dBm | ss_cold | 7.04 dB | model, extracted | A |
| power | supply power at idle | <= 13 mW | 11.46 mW | tt | 1.54 mW | extracted | A |
| main_typ | transient gain, -40 dBm tone, loop live | >= 11 dB | 14.58 dB | tt | 3.58 dB | extracted | A |
| main | transient gain, -40 dBm tone, loop live | >= 11 dB | 13.04 dB | ss_hot | 2.04 dB | extracted | A |
| vce_hot | largest Vce at -19 dBm, hot corners | <= 1.6 V | 1.29 V | ff_hot | 0.31 V | extracted | A |
| vce_cold | smallest Vce at -19 dBm, cold corners | >= 0.4 V | 0.54 V | ff_cold | 0.14 V | extracted | A |
| stab_k | Rollett K, 10 MHz to 40 GHz | >= 1 | 4.27 | ff_hot | 3.27 | extracted | A |
| stab_b1 | B1, 10 MHz to 40 GHz | >= 0 | 0.0026 | ss_cold | 0.0026 | extracted | A |
| loop_pm | phase margin of the bias loop | >= 45 deg | 65.5 deg | ff_cold | 20.5 deg | extracted | A |
| startup | settling after supply ramp and pd falling | <= 10 us | 0.35 us | ss_hot | 9.65 us | extracted | A |
| pd_off | supply current with pd high | <= 10 uA | 6.18 uA | ff_hot | 3.82 uA | extracted | A |
| model_agree | model against transistors at -19 dBm | <= 0.5 dB | 0.032 dB | ss_hot | 0.468 dB | model and extracted | A |
| power_mismatch | power, 20 mismatch samples | <= 13 mW | 12.22 mW | tt sample 5 | 0.78 mW | extracted | A |
| s21_mismatch | S21, 20 mismatch samples | >= 11 dB | 14.33 dB | tt sample 17 | 3.33 dB | extracted | A |
| iip3_stretch | IIP3, from the model (stretch) | >= -7 dBm | -2.96 dBm | ss_cold | 4.04 dB | model, extracted | A |
| nf_stretch | NF over the band at tt (stretch) | <= 3 dB | 1.98 dB | tt | 1.02 dB | extracted | A |
| vce_all_stretch | largest Vce at -19 dBm, every corner (stretch) | <= 1.6 V | 1.46 V | ff_cold | 0.14 V | extracted | A |

The open bypass path costs the gain mode about 0.26 dB of S21 and 0.15 dB of NF, and S11 at ss_hot
moved from -11.05 to -9.26 dB. pd_off now includes lna_shift's vdd_d detector and lna_bypass's
channel-bias divider, which stay on in power-down.

Rows of the project's own configuration and of the drawn blocks' own configurations:

| row | figure | limit | worst | at | margin | view | run |
|---|---|---|---|---|---|---|---|
| s22 | S22 over the band | <= -8 dB | -11.66 dB | ff_hot | 3.66 dB | extracted | A |
| s21_supply | S21 at 6.985 GHz, supply lead 1 pH, 0.1, 0.3, 1 and 2 nH | >= 11 dB | 13.02 dB | ss_hot, 0.3 nH | 2.02 dB | extracted | A |
| s22_supply | S22 over the band, supply lead 1 pH, 0.1, 0.3, 1 and 2 nH | <= -8 dB | -11.65 dB | ff_hot, 1 nH | 3.65 dB | extracted | A |
| k_ground | Rollett K, 10 MHz to 40 GHz, supply lead 0.1, 0.5 and 2 nH, each with ground lead 1, 20 and 50 pH | >= 1 | 2.80 | ff_hot, 2 nH and 1 pH | 1.80 | extracted | A |
| peak_excess | largest S21 from 10 MHz to 40 GHz less S21 at 6.985 GHz, supply lead 1 pH, 0.3 and 2 nH | <= 1 dB | 0.45 dB | ss_hot, 1 pH | 0.55 dB | extracted | A |
| coil_loss | coil loss from 7.065 to 40 GHz against 1/f from 6.985 GHz | <= 1 | 0.998 | every corner | 0.002 | coil model | A |
| s21 (onelna_core) | S21 with lna_core drawn, lna_bias as schematic | >= 11 dB | 13.03 dB | ss_hot | 2.03 dB | lna_core extracted | B |
| loop_pm (onelna_bias) | phase margin with lna_bias drawn, lna_core as schematic | >= 45 deg | 66.6 deg | ff_cold | 21.6 deg | lna_bias extracted | C |

The bypass mode is a first cut. Its rows, with the core extracted and lna_shift, lna_bypass and
lna_ctrl as schematic and RTL:

| row | figure | limit | worst | at | view | run |
|---|---|---|---|---|---|---|
| byp_s21 | bypass S21 at 6.985 GHz | >= -7 dB | -7.30 dB, open | ss_hot; no operating point at ss_cold, ff_cold | schematic, extracted core | A |
| byp_s11, byp_s22 | bypass S11 and S22 over the band | <= -8 dB | -10.10, -9.64 dB | ss_hot, ff_hot; open at ss_cold, ff_cold | schematic, extracted core | A |
| byp_k, byp_b1 | bypass K and B1, 10 MHz to 40 GHz | >= 1, >= 0 | 1.017, 0.0028 | ss_hot; open at ss_cold, ff_cold | schematic, extracted core | A |
| byp_compression | bypass gain change from -40 to +5 dBm | <= 1 dB | 0.098 dB | ss_hot | schematic, extracted core | A |
| byp_idd, byp_idd_d | vdd and vdd_d current at rest in bypass | <= 10 uA | 6.80, 0.025 uA | ff_hot | schematic, extracted core | A |
| s12 | gain-mode S12 over the band | <= -30 dB | -46.7 dB | ss_hot | schematic, extracted core | A |
| s21_cost, nf_cost | S21 and NF lost to the open path | <= 0.3, 0.2 dB | 0.318, 0.202 dB, open | ff_hot, ss_hot | schematic, extracted core | A |
| t_off | core_off to Q1 below 1% of idle | <= 0.075 us | 0.026 us | ss_hot | schematic, extracted core | A |
| t_byp, t_gain | byp to ready, 40 MHz clock | <= 0.3, 1.2 us | 0.213, 0.788 us | every corner | RTL in d_cosim, extracted core | A |
| ic1_ready, ipeak | Q1 at ready against settled, supply peak against idle | <= 2%, 1.5 | 0.0013%, 1.31 | ss_hot, ff_cold | RTL in d_cosim, extracted core | A |
| overlap, overlap_mode | switch closed while Q1 carries over 1% of idle | 0 ns | 0 ns | every corner | schematic, extracted core | A |
| vg_max | thin-oxide switch gate voltage, supply sequences | <= 1.32 V | 1.379 V, open | ff_hot | schematic, extracted core | A |
| ctrl_failures, ctrl_unknown | lna_ctrl testbench and reset test in Icarus | 0 | 0 | no corner | RTL | A |
| byp_iip3 | bypass IIP3, two tones at 6.975 and 6.995 GHz | >= +15 dBm | +25.2 dBm | ss_hot; open at ss_cold, ff_cold | schematic, extracted core | A |
| overshoot | output tone at a mode change above its gain-mode level, -30 dBm | <= 1 dB | 0.14 dB | tt (the row's only corner) | schematic, extracted core | A |

The rows marked open, lna_ctrl's flow rows and the areas of the undrawn cells are in signoff/pending
with their reasons. The bypass path passes about 21 dB less than the gain mode (mode_rf, tt: -21.1 dB), and its
output tone stays below half its bypass level for about 140 ns going into the bypass and 125 ns coming
out of it, while neither path passes (mode_rf, tt).

Every bench feeds vdd through 0.5 nH and 0.1 ohm and ties the block's vss to the board through 1 pH,
with the source returned to the board and the load to vss. The supply and ground rows move those two
leads (lsup and lgnd, parameters of the sp, noise and stab decks), and the datasheet's tables sweep
them further, to 5 nH and 100 pH.

The runs are those that CI makes, here from the committed sources in a clean clone: A is `signoff run
signoff/onelna.toml`, B is `signoff run signoff/onelna_core.toml` and C is `signoff run
signoff/onelna_bias.toml`, each on the GDS that `make layout` writes. B and C also pass DRC and
LVS. B1 is computed from complex S at full precision, because at 10 MHz, where both ports look into
their DC blocks, it is a difference of numbers near 1. doc/crossings.md holds the short benches at the
corner crossings, on the schematic and on the extracted view, doc/datasheet_tables.md the
datasheet's sweeps, and the records Linearity (doc/linearity.md) and Replica loop against a resistor
feed (doc/plain_feed.md) the transistor linearity and its comparison with a resistor feed. All four
were run before the bypass path was attached and have not been run again.
signoff/pending, which CI prints, lists what is still open.

Five planted faults, each a patch in tests/faults/ that signoff applies to a copy of the project, are
caught by `signoff run`: a layout slip in lna_bias (lvs of C), Rfeed drawn in rppd instead of rsil (the
model row iip3 of A), the OTA's inputs swapped in lna_bias (row s21 of B), S1 of lna_bypass ten times
too wide (row s11 of A) and lna_ctrl's down count one cycle short (row ctrl_failures of A).
A sixth, TopVia2 cuts left below their TopMetal2 in lna_core, passes the kit's DRC and is caught by
`make vias` in the faults check of B. doc/design_notes.md, section Planted faults, gives each with
its figures.

## Layout rules

The kit's DRC deck that signoff runs checks the wide-line spacing rules (M1.e, M1.f, M2.e and up,
TM2.bR) exactly, so the project has no copy of them. Its latch-up rule LU.b looks only at the N+
active of MOS devices and passes a polygon that touches the 20 um zone anywhere. `make latchup`
(onelna/latchup.py, part of `make test`) measures instead, on every drawn cell, the largest distance
from any point of N+ active outside an NWell to a contacted P+ substrate tie, HBTs included, and
fails above 20 um. The deck's enclosure rules for vias (V1.c to TV2.d) pass a cut that sticks out of
its metal or lies wholly outside it. The kit's run_drc.py, run with its via1 and topvia2 tables on
the test layouts of tests/cases/via_cases.py, found nothing in a Via1 with no Metal1, a Via1 5 nm
past the edge of Metal2, or rows of TopVia2 half out of or below TopMetal2. `make vias`
(onelna/vias.py, also part of `make test`) fails on any cut of Via1 to TopVia2 that is not wholly
inside the metals it joins, and on any contact not wholly inside Metal1.

## Use

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45
(with its d_cosim and Icarus bridge), Icarus Verilog 13 (`iverilog`, `vvp`; the kit's clock-gate model
does not run on Icarus 12), KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that every failing item is on the pending list.

| command | what it does |
|---|---|
| `make` | installs the Python packages once, draws the layouts, compiles lna_ctrl for d_cosim and runs every bench at tt |
| `make test` | the test command: installs the packages once, draws the layouts, builds the test inputs, runs pytest, the substrate-tie check and the via-cut check, then `signoff run` on signoff/onelna.toml, signoff/onelna_core.toml and signoff/onelna_bias.toml |
| `.ci/run` | installs make and the Python packages, runs `make test` and prints its time |
| `make crossings` | the short benches at the corner crossings, into doc/crossings.md (outside CI) |
| `make lead-stab` | the stab bench at ss_hot and ff_cold with the drawn Q2 base leads put back (outside CI) |
| `make layout-png` | the layout pictures in doc/ |
| `make s2p` | Touchstone files of the extracted LNA at the five corners, in build/s2p/ (outside CI) |
| `make datasheet` | the runs behind doc/datasheet_tables.md and its curves (outside CI) |
| `make linearity` | compression sweep and two-tone test on transistors beside the model, into doc/linearity.md (outside CI) |
| `make plain-feed` | the benches again with a plain resistor feed, into doc/plain_feed.md (outside CI) |

The measurements that the benches call (tone amplitude, K and B1, NF, phase margin, settling) live in
the Python package onelna/ and are tested under tests/, as is the model (onelna/model.py). doc/datasheet.md
is the datasheet. doc/design_notes.md records how the core and bias were sized and drawn, doc/model.md
the model, doc/linearity.md and doc/plain_feed.md the linearity record and the comparison with a plain
feed, doc/design_review.rst the faults found in the plan and what covers each, and doc/failures.md the
design failures met so far.

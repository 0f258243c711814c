# Model

The model predicts the gain, match, noise and compression of the whole LNA at 6.985 GHz from a few
block simulations at one corner. It treats the LNA as a linear two-port around one nonlinear
device, Q1, whose large-signal behaviour is a describing function of an exponential junction. The
equations live in onelna/model.py. The command bench `model` (onelna/modelbench.py, with its decks
in benches/model/) runs the block simulations on the same netlists as every other bench, so on the
extracted lna_core and lna_bias where they are drawn, with the coils and the vb1 line of the top
cell around them. It writes the parameters to model_parameters.json in the run folder and prints
the figures of the rows ip1db, iip3, iip3_stretch and model_agree.

## Small signal

The two-port is an `.sp` run of the whole LNA over 6.905 to 7.065 GHz with the 50 ohm ports and
30 fF pads of the sp bench, held as a scikit-rf network. The small-signal gain is |S21| at
6.985 GHz and the match is the worst S11 and S22 in the band. The noise figure comes from a
`.noise` run with noiseless source and load resistors, referred to a 290 K source by
onelna.noisefig exactly as the noise bench does it.

## Q1 under drive

Q1 is an exponential junction behind a series resistance rs:

```
Ic = Is exp(vj / VT)        vbe = vj + rs Ic        VT = kT/q at the corner's temperature
```

For a junction voltage vj = Vj + x VT cos(wt) the collector current has a mean of Ic1 e^u I0(x) and
a fundamental of 2 Ic1 e^u I1(x), where u VT is the shift of the DC junction voltage from idle.
The junction's large-signal transconductance and the one seen at Q1's terminals are then

```
Gm(x) = gm0 e^u 2 I1(x) / x        gm0 = Ic1 / VT
G(x)  = Gm / (1 + rs Gm)           G0 = G(0)
```

As usual for a describing function, the harmonics that the current drives through rs are left out.

### Bias shift

Under drive the mean collector current rises by dIc = Ic1 (e^u I0(x) - 1). Its base current
dIc / beta flows through Rfeed and the feed behind vb1, and the emitter current through the DC
resistance of Le. Both drops and the one across rs lower the junction's DC voltage:

```
-u VT = dIc R        R = (Rfeed + Rvb1) / beta + Re (1 + 1/beta) + rs
```

This has a closed form, u = c - W(c I0(x) e^c) with c = Ic1 R / VT and W the Lambert function. At
tt and -19 dBm, for example, x is 0.74 and u is -0.064, so the junction sits 1.6 mV lower than at
idle and the mean current is 7% up.

### The loop around Q1

Le, the input match and the output network feed Q1's current back to its own vbe. We take this
from two `.ac` runs of the whole LNA at 6.985 GHz. In the first the source is driven, which gives
vbe, vout and vc2 per volt of open-circuit source (Hs, Ho, Hc). In the second a 1 A test current
runs from c2 into e1, where it stands for extra collector current of Q1 (Zb, Zo, Zc). By
superposition the extra current (G(x) - G0) vbe gives

```
vbe  = Hs Vs / (1 - Zb (G - G0))        x VT (1 + rs Gm) = |vbe|
vout = Ho Vs + Zo (G - G0) vbe
vc2  = Hc Vs + Zc (G - G0) vbe
```

The second line is solved for x. The model takes the first root above zero drive, so a rising sweep
follows the branch that starts at small signal.

### Output limit

c2 cannot fall below the knee of the cascode. A cosine cut off at one side keeps the fundamental
share N = 1 - (a - r sqrt(1 - r^2)) / pi, with r = H / |vc2| and cos a = r, where H is V(c2) at idle
minus the knee. The knee is taken at c2 rather than across Q2, because Q2's collector junction,
once forward biased, pulls e2 down with c2. In the knee sweep Q2 keeps its current down to about
30 mV of Vce, and the current falls only when Q1 runs out of Vce as well. The model does not limit
the upward swing.

### Figures

The settled single-tone transducer gain is S21 in dB plus 20 log10 |N vout / (Ho Vs)|, which is
`gain_db(parameters, pin_dbm)`. iP1dB comes from a sweep up from -40 dBm in 0.1 dB steps, refined
where the gain first falls 1 dB below its value at -40 dBm.

IIP3 comes from the cubic term at small drive rather than from two tones. The output over its
small-signal value is 1 + k P at small input power P, and for a memoryless cubic two tones of P
each give third-order products that meet the fundamentals at P = 1/|k|. We take k from -60 and
-50 dBm, extrapolated to zero drive. Two tones beat, and whether the bias follows that beat
depends on their spacing, which the specification does not give. We therefore compute k with the
bias settled (tones closer than the feed's bandwidth) and with it held at idle (tones farther
apart), and report the lower IIP3. It is the held case at every corner, because the bias shift
then no longer offsets the expansion of the exponential.

## Parameters

Every parameter is measured at the corner on the netlists that signoff passes to the bench. The
values are from the run below at tt, on the extracted lna_core and lna_bias.

| parameter | how it is measured | tt |
|---|---|---|
| Ic1, Ib1 | lna_core alone at DC, with vb1, vb2 and vc3 from sources at the whole LNA's operating point, c2 and vdd on one source at V(c2), and e1 from a source at V(e1). Ib1 = (V(vb1) - V(b1)) / Rfeed, Ic1 = I(e1) - Ib1 | 5.523 mA, 6.98 uA |
| beta | Ic1 / Ib1 | 791 |
| Rfeed | a second DC run raises e1 by 3 mV. Q3 returns to vss through Re3, so only Q1's base current moves, and Rfeed = -dV(b1) / dI(vb1) | 1943 ohm |
| rs | the same bench in `.ac` at 500 MHz, e1 driven, Q1's current read at c2: 1/G0 - VT/Ic1 | 1.42 ohm |
| Rvb1 | whole LNA, 1 A at 10 Hz into vb1, less the current into the Rfeed branch, (v(vb1) - v(b1)) / Rfeed. Real part | 56.7 ohm |
| Re | V(e1) at the operating point over I(e1) | 0.235 ohm |
| V(c2), knee | operating point, and a DC sweep of the c2 source down from V(c2), where the collector current falls to 90% of idle | 1.789 V, 0.718 V |
| Hs, Ho, Hc | whole LNA in `.ac` at 6.985 GHz, source driven | 0.353, 2.58, 4.47 V/V in magnitude |
| Zb, Zo, Zc | the same with 1 A from c2 into e1 | 2.50, 26.6, 46.0 ohm in magnitude |
| S | whole LNA in `.sp`, 161 points over the band | S21 14.27 dB |
| input noise | whole LNA in `.noise`, 33 points over the band | NF 1.84 dB |
| VT | kT/q at the corner's temperature | 25.86 mV |

rs is read at 500 MHz because Q1's terminal gm in that bench is 5% lower at 1 kHz than from 200 MHz
to 1 GHz, where it is flat (an `.ac` sweep of the same deck at tt). The low-frequency value holds
the self-heating of Q1, which does not act over an RF period.

Rfeed is measured, so it follows the drawn resistor whatever its unit count. In a run at tt with
`--no-transistors` on a copy of the extracted netlist whose Rfeed is ten times as long, Rfeed reads
19.27 kohm and Ic1 falls to 1.91 mA, and every figure of the model moves with them. For a plain
feed the isolation resistor and the diode replica appear in Rvb1.

## Results

From `signoff sim signoff/onelna.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out
/tmp/model/run`, extracted lna_core and lna_bias. Gains are in dB, at 6.985 GHz.

| corner | iP1dB | IIP3 (held) | IIP3 (settled) | gain -40 dBm, model | gain -19 dBm, model | gain -19 dBm, transistors | gain_err_db | NF, model |
|---|---|---|---|---|---|---|---|---|
| tt | -4.10 dBm | -3.96 dBm | 8.53 dBm | 14.27 | 14.28 | 14.16 | 0.12 | 1.84 dB |
| ss_cold | -2.13 dBm | -5.69 dBm | 5.19 dBm | 13.82 | 13.86 | 13.68 | 0.17 | 1.79 dB |
| ss_hot | -4.84 dBm | -3.12 dBm | 2.15 dBm | 12.81 | 12.75 | 12.64 | 0.11 | 2.64 dB |
| ff_cold | -3.87 dBm | -5.14 dBm | -0.54 dBm | 15.35 | 15.47 | 15.33 | 0.14 | 1.23 dB |
| ff_hot | -5.37 dBm | -2.58 dBm | 6.33 dBm | 14.65 | 14.67 | 14.59 | 0.09 | 1.82 dB |

| row | limit | worst | at |
|---|---|---|---|
| ip1db | >= -19 dBm | -5.37 dBm | ff_hot |
| iip3 | >= -10 dBm | -5.69 dBm | ss_cold |
| iip3_stretch | >= -7 dBm | -5.69 dBm | ss_cold |
| model_agree | <= 0.5 dB | 0.17 dB | ss_cold |

The transistor gain is a transient of the whole LNA at -40 and -19 dBm in the same command,
measured over periods 140 to 210 as the large bench does. Its -40 dBm gain and the model's agree
within 0.003 dB at every corner. The run took 2 min 50 s for the five corners on two workers,
about 50 s a corner, of which the model's own simulations take 2 s and the two transients the rest.

## What the model leaves out

At -19 dBm the transistors compress by 0.03 to 0.17 dB, while the model stays within +0.11 and
-0.06 dB of its small-signal gain, so its gain is high by 0.09 to 0.17 dB at every corner. The
depletion and diffusion charge of Q1, Q1's Cmu and Q2 are linear in the model, and these are the
likely sources of the rest.

At iP1dB the model's collector swing is 1.2 to 2.5 V in amplitude, so Q2 would see a Vce far past
the 1.6 V of the kit's card and its breakdown, which the model does not limit. The iP1dB figure is
the model's electrical compression, and the vce rows bound the swing on transistors at -19 dBm.

Self-heating is not modelled. The model answers for times shorter than the thermal time
constants, as the transient comparison does. Its bias shift is the settled one, including the
feed behind vb1. The transient, over 20 to 30 ns, has b1 settled through Rfeed (about 5 ns) but
vb1 held by Cc, so it lacks the Rvb1 share of the shift, which is 3 to 5% of the base term with
the replica loop. A plain feed with a large isolation resistor and a large capacitor at vb1 would lack
most of it, and gain_err_db then compares a settled model with an unsettled transient.

## Use

`signoff sim signoff/onelna.toml model --corner tt` runs the bench at one corner. The command reads
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP and PDK_ROOT, writes its own
.spiceinit into the run folder, and fails when any simulation or measurement fails.

| option | effect |
|---|---|
| `--bias-cell NAME` | puts NAME in place of lna_bias in the top cell (same ports vdd vss pd vb1 vb2 vc3) |
| `--include FILE` | includes FILE in every deck, repeatable, for a bias cell that signoff does not pass |
| `--no-transistors` | skips the transients, and so gain_err_db and the transistor gains |

| figure | meaning |
|---|---|
| ip1db_dbm, iip3_dbm, gain_err_db | the locked rows' figures |
| gain_model_m40_db, gain_model_m19_db | model gain at -40 and -19 dBm |
| gain_transistors_m40_db, gain_transistors_m19_db | transient gain at -40 and -19 dBm |
| s21_model_db, s11_model_db, s22_model_db, nf_model_db | small signal and noise, worst in band for S11, S22 and NF |
| iip3_settled_dbm, iip3_held_dbm | IIP3 with the bias settled and held |
| rfeed_ohm, feed_ohm, beta, ic1_ma, series_ohm, headroom_v | measured parameters, as in the table above |

onelna.model reads the parameters back with `Parameters.from_json(path)`, and
`gain_db(parameters, pin_dbm)`, `ip1db_dbm(parameters)` and `iip3_dbm(parameters)` answer from
them without simulating.

# Model

The model predicts the gain, match, noise and compression of the whole LNA at 6.985 GHz from a few
block simulations at one corner. It treats the LNA as a linear two-port around one nonlinear
device, Q1. Q1 is an exponential junction whose current is found from the Bessel describing
function, with the junction's harmonics in balance with its series resistance and the network. The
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

Under drive the junction voltage is vj = Vj + u VT + VT Re(sum_k z_k e^(ikwt)), where z_1 = x is
real and sets the phase, z_2 to z_4 are the junction's own harmonics and u VT is the shift of the
DC junction voltage from idle. The exponential of a cosine is the Bessel series

```
exp(x cos(wt)) = sum_n I_n(x) e^(inwt)
```

so for a pure cosine the collector current has a mean of Ic1 e^u I0(x) and a fundamental of
2 Ic1 e^u I1(x), which is the describing function of the junction. With harmonics present, each
factor exp(|z_k| cos(kwt + a_k)) has its own Bessel series and the current's spectrum is their
convolution (`exponential_spectrum`). For z_2 = z_3 = ... = 0 this is again I0 and 2 I1.

### Harmonics at the junction

The collector current's harmonics I_k flow through rs and through the network around Q1, and both
put a voltage at the junction at kf:

```
z_k VT = (Zk / (1 + Zk G0) - rs) I_k        k = 2 to 4
```

Zk is vbe per ampere of extra collector current at kf, measured in the same way as Zb below. The
measured response holds Q1's small-signal gm G0, which the harmonic currents replace, so the loop
through G0 is taken back out. At tt, Zk / (1 + Zk G0) - rs is -3.56 - 1.11j ohm at 2f
and -3.38 - 4.01j ohm at 3f. This is a degeneration by rs and the emitter coil together, and it
flattens the current's peaks. The model stops at 4f. At 5f the vbe response nearly cancels the loop through G0
(1 + Z5 G0 is about 0.08 at tt), so the result would rest on the phase of Q1's gm at 35 GHz, which
the model does not hold. Leaving out 4f and 5f as well moves the gain at -9 dBm by 0.01 dB at tt.

A describing function with rs acting on the fundamental alone lets the peaks grow as the
exponential does, so its gain expands under drive. We checked this on Q1's ten instances alone at
tt, self-heating off, driven by a stiff 75 mV sine between base and emitter at the idle bias. The
large-signal gm was 0.1846 S in ngspice, 0.1768 S for an exponential behind 1.42 ohm with all its
harmonics, and 0.2204 S for the fundamental-only describing function. In a transient of the whole
LNA at tt and -10 dBm, Q1's collector current over vbe fell from 0.1681 S at -40 dBm to 0.1518 S.
The model gives 0.1638 S and 0.1499 S, where the fundamental-only describing function stays at
0.163 S.

### Bias shift

Under drive the mean collector current rises by dIc = Ic1 (e^u M - 1), where M is the mean of the
junction waveform's exponential (I0(x) for a pure cosine). Its base current dIc / beta flows
through Rfeed and the feed behind vb1, and the emitter current through the DC resistance of Le.
Both drops and the one across rs lower the junction's DC voltage:

```
-u VT = dIc R        R = (Rfeed + Rvb1) / beta + Re (1 + 1/beta) + rs
```

This has a closed form, u = c - W(c M e^c) with c = Ic1 R / VT and W the Lambert function. At tt
and -10 dBm, for example, u is -0.46 and the mean current is 8.37 mA, against 8.40 mA in a
transient of the transistors.

### The loop around Q1

Le, the input match and the output network feed Q1's current back to its own vbe. We take this
from two `.ac` runs of the whole LNA at 6.985 GHz. In the first the source is driven, which gives
vbe, vout and vc2 per volt of open-circuit source (Hs, Ho, Hc). In the second a 1 A test current
runs from c2 into e1, where it stands for extra collector current of Q1 (Zb, Zo, Zc). With I1 the
fundamental collector current, superposition gives

```
vbe  = x VT + rs I1
Hs Vs = vbe (1 + Zb G0) - Zb I1
vout = Ho Vs + Zo (I1 - G0 vbe)
vc2  = Hc Vs + Zc (I1 - G0 vbe)
```

For a source amplitude Vs, x, z_2 to z_4 and u are solved together (scipy's `root`), starting
from the fundamental-only solution. That start follows the branch that grows from small signal.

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
apart), and report the lower IIP3. The held case is the lower one at every corner but ss_hot.

## Parameters

Every parameter is measured at the corner on the netlists that signoff passes to the bench. The
values are from the run below at tt, on the extracted lna_core and lna_bias.

| parameter | how it is measured | tt |
|---|---|---|
| Ic1, Ib1 | lna_core alone at DC, with vb1, vb2 and vc3 from sources at the whole LNA's operating point, c2, vrf and vdd on one source at V(c2), and e1 from a source at V(e1). Ib1 = (V(vb1) - V(b1)) / Rfeed, Ic1 = I(e1) - Ib1 | 5.523 mA, 6.98 uA |
| beta | Ic1 / Ib1 | 791 |
| Rfeed | a second DC run raises e1 by 3 mV. Q3 returns to vss through Re3, so only Q1's base current moves, and Rfeed = -dV(b1) / dI(vb1) | 1943 ohm |
| rs | the same bench in `.ac` at 500 MHz, e1 driven, Q1's current read at c2: 1/G0 - VT/Ic1 | 1.42 ohm |
| Rvb1 | whole LNA, 1 A at 10 Hz into vb1, less the current into the Rfeed branch, (v(vb1) - v(b1)) / Rfeed. Real part | 56.7 ohm |
| Re | V(e1) at the operating point over I(e1) | 0.235 ohm |
| V(c2), knee | operating point, and a DC sweep of the c2 source down from V(c2), where the collector current falls to 90% of idle | 1.763 V, 0.718 V |
| Hs, Ho, Hc | whole LNA in `.ac` at 6.985 GHz, source driven | 0.353, 2.76, 5.23 V/V in magnitude |
| Zb, Zo, Zc | the same with 1 A from c2 into e1 | 2.50, 28.4, 53.8 ohm in magnitude |
| Z2 to Z4 | the same test current in `.ac` at 2, 3 and 4 times 6.985 GHz, vbe per ampere | 1.78, 3.02, 4.83 ohm in magnitude |
| S | whole LNA in `.sp`, 161 points over the band | S21 14.85 dB |
| input noise | whole LNA in `.noise`, 33 points over the band | NF 1.83 dB |
| VT | kT/q at the corner's temperature | 25.86 mV |

rs is read at 500 MHz because Q1's terminal gm in that bench is 5% lower at 1 kHz than from 200 MHz
to 1 GHz, where it is flat (an `.ac` sweep of the same deck at tt). The low-frequency value holds
the self-heating of Q1, which does not act over an RF period.

Rfeed is measured, so it follows the drawn resistor whatever its unit count. In a run at tt with
`--no-transistors` on a copy of the extracted netlist whose Rfeed is ten times as long, Rfeed reads
19.27 kohm and Ic1 falls to 1.91 mA, and every figure of the model moves with them (iP1dB
-14.26 dBm, IIP3 -8.40 dBm). For a plain feed the isolation resistor and the diode replica appear
in Rvb1.

## Results

From the model bench of `signoff run signoff/onelna.toml -j 2 --out build/datasheet/extracted` (run A
of the datasheet), extracted lna_core and lna_bias. Gains are in dB, at 6.985 GHz.

| corner | iP1dB | IIP3 (held) | IIP3 (settled) | gain -40 dBm, model | gain -19 dBm, model | gain -19 dBm, transistors | gain_err_db | NF, model |
|---|---|---|---|---|---|---|---|---|
| tt | -7.57 dBm | -1.46 dBm | 0.08 dBm | 14.84 | 14.75 | 14.74 | 0.009 | 1.83 dB |
| ss_cold | -6.22 dBm | -3.14 dBm | -1.42 dBm | 14.40 | 14.28 | 14.26 | 0.011 | 1.78 dB |
| ss_hot | -9.20 dBm | -1.59 dBm | -1.59 dBm | 13.29 | 13.15 | 13.12 | 0.028 | 2.63 dB |
| ff_cold | -7.83 dBm | -2.25 dBm | 2.68 dBm | 16.09 | 16.05 | 16.06 | 0.016 | 1.22 dB |
| ff_hot | -8.52 dBm | 0.00 dBm | 2.20 dBm | 15.25 | 15.19 | 15.19 | 0.004 | 1.81 dB |

| row | limit | worst | at |
|---|---|---|---|
| ip1db | >= -19 dBm | -9.20 dBm | ss_hot |
| iip3 | >= -10 dBm | -3.14 dBm | ss_cold |
| iip3_stretch | >= -7 dBm | -3.14 dBm | ss_cold |
| model_agree | <= 0.5 dB | 0.028 dB | ss_hot |

The transistor gain is a transient of the whole LNA at -40 and -19 dBm in the same command,
measured over periods 140 to 210 as the large bench does. Its -40 dBm gain and the model's agree
within 0.002 dB at every corner. The run took 2 min 44 s for the five corners on two workers. At
each corner the model's own simulations take about 2 s, the sweep for iP1dB and the two
intercepts about 1.5 s, and the two transients the rest.

### Against the compression sweep

The transistor points below are the compression bench of the linearity record (`make
linearity`, extracted view, Q1's current settled over 490 periods). The model points are
`gain_db` on the parameters of the same command's modelfit bench.

| pin (dBm) | tt, transistors | tt, model | ss_hot, transistors | ss_hot, model | ff_cold, transistors | ff_cold, model |
|---|---|---|---|---|---|---|
| -40 | 14.84 | 14.84 | 13.29 | 13.29 | 16.09 | 16.09 |
| -25 | 14.81 | 14.82 | 13.25 | 13.26 | 16.08 | 16.08 |
| -19 | 14.74 | 14.75 | 13.12 | 13.15 | 16.06 | 16.05 |
| -16 | 14.65 | 14.67 | 12.95 | 13.01 | 16.05 | 16.03 |
| -14 | 14.55 | 14.59 | 12.77 | 12.87 | 16.05 | 16.01 |
| -12 | 14.42 | 14.49 | 12.50 | 12.67 | 15.93 | 16.01 |
| -10 | 14.08 | 14.39 | 12.13 | 12.41 | 15.50 | 15.77 |
| -9 | 13.84 | 14.27 | 11.89 | 12.26 | 15.20 | 15.47 |

At ss_hot the transistors reach iP1dB at -10.86 dBm and the model at -9.20 dBm. The model
compresses at every corner where the transistors do, and is high by 0.27 to 0.43 dB at -9 dBm. The
transistors' two-tone IIP3 (6.975 and 6.995 GHz) is -0.16, -2.05 and +3.63 dBm at tt, ss_hot and
ff_cold. The settled intercept comes within 0.2, 0.5 and 1.0 dB of these, and the reported lower
one sits 1.3 dB below at tt, 0.5 dB above at ss_hot and 5.9 dB below at ff_cold.

## What the model leaves out

We sized the other candidates for the compression in block simulations of the extracted lna_core
and its Q1 instances. These were one-off decks built on the model bench's netlists of the core
before its local RF ground (Lc of 1.65 nH to vdd), and the figures below are from them. They were
not run again on the present core.

| candidate | how it was sized | size |
|---|---|---|
| high injection and quasi-saturation of Q1 | DC sweep of Ic against Vbe in lna_core alone at tt, self-heating off | dVbe/dIc - VT/Ic is 0.98 ohm at 5.5 mA and 0.87 ohm at 25 mA, so the exponential with rs holds to 4.6 times idle |
| Q1's diffusion charge | Q1's instances alone at ss_hot, `.ac` at 4.3 and 7.2 mA | input capacitance 191 and 208 fF, so the charge grows by 0.30 ps times the gm. This charge current of the extra collector current, fed back through the measured b1 to e1 response, moves the gain at -9 dBm by 0.004 dB |
| Q1's Vce swing | transient of the whole LNA at ss_hot and -9 dBm | e2 swings 103 mV and Q1's Vce is 0.60 V at its lowest |
| knee of the cascode | the knee sweep of the bench against the transient's trough of c2 | c2 falls to 0.90 V at ss_hot and -9 dBm, where the sweep keeps 99.97% of the current |
| avalanche in Q2 | DC sweep of c2 upward at ff_cold | +0.3% of collector current at 2.8 V |

None of these is large enough to add. What is left shows in the transient at ss_hot and -9 dBm,
split by node against -40 dBm. Q1's collector current over vbe falls by 1.95 dB in the transistors
and by 1.57 dB in the model, while vbe per volt of source rises by 0.69 and 0.48 dB. The
transimpedance from Q1's current to c2 falls by 0.09 dB in the transistors and rises by 0.06 dB in
the model. The input side thus leaves 0.17 dB and the output side 0.15 dB of the 0.32 dB gap. Q1's
collector current lags vbe by about 1.3 ps in a small-signal sweep of its instances alone to 35 GHz
at ss_hot. The model's harmonic currents carry no such delay, which is the likely source of the
input share. The output share belongs to Q2, whose emitter moves by 103 mV and whose charge is
linear in the model.

At ff_cold the transistors hold their gain to -12 dBm and then drop by 0.73 dB to -9 dBm (0.41 dB
before the local RF ground and the retune of the output network, which raised the gain by 0.7 dB). Here c2
falls to 0.80 V at -10 dBm in the model, into the soft start of the knee (99% of the current at
0.82 V). The model clips only where the sweep reaches 90%, so it misses the start of that drop.

At iP1dB the model's collector swing is 0.70 V (ss_hot) to 1.74 V (ff_cold) in amplitude, so Q2
would see a Vce past the 1.6 V of the kit's card, which the model does not limit. The iP1dB
figure is the model's electrical compression, and the vce rows bound the swing on transistors at
-19 dBm.

Self-heating is not modelled. The model answers for times shorter than the thermal time
constants, as the transient comparison does. Its bias shift is the settled one, including the
feed behind vb1. The transient, over 20 to 30 ns, has b1 settled through Rfeed (about 5 ns) but
vb1 held by Cc, so it lacks the Rvb1 share of the shift, which is 3 to 5% of the base term with
the replica loop. A plain feed with a large isolation resistor and a large capacitor at vb1
would lack most of it, and gain_err_db then compares a settled model with an unsettled transient.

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

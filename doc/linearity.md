# Linearity

Q1's base is fed from vb1, which the replica loop holds stiff down to DC. Under a strong tone the
exponential of Q1 therefore raises its mean current instead of letting the operating point sag, and
the gain falls only slowly with drive. This page records the compression and the third-order
intercept of the transistors at 6.985 GHz beside the model's curves, at tt, ss_hot and ff_cold.
The transistor figures come from the extracted lna_core and lna_bias with the lumped coils, which is
the view that the product configuration simulates. The model figures come from the model's own
parameters, measured by its bench at the same corner.

## Results

Run before the bypass path was attached.

From `make linearity`, which ran `signoff sim benches/linearity/onelna_linearity.toml compression
twotone modelfit --corner tt,ss_hot,ff_cold --samples 0 -j 2 --out build/linearity/run` and then
`python3 -m onelna.linearity report` on that folder (48 minutes on two threads, beside other runs),
on the core with its local RF ground. Differences are
the model minus the transistors.

| corner | iP1dB, transistors | iP1dB, model | difference | IIP3, transistors | IIP3, model | difference |
|---|---|---|---|---|---|---|
| tt | above -9 dBm | -7.57 dBm | n/a | -0.16 dBm | -1.46 dBm | -1.30 dB |
| ss_hot | -10.86 dBm | -9.20 dBm | +1.66 dB | -2.05 dBm | -1.59 dBm | +0.46 dB |
| ff_cold | above -9 dBm | -7.83 dBm | n/a | +3.63 dBm | -2.25 dBm | -5.87 dB |

At tt and ff_cold the transistors lose less than 1 dB up to -9 dBm (0.998 dB and 0.89 dB), so
their iP1dB lies above the sweep and has no difference to show. With the bypass path attached, the
fall at -9 dBm is more than 1 dB at both corners. The two-tone slopes were 2.94, 2.96 and 2.89 for
the third-order products and 0.989 to 0.998 for the fundamentals.

![gain against input power](linearity_compression.png)

The picture shows the transistors as points and the model as lines, from the same run. The model
compresses wherever the transistors do, and its gain is high by at most 0.43, 0.37 and 0.27 dB at
-9 dBm (tt, ss_hot, ff_cold). At ff_cold the transistors drop 0.73 dB between -12 and -9 dBm, where
c2 reaches the soft start of the cascode's knee, which the model clips only at 90% of the current.
The model's IIP3 is the lower of two intercepts, one with the bias settled and one with it held at
idle (doc/model.md). The settled one comes within 0.2, 0.5 and 1.0 dB of the transistors' two tones,
and the reported one lies 1.3 and 5.9 dB below the transistors at tt and ff_cold and 0.5 dB above
at ss_hot. Nothing in the model has been tuned to these points.

Q1's mean current rises with drive at every corner, as the stiff feed intends. At -19 dBm it sits
7.4% above idle at tt, 3.3% at ss_hot and 14.7% at ff_cold, and at -9 dBm it reaches 9.0 mA,
7.0 mA and 11.3 mA against 5.3 to 5.5 mA at idle. The supply power rises with it.

The compression data are written to build/linearity/compression_CORNER.csv with the header
`pin_dbm,gain_transistors_db,gain_model_db`, one line per level.

## How it is measured

The compression bench (benches/linearity/compression.sp) drives a 6.985 GHz tone from 50 ohm into
the LNA, loaded by 50 ohm, at -40, -25, -19, -16, -14, -12, -10 and -9 dBm available power. Every
level is its own transient, started from the operating point with the tone on at t = 0, with a
1 ps step limit and reltol of 1e-4 as in the large bench. It runs 490 periods (70.2 ns). Q1's mean
current is the DC current of Le, read as in the power bench, and its mean over periods 350 to 420
must agree with the mean over periods 420 to 490 within 0.1%, or the post step fails. The gain is
then taken over the last window. The largest drift in this run was 0.033%. Each
level must also start at the current of a separate 10 us idle run within 0.5%, which catches an
operating point that ngspice did not find.

iP1dB is the input power at which the gain first falls 1 dB below the gain at -40 dBm, linear
between levels. We report "above -9 dBm" when the sweep never gets there.

The two-tone bench (benches/linearity/twotone.sp) drives 6.975 and 6.995 GHz at -34, -30 and
-26 dBm per tone. The tones beat at 20 MHz and Q1's current follows the envelope, so each run lasts
2.5 beats (125 ns) and the settling test compares the mean over 25 to 75 ns with 75 to 125 ns. Both
tones and every mixing product up to fifth order are fitted together over the last beat, so the
fundamentals cannot leak into the products 60 dB below them. IIP3 comes from lines of slope 1 and 3
through the three levels, after the measured slopes are checked against 1 and 3. Each product is
paired with the tone beside it (2f1 - f2 with f1), and the lower of the two intercepts is reported.
The lower product was the worse side at every corner, by 0.5 to 1.2 dB.

The model's columns come from `python3 -m onelna.modelbench --no-transistors`, run as the modelfit
bench of the same command, whose parameters `onelna.model.gain_db`, `ip1db_dbm` and `iip3_dbm`
evaluate. The measurement code lives in onelna/linearity.py and is tested in
tests/test_linearity.py, among others against an ngspice run of a cubic with a known intercept.

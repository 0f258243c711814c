# Design failures

Each entry gives what failed, its cause and its fix. Figures are from schematic runs unless the entry
says extracted.

## Core and coils

| what failed | cause | fix |
|---|---|---|
| NF of the first cut was 6.4 dB at ss_hot and 4.4 dB at tt (feasibility decks). | Cex sits outside the device's base and emitter resistances, so their noise is raised by about (C/Cpi)^2, and C was near 1.45 pF. | 30 emitters, Cex cut to 0.38 pF, Gm 58 mS at tt. NF is now 2.6 dB at ss_hot. |
| S22 of the first cut was -1.3 dB at tt. | The collector saw only the loss of Lc (645 ohm) against an R'L of 100 ohm. | Rdamp (rppd, 230 ohm) across Lc, Cout 0.34 pF, Lc 1.75 nH. S22 is now -17 dB or better. |
| K fell below 1 when inductance was added between Q2's bases and Rb2/Cb2 (scratch copies of the netlist). | The lead inductance sits between the base and its damping. | Rb2 cut to 10 ohm, and a layout rule: Rb2 and Cb2 sit at Q2's bases. |
| The coil bench read Q of 11.93, 11.40 and 9.49. | The turn capacitance at the driven end sits across the coil. | The ladder's own Q is raised so that the Q seen from one end is the specified one. |
| The stab sweep ended at 39.8 GHz. | The points of a `dec` sweep fell short of 40 GHz. | The sweep stops at 40.2 GHz. |
| The coil bench stopped with a sign-off error. | The deck never used {vdd}, and every deck must feed it. | A supply line was added. |
| The ideal bias loop of the feasibility stand-in ran away (vb1 at 56 V). | The error fed to its ideal amplifier was unfiltered, so supply ripple on vref drove it. | The error is filtered before a unity buffer (feasibility deck only, since removed from the tree). |

## Bias

| what failed | cause | fix |
|---|---|---|
| vref was 1.226 V, not 0.7 vdd. | The 4 um PMOS pd switch above the divider dropped about 2.3 kohm worth. | A 20 um switch, and the top resistor shortened by its on resistance. |
| vb2 was 1.435 V, not 0.9 vdd. | The pd switch dropped about 140 mV at 200 uA. | An 80 um switch, a 160 uA divider of about 1 kohm Thevenin resistance, unloaded ratio 0.904. |
| vc3 sat 178 mV above vref at ss_hot. | The first OTA (small pair in strong inversion, 80 uA tail) could not source 16.6 uA of base current, and the mirror ate its headroom. | A wide pair near weak inversion, a 160 uA tail and a wider mirror. The offset is now -6.6 to +12.5 mV. |
| Ic1/(N Ic3) was 1.042. | Re3 came out at 9.0 ohm, not 4.66 ohm, because the rsil contact resistance dominates a short resistor. | Re3 and Rrep are sized with the contact resistance counted. The ratio is within 0 to 1.4% over corners. |
| Phase margin fell as the OTA pair grew. | A 400 x 1 um pair put about 1 pF of gate capacitance on vc3. | A 200 x 0.5 um pair, Cc of 60 pF, and Crep kept (without it the margin at ff_cold is 28 deg). |
| power_mismatch missed, 13.92 mW and then 13.19 mW in the worst of 20 samples at tt. | The kit draws HBT mismatch as a 10% area factor per instance whatever Nx is, so a replica of one instance against a Q1 of three gave a ratio spread of 8%. | Q3 as two Nx=1 instances, Q1 as ten Nx=3 instances, and Icq cut from 5.83 to 5.47 mA. The worst sample is now 12.36 mW, with S21 at ss_hot still 12.0 dB. |
| S21 was 11.98 dB at ss_hot, and Rc as rhigh raised it only to 12.26 dB while Ic1 at ff_hot reached 9.09 mA (19.2 mW). | Icq did not follow temperature, so gm fell 16% from 27 to 85 C. rhigh's corner spread (about 24% either way at 85 C) cancels its temperature slope at wcs and adds to it at bcs. | The vref divider became rsil over rppd, so vdd - vref rises with temperature while the corner spread cancels in the ratio, and Le was cut to 0.18 nH. S21 is now 12.94 dB at ss_hot. |

## Benches and measurements

| what failed | cause | fix |
|---|---|---|
| The noise bench's source resistor, set to 290 K with the instance parameter temp, gave 317 K of noise at 27 C. | In ngspice 45 that parameter acted as an offset. | Source and load are noiseless (noisy=0), and F = 1 + inoise^2 / (4 k T0 Rs) with T0 = 290 K. |
| The large bench's post step found its window outside the record. | ngspice prints the stop time to six digits, so the run ended just short of 210 periods. | The run goes to 211 periods and measures periods 140 to 210. |
| The -19 dBm gain moved by 0.01 dB when the step was halved. | The default reltol of 1e-3 is too loose for a 0.1 dB figure. | The large bench sets reltol=1e-4. |
| K was 6% off at full precision where S12 S21 is tiny. | The textbook formula cancels when abs(S11), abs(S22) and abs(det S) are all near 1. | K and B1 come from an expanded form that keeps the small terms. |
| A symmetric near-lossless tee never pushed K below 1 when S was rounded to 6 digits. | Rounding errors cancel to first order in a symmetric network. | The precision test uses an asymmetric reflective tee, where 6-digit S gives K - 1 = -0.026. |
| The loop bench's copy of the top cell still held the in and c2 wire estimates after they left spice/onelna.spice (tests/test_loop_bench.py failed). | The bench repeats the top cell line for line, and the copy was not edited with it. | The estimates came out of benches/loop.sp too. |
| The startup post found no icore vector in its raw file. | icore, taken straight from a resistor current, was written as i(icore). | The bench sets icore to a plain vector before it writes the file. |
| The lead stability reruns stopped with 'incomplete or empty netlist'. | A deck run by hand outside signoff did not load the kit's OSDI MOS models. | The rerun copies the kit's .spiceinit beside each deck and sets PDK. |
| `make crossings` stopped at every crossing with 'row s21_supply appears twice'. | The supply rows are judged at five supply leads each, and the reader kept one figure a row. | The reader keys each figure by row and place, and every row with leads of its own is judged at each of them and must have a figure at every one. |

## Layout and extraction

| what failed | cause | fix |
|---|---|---|
| A first lna_core with one straight e1 trunk gave S21 of 11.24 dB at ss_hot, extracted. | The trunk put every Q1 emitter far from the e1 pin, and its plate coupled to b1. | A TopMetal2 fan widening at 45 degrees from the pin, so every Q1 has a straight path (19 to 38 pH). |
| The drawn core gave S21 of 12.13 dB at ss_hot with the schematic's coils (extracted). | The extraction adds 34 fF from b1 to e1 across Cex, 74 fF on c2 and 91 fF on e1, which the estimated wire loads had not held. | Cex cut from 16 to 15.3 um so that b1 to e1 is back at its schematic value, the drawn wire estimates removed, and the coils retuned against the extracted core (Lb 1.10, Le 0.17, Lc 1.65 nH, leads included). |
| The power and startup benches found no Q1 or Q3 current on the extracted core. | The ten Q1 instances and the two Q3 instances are alike on their nets, so the extraction gives them numbered names. | Q1's current is read as the DC current of Le, and Q3's as the emitter current of Q4, which keeps its name. |
| The two Q3 instances came out of the extraction as one npn13G2 of nx=2, with one mismatch draw. | Both sat on the same three nets, and LVS merges parallel devices. | Re3 is split into two halves, one in each Q3 emitter, so the two stay apart. |
| DRC found TM1.b (TopMetal1 space 1.49 um against 1.64 um) after Cex shrank. | The via stack that takes Cex's bottom plate to e1 kept its place while the plate's edge moved. | The stack moved 0.4 um away from the plate. |
| A KLayout DRC run outside sign-off found 20 TopVia2 cuts of lna_core (two rows near (-57, 2) to (-39, 4) um) that did not lie inside TopMetal2, while sign-off's DRC passed. | The cuts to the lower damped decoupling unit spanned its whole top plate, but the TopMetal2 feed above it starts 4.4 um up the plate. The kit's enclosure rule TV2.d passes a cut that lies wholly outside its metal. | The cuts start at the feed's lower edge, and `make vias` in `make test` fails on any cut not wholly inside the metals it joins. |
| A layout script that should have failed exited with 0. | KLayout's batch mode exits 0 on SystemExit with a message. | The scripts raise RuntimeError, or call sys.exit(1), and make layout then stops. |

## Supply and ground

| what failed | cause | fix |
|---|---|---|
| With the supply lead swept on the extracted core, S21 fell to 7.85 dB and S22 rose to -6.1 dB at ss_hot with 0.1 nH, and S21 peaked at 19 to 21 dB between 1.4 and 4.5 GHz with 0.2 to 2 nH. A 20 pH ground lead shared by source and load took K to 0.51 near 3 GHz. | Lc and Rdamp returned to vdd, and Cdec (5 pF) with the lead formed an undamped tank in series with the collector load. The lead current also flowed through the shared ground lead, which closed a loop to the input. | A local RF ground vrf inside lna_core: Rsup of 5 ohm from the pin, Cdec, and three MIM units of 6.7 pF, each with 12 ohm in series. vrf stays between about 4 and 12 ohm, resistive, below the band for leads of 1 pH to 2 nH. |
| With an ideal supply the gain still peaked at 5.5 to 5.9 GHz, 0.7 to 1.6 dB above its value at 6.985 GHz (extracted). | The output network resonated near 6.4 GHz (S22 best there), and the degenerated input's Gm falls as 1/f, which pulls the peak lower still. | Lc from 1.65 to 1.45 nH and Cout from 15 to 14 um, so that the peak lies at 6.1 to 6.9 GHz. Rdamp went from 230 to 277 ohm, which raised S21 at ss_hot from 12.8 to 13.3 dB at the cost of S22 margin. |

## Model

| what failed | cause | fix |
|---|---|---|
| The model's gain at -19 dBm was 0.29 dB above the transistors at tt. | An exponential at Q1's terminals expands under drive, while the transistors compress: the emitter and base resistances carry the fundamental and take part of the drive off the junction. | A series resistance rs, measured in an `.ac` run of lna_core alone at 500 MHz (1.42 ohm at tt), and the describing function acts on the junction behind it. The error fell to 0.09 to 0.17 dB. |
| With rs in the fundamental only, the model stayed flat or expanded up to -9 dBm while the transistors compressed steadily from -25 dBm (`make linearity`): its iP1dB at ss_hot was -4.84 dBm against -10.78 dBm. | The harmonics of Q1's current also flow through rs and the emitter network and flatten the current peaks. On Q1 alone with a stiff 75 mV sine, ngspice gave a large-signal gm of 0.1846 S, an exponential behind rs with all its harmonics 0.1768 S, and the fundamental-only form 0.2204 S. | The junction voltage carries harmonics 2f to 4f, each with its feedback impedance measured by an `.ac` run at that frequency. iP1dB at ss_hot is now -9.19 dBm, the gain is high by at most 0.34 dB at -9 dBm, and gain_err_db is 0.005 to 0.028 dB. |
| A knee taken across Q2 gave no output limit. | Q2 keeps its current down to about 30 mV of Vce, because its forward collector junction pulls e2 down with c2. | The knee is the c2 voltage at which the cascode current falls to 90% of idle. |
| The first-sizing decks in benches/feasibility/ no longer ran on the current netlists (a Newton step of the Cex sweep divided by zero, which was not traced further, and the transient took Q1's current as three times that of one instance, which is now a tenth of Q1). | They read the live netlists, which had moved on to ten Q1 instances and fifteen Rrep units. | They were removed from the tree. The design notes cite the commit where they ran. |
| The planted fault with Rfeed drawn as ten rsil units stopped being caught once the model gained its harmonics: iip3 at ss_cold came to -9.9996 dBm against the -10 dBm limit. | The slip cuts Ic1 to about a third, which costs the held IIP3 about 6.8 dB, and the better model had moved the worst IIP3 from -5.69 to -3.15 dBm. | The fault was replaced by Rfeed drawn in rppd instead of rsil, which takes IIP3 below the limit at every corner (-10.47 to -14.18 dBm). |

## Bypass mode

| what failed | cause | fix |
|---|---|---|
| Thick-oxide series switches gave -10 to -7.8 dB in bypass and cost the gain mode 1 to 1.5 dB of S21 (scratch decks, tt, extracted core). | sg13_hv's Ron Coff at 7 GHz: a switch with a useful Ron loads in with more capacitance than the gain mode can afford, and its off drain has a Q of about 8. | Thin-oxide series switches with their channel at vdd/3, and a power-on hold in lna_shift until that bias has settled. |
| A tuned tank in place of the output switch, and an LC tank isolating in, were both dropped (scratch decks, tt). | The tank's Q was too low: about -8 dB in bypass with 1.5 to 3.5 dB lost in the gain mode, and the tank at in added about 0.45 dB of NF. | The T path with Lbyp between the series switches. |
| The first lna_shift closed the switch 240 to 415 ns after sw_on, after ready. | Its delay counted from the full request, sw_on included, and was sized for a turn-off estimated at 50 to 80 ns. | The delay counts from the core's turn-off alone and is 0.6 pF instead of 2.4 pF, above the measured turn-off (11 to 26 ns) and below t_down (150 ns). |
| supply_seq stopped with 'timestep too small' where a 1 ms vdd_d decay crossed 0.72 V. | The up-shifters' reset came from the detector's raw node, which rises gradually as vdd_d decays, and dragged both latches to mid-rail while vdd_d_ok was still high. | The reset is taken after the Schmitt trigger (ok_n), and its feedback devices are 2 um wide so that it snaps. |
| The bypass benches' operating point failed at one or two corners, a different set with each convergence aid. | With the core off, e2 floats between two cut-off transistors, and the HBT model with self-heating returns NaN at the first iteration. | 1 Gohm from every node to ground (rshunt) in the bypass benches and supply_seq, gear integration in large_byp, and every supply_seq case started from the gain mode. sp_byp and stab_byp still fail at ss_cold and ff_cold. A bleed resistor at e2 is left to the corner step. |
| supply_seq printed "no such variable" and altered nothing after its first case. | Vectors made with let belong to the plot of the run that made them, and the next run starts a new plot. | The supply values are kept as control variables (set). |
| The series switches' gate-source voltage came to 1.379 V at ff_hot and 1.321 V at ff_cold in the bypass mode at rest, against 1.32 V (supply_seq, schematic). | vdd/3 is 0.63 V at 1.89 V, and the channel sat about 60 mV below it in the bypass mode. | A divider of 0.38 vdd was tried, but with it the gain mode's operating point failed at ff_hot in the sp and stab benches. The ratio stays vdd/3 and the row is open. |
| The first twotone_byp run (tt, extracted core, levels -8, -4 and 0 dBm a tone) stopped at the post step: the third-order slope was 3.41, not 3. | From 0 dBm a tone the products rise faster (3.7 dB per dB from -4 to 0 dBm), as the crests near where the off Q1's base-emitter junction conducts, so a cubic intercept no longer holds there. | Levels -8 and -4 dBm a tone, where the slope is 3.11 at tt; a second run at a 2 ps step and 105 ns a level gave the same fundamentals and products as the first at 1 ps and 125 ns, to within 0.05 dB. |
| supply_seq stopped with 'timestep too small' at ff_cold (extracted core), in the case where vdd_d falls in the bypass mode, after two extracted capacitances of lna_core moved by 0.2 fF. At a 1 ns maximum step the earlier extraction stopped at the next edge instead. | The core turns back on at that edge from e2 floating about 0.1 V below ground, and at -40 C the HBT model converges there or not depending on where the time steps fall. | gmin of 0.1 nS (1 pS by default) in supply_seq. Case 1 then runs at maximum steps of 1, 1.5, 2 and 3 ns on both extractions, and overlap and vg_max at ff_cold are unchanged (0 ns, 1.3212 V). |

Design review
=============

The plan was reviewed twice before design work, by reading the specification, the plan and the
locked limits and working cases through them by hand. Nothing was simulated in either review. Each
finding below held for the plan as it stood, and each is covered by a bench row, a test or a
recorded run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The planned Gm did not follow from the planned fT_eff, and the S21 estimate left out the
       collector coil's loss. With Ropt held at 50 ohm, a two-port model of the card gave NF of 3.9
       to 6.3 dB at ss_hot, and recovering NF by raising fT_eff pushed iP1dB at ff_cold to about
       -18.5 dBm.
     - blocker
     - Gm restated as (wT/w0)/(Rs + wT Le), C = Cpi + Cex near 1.25 pF at 5.8 mA, Ropt allowed down
       to 35 ohm with 20 to 30 emitters, noise terms written out.
     - feasibility runs (.noise at ss_hot, -19 dBm transient at ff_cold) in the design notes; rows
       nf, s21, gain_m19 and ip1db at every corner
   * - F2
     - The headroom budget used a hot Vbe of 0.70 V where the card gives 0.79 V, and Q2's base
       current through a 5 to 10 kohm vb2 divider sagged vb2 by 40 to 80 mV. Vce1 at ss_cold came
       to 0.40 to 0.44 V and Vce2 at ff_hot to 1.44 to 1.63 V.
     - major
     - vb2 = 0.9 vdd from a divider of at least 100 uA, budget from the card's Vbe, emitter swing of
       Q2 counted.
     - rows vce_hot, vce_cold and stretch row vce_all_stretch (large bench)
   * - F3
     - A coil model whose series loss also acts at DC drops 9 mV in Le with no twin at the
       replica, so Ic1/(N Ic3) fell to 0.73 to 0.87 over corners.
     - major
     - The coil's DC resistance is its own element, and Re3 = N Rdc(Le) sits in the replica's
       emitter.
     - coil bench (Q of each coil at 6.985 GHz); power bench ratio_err_pct
   * - F4
     - A 20 uA OTA tail had to source 12.5 to 17 uA of base current at ss_hot, giving 80 to 90 mV
       of input offset and Ic3 13 to 15% low.
     - major
     - Tail of at least 4 times the worst base current (60 to 80 uA), pair in weak inversion, a
       follower at vb1 as the fallback.
     - power bench vc3_err_mv; rows s21 and gain_m19 at ss_hot
   * - F5
     - The loop's phase margin at ff_cold came to 10 to 40 degrees, because the pole at the
       replica's base (Rrep into Cpi3 and the Miller capacitance) sat at 30 to 110 MHz.
     - major
     - Cascode Q4 on the replica, Crep across Rrep, Cc sized at ff_cold.
     - row loop_pm at every corner
   * - F6
     - The replica ran at 1.1 V of Vce against Q1's 0.5 V, 2 to 3 K hotter, so Ic1 came out 7 to 10%
       below N Ic3.
     - minor
     - Q4 gives Q3 the Vce of Q1.
     - power bench ratio_err_pct
   * - F7
     - K and B1 at 10 MHz are differences of numbers near 1, and 6 to 7 printed digits can flip the
       sign of k_min.
     - minor
     - S-parameters kept at full precision in a binary raw file, K and B1 computed from complex S.
     - pytest of the stability measurement with a near-lossless two-port; rows stab_k and stab_b1
   * - F8
     - At the RF step limit the start-up transient is about 7 million points a corner.
     - minor
     - The start-up and power benches use their own coarse steps.
     - CI elapsed time, printed by .ci/run

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The output was not matched. With R'L = 100 ohm and only the collector coil's loss (about
       880 ohm) on the collector, rfout looked like 11 + j49 ohm, S22 about -2 dB, while every row
       passed into an exact 50 ohm load.
     - major
     - The collector is damped by an rppd resistor across Lc, and Lc with Cout is an L-match from
       the collector's resistance to 50 ohm.
     - row s22 (at most -8 dB over the band, every corner) in the project's configuration
   * - R2
     - Every row was planned in a configuration of kind models, which judges schematics. Wiring in
       a drawn core can take 0.6 dB off an S21 of 11.4 dB at ss_hot with DRC, LVS and the models
       configuration all clean.
     - major
     - A configuration of kind analog for lna_core and lna_bias runs every top-level bench on the
       extracted cells with the coils attached, against the same limits at all five corners, and a
       release waits for it.
     - signoff/onelna.toml judges every locked row on the extracted lna_core and lna_bias with the
       coils attached; signoff/onelna_core.toml and signoff/onelna_bias.toml add DRC, LVS and one
       row each on the drawn block
   * - R3
     - A resistor across L sets Q at 6.985 GHz only, so Q falls as 1/f above the band. At 20 GHz
       the collector coil's loss conductance was twice that of a coil holding its Q, and K could
       read 1.6 where it is 0.8.
     - major
     - The coil is a series R-L ladder whose Q equals the specified Q at 6.985 GHz and rises above
       the band, so the stability bench sees no damping that a real coil lacks.
     - row coil_loss (coil bench, loss above the band against 1/f); rows stab_k and stab_b1

Review of the first cut
-----------------------

The schematic of the first cut was read with its benches, waveforms and sign-off report, after it met
every locked row at the five corners and over 20 mismatch samples. Each finding below is fixed in the
design and covered by the run or test named beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R4
     - S21 at ss_hot was 12.02 dB against 11 dB, and gain spread 3.4 dB over the corners because the
       core current follows 0.3 vdd / Rc and not VT. All three coils 20% high plus the worst
       mismatch sample at ss_hot left 11.015 dB, before extraction took its share.
     - major
     - The top resistor of the vref divider is rsil over an rppd bottom, so the core current rises
       with temperature (Ic1 at ss_hot from 4.63 to 5.30 mA), and the coils were retuned against the
       extracted core. The attempts are recorded in the design notes.
     - row s21 on the extracted view at every corner (12.81 dB at ss_hot); the attempts' runs in
       the design notes
   * - R5
     - Cc was one 200 x 200 um MIM capacitor, and the kit allows at most 5,625 um2 in one MIM device
       (MIM.g), so the bias block could not pass DRC.
     - blocker
     - Cc is eight repeated 70.7 x 70.7 um units. Every other MIM is below the same area.
     - drc of signoff/onelna_bias.toml; row loop_pm at every corner
   * - R6
     - Rrep was one rsil body 2.16 mm long, so its ratio to Rfeed rested on end effects and on
       gradients across 2 mm, and it could not be interdigitated with Rfeed.
     - major
     - Rrep is 15 series units of Rfeed's own size, drawn with Rfeed in one interdigitated array with
       a dummy at each end.
     - power bench ratio_err_pct; lvs of signoff/onelna_core.toml
   * - R7
     - The extraction keeps capacitance only, so the stab bench reads the same K however far Q2's
       bases sit from Rb2 and Cb2, and 50 pH there takes K to 0.77 at 40 GHz. Three Nx=10 instances
       make a row about 65 um long against one Cb2.
     - major
     - Each Q2 instance has its own Rb2 and Cb2 at its base. The layout script prints every lead the
       extraction cannot model and fails when a Q2 base lead passes 20 um.
     - make layout; the stab run with the printed lead inductances in the design notes
   * - R8
     - Crossings run before the last schematic changes would describe a circuit that no longer
       exists.
     - major
     - The crossings run after the schematic changes, and once more on the extracted view.
     - make crossings, both runs in doc/crossings.md
   * - R9
     - The specification asks for LU.b and wide-line spacing in a script of our own. The kit's deck
       checks the wide-line rules exactly, but its LU.b covers only MOS N+ active and passes a
       polygon that touches the 20 um zone anywhere, so HBTs and the far parts of large N+ areas go
       unchecked.
     - major
     - onelna/latchup.py measures the largest distance from any part of N+ active outside a well to a
       contacted substrate tie. Wide-line spacing is left to the kit's deck that signoff runs.
     - tests/test_latchup.py; make latchup in make test
   * - R10
     - A circuit fault planted in the schematic of a drawn cell changes nothing that is simulated,
       since the extracted netlist comes from the layout, or it breaks LVS, which is a crash and no
       catch.
     - major
     - Faults are planted where the simulation sees them: in a layout script with build = "make
       layout", in the top netlist, or in lna_bias where signoff/onelna_core.toml simulates its
       schematic.
     - the faults checks: tests/faults/bias_island_via.patch (layout script, lvs of
       signoff/onelna_bias.toml), tests/faults/rfeed_rppd.patch (layout script and schematic of lna_core,
       model row iip3 of signoff/onelna.toml) and tests/faults/ota_inputs_swapped.patch
       (lna_bias as simulated by signoff/onelna_core.toml, row s21)
   * - R11
     - On a fresh machine make stopped at the stab bench with no scikit-rf, because only .ci/run
       installed the Python packages.
     - minor
     - make installs requirements.txt once per checkout (make setup) before it builds anything.
     - make test and .ci/run on a fresh clone with an empty HOME

Review with supply and ground leads
-----------------------------------

After every locked row was met on the extracted core, the benches' fixed surroundings were swept: the
supply lead (0.5 nH and 0.1 ohm in every bench) and a ground lead shared by the block's vss and the
board (ideal in every bench). The stab bench ran on the extracted view with the source returned to the
board and the load to the block's vss. The findings held for the core as it stood then, and each is
fixed in the design and covered by a row of signoff/onelna.toml, judged on the extracted view at the
five corners.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - Lc and Rdamp returned to vdd, whose only RF ground on chip was Cdec (5 pF). With a 0.1 nH
       supply lead the two resonated at 7.1 GHz: S21 11.54 dB at tt and 7.85 dB at ss_hot, S22 -3.5 dB
       at tt and -6.1 dB at ss_hot.
     - blocker
     - Lc and Rdamp return to vrf, a local RF ground inside lna_core: Rsup (5 ohm) from the vdd pin,
       Cdec, and three damped MIM units (6.7 pF with 12 ohm each), drawn and extracted with the core.
     - rows s21_supply and s22_supply (sp bench, lsup 1 pH, 0.1, 0.3, 1 and 2 nH)
   * - R13
     - A ground lead shared by the input loop and the undamped supply tank took K below 1 near 3 GHz:
       0.51 at 20 pH, 0.09 at 50 pH, -0.09 at 100 pH (tt, ss_hot alike).
     - blocker
     - The same local ground. The sp, stab and noise benches take the ground lead lgnd as a parameter,
       with the load and its pad on the block's vss.
     - row k_ground (stab bench, lsup 0.1, 0.5 and 2 nH, each with lgnd 1, 20 and 50 pH)
   * - R14
     - With the benches' own 0.5 nH lead S21 peaked at 20.8 dB at 3.0 GHz (tt), 6.5 dB above the band,
       and 0.2 to 2 nH moved the spike between 4.5 and 1.4 GHz. Without any lead the response peaked
       at 5.6 to 6.5 GHz, below the band.
     - major
     - The damped local ground, and Lc (1.45 nH), Cout (14 um) and Rdamp (rppd 4 x 4 um) retuned so
       that the gain peaks at 6.1 to 6.9 GHz.
     - row peak_excess (stab bench, largest S21 from 10 MHz to 40 GHz less S21 at 6.985 GHz, lsup 1 pH,
       0.3 and 2 nH)

Review of the bypass plan
-------------------------

The bypass mode's plan was read against the specification, the kit's cards and the netlists of the
extracted core, by hand analysis and a short search over lumped values. Nothing was simulated. Each
finding below held for the plan as it stood, and each is covered by a row of signoff/onelna.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - With Q1 off, the core at in is about 1.8 - j55 ohm (+j18 mS), while a match at rfin behind Lb
       needs about 10.4 + j10.0 mS there. A path of switches, resistors and capacitors alone gave at
       best S21 of -6.96 dB at S11 of -8.0 dB with nothing else at in, and -7.4 dB with 30 fF of switch
       and plate capacitance. Joining at rfin is worse, and the off output network takes about half
       of the bypass power.
     - blocker
     - A fourth lumped coil Lbyp behind the input switch supplies the inductive susceptance. Output
       isolation is decided with numbers in the design notes.
     - rows byp_s21, byp_s11 and byp_s22 (sp_byp bench)
   * - B2
     - t_down was to come from turn-on times (16 cycles), which put byp rising to ready near 0.5 us
       against 0.3 us. The turn-off, the pull-down of vb1 until Q1 carries under 1% of idle, is
       about 50 to 80 ns by hand, and no bench measured it.
     - major
     - The off bench measures the turn-off at every corner, t_down is set from it and t_wake from the
       start-up after a long bypass, and byp rising to ready is budgeted in cycles.
     - rows t_off (off bench), t_byp and t_gain (mode bench)
   * - B3
     - The overlap rule lived only in lna_ctrl on vdd_d. With vdd_d absent, ramping or decaying, the
       level shifters keep or pick any state, and a 1 ms decay leaves a window of 25 to 40 us with
       the path closed around 14 dB of gain.
     - major
     - lna_shift gates both control lines in the vdd domain with a vdd_d presence detector, holds
       the bias off while the switch is closed, and lets the switch close only a fixed delay after
       the bias turned off.
     - row overlap (supply_seq bench) and row overlap_mode (mode bench)
   * - B4
     - With sw_on high as vdd ramps, a thin-oxide switch whose channel is biased through large
       resistors into DC blocks sees a gate-source voltage near 1.89 V for 0.1 to 0.4 us, past its
       rating.
     - major
     - The series switches stay thin oxide, since thick-oxide ones cost too much loss and gain-mode
       capacitance at 7 GHz. Their channel sits at vdd/3 through rhigh, and lna_shift holds sw low
       for 0.9 to 2.4 us after vdd rises, from an rhigh RC that tracks the channel bias.
     - row vg_max (supply_seq bench)
   * - B5
     - The mode bench as planned, 2.1 to 2.5 us of transient with a tone at a 1 ps step, would take
       40 to 58 minutes a corner on the extracted LNA.
     - major
     - The mode bench runs at a 1 ns step without a tone at every corner. The tone's overshoot at the
       mode changes goes to a bench of its own at tt (mode_rf), which drives lna_ctrl's edges and
       starts each change from its own operating point, so that only 750 ns run at the 6 ps step.
       The bypass circuit's fault aims at the gain mode's sp bench.
     - .ci/run's printed time; rows t_byp, t_gain, ic1_ready and ipeak (mode bench); row overshoot
       (mode_rf bench, tt, 3.3 minutes)

Two minor findings were fixed as well. The stock flow's core margin and ring would have made lna_ctrl
about 6,900 um2 against 5,000, so it gets a ringless grid and a small margin. d_cosim draws no supply
current, so lna_ctrl's leakage is to come from the flow's power report, and the power_byp bench's
vdd_d figure covers lna_shift alone.

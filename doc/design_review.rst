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
     - not built yet: listed in signoff/pending until the layouts exist
   * - R3
     - A resistor across L sets Q at 6.985 GHz only, so Q falls as 1/f above the band. At 20 GHz
       the collector coil's loss conductance was twice that of a coil holding its Q, and K could
       read 1.6 where it is 0.8.
     - major
     - The coil is a series R-L ladder whose Q equals the specified Q at 6.985 GHz and rises above
       the band, so the stability bench sees no damping that a real coil lacks.
     - row coil_loss (coil bench, loss above the band against 1/f); rows stab_k and stab_b1

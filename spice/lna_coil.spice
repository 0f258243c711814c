* lna_coil: lumped on-chip coil, series R-L ladder with turn capacitance

* The loss is a ladder, not a resistor across L. rdc carries the DC current
* and the (lb || rb) rung adds the skin-like loss, with its corner at f0.
* Q then equals q at f0 and keeps rising above the band, so the model never
* lends the stability bench damping that a real coil lacks. Leff is l at f0
* and drifts by about 6% over 10 MHz to 40 GHz.
.subckt lna_coil p n vss l=1n q=12 rdc_share=0.3 cturn=5f
.param f0=6.985e9
.param w0={2*3.14159265358979*f0}
* The end capacitance across the coil would pull the Q seen from one end
* below q, so the ladder is made that much better to keep that Q at q.
.param qlad={q/(1 - w0*w0*l*cturn/2*(1 + 1/(q*q)))}
.param rs0={w0*l/qlad}
.param rdc={rdc_share*rs0}
.param lb={2*(rs0-rdc)/w0}
.param rb={w0*lb}
.param la={l-lb/2}

rdc p a {rdc}
la a b {la}
lb b n {lb}
rb b n {rb}

* turn capacitance, half at each end
cp p vss {cturn/2}
cn n vss {cturn/2}
.ends lna_coil

onelna model: lna_core alone at the operating point of the whole LNA

@INCLUDES@

* c2, vrf and vdd on one source, so Rdamp and Rsup carry no current
xcore in e1 c2 out vb1 vb2 vc3 c2 c2 0 lna_core
vcollector c2 0 dc @V_C2@
vbase vb1 0 dc @V_VB1@
vcascode vb2 0 dc @V_VB2@
vreplica vc3 0 dc @V_VC3@
vemitter e1 0 dc @V_E1@ ac 0
rin in 0 50
rout out 0 50

* Base current steps of a few percent must be resolved.
.options reltol=1e-6 vntol=1e-9 method=gear

.control
set num_threads=1
set filetype=binary

op
write core_idle.raw v(xcore.b1) i(vbase) i(vemitter)

* Q1 alone moves: Q3's emitter returns to vss through Re3, not through e1
alter vemitter dc = @V_E1_STEP@
op
write core_step.raw v(xcore.b1) i(vbase) i(vemitter)

* small-signal collector current against Vbe, above the thermal time constants
alter vemitter dc = @V_E1@
alter vemitter acmag = 1
ac lin 1 @SERIES_FREQ@ @SERIES_FREQ@
write core_gm.raw v(xcore.b1) i(vcollector)

* the cascode's saturation knee, c2 swept down at the idle emitter
alter vemitter acmag = 0
dc vcollector @V_C2@ @V_KNEE_STOP@ @V_KNEE_STEP@
write core_knee.raw v(c2) i(vcollector)
.endc
.end

* onelna with an ideal bias block, for the hand-run feasibility decks

.include ../../spice/onelna.spice
.include ../../spice/lna_coil.spice
.include ../../spice/lna_core.spice

* Stand-in for lna_bias: vb2 and vref from the supply, and an ideal loop
* amplifier that drives vb1 until vc3 sits at vref. Its error is filtered at
* 1.6 kHz before the buffer, so vb1 is a stiff, quiet source at RF and supply
* ripple cannot kick the loop.
.subckt lna_bias vdd vss pd vb1 vb2 vc3
xrc vdd vc3 vss rppd w=2u l=10.54u
evref vref vss vdd vss 0.7
evb2 vb2 vss vdd vss 0.9
eamp amp vss vc3 vref 300
rlp amp lp 1meg
clp lp vss 100p
ebuf vb1 vss lp vss 1
.ends lna_bias

xdut rfin rfout vdd 0 pd onelna

vsup vsup 0 {vdd}
lsup vsup vsup_l 0.5n
rsup vsup_l vdd 0.1

vpd pd_src 0 0
rpd pd_src pd 1k

cpad_in rfin 0 30f
cpad_out rfout 0 30f

onelna model: operating point and small-signal responses of the whole LNA

@INCLUDES@

@TOP@

* supply
vsup vsup 0 {vdd}
lsup vsup vsup_l 0.5n
rsup vsup_l vdd 0.1

* pd held low
vpd pd_src 0 0
rpd pd_src pd 1k

* logic supply and the sequencer's outputs, held in the gain mode
vlogic vdd_d 0 {vdd_d}
vcore_off core_off_src 0 0
rcore_off core_off_src core_off 1k
vsw_on sw_on_src 0 0
rsw_on sw_on_src sw_on 1k
cpd_lv pd_lv 0 20f

* ports and pads
vsrc src 0 dc 0 ac 0
rsrc src rfin 50
rload rfout 0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f

* Test currents, each driven in its own .ac run. itest stands for an extra Q1
* collector current, out of c2 and into e1. ifeed drives vb1 at low frequency.
itest c2 e1 dc 0 ac 0
ifeed 0 vb1 dc 0 ac 0

.options reltol=1e-4 method=gear

.control
set num_threads=1
set filetype=binary

op
write full_op.raw v(vb1) v(vb2) v(vc3) v(xcore.b1) v(e1) v(c2)

* source driven
alter vsrc acmag=1
ac lin 1 @FREQ@ @FREQ@
write full_source.raw v(xcore.b1) v(e1) v(rfout) v(c2)

* extra Q1 collector current
alter vsrc acmag=0
alter itest acmag=1
ac lin 1 @FREQ@ @FREQ@
write full_collector.raw v(xcore.b1) v(e1) v(rfout) v(c2)

* the same at the harmonics of the tone
ac lin @HARMONICS@ @FREQ@ @FREQ_LAST@
write full_harmonics.raw v(xcore.b1) v(e1)

* current into vb1, low frequency
alter itest acmag=0
alter ifeed acmag=1
ac lin 1 @FEED_FREQ@ @FEED_FREQ@
write full_feed.raw v(vb1) v(xcore.b1)
.endc
.end

onelna model: transient gain of the whole LNA at -40 and -19 dBm

@INCLUDES@

@TOP@

* supply
vsup vsup 0 {vdd}
lsup vsup vsup_l 0.5n
rsup vsup_l vdd 0.1

* pd held low, the edge lies past the run
vpd pd_src 0 pulse(0 {vdd} 1 1n 1n 1 2)
rpd pd_src pd 1k

* logic supply and the sequencer's outputs, held in the gain mode
vlogic vdd_d 0 {vdd_d}
vcore_off core_off_src 0 0
rcore_off core_off_src core_off 1k
vsw_on sw_on_src 0 0
rsw_on sw_on_src sw_on 1k
cpd_lv pd_lv 0 20f

* ports and pads, open-circuit source amplitude for -40 dBm from 50 ohm
vrf src 0 sin(0 @VS_SMALL@ @FREQ@)
rsrc src rfin 50
rload rfout 0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f

.options reltol=1e-4

* Each transient starts from the operating point with the tone on at t = 0,
* as in the large bench, and runs one period past the measured window.
.control
set num_threads=1
set filetype=binary
save v(src) v(rfout)

tran 1p @TSTOP@ 0 1p
write tran_small.raw v(src) v(rfout)

alter @vrf[sin] = [ 0 @VS_LARGE@ @FREQ@ ]
tran 1p @TSTOP@ 0 1p
write tran_large.raw v(src) v(rfout)
.endc
.end

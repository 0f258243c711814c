onelna model: S-parameters of the whole LNA over the band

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

* 50 ohm ports and pads
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f

.control
set num_threads=1
set filetype=binary
sp lin @SP_POINTS@ @BAND_LOW@ @BAND_HIGH@
write sp.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end

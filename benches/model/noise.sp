onelna model: input-referred noise of the whole LNA over the band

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

* The source and load resistors are noiseless, so inoise holds the LNA's own
* noise alone, to be referred to a 290 K source.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0
cpad_in rfin 0 30f
cpad_out rfout 0 30f

* KLU gives wrong .noise results here
.options sparse

.control
set num_threads=1
set filetype=binary
noise v(rfout) vsrc lin @NOISE_POINTS@ @BAND_LOW@ @BAND_HIGH@
setplot noise1
write noise.raw inoise_spectrum
.endc
.end

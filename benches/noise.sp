onelna noise figure over the band

.include spice/onelna.spice
.include spice/lna_coil.spice
.include benches/onelna_nobyp.spice

xdut rfin rfout vdd vss pd vdd_d core_off sw_on pd_lv onelna

* the same LNA without its bypass path, for the noise that the open path costs
xref rfin_ref rfout_ref vdd_ref vss pd vdd_d core_off sw_on pd_lv_ref onelna_nobyp

* supply and ground leads, as in the sp bench
.param lsup=0.5n lgnd=1p
lgnd vss 0 {lgnd}

* supply
vsup vsup 0 {vdd}
lsup vsup vsup_l {lsup}
rsup vsup_l vdd 0.1
vsup_ref vsup_ref 0 {vdd}
lsup_ref vsup_ref vsup_ref_l {lsup}
rsup_ref vsup_ref_l vdd_ref 0.1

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
cpd_lv_ref pd_lv_ref 0 20f

* The source and load resistors are noiseless, so inoise holds the LNA's own
* noise alone and the post step refers it to a 290 K source at every corner.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout vss 50 noisy=0
cpad_in rfin 0 30f
cpad_out rfout vss 30f
vsrc_ref src_ref 0 dc 0 ac 1
rsrc_ref src_ref rfin_ref 50 noisy=0
rload_ref rfout_ref vss 50 noisy=0
cpad_in_ref rfin_ref 0 30f
cpad_out_ref rfout_ref vss 30f

* KLU gives wrong .noise results here
.options sparse

.control
set num_threads=1
set filetype=binary
noise v(rfout) vsrc lin 33 6.905g 7.065g
setplot noise1
write noise.raw inoise_spectrum
noise v(rfout_ref) vsrc_ref lin 33 6.905g 7.065g
setplot noise3
write noise_ref.raw inoise_spectrum
.endc
.end

onelna noise figure over the band

.include spice/onelna.spice
.include spice/lna_coil.spice

xdut rfin rfout vdd vss pd onelna

* supply and ground leads, as in the sp bench
.param lsup=0.5n lgnd=1p
lgnd vss 0 {lgnd}

* supply
vsup vsup 0 {vdd}
lsup vsup vsup_l {lsup}
rsup vsup_l vdd 0.1

* pd held low, the edge lies past the run
vpd pd_src 0 pulse(0 {vdd} 1 1n 1n 1 2)
rpd pd_src pd 1k

* The source and load resistors are noiseless, so inoise holds the LNA's own
* noise alone and the post step refers it to a 290 K source at every corner.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout vss 50 noisy=0
cpad_in rfin 0 30f
cpad_out rfout vss 30f

* KLU gives wrong .noise results here
.options sparse

.control
set num_threads=1
set filetype=binary
noise v(rfout) vsrc lin 33 6.905g 7.065g
setplot noise1
write noise.raw inoise_spectrum
.endc
.end

onelna S-parameters over the band

.include spice/onelna.spice
.include spice/lna_coil.spice

xdut rfin rfout vdd 0 pd onelna

* supply
vsup vsup 0 {vdd}
lsup vsup vsup_l 0.5n
rsup vsup_l vdd 0.1

* pd held low, the edge lies past the run
vpd pd_src 0 pulse(0 {vdd} 1 1n 1n 1 2)
rpd pd_src pd 1k

* 50 ohm ports and pads
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f

.control
set num_threads=1

* 1 MHz steps, so 6.985 GHz is a point of the sweep
sp lin 161 6.905g 7.065g
let s21_band = db(S_2_1)
let s11_band = db(S_1_1)
let s22_band = db(S_2_2)
meas sp s21_db find s21_band at=6.985e9
let s11_db = vecmax(s11_band)
let s22_db = vecmax(s22_band)
print s11_db s22_db
.endc
.end

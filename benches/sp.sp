onelna S-parameters over the band

.include spice/onelna.spice
.include spice/lna_coil.spice

xdut rfin rfout vdd vss pd vdd_d core_off sw_on pd_lv onelna

* supply and ground leads, as a radio team may give them
* The source returns to the board (node 0), the load to the block's vss as
* the mixer would, so a ground lead shared by both loops couples them.
.param lsup=0.5n lgnd=1p
lgnd vss 0 {lgnd}

* supply
vsup vsup 0 {vdd}
lsup vsup vsup_l {lsup}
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

* 50 ohm ports and pads
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout vss dc 0 ac 0 portnum 2 z0 50
cpad_in rfin 0 30f
cpad_out rfout vss 30f

.control
set num_threads=1

* 1 MHz steps, so 6.985 GHz is a point of the sweep
sp lin 161 6.905g 7.065g
let s21_band = db(S_2_1)
let s11_band = db(S_1_1)
let s22_band = db(S_2_2)
let s12_band = db(S_1_2)
meas sp s21_db find s21_band at=6.985e9
let s11_db = vecmax(s11_band)
let s22_db = vecmax(s22_band)
let s12_db = vecmax(s12_band)
print s11_db s22_db s12_db
.endc
.end

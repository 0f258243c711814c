onelna S21 cost of the open bypass path in the gain mode

.include spice/onelna.spice
.include spice/lna_coil.spice
.include benches/onelna_nobyp.spice

* the LNA and its twin without the bypass path, each on its own supply
xdut rfin rfout vdd 0 pd vdd_d core_off sw_on pd_lv onelna
xref rfin_ref rfout_ref vdd_ref 0 pd vdd_d core_off sw_on pd_lv_ref onelna_nobyp

* supplies
vsup vsup 0 {vdd}
lsup vsup vsup_l 0.5n
rsup vsup_l vdd 0.1
vsup_ref vsup_ref 0 {vdd}
lsup_ref vsup_ref vsup_ref_l 0.5n
rsup_ref vsup_ref_l vdd_ref 0.1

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
cpd_lv_ref pd_lv_ref 0 20f

* 50 ohm ports and pads
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50
vin_ref rfin_ref 0 dc 0 ac 1 portnum 3 z0 50
vout_ref rfout_ref 0 dc 0 ac 0 portnum 4 z0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f
cpad_in_ref rfin_ref 0 30f
cpad_out_ref rfout_ref 0 30f

.control
set num_threads=1

sp lin 161 6.905g 7.065g
let s21_band = db(S_2_1)
let s21_ref_band = db(S_4_3)
meas sp s21_lna find s21_band at=6.985e9
meas sp s21_ref find s21_ref_band at=6.985e9
let s21_cost_db = s21_ref - s21_lna
print s21_cost_db
.endc
.end

onelna supply currents at rest in the bypass mode

.include spice/onelna.spice
.include spice/lna_coil.spice

xdut rfin rfout vdd 0 pd vdd_d core_off sw_on pd_lv onelna

* supply
vsup vsup 0 {vdd}
lsup vsup vsup_l 0.5n
rsup vsup_l vdd 0.1

* pd held low
vpd pd_src 0 0
rpd pd_src pd 1k

* logic supply and the sequencer's outputs, held in the bypass mode
vlogic vdd_d 0 {vdd_d}
vcore_off core_off_src 0 {vdd_d}
rcore_off core_off_src core_off 1k
vsw_on sw_on_src 0 {vdd_d}
rsw_on sw_on_src sw_on 1k
cpd_lv pd_lv 0 20f

* ports and pads
vin rf_src 0 0
rsrc rf_src rfin 50
rload rfout 0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f

.options reltol=1e-4 method=gear

* With the core off, e2 sits between two cut-off transistors and the
* operating point finds no solution at some corners. 1 Gohm from every node
* to ground gives it one. Its own current, a few nA a node, adds to idd_ua.
.options rshunt=1e9

* The block starts from the operating point and rests for 10 us.
.tran 20n 10u 0 20n

.control
set num_threads=1
run

* means over the last 2 us; vdd_d's current is lna_shift's alone, since the
* sequencer's outputs come from their own sources here
let end_window = time ge 8u
let idd_ua = -1e6 * mean(i(vsup) * end_window) / mean(end_window)
let idd_d_ua = -1e6 * mean(i(vlogic) * end_window) / mean(end_window)
echo idd_ua = $&idd_ua
echo idd_d_ua = $&idd_d_ua
.endc

.end

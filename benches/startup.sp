onelna start-up from a supply ramp and from pd

.include spice/onelna.spice
.include spice/lna_coil.spice

xdut rfin rfout vdd 0 pd vdd_d core_off sw_on pd_lv onelna

* supply, ramped 0 to vdd in 1 us
vsup vsup 0 pwl(0 0 1u {vdd})
lsup vsup vsup_l 0.5n
rsup vsup_l vdd 0.1

* pd low, high from 21 us, low again from 41 us
vpd pd_src 0 pwl(0 0 21u 0 21.001u {vdd} 41u {vdd} 41.001u 0)
rpd pd_src pd 1k

* logic supply and the sequencer's outputs, held in the gain mode
vlogic vdd_d 0 {vdd_d}
vcore_off core_off_src 0 0
rcore_off core_off_src core_off 1k
vsw_on sw_on_src 0 0
rsw_on sw_on_src sw_on 1k
cpd_lv pd_lv 0 20f

* ports and pads
vin rf_src 0 0
rsrc rf_src rfin 50
rload rfout 0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f

.options reltol=1e-4 method=gear

* The 10 ns step is far too coarse for RF and fine for the bias, which is all
* that moves here.
.tran 10n 61u 0 10n

.control
set num_threads=1
* Q1's instances have no names of their own in the drawn core, so the core
* current is read as the DC current of Le.
save all @r.xdut.xle.rdc[i]
run

* as a plain vector, which the raw file keeps under its own name
let icore = @r.xdut.xle.rdc[i]
settype notype icore
let isupply = -i(vsup)

set filetype=binary
write startup.raw icore v(xdut.vb1) v(pd)

* supply current over the last 2 us of power-down
let pd_window = (time ge 39u) * (time le 41u)
let ipd_ua = 1e6 * mean(isupply * pd_window) / mean(pd_window)
echo ipd_ua = $&ipd_ua
.endc

.end

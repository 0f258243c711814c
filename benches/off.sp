onelna turn-off of the core when core_off rises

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

* logic supply; core_off rises at 1 us with a 1 ns edge, sw_on stays low
vlogic vdd_d 0 {vdd_d}
vcore_off core_off_src 0 pwl(0 0 1u 0 1.001u {vdd_d})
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

* The bias starts from the operating point. A 0.5 ns step resolves a turn-off
* of tens of ns and is far too coarse for RF, which is fine with no tone.
.tran 0.5n 1.6u 0 0.5n

.control
set num_threads=1
save v(core_off) v(xdut.bias_pd) @r.xdut.xle.rdc[i]
run
let icore = @r.xdut.xle.rdc[i]
settype notype icore
set filetype=binary
write off.raw icore v(core_off) v(xdut.bias_pd)
.endc

.end

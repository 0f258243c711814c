onelna power at idle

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

* The bias starts from the operating point and gets 10 us to settle. The
* 20 ns step is far too coarse for RF, which is fine with no tone applied.
.tran 20n 10u 0 20n

.control
set num_threads=1
* The drawn core's Q1 and Q3 instances have no names of their own after
* extraction, so Q1 is read as the DC current of Le (its emitter current) and
* Q3 as the emitter current of the cascode Q4 above it.
save all @r.xdut.xle.rdc[i] @q.xdut.xcore.xq4.qnpn13g2[ie]
run

* Emitter ratio of Q1 to Q3 (30 emitters against two)
let n_ratio = 15

let ic1 = @r.xdut.xle.rdc[i]
let ic3 = -@q.xdut.xcore.xq4.qnpn13g2[ie]
let pdc = -i(vsup) * v(vsup)
let vc3_err = v(xdut.vc3) - v(xdut.xbias.vref)

* means over the last 2 us
let end_window = time ge 8u
let ic1_end = mean(ic1 * end_window) / mean(end_window)
let ic3_end = mean(ic3 * end_window) / mean(end_window)

let pdc_mw = 1000 * mean(pdc * end_window) / mean(end_window)
* Q1's side includes its base current, so this reads about 1/beta (0.4%) high.
let ratio_err_pct = 100 * (ic1_end / (n_ratio * ic3_end) - 1)
let vc3_err_mv = 1000 * mean(vc3_err * end_window) / mean(end_window)
let ic1_ma = 1000 * ic1_end
echo pdc_mw = $&pdc_mw
echo ratio_err_pct = $&ratio_err_pct
echo vc3_err_mv = $&vc3_err_mv
echo ic1_ma = $&ic1_ma
.endc

.end

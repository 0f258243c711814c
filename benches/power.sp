onelna power at idle

.include spice/onelna.spice
.include spice/lna_coil.spice

xdut rfin rfout vdd 0 pd onelna

* supply
vsup vsup 0 {vdd}
lsup vsup vsup_l 0.5n
rsup vsup_l vdd 0.1

* pd held low
vpd pd_src 0 0
rpd pd_src pd 1k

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
* Q1 is ten instances, xq1a to xq1j
save all
foreach unit a b c d e f g h i j
  save @q.xdut.xcore.xq1{$unit}.qnpn13g2[ic]
end
save @q.xdut.xcore.xq3a.qnpn13g2[ic] @q.xdut.xcore.xq3b.qnpn13g2[ic]
run

* Emitter ratio of Q1 to Q3 (30 emitters in xq1a to xq1j against two in xq3a and xq3b)
let n_ratio = 15

let ic1 = 0 * time
foreach unit a b c d e f g h i j
  let ic1 = ic1 + @q.xdut.xcore.xq1{$unit}.qnpn13g2[ic]
end
let ic3 = @q.xdut.xcore.xq3a.qnpn13g2[ic] + @q.xdut.xcore.xq3b.qnpn13g2[ic]
let pdc = -i(vsup) * v(vsup)
let vc3_err = v(xdut.vc3) - v(xdut.xbias.vref)

* means over the last 2 us
let end_window = time ge 8u
let ic1_end = mean(ic1 * end_window) / mean(end_window)
let ic3_end = mean(ic3 * end_window) / mean(end_window)

let pdc_mw = 1000 * mean(pdc * end_window) / mean(end_window)
let ratio_err_pct = 100 * (ic1_end / (n_ratio * ic3_end) - 1)
let vc3_err_mv = 1000 * mean(vc3_err * end_window) / mean(end_window)
let ic1_ma = 1000 * ic1_end
echo pdc_mw = $&pdc_mw
echo ratio_err_pct = $&ratio_err_pct
echo vc3_err_mv = $&vc3_err_mv
echo ic1_ma = $&ic1_ma
.endc

.end

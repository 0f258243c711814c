onelna gain compression at 6.985 GHz, -40 to -9 dBm

.include spice/onelna.spice
.include spice/lna_coil.spice

xdut rfin rfout vdd 0 pd vdd_d core_off sw_on pd_lv onelna

* supply
vsup vsup 0 {vdd}
lsup vsup vsup_l 0.5n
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

* ports and pads
vrf src 0 sin(0 0 6.985e9)
rsrc src rfin 50
rload rfout 0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f

.options reltol=1e-4

.control
set num_threads=1
set filetype=binary
save v(src) v(rfout) v(vsup) i(vsup) @r.xdut.xle.rdc[i]
let fin = 6.985e9
let tstop = 491 / fin

* idle, 10 us on a coarse step, no tone
tran 20n 10u 0 20n
let ie1 = @r.xdut.xle.rdc[i]
let pdc = -i(vsup) * v(vsup)
settype notype ie1 pdc
write idle.raw ie1 pdc

* Each level starts from the operating point with the tone on at t = 0 and
* runs 490 periods (70.2 ns). The post step compares Q1's mean current over
* periods 350 to 420 with 420 to 490 and measures the gain in the last window.
* The resistor feed settles slowest. At -9 dBm it still drifted 0.11% between
* the last two windows of a 420-period run.
set appendwrite
foreach pin -40 -25 -19 -16 -14 -12 -10 -9
  let vs = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
  alter @vrf[sin] = [ 0 $&vs $&fin ]
  tran 1p $&tstop 0 1p
  let ie1 = @r.xdut.xle.rdc[i]
  settype notype ie1
  write compression.raw v(src) v(rfout) ie1
end
.endc

.end

onelna two-tone intermodulation at 6.975 and 6.995 GHz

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

* two tones in series behind 50 ohm
vtone1 src mid sin(0 0 6.975e9)
vtone2 mid 0 sin(0 0 6.995e9)
rsrc src rfin 50
rload rfout 0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f

.options reltol=1e-4

.control
set num_threads=1
set filetype=binary
save v(src) v(rfout) v(vsup) i(vsup) @r.xdut.xle.rdc[i]
let tstop = 125.1e-9

* idle, 10 us on a coarse step, no tone
tran 20n 10u 0 20n
let ie1 = @r.xdut.xle.rdc[i]
let pdc = -i(vsup) * v(vsup)
settype notype ie1 pdc
write idle.raw ie1 pdc

* The tones beat at 20 MHz (50 ns), and Q1's current follows the envelope.
* Each level runs 2.5 beats, so the post step compares its mean over 25 to
* 75 ns with 75 to 125 ns and measures the last beat. The levels, per tone,
* stay low enough for the third-order products to rise 3 dB per dB.
set appendwrite
foreach pin -34 -30 -26
  let vs = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
  alter @vtone1[sin] = [ 0 $&vs 6.975e9 ]
  alter @vtone2[sin] = [ 0 $&vs 6.995e9 ]
  tran 1p $&tstop 0 1p
  let ie1 = @r.xdut.xle.rdc[i]
  settype notype ie1
  write twotone.raw v(src) v(rfout) ie1
end
.endc

.end

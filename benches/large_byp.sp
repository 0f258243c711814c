onelna bypass mode gain at -40 and +5 dBm, 6.985 GHz

.include spice/onelna.spice
.include spice/lna_coil.spice

* Open-circuit source amplitude for -40 dBm available from 50 ohm
.param fin=6.985e9
.param vs_m40={sqrt(8*50*1e-3*pow(10,-4.0))}

xdut rfin rfout vdd 0 pd vdd_d core_off sw_on pd_lv onelna

* supply
vsup vsup 0 {vdd}
lsup vsup vsup_l 0.5n
rsup vsup_l vdd 0.1

* pd held low, the edge lies past the run
vpd pd_src 0 pulse(0 {vdd} 1 1n 1n 1 2)
rpd pd_src pd 1k

* logic supply and the sequencer's outputs, held in the bypass mode
vlogic vdd_d 0 {vdd_d}
vcore_off core_off_src 0 {vdd_d}
rcore_off core_off_src core_off 1k
vsw_on sw_on_src 0 {vdd_d}
rsw_on sw_on_src sw_on 1k
cpd_lv pd_lv 0 20f

* ports and pads
vrf src 0 sin(0 {vs_m40} {fin})
rsrc src rfin 50
rload rfout 0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f

* Gear integration, since with the trapezoidal rule the operating point with
* the core off fails at the cold corners.
.options reltol=1e-4 method=gear

* With the core off, e2 sits between two cut-off transistors and the
* operating point finds no solution at some corners. 1 Gohm from every node
* to ground gives it one, and moves S21 by under 0.003 dB.
.options rshunt=1e9

* Each transient starts from the operating point with the tone on at t = 0,
* and the post step measures over periods 140 to 210 (20.0 to 30.1 ns) as in
* the gain mode. The +5 dBm record also holds b1, where the off Q1 would
* rectify the crests.
.control
set num_threads=1
set filetype=binary
save v(src) v(rfout) v(xdut.xcore.b1)
let fin = 6.985e9
let tstop = 211 / fin

* -40 dBm
tran 1p $&tstop 0 1p
write large_m40.raw v(src) v(rfout)

* +5 dBm
let vs_p5 = sqrt(8 * 50 * 1e-3 * 10^(0.5))
alter @vrf[sin] = [ 0 $&vs_p5 $&fin ]
tran 1p $&tstop 0 1p
write large_p5.raw v(src) v(rfout) v(xdut.xcore.b1)
let b1_peak_v = vecmax(v(xdut.xcore.b1))
echo b1_peak_v = $&b1_peak_v
.endc
.end

onelna bypass mode two-tone intermodulation at 6.975 and 6.995 GHz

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

* logic supply and the sequencer's outputs, held in the bypass mode
vlogic vdd_d 0 {vdd_d}
vcore_off core_off_src 0 {vdd_d}
rcore_off core_off_src core_off 1k
vsw_on sw_on_src 0 {vdd_d}
rsw_on sw_on_src sw_on 1k
cpd_lv pd_lv 0 20f

* two tones in series behind 50 ohm
vtone1 src mid sin(0 0 6.975e9)
vtone2 mid 0 sin(0 0 6.995e9)
rsrc src rfin 50
rload rfout 0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f

* as in large_byp: gear, and 1 Gohm from every node to ground for the
* operating point with the core off
.options reltol=1e-4 method=gear
.options rshunt=1e9

.control
set num_threads=1
set filetype=binary
save v(src) v(rfout) v(xdut.xbyp.n1)
let tstop = 105.1e-9

* The input switch's channel n1 rests at vdd/3 through 54 kohm behind C1; a
* junction that rectified the tones would move it over some 40 ns. The idle
* run, 10 us on a coarse step without a tone, gives its settled value.
tran 20n 10u 0 20n
let vn1 = v(xdut.xbyp.n1)
settype notype vn1
write idle.raw vn1

* The tones beat at 20 MHz (50 ns). Each level runs 2.1 beats, the post step
* compares n1's mean over 5 to 55 ns with 55 to 105 ns and measures the last
* beat, at a 2 ps step (70 points a period). At -8 and -4 dBm a tone the
* third-order products rise 3.1 dB per dB at tt; from 0 dBm on the crests
* at b1 near where the off Q1 conducts (large_byp: 0.55 V at +5 dBm, one
* tone) and the slope grows to 3.7.
set appendwrite
foreach pin -8 -4
  let vs = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
  alter @vtone1[sin] = [ 0 $&vs 6.975e9 ]
  alter @vtone2[sin] = [ 0 $&vs 6.995e9 ]
  tran 2p $&tstop 0 2p
  let vn1 = v(xdut.xbyp.n1)
  settype notype vn1
  write twotone.raw v(src) v(rfout) vn1
end
.endc

.end

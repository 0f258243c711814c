onelna desensitisation by an adjacent-channel blocker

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

* wanted tone at -50 dBm, blocker in series, both behind 50 ohm
vwanted src mid sin(0 0 6.985e9)
vblocker mid 0 sin(0 0 7.145e9)
rsrc src rfin 50
rload rfout 0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f

.options reltol=1e-4

.control
set num_threads=1
set filetype=binary
save v(src) v(rfout) v(vsup) i(vsup) @r.xdut.xle.rdc[i]
let tstop = 62.6e-9
let vs_wanted = sqrt(8 * 50 * 1e-3 * 10^(-5.0))
let vs_blocker = sqrt(8 * 50 * 1e-3 * 10^(-1.9))

* idle, 10 us on a coarse step, no tone
tran 20n 10u 0 20n
let ie1 = @r.xdut.xle.rdc[i]
let pdc = -i(vsup) * v(vsup)
settype notype ie1 pdc
write idle.raw ie1 pdc

* The tones beat at 160 MHz (6.25 ns). Each run lasts ten beats, so the post
* step compares Q1's mean current over beats 6 to 8 with 8 to 10 and measures
* the wanted gain in the last two beats.

* wanted alone
alter @vwanted[sin] = [ 0 $&vs_wanted 6.985e9 ]
tran 1p $&tstop 0 1p
let ie1 = @r.xdut.xle.rdc[i]
settype notype ie1
write wanted.raw v(src) v(rfout) ie1

* wanted beside the -19 dBm blocker at 7.145 GHz
alter @vblocker[sin] = [ 0 $&vs_blocker 7.145e9 ]
tran 1p $&tstop 0 1p
let ie1 = @r.xdut.xle.rdc[i]
settype notype ie1
write blocked.raw v(src) v(rfout) ie1
.endc

.end

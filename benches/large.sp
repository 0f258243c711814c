onelna large-signal gain and cascode headroom at 6.985 GHz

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

* logic supply and the sequencer's outputs, held in the gain mode
vlogic vdd_d 0 {vdd_d}
vcore_off core_off_src 0 0
rcore_off core_off_src core_off 1k
vsw_on sw_on_src 0 0
rsw_on sw_on_src sw_on 1k
cpd_lv pd_lv 0 20f

* ports and pads
vrf src 0 sin(0 {vs_m40} {fin})
rsrc src rfin 50
rload rfout 0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f

* At the default reltol the -19 dBm gain moves by 0.01 dB with the step.
.options reltol=1e-4

* Each transient starts from the operating point with the tone on at t = 0.
* The input network and the base feed (Rfeed into Cin and Cex) settle within
* a few ns, so the post step measures over periods 140 to 210 (20.0 to 30.1 ns).
* The run goes one period longer because $&tstop carries only six digits.
.control
set num_threads=1
set filetype=binary
save v(src) v(rfout) v(xdut.xcore.e2) v(xdut.e1) v(xdut.c2)
let fin = 6.985e9
let tstop = 211 / fin

* -40 dBm
tran 1p $&tstop 0 1p
write large_m40.raw v(src) v(rfout)

* -19 dBm
let vs_m19 = sqrt(8 * 50 * 1e-3 * 10^(-1.9))
alter @vrf[sin] = [ 0 $&vs_m19 $&fin ]
tran 1p $&tstop 0 1p
write large_m19.raw v(src) v(rfout) v(xdut.xcore.e2) v(xdut.e1) v(xdut.c2)
.endc
.end

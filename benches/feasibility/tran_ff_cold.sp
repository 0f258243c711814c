onelna feasibility: -40 and -19 dBm at ff_cold with an ideal bias

.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.temp -40
.param vdd=1.89

.include ideal_bias.cir

vrf src 0 sin(0 {sqrt(8*50*1e-3*pow(10,-4.0))} 6.985e9)
rsrc src rfin 50
rload rfout 0 50

.options reltol=1e-4 method=gear

* 64 steps a period and 100 periods. The tone is taken by projection over
* periods 70 to 100, after Rfeed has charged Cin and Cex to the new bias.
.control
set num_threads=1
let f0 = 6.985e9
let tstep = 1/f0/64
let tstop = 100/f0
let first = 70*64
let last = 100*64 - 1
let pin_m40 = 1e-7
let pin_m19 = 1e-3*10^(-1.9)
save v(rfout) v(xdut.xcore.e2) v(xdut.e1) v(xdut.c2) @q.xdut.xcore.xq1a.qnpn13g2[ic]

op
let ic1_op = 3*@q.xdut.xcore.xq1a.qnpn13g2[ic]
print ic1_op

tran $&tstep $&tstop 0 $&tstep
linearize v(rfout)
let window = v(rfout)[$&first,$&last]
let phase = 2*pi*f0*time[$&first,$&last]
let a = 2*mean(window*cos(phase))
let b = 2*mean(window*sin(phase))
let gain_m40_db = 10*log10((a^2 + b^2)/(2*50)/pin_m40)
print gain_m40_db
set gain_m40 = $&gain_m40_db

let vs_m19 = sqrt(8*50*pin_m19)
alter @vrf[sin] = [ 0 $&vs_m19 $&f0 ]
tran $&tstep $&tstop 0 $&tstep
linearize v(rfout) v(xdut.xcore.e2) v(xdut.e1) v(xdut.c2) @q.xdut.xcore.xq1a.qnpn13g2[ic]
let window = v(rfout)[$&first,$&last]
let phase = 2*pi*f0*time[$&first,$&last]
let a = 2*mean(window*cos(phase))
let b = 2*mean(window*sin(phase))
let gain_m19_db = 10*log10((a^2 + b^2)/(2*50)/pin_m19)
let gain_delta_db = $gain_m40 - gain_m19_db
let vce1 = v(xdut.xcore.e2)[$&first,$&last] - v(xdut.e1)[$&first,$&last]
let vce2 = v(xdut.c2)[$&first,$&last] - v(xdut.xcore.e2)[$&first,$&last]
let vce1_min = vecmin(vce1)
let vce1_max = vecmax(vce1)
let vce2_min = vecmin(vce2)
let vce2_max = vecmax(vce2)
let ic1 = 3*@q.xdut.xcore.xq1a.qnpn13g2[ic][$&first,$&last]
let ic1_mean = mean(ic1)
let ia = 2*mean(ic1*cos(phase))
let ib = 2*mean(ic1*sin(phase))
let ic1_peak = sqrt(ia^2 + ib^2)
print gain_m19_db gain_delta_db vce1_min vce1_max vce2_min vce2_max ic1_mean ic1_peak
.endc
.end

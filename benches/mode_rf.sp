onelna mode changes under a -30 dBm tone at 6.985 GHz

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

* lna_ctrl's edges at its 40 MHz clock: into the bypass, core_off rises and
* sw_on follows t_down cycles later; out of it, sw_on falls and core_off
* follows one cycle later (the open state). t_down is lna_ctrl's T_DOWN.
* The mode bench runs lna_ctrl itself, at every corner; here each change
* starts from its own operating point, so that the fine step covers only
* the edges and what follows them.
.param clock=25n t_down=6 t_edge=20n
vlogic vdd_d 0 {vdd_d}
vcore_off core_off_drive 0 pwl(0 0 {t_edge} 0 {t_edge + 0.1n} {vdd_d})
vsw_on sw_on_drive 0 pwl(0 0 {t_edge + t_down * clock} 0 {t_edge + t_down * clock + 0.1n} {vdd_d})
cpd_lv pd_lv 0 20f

* output drive of the stdcells, as in the mode bench
rcore_off core_off_drive core_off 2k
rsw_on sw_on_drive sw_on 2k

* the tone, -30 dBm available from 50 ohm
.param fin=6.985e9
.param vs={sqrt(8*50*1e-3*pow(10,-6.0))}
vrf src 0 sin(0 {vs} {fin})
rsrc src rfin 50
rload rfout 0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f

* gear, and 1 Gohm from every node to ground for the operating point with
* the core off, as in the other bypass benches
.options reltol=1e-4 method=gear
.options rshunt=1e9

* A 6 ps step, 24 points a period. The first run starts in the gain mode and
* goes into the bypass, the second starts in the bypass and comes back; the
* post step takes the gain-mode level from the 10 ns before the first edge.
.control
set num_threads=1
set filetype=binary
save v(rfout) v(vdd_d) v(core_off) v(sw_on) v(xdut.sw) @r.xdut.xle.rdc[i]

* into the bypass: the switch closes at 170 ns, the path has settled by 250 ns
tran 6p 250n 0 6p
let icore = @r.xdut.xle.rdc[i]
settype notype icore
write mode_rf.raw v(rfout) v(core_off) v(sw_on) v(xdut.sw) icore
* kept as a variable, since vectors stay behind in the plot of this run
let logic_value = vecmax(v(vdd_d))
set logic_value = $&logic_value

* out of the bypass: sw_on falls at 20 ns and core_off at 45 ns; Q1's current
* settles within 0.4 us of core_off (the mode bench at tt)
alter @vcore_off[pwl] = [ 0 $logic_value 45n $logic_value 45.1n 0 ]
alter @vsw_on[pwl] = [ 0 $logic_value 20n $logic_value 20.1n 0 ]
tran 6p 500n 0 6p
let icore = @r.xdut.xle.rdc[i]
settype notype icore
set appendwrite
write mode_rf.raw v(rfout) v(core_off) v(sw_on) v(xdut.sw) icore
.endc

.end

onelna supply sequences with the bypass mode asked for or not

.include spice/onelna.spice
.include spice/lna_coil.spice

xdut rfin rfout vdd 0 pd vdd_d core_off sw_on pd_lv onelna

* supply, altered case by case below
vsup vsup 0 pwl(0 {vdd} 1 {vdd})
lsup vsup vsup_l 0.5n
rsup vsup_l vdd 0.1

* pd held low
vpd pd_src 0 0
rpd pd_src pd 1k

* logic supply and the sequencer's outputs, each a PWL of its own
vlogic vdd_d 0 pwl(0 {vdd_d} 1 {vdd_d})
vcore_off core_off_src 0 pwl(0 0 1 0)
rcore_off core_off_src core_off 1k
vsw_on sw_on_src 0 pwl(0 0 1 0)
rsw_on sw_on_src sw_on 1k
cpd_lv pd_lv 0 20f

* ports and pads
vin rf_src 0 0
rsrc rf_src rfin 50
rload rfout 0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f

.options reltol=1e-4 method=gear

* With the core off for long, e2 sits between two cut-off transistors and
* drifts. 1 Gohm from every node to ground holds it.
.options rshunt=1e9

* When vdd_d falls in the bypass mode, the core turns back on from there.
* Without help the time step collapses at that edge at ff_cold for some
* maximum steps, and which ones moves with 0.2 fF in the extraction. 0.1 nS
* across every junction (gmin, 1 pS by default) carries it through at 1 to 3 ns.
.options gmin=1e-10

.control
set num_threads=1
set filetype=binary
save v(vdd) v(vsup) v(vdd_d) v(xdut.sw) v(xdut.bias_pd) @r.xdut.xle.rdc[i] v(xdut.xbyp.g1) v(xdut.xbyp.n1) v(xdut.lbyp_a) v(xdut.xbyp.g2) v(xdut.xbyp.n2) v(xdut.lbyp_b)

* The thin-oxide series switches of lna_bypass (gate g1 over n1 and lbyp_a,
* gate g2 over lbyp_b and n2) are the ones whose gate voltage can pass its rating.

* gain mode at rest, for the idle current and the supply values
tran 20n 10u 0 20n
let icore = @r.xdut.xle.rdc[i]
settype notype icore
write idle.raw icore
* kept as variables, since vectors stay behind in the plot of this run
let vdd_value = vecmax(v(vsup))
let logic_value = vecmax(v(vdd_d))
set vdd_value = $&vdd_value
set logic_value = $&logic_value

set appendwrite

* Every case starts from the gain mode's operating point, which converges
* where one with the core off may not, and enters the bypass mode at 0.5 us
* when it asks for it.

* 1: bypass, vdd_d falls and returns over 1 us each, the sequencer's outputs with it
alter @vsup[pwl] = [ 0 $vdd_value 1 $vdd_value ]
alter @vlogic[pwl] = [ 0 $logic_value 4u $logic_value 5u 0 10u 0 11u $logic_value ]
alter @vcore_off[pwl] = [ 0 0 0.5u 0 0.501u $logic_value 4u $logic_value 5u 0 10u 0 11u $logic_value ]
alter @vsw_on[pwl] = [ 0 0 0.5u 0 0.501u $logic_value 4u $logic_value 5u 0 10u 0 11u $logic_value ]
tran 2n 16u 0 2n
let icore = @r.xdut.xle.rdc[i]
settype notype icore
write supply.raw icore v(vdd) v(xdut.sw) v(xdut.xbyp.g1) v(xdut.xbyp.n1) v(xdut.lbyp_a) v(xdut.xbyp.g2) v(xdut.xbyp.n2) v(xdut.lbyp_b)

* 2 and 3: bypass, vdd_d falls and then returns at the slope of a 1 ms ramp
* The slow part starts 0.12 V beyond the detector's threshold at its worst
* corner, so each run crosses it at the 1 ms slope without the hundreds of
* microseconds of nothing before. At a coarser step than 2 ns the run stops
* where the core changes state.
let slope = $logic_value / 1e-3
let fall_end = 5e-6 + 0.9 / slope
let rise_end = 5e-6 + ($logic_value - 0.8) / slope
set fall_end = $&fall_end
set rise_end = $&rise_end
alter @vlogic[pwl] = [ 0 $logic_value 4u $logic_value 5u 0.9 $fall_end 0 ]
alter @vcore_off[pwl] = [ 0 0 0.5u 0 0.501u $logic_value 4u $logic_value 5u 0.9 $fall_end 0 ]
alter @vsw_on[pwl] = [ 0 0 0.5u 0 0.501u $logic_value 4u $logic_value 5u 0.9 $fall_end 0 ]
tran 2n 0.19m 0 2n
let icore = @r.xdut.xle.rdc[i]
settype notype icore
write supply.raw icore v(vdd) v(xdut.sw) v(xdut.xbyp.g1) v(xdut.xbyp.n1) v(xdut.lbyp_a) v(xdut.xbyp.g2) v(xdut.xbyp.n2) v(xdut.lbyp_b)

alter @vlogic[pwl] = [ 0 0 4u 0 5u 0.8 $rise_end $logic_value ]
alter @vcore_off[pwl] = [ 0 0 4u 0 5u 0.8 $rise_end $logic_value ]
alter @vsw_on[pwl] = [ 0 0 4u 0 5u 0.8 $rise_end $logic_value ]
tran 2n 0.2m 0 2n
let icore = @r.xdut.xle.rdc[i]
settype notype icore
write supply.raw icore v(vdd) v(xdut.sw) v(xdut.xbyp.g1) v(xdut.xbyp.n1) v(xdut.lbyp_a) v(xdut.xbyp.g2) v(xdut.xbyp.n2) v(xdut.lbyp_b)

* 4: gain, vdd_d falls and returns over 1 us each
alter @vlogic[pwl] = [ 0 $logic_value 2u $logic_value 3u 0 8u 0 9u $logic_value ]
alter @vcore_off[pwl] = [ 0 0 1 0 ]
alter @vsw_on[pwl] = [ 0 0 1 0 ]
tran 2n 14u 0 2n
let icore = @r.xdut.xle.rdc[i]
settype notype icore
write supply.raw icore v(vdd) v(xdut.sw) v(xdut.xbyp.g1) v(xdut.xbyp.n1) v(xdut.lbyp_a) v(xdut.xbyp.g2) v(xdut.xbyp.n2) v(xdut.lbyp_b)

* 5: gain, core_off and sw_on rise together, as a stuck sequencer would give
alter @vlogic[pwl] = [ 0 $logic_value 1 $logic_value ]
alter @vcore_off[pwl] = [ 0 0 2u 0 2.001u $logic_value ]
alter @vsw_on[pwl] = [ 0 0 2u 0 2.001u $logic_value ]
tran 0.5n 3u 0 0.5n
let icore = @r.xdut.xle.rdc[i]
settype notype icore
write supply.raw icore v(vdd) v(xdut.sw) v(xdut.xbyp.g1) v(xdut.xbyp.n1) v(xdut.lbyp_a) v(xdut.xbyp.g2) v(xdut.xbyp.n2) v(xdut.lbyp_b)

* 6 to 9: vdd ramps from 0 in 10 ns and in 1 us, with vdd_d absent and with
* the bypass mode asked for
* Each ramp starts at 100 ns.
foreach ramp_end 110n 1.1u
  alter @vsup[pwl] = [ 0 0 100n 0 $ramp_end $vdd_value ]
  alter @vlogic[pwl] = [ 0 0 1 0 ]
  alter @vcore_off[pwl] = [ 0 0 1 0 ]
  alter @vsw_on[pwl] = [ 0 0 1 0 ]
  tran 1n 6u 0 1n
  let icore = @r.xdut.xle.rdc[i]
  settype notype icore
  write supply.raw icore v(vdd) v(xdut.sw) v(xdut.xbyp.g1) v(xdut.xbyp.n1) v(xdut.lbyp_a) v(xdut.xbyp.g2) v(xdut.xbyp.n2) v(xdut.lbyp_b)
  
  alter @vlogic[pwl] = [ 0 $logic_value 1 $logic_value ]
  alter @vcore_off[pwl] = [ 0 $logic_value 1 $logic_value ]
  alter @vsw_on[pwl] = [ 0 $logic_value 1 $logic_value ]
  tran 1n 6u 0 1n
  let icore = @r.xdut.xle.rdc[i]
  settype notype icore
  write supply.raw icore v(vdd) v(xdut.sw) v(xdut.xbyp.g1) v(xdut.xbyp.n1) v(xdut.lbyp_a) v(xdut.xbyp.g2) v(xdut.xbyp.n2) v(xdut.lbyp_b)
  end
.endc

.end

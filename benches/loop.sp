onelna replica bias loop, broken at vb1

.include spice/onelna.spice
.include spice/lna_coil.spice

* A bench cannot open a net inside onelna, so onelna_loop repeats the top cell
* of spice/onelna.spice line for line, coil parameters included, with vb1 split
* at the port between lna_bias (vb1_bias) and lna_core (vb1_core). Keep it in
* step with that file.
.subckt onelna_loop rfin rfout vdd vss pd vdd_d core_off sw_on pd_lv vb1_bias vb1_core

xlb rfin in vss lna_coil l={lb_l} q={lb_q} cturn={lb_cturn}
xle e1 vss vss lna_coil l={le_l} q={le_q} cturn={le_cturn}
xlc vrf c2 vss lna_coil l={lc_l} q={lc_q} cturn={lc_cturn}

xcore in e1 c2 rfout vb1_core vb2 vc3 vdd vrf vss lna_core
xbias vdd vss bias_pd vb1_bias vb2 vc3 lna_bias

* bypass mode
xshift vdd vdd_d vss pd core_off sw_on bias_pd sw sw_b pd_lv lna_shift
xbyp in rfout lbyp_a lbyp_b sw sw_b vdd vss lna_bypass
xlbyp lbyp_a lbyp_b vss lna_coil l={lbyp_l} q={lbyp_q} cturn={lbyp_cturn}

* bypass lines, estimates
cw_byp_in in vss 5f
cw_byp_out rfout vss 5f
cw_byp_la lbyp_a vss 5f
cw_byp_lb lbyp_b vss 5f

* vb1 line between the cells, an estimate
* The wiring inside lna_core and lna_bias comes from their extracted netlists.
cw_vb1 vb1_bias vss 10f
.ends onelna_loop

xdut rfin rfout vdd 0 pd vdd_d core_off sw_on pd_lv vb1_bias vb1_core onelna_loop

* Middlebrook double injection: a series voltage source and a shunt current
* source at the break, each driven in its own .ac run
vinj vb1_core vb1_bias dc 0 ac 0
iinj 0 vb1_core dc 0 ac 0

* supply
vsup vsup 0 {vdd}
lsup vsup vsup_l 0.5n
rsup vsup_l vdd 0.1

* pd held low
vpd pd_src 0 0
rpd pd_src pd 1k

* logic supply and the sequencer's outputs, held in the gain mode
vlogic vdd_d 0 {vdd_d}
vcore_off core_off_src 0 0
rcore_off core_off_src core_off 1k
vsw_on sw_on_src 0 0
rsw_on sw_on_src sw_on 1k
cpd_lv pd_lv 0 20f

* ports and pads
vin rf_src 0 0
rsrc rf_src rfin 50
rload rfout 0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f

.options reltol=1e-4 method=gear

.control
set num_threads=1

* voltage injection
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 1k 20g
let t_voltage = -v(vb1_bias) / v(vb1_core)
set voltage_plot = $curplot

* current injection, 1 A into the core side of the break
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1k 20g
let i_return = -i(vinj)
let t_current = -i_return / (i_return + 1)

* Middlebrook's combination
let t_voltage = {$voltage_plot}.t_voltage
let loop_gain = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)

set filetype=binary
write loop.raw loop_gain
.endc

.end

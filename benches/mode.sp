onelna mode changes with the sequencer live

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

* logic supply, 40 MHz clock, reset released at 100 ns, byp high from 2 to 3 us
vlogic vdd_d 0 {vdd_d}
vclk clk 0 pulse(0 {vdd_d} 12.5n 0.5n 0.5n 12n 25n)
vrst rst_n 0 pwl(0 0 100n 0 100.5n {vdd_d})
vbyp byp 0 pwl(0 0 2u 0 2.0005u {vdd_d} 3u {vdd_d} 3.0005u 0)

* lna_ctrl in Icarus, inputs clk rst_n byp pd_lv, outputs core_off sw_on ready
* The bridges switch at half of vdd_d. XSPICE's own 1 ns defaults are set
* down, and d_cosim needs a delay of its own to schedule its outputs.
.model logic_in adc_bridge(in_low={vdd_d/2} in_high={vdd_d/2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd_d} out_undef={vdd_d/2} t_rise=0.1n t_fall=0.1n)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lna_ctrl_cosim.vvp"] delay=0.1n
ain [clk rst_n byp pd_lv] [dclk drst_n dbyp dpd_lv] logic_in
actrl [dclk drst_n dbyp dpd_lv] [dcore_off dsw_on dready] ctrl
aout [dcore_off dsw_on dready] [core_off_drive sw_on_drive ready] logic_out

* output drive of the stdcells, about that of a small buffer at 1.08 V
rcore_off core_off_drive core_off 2k
rsw_on sw_on_drive sw_on 2k
cready ready 0 20f

* ports and pads
vin rf_src 0 0
rsrc rf_src rfin 50
rload rfout 0 50
cpad_in rfin 0 30f
cpad_out rfout 0 30f

.options reltol=1e-4 method=gear

* No tone, so a 1 ns step resolves the bias and the logic.
.tran 1n 6u 0 1n

.control
set num_threads=1
save v(byp) v(ready) v(core_off) v(sw_on) v(xdut.sw) v(xdut.bias_pd) v(vsup) i(vsup) @r.xdut.xle.rdc[i]
run
let icore = @r.xdut.xle.rdc[i]
let isupply = -i(vsup)
settype notype icore isupply
set filetype=binary
write mode.raw icore isupply v(byp) v(ready) v(core_off) v(sw_on) v(xdut.sw) v(xdut.bias_pd)
.endc

.end

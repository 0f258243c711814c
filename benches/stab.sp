onelna stability from 10 MHz to 40 GHz

.include spice/onelna.spice
.include spice/lna_coil.spice

xdut rfin rfout vdd vss pd vdd_d core_off sw_on pd_lv onelna

* supply and ground leads, as a radio team may give them
* The source returns to the board (node 0), the load to the block's vss as
* the mixer would, so a ground lead shared by both loops couples them.
.param lsup=0.5n lgnd=1p
lgnd vss 0 {lgnd}

* supply
vsup vsup 0 {vdd}
lsup vsup vsup_l {lsup}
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

* 50 ohm ports and pads
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout vss dc 0 ac 0 portnum 2 z0 50
cpad_in rfin 0 30f
cpad_out rfout vss 30f

* K and B1 at 10 MHz are differences of numbers near 1, so the S-parameters
* go to the post step in a binary raw file, never through printed text.
.control
set num_threads=1
set filetype=binary
* 400 points a decade, and the last one lies just past 40 GHz
sp dec 400 10meg 40.2g
write stab.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end

* lna_bypass: switched passive path of the bypass mode, Lbyp hangs between la and lb
.subckt lna_bypass a b la lb sw sw_b vdd vss

* input series switch
* Thin oxide, because the thick-oxide device loses about 0.8 dB on and is
* lossy off at 7 GHz. Its drain capacitance (about 30 fF at 80 um) loads in
* during the gain mode, and a wider device costs more than 0.3 dB of gain there.
* The channel sits at vch = vdd/3, so sw gives 1.1 to 1.3 V of gate drive
* and the junctions stay reverse biased at +5 dBm (0.8 V peak at in).
xc1 a n1 cap_cmim w=22u l=22u
xs1 n1 g1 la vss sg13_lv_nmos w=80u l=0.13u ng=16
xrg1 sw g1 vss rhigh w=0.5u l=20u

* shunt switches, closed in the gain mode
* Thick oxide, because their sources sit at vss and the gate takes the full
* 1.8 V. Small, since the path is already open at both ends and only the
* isolation from out to in depends on them.
xs3 la g3 vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xrg3 sw_b g3 vss rhigh w=0.5u l=20u
xs4 lb g4 vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xrg4 sw_b g4 vss rhigh w=0.5u l=20u

* output series switch
* rfout takes more capacitance than in, so this one is wider for less loss.
* C1, Lbyp and C2 match in and the 25 ohm at rfout (the load in parallel
* with the off output network) to each other.
xs2 lb g2 n2 vss sg13_lv_nmos w=190u l=0.13u ng=38
xrg2 sw g2 vss rhigh w=0.5u l=20u
xc2 n2 b cap_cmim w=36u l=36u

* channel bias, vch = vdd/3, about 3 uA
* sw must stay low until vch has settled after power-up, because a thin-oxide
* gate at 1.8 V over a channel still near 0 V is overstressed.
xrdt vdd vch vss rhigh w=0.5u l=135u
xrdb vch vss vss rhigh w=0.5u l=67u
xrf1 vch n1 vss rhigh w=0.5u l=20u
xrf2 vch n2 vss rhigh w=0.5u l=20u
.ends lna_bypass

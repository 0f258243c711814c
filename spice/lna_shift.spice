* lna_shift: level shifters, vdd_d detector and bypass interlock
.subckt lna_shift vdd vdd_d vss pd core_off sw_on bias_pd sw sw_b pd_lv

* vdd_d detector
* 0.7 to 1.7 uA while vdd_d is up and none while it is absent. vdd_d_ok
* rises at 0.92 to 0.96 V and falls at 0.72 to 0.78 V over the corners, and
* rhigh's spread moves the trip the right way, because a low sheet (ff, hot)
* needs a higher gate to trip.
xrdet vdd det vss rhigh w=0.5u l=490u
xmdet det vdd_d ds vss sg13_hv_nmos w=0.5u l=2u
* 80 kohm in the source lifts the thresholds by about 0.1 V, so vdd_d_ok
* rises only where the up-shifters can flip their latches outright (0.79 V
* at ss_cold).
xrds ds vss vss rhigh w=0.5u l=30u

* Schmitt trigger, det to vdd_d_ok
* Long input devices limit the current while vdd_d is parked near the trip.
xmdp1 dp det vdd vdd sg13_hv_pmos w=1u l=2u
xmdp2 vdd_d_ok det dp vdd sg13_hv_pmos w=1u l=2u
xmdp3 dp vdd_d_ok vss vdd sg13_hv_pmos w=0.5u l=0.45u
xmdn1 dn det vss vss sg13_hv_nmos w=1u l=2u
xmdn2 vdd_d_ok det dn vss sg13_hv_nmos w=1u l=2u
xmdn3 dn vdd_d_ok vdd vss sg13_hv_nmos w=0.5u l=0.45u

* reset of the up-shifters while vdd_d is absent
* Taken after the Schmitt trigger, not from det, because det rises gradually
* as vdd_d decays and would drag the latches to mid-rail while vdd_d_ok is
* still high.
xmoki_p ok_n vdd_d_ok vdd vdd sg13_hv_pmos w=0.5u l=0.45u
xmoki_n ok_n vdd_d_ok vss vss sg13_hv_nmos w=0.5u l=0.45u

* input complements on vdd_d
xmcoi_p core_off_b core_off vdd_d vdd_d sg13_lv_pmos w=1u l=0.13u
xmcoi_n core_off_b core_off vss vss sg13_lv_nmos w=0.5u l=0.13u
xmsoi_p sw_on_b sw_on vdd_d vdd_d sg13_lv_pmos w=1u l=0.13u
xmsoi_n sw_on_b sw_on vss vss sg13_lv_nmos w=0.5u l=0.13u

* core_off up-shifter
* Pull-downs 36 times the pull-ups in W/L, because at 1.08 V and -40 C the hv
* NMOS has under 0.4 V of overdrive. With vdd_d absent both inputs are low and
* the latch would float to mid-rail and draw current in its buffer, so ok_n
* resets it to low.
xmcop1 co_x co_y vdd vdd sg13_hv_pmos w=0.5u l=1u
xmcop2 co_y co_x vdd vdd sg13_hv_pmos w=0.5u l=1u
xmcon1 co_x core_off vss vss sg13_hv_nmos w=8u l=0.45u
xmcon2 co_y core_off_b vss vss sg13_hv_nmos w=8u l=0.45u
xmcor co_y ok_n vss vss sg13_hv_nmos w=0.5u l=0.45u
xmcob_p core_off_h co_x vdd vdd sg13_hv_pmos w=2u l=0.45u
xmcob_n core_off_h co_x vss vss sg13_hv_nmos w=1u l=0.45u

* sw_on up-shifter
xmsop1 so_x so_y vdd vdd sg13_hv_pmos w=0.5u l=1u
xmsop2 so_y so_x vdd vdd sg13_hv_pmos w=0.5u l=1u
xmson1 so_x sw_on vss vss sg13_hv_nmos w=8u l=0.45u
xmson2 so_y sw_on_b vss vss sg13_hv_nmos w=8u l=0.45u
xmsor so_y ok_n vss vss sg13_hv_nmos w=0.5u l=0.45u
xmsob_p sw_on_h so_x vdd vdd sg13_hv_pmos w=2u l=0.45u
xmsob_n sw_on_h so_x vss vss sg13_hv_nmos w=1u l=0.45u

* pd complement
xmpdi_p pd_n pd vdd vdd sg13_hv_pmos w=2u l=0.45u
xmpdi_n pd_n pd vss vss sg13_hv_nmos w=1u l=0.45u

* pd down-shifter on vdd_d
* The hv inverter takes pd at vdd level on its gates, so no device joins vdd
* to vdd_d. Its PMOS is wide because it sees only vdd_d of gate drive.
xmplp pd_lv_n pd vdd_d vdd_d sg13_hv_pmos w=2u l=0.45u
xmpln pd_lv_n pd vss vss sg13_hv_nmos w=1u l=0.45u
xmpl2p pd_lv pd_lv_n vdd_d vdd_d sg13_lv_pmos w=1u l=0.13u
xmpl2n pd_lv pd_lv_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* core_off_h and vdd_d_ok
xmap1 off_n core_off_h vdd vdd sg13_hv_pmos w=2u l=0.45u
xmap2 off_n vdd_d_ok vdd vdd sg13_hv_pmos w=2u l=0.45u
xman1 off_n core_off_h an vss sg13_hv_nmos w=2u l=0.45u
xman2 an vdd_d_ok vss vss sg13_hv_nmos w=2u l=0.45u
xmoffi_p off off_n vdd vdd sg13_hv_pmos w=2u l=0.45u
xmoffi_n off off_n vss vss sg13_hv_nmos w=1u l=0.45u

* bypass request, low when off, sw_on_h and not pd
xmrp1 req_n off vdd vdd sg13_hv_pmos w=1u l=0.45u
xmrp2 req_n pd_n vdd vdd sg13_hv_pmos w=1u l=0.45u
xmrp3 req_n sw_on_h vdd vdd sg13_hv_pmos w=1u l=0.45u
xmrn1 req_n off rn1 vss sg13_hv_nmos w=3u l=0.45u
xmrn2 rn1 pd_n rn2 vss sg13_hv_nmos w=3u l=0.45u
xmrn3 rn2 sw_on_h vss vss sg13_hv_nmos w=3u l=0.45u

* power-on hold of sw
* The series switches of lna_bypass are thin oxide over a channel that rhigh
* biases to vdd/3 in about 2 us after vdd rises, and their gates must wait for
* it. rhigh into 1.7 pF of hv gate trips the Schmitt trigger 1.2 to 2.4 us after a
* fast ramp, and tracks the channel bias over corners since both are rhigh.
* xmpd drains the node when vdd falls, so the next ramp waits again.
xrpor vdd por_rc vss rhigh w=0.5u l=490u
xmpc vss por_rc vss vss sg13_hv_nmos w=20u l=20u
xmpd por_rc vdd vdd vdd sg13_hv_pmos w=0.5u l=0.45u

xmpsp1 pp por_rc vdd vdd sg13_hv_pmos w=1u l=0.45u
xmpsp2 por_n por_rc pp vdd sg13_hv_pmos w=1u l=0.45u
xmpsp3 pp por_n vss vdd sg13_hv_pmos w=0.5u l=0.45u
xmpsn1 pn por_rc vss vss sg13_hv_nmos w=1u l=0.45u
xmpsn2 por_n por_rc pn vss sg13_hv_nmos w=1u l=0.45u
xmpsn3 pn por_n vdd vss sg13_hv_nmos w=0.5u l=0.45u
xmpoi_p por_ok por_n vdd vdd sg13_hv_pmos w=1u l=0.45u
xmpoi_n por_ok por_n vss vss sg13_hv_nmos w=0.5u l=0.45u

* delay armed by off, not pd and power-on
* The delay counts from the core's turn-off, not from sw_on, so sw follows
* sw_on at once when the sequencer has already waited its t_down.
xmap_p1 arm_n off vdd vdd sg13_hv_pmos w=1u l=0.45u
xmap_p2 arm_n pd_n vdd vdd sg13_hv_pmos w=1u l=0.45u
xmap_p3 arm_n por_ok vdd vdd sg13_hv_pmos w=1u l=0.45u
xmap_n1 arm_n off am1 vss sg13_hv_nmos w=3u l=0.45u
xmap_n2 am1 pd_n am2 vss sg13_hv_nmos w=3u l=0.45u
xmap_n3 am2 por_ok vss vss sg13_hv_nmos w=3u l=0.45u

* bypass delay, RC into a Schmitt trigger
* rppd and MIM give 65 ns at ff, 86 ns at tt and 112 ns at ss, above
* the core's turn-off (11 to 26 ns) and below the sequencer's t_down (150 ns).
* The RC node is discharged in a few ns when the arm drops, so a new turn-off
* always waits the whole delay.
xmtp rc_top arm_n vdd vdd sg13_hv_pmos w=1u l=0.45u
xrt rc_top rc vss rppd w=0.5u l=255u
xct rc vss cap_cmim w=20u l=20u
xmtn rc arm_n vss vss sg13_hv_nmos w=2u l=0.45u

xmtsp1 tp rc vdd vdd sg13_hv_pmos w=1u l=0.45u
xmtsp2 dly_n rc tp vdd sg13_hv_pmos w=1u l=0.45u
xmtsp3 tp dly_n vss vdd sg13_hv_pmos w=0.5u l=0.45u
xmtsn1 tn rc vss vss sg13_hv_nmos w=1u l=0.45u
xmtsn2 dly_n rc tn vss sg13_hv_nmos w=1u l=0.45u
xmtsn3 tn dly_n vdd vss sg13_hv_nmos w=0.5u l=0.45u

* sw, the request gated by the delay
xmwp1 wp dly_n vdd vdd sg13_hv_pmos w=2u l=0.45u
xmwp2 sw_pre req_n wp vdd sg13_hv_pmos w=2u l=0.45u
xmwn1 sw_pre dly_n vss vss sg13_hv_nmos w=1u l=0.45u
xmwn2 sw_pre req_n vss vss sg13_hv_nmos w=1u l=0.45u
xmwi_p sw_int sw_pre vdd vdd sg13_hv_pmos w=4u l=0.45u
xmwi_n sw_int sw_pre vss vss sg13_hv_nmos w=2u l=0.45u

* sw and sw_b drivers, 0.2 pF each
xmsw_p sw sw_int vdd vdd sg13_hv_pmos w=8u l=0.45u
xmsw_n sw sw_int vss vss sg13_hv_nmos w=4u l=0.45u
xmswb_p sw_b sw vdd vdd sg13_hv_pmos w=8u l=0.45u
xmswb_n sw_b sw vss vss sg13_hv_nmos w=4u l=0.45u

* bias_pd = pd or off or sw
* sw_b is read back, so the core bias comes on only after the bypass switches
* have opened.
xmbp1 bpd_or pd_n vdd vdd sg13_hv_pmos w=2u l=0.45u
xmbp2 bpd_or off_n vdd vdd sg13_hv_pmos w=2u l=0.45u
xmbp3 bpd_or sw_b vdd vdd sg13_hv_pmos w=2u l=0.45u
xmbn1 bpd_or pd_n bn1 vss sg13_hv_nmos w=3u l=0.45u
xmbn2 bn1 off_n bn2 vss sg13_hv_nmos w=3u l=0.45u
xmbn3 bn2 sw_b vss vss sg13_hv_nmos w=3u l=0.45u
xmbi_p bpd_n bpd_or vdd vdd sg13_hv_pmos w=4u l=0.45u
xmbi_n bpd_n bpd_or vss vss sg13_hv_nmos w=2u l=0.45u

* bias_pd driver, 0.3 pF
xmbo_p bias_pd bpd_n vdd vdd sg13_hv_pmos w=12u l=0.45u ng=2
xmbo_n bias_pd bpd_n vss vss sg13_hv_nmos w=6u l=0.45u
.ends lna_shift

.subckt bias en ibias_cp ibias_reg vref vdd vss

* enable inverter
xpinv enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xninv enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* pmos mirror
xpmirror nbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=2
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=2

* nmos pair, k = 4
xndiode nbias nbias vss vss sg13_lv_nmos w=4u l=4u ng=2
xnwide wide_drain nbias degen vss sg13_lv_nmos w=16u l=4u ng=8
* 46 squares, about 12 kohm, sets 10 uA at typical
xrdegen degen vss vss rppd w=1u l=46u b=0

* wide-device cascode
* without it the core current rose 7 % from 1.14 to 1.26 v, since pbias follows vdd
xncasc pbias casc wide_drain vss sg13_lv_nmos w=8u l=1u ng=4
xncasc_diode casc casc vss vss sg13_lv_nmos w=0.3u l=4u ng=1
xpcasc_feed casc pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* start-up
* weak pull-up, well under 1 uA, so the sense device wins once the core runs
xpstart start enb vdd vdd sg13_lv_pmos w=0.15u l=8u ng=1
xnsense start nbias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xnstartoff start enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xninject nbias start pbias vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* power down
xpoff pbias en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnoff nbias enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xncasc_off casc enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* regulator output, 10 uA at typical
xnreg ibias_reg nbias vss vss sg13_lv_nmos w=4.2u l=4u ng=2

* flat voltage
* the pmos source-gate voltage falls with temperature and the core current through the
* resistors rises, so their sum stays within 2 % from -40 to 125 c at each corner
xpflat flat pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xrflat flat flat_tap vss rppd w=0.5u l=8.8u b=0
xrflat_tap flat_tap flat_diode vss rppd w=0.5u l=8.8u b=0
xpflat_diode vss vss flat_diode flat_diode sg13_lv_pmos w=10u l=0.5u ng=2
xcflat flat vss cap_cmim w=10u l=10u

* vref amplifier
xnref_tail ref_tail nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
xnref_in ref_out flat ref_tail vss sg13_lv_nmos w=10u l=1u ng=2
xnref_fb ref_mirror ref_sense ref_tail vss sg13_lv_nmos w=10u l=1u ng=2
xpref_diode ref_mirror ref_mirror vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpref_load ref_out ref_mirror vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpref_pass vref ref_out vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ; wide, for headroom at the slow process with 1.14 v and low resistors
xrref_top vref ref_sense vss rppd w=0.5u l=269.4u b=0
xrref_bottom ref_sense vss vss rppd w=0.5u l=315u b=0
* miller capacitor behind an rppd: without it the zero sat near the crossover, and vref
* and the pump current rang by 6 mv and 6 ua at typical
xcref_miller ref_out ref_zero cap_cmim w=15u l=15u
xrref_zero ref_zero vref vss rppd w=0.5u l=30u b=0
xpref_off ref_out en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnref_off vref enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* pump current, the flat divider's midpoint over an rppd plus a share of the core current
* the gain trim asks about 1.5 times more current at 125 c than at -40 c, and the core share
* supplies that rise. an nmos follower on the rppd ran out of drain voltage at the slow
* process and -40 c, so a pmos source and an nmos mirror drive ibias_cp
xnpump_tail pump_tail nbias vss vss sg13_lv_nmos w=2u l=4u ng=1
xnpump_in pump_gate flat_tap pump_tail vss sg13_lv_nmos w=10u l=1u ng=2
xnpump_fb pump_mirror pump_sense pump_tail vss sg13_lv_nmos w=10u l=1u ng=2
xppump_diode pump_mirror pump_mirror vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xppump_load pump_gate pump_mirror vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xppump_source pump_sense pump_gate vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xrpump pump_sense vss vss rppd w=0.5u l=168u b=0
xcpump pump_gate pump_zero cap_cmim w=15u l=15u
xrpump_zero pump_zero pump_sense vss rppd w=0.5u l=30u b=0
xppump_copy pump_diode pump_gate vdd vdd sg13_lv_pmos w=1.08u l=1u ng=1
xnpump_diode pump_diode pump_diode vss vss sg13_lv_nmos w=1u l=8u ng=1 ; strong inversion, so that its drain sits near the pump input's
xnpump_out ibias_cp pump_diode vss vss sg13_lv_nmos w=1u l=8u ng=1
* core share, about 0.3 of the core diode
xnpump_core ibias_cp nbias vss vss sg13_lv_nmos w=1.24u l=4u ng=1
xppump_off pump_gate en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnpump_off pump_diode enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* wire loads
cw_en en vss 1f
cw_enb enb vss 1f
cw_pbias pbias vss 5f
cw_nbias nbias vss 6f
cw_degen degen vss 3f
cw_wide_drain wide_drain vss 2f
cw_casc casc vss 2f
cw_start start vss 1f
cw_flat flat vss 3f
cw_flat_tap flat_tap vss 1f
cw_flat_diode flat_diode vss 1f
cw_ref_tail ref_tail vss 1f
cw_ref_out ref_out vss 2f
cw_ref_mirror ref_mirror vss 1f
cw_ref_sense ref_sense vss 2f
cw_vref vref vss 5f
cw_ref_zero ref_zero vss 1f
cw_pump_tail pump_tail vss 1f
cw_pump_mirror pump_mirror vss 1f
cw_pump_gate pump_gate vss 2f
cw_pump_sense pump_sense vss 2f
cw_pump_diode pump_diode vss 2f
cw_pump_zero pump_zero vss 1f
cw_ibias_cp ibias_cp vss 5f
cw_ibias_reg ibias_reg vss 5f
.ends bias

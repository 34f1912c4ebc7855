.subckt bias en ibias_cp ibias_reg vdd vss

* enable inverter
xpinv enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xninv enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* pmos mirror
xpmirror nbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=2

* nmos pair, k = 4
xndiode nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=2
xnwide pbias nbias degen vss sg13_lv_nmos w=8u l=2u ng=8
* 46 squares, about 12 kohm, sets 10 uA at typical
xrdegen degen vss vss rppd w=1u l=46u b=0

* start-up
* weak pull-up, well under 1 uA, so the sense device wins once the core runs
xpstart start enb vdd vdd sg13_lv_pmos w=0.15u l=8u ng=1
xnsense start nbias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xnstartoff start enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xninject nbias start pbias vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* power down
xpoff pbias en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnoff nbias enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* outputs, 5 uA and 10 uA at typical
xncp ibias_cp nbias vss vss sg13_lv_nmos w=1u l=2u ng=1
xnreg ibias_reg nbias vss vss sg13_lv_nmos w=2u l=2u ng=2

* wire loads
cw_en en vss 1f
cw_enb enb vss 1f
cw_pbias pbias vss 3f
cw_nbias nbias vss 4f
cw_degen degen vss 3f
cw_start start vss 1f
cw_ibias_cp ibias_cp vss 5f
cw_ibias_reg ibias_reg vss 5f
.ends bias

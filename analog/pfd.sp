.subckt pfd ref fb rst up upb dn dnb vdd vss

* up flip-flop on ref
xirefb_n refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xirefb_p refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnup_keep_p1 nup_keep_1 up_armed vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xnup_keep_p2 up_keep refb nup_keep_1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xnup_keep_n1 up_keep refb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xnup_keep_n2 up_keep up_armed vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xnup_armed_p1 nup_armed_1 up_keep vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnup_armed_p2 up_armed clear nup_armed_1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnup_armed_n1 up_armed clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ small to keep the load off clear
xnup_armed_n2 up_armed up_keep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xiup_armedb_n up_armedb up_armed vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xiup_armedb_p up_armedb up_armed vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnup_set_p1 nup_set_1 up_armedb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xnup_set_p2 up_set refb nup_set_1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xnup_set_n1 up_set refb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xnup_set_n2 up_set up_armedb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xnup_qb_p1 nup_qb_1 up_q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xnup_qb_p2 up_qb up_set nup_qb_1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xnup_qb_n1 up_qb up_set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnup_qb_n2 up_qb up_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnup_q_p1 nup_q_1 up_qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnup_q_p2 up_q clear nup_q_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnup_q_n1 up_q clear vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1  $ clear pulls q down inside the reset loop
xnup_q_n2 up_q up_qb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
cw_nup_keep_1 nup_keep_1 vss 0.1f
cw_nup_armed_1 nup_armed_1 vss 0.1f
cw_nup_set_1 nup_set_1 vss 0.1f
cw_nup_qb_1 nup_qb_1 vss 0.1f
cw_nup_q_1 nup_q_1 vss 0.1f
cw_ref ref vss 0.5f
cw_refb refb vss 0.5f
cw_up_keep up_keep vss 0.5f
cw_up_armed up_armed vss 0.5f
cw_up_armedb up_armedb vss 0.5f
cw_up_set up_set vss 0.5f
cw_up_qb up_qb vss 0.5f
cw_up_q up_q vss 0.5f

* up and upb drivers
xiup_qx_n up_qx up_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiup_qx_p up_qx up_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtup_n up_pass vdd up_qx vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ always on, matches the delay of one inverter
xtup_p up_pass vss up_qx vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xiup_n up up_pass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiup_p up up_pass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xiup_qy_n up_qy up_qx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiup_qy_p up_qy up_qx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xiupb_n upb up_qy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiupb_p upb up_qy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_up_qx up_qx vss 0.5f
cw_up_pass up_pass vss 0.5f
cw_up_qy up_qy vss 0.5f
cw_up up vss 1f
cw_upb upb vss 1f

* dn flip-flop on fb
xifbb_n fbb fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xifbb_p fbb fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xndn_keep_p1 ndn_keep_1 dn_armed vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xndn_keep_p2 dn_keep fbb ndn_keep_1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xndn_keep_n1 dn_keep fbb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xndn_keep_n2 dn_keep dn_armed vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xndn_armed_p1 ndn_armed_1 dn_keep vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xndn_armed_p2 dn_armed clear ndn_armed_1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xndn_armed_n1 dn_armed clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xndn_armed_n2 dn_armed dn_keep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xidn_armedb_n dn_armedb dn_armed vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xidn_armedb_p dn_armedb dn_armed vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xndn_set_p1 ndn_set_1 dn_armedb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xndn_set_p2 dn_set fbb ndn_set_1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xndn_set_n1 dn_set fbb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xndn_set_n2 dn_set dn_armedb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xndn_qb_p1 ndn_qb_1 dn_q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xndn_qb_p2 dn_qb dn_set ndn_qb_1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xndn_qb_n1 dn_qb dn_set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xndn_qb_n2 dn_qb dn_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xndn_q_p1 ndn_q_1 dn_qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xndn_q_p2 dn_q clear ndn_q_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xndn_q_n1 dn_q clear vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xndn_q_n2 dn_q dn_qb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
cw_ndn_keep_1 ndn_keep_1 vss 0.1f
cw_ndn_armed_1 ndn_armed_1 vss 0.1f
cw_ndn_set_1 ndn_set_1 vss 0.1f
cw_ndn_qb_1 ndn_qb_1 vss 0.1f
cw_ndn_q_1 ndn_q_1 vss 0.1f
cw_fb fb vss 0.5f
cw_fbb fbb vss 0.5f
cw_dn_keep dn_keep vss 0.5f
cw_dn_armed dn_armed vss 0.5f
cw_dn_armedb dn_armedb vss 0.5f
cw_dn_set dn_set vss 0.5f
cw_dn_qb dn_qb vss 0.5f
cw_dn_q dn_q vss 0.5f

* dn and dnb drivers
xidn_qx_n dn_qx dn_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xidn_qx_p dn_qx dn_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtdn_n dn_pass vdd dn_qx vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtdn_p dn_pass vss dn_qx vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xidn_n dn dn_pass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xidn_p dn dn_pass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xidn_qy_n dn_qy dn_qx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xidn_qy_p dn_qy dn_qx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xidnb_n dnb dn_qy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xidnb_p dnb dn_qy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_dn_qx dn_qx vss 0.5f
cw_dn_pass dn_pass vss 0.5f
cw_dn_qy dn_qy vss 0.5f
cw_dn dn vss 1f
cw_dnb dnb vss 1f

* reset
xnboth1_n1 nboth1_1 dn_q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ two halves with swapped inputs keep the two sides matched
xnboth1_n2 bothb up_q nboth1_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnboth1_p1 bothb up_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnboth1_p2 bothb dn_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnboth2_n1 nboth2_1 up_q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnboth2_n2 bothb dn_q nboth2_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnboth2_p1 bothb dn_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnboth2_p2 bothb up_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xidelay1_n delay1 bothb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xidelay1_p delay1 bothb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xidelay2_n delay2 delay1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xidelay2_p delay2 delay1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xirstb_n rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xirstb_p rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnclear_n1 nclear_1 rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ drives the four reset inputs of both flip-flops
xnclear_n2 clear delay2 nclear_1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xnclear_p1 clear delay2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xnclear_p2 clear rstb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
cw_nboth1_1 nboth1_1 vss 0.1f
cw_nboth2_1 nboth2_1 vss 0.1f
cw_nclear_1 nclear_1 vss 0.1f
cw_bothb bothb vss 0.5f
cw_delay1 delay1 vss 0.5f
cw_delay2 delay2 vss 0.5f
cw_rst rst vss 0.5f
cw_rstb rstb vss 0.5f
cw_clear clear vss 1f

.ends pfd

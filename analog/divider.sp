.subckt divider clk ratio0 ratio1 ratio2 ratio3 restart fb vdd vss

* clock buffer
xickb_n ckb clk vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xickb_p ckb clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xick_n ck ckb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xick_p ck ckb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
cw_clk clk vss 0.5f
cw_ckb ckb vss 0.5f
cw_ck ck vss 3f

* ratio and restart inputs
xirb0_n rb0 ratio0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xirb0_p rb0 ratio0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xirb1_n rb1 ratio1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xirb1_p rb1 ratio1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xirb2_n rb2 ratio2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xirb2_p rb2 ratio2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xirb3_n rb3 ratio3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xirb3_p rb3 ratio3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xirst_n restartb restart vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xirst_p restartb restart vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
cw_ratio0 ratio0 vss 0.5f
cw_ratio1 ratio1 vss 0.5f
cw_ratio2 ratio2 vss 0.5f
cw_ratio3 ratio3 vss 0.5f
cw_rb0 rb0 vss 0.5f
cw_rb1 rb1 vss 0.5f
cw_rb2 rb2 vss 0.5f
cw_rb3 rb3 vss 0.5f
cw_restart restart vss 0.5f
cw_restartb restartb vss 0.5f

* counter bit 0
xc0_p1 c0_m m0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc0_p2 c0_a ck c0_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc0_n1 c0_a m0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc0_p3 c0_b ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc0_n2 c0_b c0_a c0_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc0_n3 c0_x ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc0_p4 c0_s c0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc0_n4 c0_s ck c0_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc0_n5 c0_y c0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiq0b_n q0b c0_s vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xiq0b_p q0b c0_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xiq0_n q0 q0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiq0_p q0 q0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_c0_a c0_a vss 0.5f
cw_c0_b c0_b vss 0.5f
cw_c0_s c0_s vss 0.5f
cw_q0b q0b vss 0.5f
cw_q0 q0 vss 0.5f
cw_c0_m c0_m vss 0.1f
cw_c0_x c0_x vss 0.1f
cw_c0_y c0_y vss 0.1f

* counter bit 1
xc1_p1 c1_m m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc1_p2 c1_a ck c1_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc1_n1 c1_a m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_p3 c1_b ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc1_n2 c1_b c1_a c1_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc1_n3 c1_x ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc1_p4 c1_s c1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc1_n4 c1_s ck c1_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_n5 c1_y c1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiq1b_n q1b c1_s vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xiq1b_p q1b c1_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xiq1_n q1 q1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiq1_p q1 q1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_c1_a c1_a vss 0.5f
cw_c1_b c1_b vss 0.5f
cw_c1_s c1_s vss 0.5f
cw_q1b q1b vss 0.5f
cw_q1 q1 vss 0.5f
cw_c1_m c1_m vss 0.1f
cw_c1_x c1_x vss 0.1f
cw_c1_y c1_y vss 0.1f

* counter bit 2
xc2_p1 c2_m m2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc2_p2 c2_a ck c2_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc2_n1 c2_a m2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_p3 c2_b ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc2_n2 c2_b c2_a c2_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc2_n3 c2_x ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc2_p4 c2_s c2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc2_n4 c2_s ck c2_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_n5 c2_y c2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiq2b_n q2b c2_s vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xiq2b_p q2b c2_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xiq2_n q2 q2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiq2_p q2 q2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_c2_a c2_a vss 0.5f
cw_c2_b c2_b vss 0.5f
cw_c2_s c2_s vss 0.5f
cw_q2b q2b vss 0.5f
cw_q2 q2 vss 0.5f
cw_c2_m c2_m vss 0.1f
cw_c2_x c2_x vss 0.1f
cw_c2_y c2_y vss 0.1f

* counter bit 3
xc3_p1 c3_m m3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc3_p2 c3_a ck c3_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc3_n1 c3_a m3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc3_p3 c3_b ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc3_n2 c3_b c3_a c3_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc3_n3 c3_x ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc3_p4 c3_s c3_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc3_n4 c3_s ck c3_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc3_n5 c3_y c3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiq3b_n q3b c3_s vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xiq3b_p q3b c3_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xiq3_n q3 q3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiq3_p q3 q3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_c3_a c3_a vss 0.5f
cw_c3_b c3_b vss 0.5f
cw_c3_s c3_s vss 0.5f
cw_q3b q3b vss 0.5f
cw_q3 q3 vss 0.5f
cw_c3_m c3_m vss 0.1f
cw_c3_x c3_x vss 0.1f
cw_c3_y c3_y vss 0.1f

* decrement, complemented
xtx1a_n decb1 q0 q1b vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtx1a_p decb1 q0b q1b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtx1b_n decb1 q0b q1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtx1b_p decb1 q0 q1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xno1_n0 no1_s0 q0b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xno1_n1 o1 q1b no1_s0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xno1_p0 o1 q1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xno1_p1 o1 q0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xio1_n o1b o1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xio1_p o1b o1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtx2a_n decb2 o1 q2b vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtx2a_p decb2 o1b q2b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtx2b_n decb2 o1b q2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtx2b_p decb2 o1 q2 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xno2_n0 no2_s0 q0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xno2_n1 no2_s1 q1b no2_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xno2_n2 o2 q2b no2_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xno2_p0 o2 q2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xno2_p1 o2 q1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xno2_p2 o2 q0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xio2_n o2b o2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xio2_p o2b o2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtx3a_n decb3 o2 q3b vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtx3a_p decb3 o2b q3b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtx3b_n decb3 o2b q3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtx3b_p decb3 o2 q3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
cw_decb1 decb1 vss 0.5f
cw_o1 o1 vss 0.5f
cw_o1b o1b vss 0.5f
cw_decb2 decb2 vss 0.5f
cw_o2 o2 vss 0.5f
cw_o2b o2b vss 0.5f
cw_decb3 decb3 vss 0.5f
cw_no1_s0 no1_s0 vss 0.1f
cw_no2_s0 no2_s0 vss 0.1f
cw_no2_s1 no2_s1 vss 0.1f

* load or count
xtl0_n m0 ld rb0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtl0_p m0 ldb rb0 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtc0_n m0 ldb q0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtc0_p m0 ld q0 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtl1_n m1 ld rb1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtl1_p m1 ldb rb1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtc1_n m1 ldb decb1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtc1_p m1 ld decb1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtl2_n m2 ld rb2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtl2_p m2 ldb rb2 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtc2_n m2 ldb decb2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtc2_p m2 ld decb2 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtl3_n m3 ld rb3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtl3_p m3 ldb rb3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtc3_n m3 ldb decb3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtc3_p m3 ld decb3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
cw_m0 m0 vss 0.5f
cw_m1 m1 vss 0.5f
cw_m2 m2 vss 0.5f
cw_m3 m3 vss 0.5f

* load flop
xneq_n0 neq_s0 q0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xneq_n1 neq_s1 q1 neq_s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xneq_n2 neq_s2 q2b neq_s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xneq_n3 eq2b q3b neq_s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xneq_p0 eq2b q3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xneq_p1 eq2b q2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xneq_p2 eq2b q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xneq_p3 eq2b q0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnld_n0 nld_s0 restartb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnld_n1 dld eq2b nld_s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnld_p0 dld eq2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnld_p1 dld restartb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlf_p1 lf_m dld vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlf_p2 lf_a ck lf_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlf_n1 lf_a dld vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlf_p3 lf_b ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlf_n2 lf_b lf_a lf_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xlf_n3 lf_x ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xlf_p4 lf_s lf_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlf_n4 lf_s ck lf_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlf_n5 lf_y lf_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xild_n ld lf_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xild_p ld lf_s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xildb_n ldb ld vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xildb_p ldb ld vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_eq2b eq2b vss 0.5f
cw_dld dld vss 0.5f
cw_lf_a lf_a vss 0.5f
cw_lf_b lf_b vss 0.5f
cw_lf_s lf_s vss 0.5f
cw_ld ld vss 0.5f
cw_ldb ldb vss 0.5f
cw_neq_s0 neq_s0 vss 0.1f
cw_neq_s1 neq_s1 vss 0.1f
cw_neq_s2 neq_s2 vss 0.1f
cw_nld_s0 nld_s0 vss 0.1f
cw_lf_m lf_m vss 0.1f
cw_lf_x lf_x vss 0.1f
cw_lf_y lf_y vss 0.1f

* output flop
xnfb_n0 nfb_s0 decb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnfb_n1 nfb_s1 q2b nfb_s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnfb_n2 fbnb q3b nfb_s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnfb_p0 fbnb q3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnfb_p1 fbnb q2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnfb_p2 fbnb decb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xff_p1 ff_m fbnb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xff_p2 ff_a ck ff_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xff_n1 ff_a fbnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xff_p3 ff_b ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xff_n2 ff_b ff_a ff_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xff_n3 ff_x ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xff_p4 ff_s ff_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xff_n4 ff_s ck ff_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xff_n5 ff_y ff_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xifbb_n fbb ff_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xifbb_p fbb ff_s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xifb_n fb fbb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xifb_p fb fbb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
cw_fbnb fbnb vss 0.5f
cw_ff_a ff_a vss 0.5f
cw_ff_b ff_b vss 0.5f
cw_ff_s ff_s vss 0.5f
cw_fbb fbb vss 0.5f
cw_fb fb vss 0.5f
cw_nfb_s0 nfb_s0 vss 0.1f
cw_nfb_s1 nfb_s1 vss 0.1f
cw_ff_m ff_m vss 0.1f
cw_ff_x ff_x vss 0.1f
cw_ff_y ff_y vss 0.1f
.ends divider

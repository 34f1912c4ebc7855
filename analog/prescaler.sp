.subckt prescaler clk mon_clk vdd vss

* clock buffer
xickb_n ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xickb_p ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xick_n ck1 ckb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xick_p ck1 ckb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
cw_clk clk vss 0.5f
cw_ckb ckb vss 0.5f
cw_ck1 ck1 vss 0.5f

* divide by 2, stage 1
xt1_p1 t1_m s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt1_p2 t1_a ck1 t1_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt1_n1 t1_a s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt1_p3 t1_b ck1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt1_n2 t1_b t1_a t1_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xt1_n3 t1_x ck1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xt1_p4 s1 t1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt1_n4 s1 ck1 t1_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt1_n5 t1_y t1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xick2_n ck2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xick2_p ck2 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_t1_a t1_a vss 0.5f
cw_t1_b t1_b vss 0.5f
cw_s1 s1 vss 0.5f
cw_ck2 ck2 vss 0.5f
cw_t1_m t1_m vss 0.1f
cw_t1_x t1_x vss 0.1f
cw_t1_y t1_y vss 0.1f

* divide by 2, stage 2
xt2_p1 t2_m s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt2_p2 t2_a ck2 t2_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt2_n1 t2_a s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt2_p3 t2_b ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt2_n2 t2_b t2_a t2_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xt2_n3 t2_x ck2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xt2_p4 s2 t2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt2_n4 s2 ck2 t2_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt2_n5 t2_y t2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xick3_n ck3 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xick3_p ck3 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_t2_a t2_a vss 0.5f
cw_t2_b t2_b vss 0.5f
cw_s2 s2 vss 0.5f
cw_ck3 ck3 vss 0.5f
cw_t2_m t2_m vss 0.1f
cw_t2_x t2_x vss 0.1f
cw_t2_y t2_y vss 0.1f

* divide by 2, stage 3
xt3_p1 t3_m s3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt3_p2 t3_a ck3 t3_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt3_n1 t3_a s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt3_p3 t3_b ck3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt3_n2 t3_b t3_a t3_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xt3_n3 t3_x ck3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xt3_p4 s3 t3_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt3_n4 s3 ck3 t3_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt3_n5 t3_y t3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
ximonb_n monb s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
ximonb_p monb s3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_t3_a t3_a vss 0.5f
cw_t3_b t3_b vss 0.5f
cw_s3 s3 vss 0.5f
cw_monb monb vss 0.5f
cw_t3_m t3_m vss 0.1f
cw_t3_x t3_x vss 0.1f
cw_t3_y t3_y vss 0.1f

* output driver
ximon_n mon_clk monb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
ximon_p mon_clk monb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
cw_mon_clk mon_clk vss 2f
.ends prescaler

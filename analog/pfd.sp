.subckt pfd ref fb rst up upb dn dnb vdd vss

* up flip-flop
xiuck_n u_ckb ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiuck_p u_ckb ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xux_pa u_x u_ckb ux_s vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xux_pb ux_s u_a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xux_na u_x u_ckb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xux_nb u_x u_a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xua_pa u_a rsti ua_s vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xua_pb ua_s u_x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xua_na u_a rsti vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xua_nb u_a u_x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xiuab_n u_ab u_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xiuab_p u_ab u_a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xus_pa u_s u_ckb us_s vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xus_pb us_s u_ab vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xus_na u_s u_ckb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xus_nb u_s u_ab vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xun_pa u_qn u_s un_s vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xun_pb un_s u_q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xun_na u_qn u_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xun_nb u_qn u_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xuq_pa u_q rsti uq_s vdd sg13_lv_pmos w=2u l=0.13u ng=1
xuq_pb uq_s u_qn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xuq_na u_q rsti vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xuq_nb u_q u_qn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
cw_ref ref vss 0.5f
cw_u_ckb u_ckb vss 0.5f
cw_u_x u_x vss 0.5f
cw_u_a u_a vss 0.5f
cw_u_ab u_ab vss 0.5f
cw_u_s u_s vss 0.5f
cw_u_qn u_qn vss 0.5f
cw_u_q u_q vss 0.5f
cw_ux_s ux_s vss 0.1f
cw_ua_s ua_s vss 0.1f
cw_us_s us_s vss 0.1f
cw_un_s un_s vss 0.1f
cw_uq_s uq_s vss 0.1f

* up and upb drivers
xiux_n u_qx u_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiux_p u_qx u_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtu_n u_qt vdd u_qx vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtu_p u_qt vss u_qx vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xiup_n up u_qt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiup_p up u_qt vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xiuy_n u_qy u_qx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiuy_p u_qy u_qx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xiupb_n upb u_qy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiupb_p upb u_qy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_u_qx u_qx vss 0.5f
cw_u_qt u_qt vss 0.5f
cw_u_qy u_qy vss 0.5f
cw_up up vss 1f
cw_upb upb vss 1f

* dn flip-flop
xidck_n d_ckb fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xidck_p d_ckb fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdx_pa d_x d_ckb dx_s vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xdx_pb dx_s d_a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xdx_na d_x d_ckb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xdx_nb d_x d_a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xda_pa d_a rsti da_s vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xda_pb da_s d_x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xda_na d_a rsti vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xda_nb d_a d_x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xidab_n d_ab d_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xidab_p d_ab d_a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xds_pa d_s d_ckb ds_s vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xds_pb ds_s d_ab vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xds_na d_s d_ckb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xds_nb d_s d_ab vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xdn_pa d_qn d_s dn_s vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn_pb dn_s d_q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xdn_na d_qn d_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdn_nb d_qn d_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdq_pa d_q rsti dq_s vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdq_pb dq_s d_qn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdq_na d_q rsti vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xdq_nb d_q d_qn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
cw_fb fb vss 0.5f
cw_d_ckb d_ckb vss 0.5f
cw_d_x d_x vss 0.5f
cw_d_a d_a vss 0.5f
cw_d_ab d_ab vss 0.5f
cw_d_s d_s vss 0.5f
cw_d_qn d_qn vss 0.5f
cw_d_q d_q vss 0.5f
cw_dx_s dx_s vss 0.1f
cw_da_s da_s vss 0.1f
cw_ds_s ds_s vss 0.1f
cw_dn_s dn_s vss 0.1f
cw_dq_s dq_s vss 0.1f

* dn and dnb drivers
xidx_n d_qx d_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xidx_p d_qx d_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtd_n d_qt vdd d_qx vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtd_p d_qt vss d_qx vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xidn_n dn d_qt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xidn_p dn d_qt vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xidy_n d_qy d_qx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xidy_p d_qy d_qx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xidnb_n dnb d_qy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xidnb_p dnb d_qy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_d_qx d_qx vss 0.5f
cw_d_qt d_qt vss 0.5f
cw_d_qy d_qy vss 0.5f
cw_dn dn vss 1f
cw_dnb dnb vss 1f

* reset
xnba_na both u_q nba_s vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnba_nb nba_s d_q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnba_pa both u_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnba_pb both d_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnbb_na both d_q nbb_s vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnbb_nb nbb_s u_q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnbb_pa both d_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnbb_pb both u_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xidl0_n dl0 both vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xidl0_p dl0 both vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xidl1_n dl1 dl0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xidl1_p dl1 dl0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xirst_n rstn rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xirst_p rstn rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnrst_na rsti dl1 nrst_s vss sg13_lv_nmos w=2u l=0.13u ng=1
xnrst_nb nrst_s rstn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xnrst_pa rsti dl1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xnrst_pb rsti rstn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
cw_both both vss 0.5f
cw_dl0 dl0 vss 0.5f
cw_dl1 dl1 vss 0.5f
cw_rst rst vss 0.5f
cw_rstn rstn vss 0.5f
cw_nba_s nba_s vss 0.1f
cw_nbb_s nbb_s vss 0.1f
cw_nrst_s nrst_s vss 0.1f
cw_rsti rsti vss 1f
.ends pfd

.subckt loopfilter vctrl vref tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 preset tap_en above vdd vss

* loop filter
xr1 vctrl plate vss rppd w=2u l=34.45u b=0 ; 4.5 kohm
xc1_1 plate vss cap_cmim w=43.15u l=43.15u ; 2.8 pf unit, 50 of them make c1
xc1_2 plate vss cap_cmim w=43.15u l=43.15u
xc1_3 plate vss cap_cmim w=43.15u l=43.15u
xc1_4 plate vss cap_cmim w=43.15u l=43.15u
xc1_5 plate vss cap_cmim w=43.15u l=43.15u
xc1_6 plate vss cap_cmim w=43.15u l=43.15u
xc1_7 plate vss cap_cmim w=43.15u l=43.15u
xc1_8 plate vss cap_cmim w=43.15u l=43.15u
xc1_9 plate vss cap_cmim w=43.15u l=43.15u
xc1_10 plate vss cap_cmim w=43.15u l=43.15u
xc1_11 plate vss cap_cmim w=43.15u l=43.15u
xc1_12 plate vss cap_cmim w=43.15u l=43.15u
xc1_13 plate vss cap_cmim w=43.15u l=43.15u
xc1_14 plate vss cap_cmim w=43.15u l=43.15u
xc1_15 plate vss cap_cmim w=43.15u l=43.15u
xc1_16 plate vss cap_cmim w=43.15u l=43.15u
xc1_17 plate vss cap_cmim w=43.15u l=43.15u
xc1_18 plate vss cap_cmim w=43.15u l=43.15u
xc1_19 plate vss cap_cmim w=43.15u l=43.15u
xc1_20 plate vss cap_cmim w=43.15u l=43.15u
xc1_21 plate vss cap_cmim w=43.15u l=43.15u
xc1_22 plate vss cap_cmim w=43.15u l=43.15u
xc1_23 plate vss cap_cmim w=43.15u l=43.15u
xc1_24 plate vss cap_cmim w=43.15u l=43.15u
xc1_25 plate vss cap_cmim w=43.15u l=43.15u
xc1_26 plate vss cap_cmim w=43.15u l=43.15u
xc1_27 plate vss cap_cmim w=43.15u l=43.15u
xc1_28 plate vss cap_cmim w=43.15u l=43.15u
xc1_29 plate vss cap_cmim w=43.15u l=43.15u
xc1_30 plate vss cap_cmim w=43.15u l=43.15u
xc1_31 plate vss cap_cmim w=43.15u l=43.15u
xc1_32 plate vss cap_cmim w=43.15u l=43.15u
xc1_33 plate vss cap_cmim w=43.15u l=43.15u
xc1_34 plate vss cap_cmim w=43.15u l=43.15u
xc1_35 plate vss cap_cmim w=43.15u l=43.15u
xc1_36 plate vss cap_cmim w=43.15u l=43.15u
xc1_37 plate vss cap_cmim w=43.15u l=43.15u
xc1_38 plate vss cap_cmim w=43.15u l=43.15u
xc1_39 plate vss cap_cmim w=43.15u l=43.15u
xc1_40 plate vss cap_cmim w=43.15u l=43.15u
xc1_41 plate vss cap_cmim w=43.15u l=43.15u
xc1_42 plate vss cap_cmim w=43.15u l=43.15u
xc1_43 plate vss cap_cmim w=43.15u l=43.15u
xc1_44 plate vss cap_cmim w=43.15u l=43.15u
xc1_45 plate vss cap_cmim w=43.15u l=43.15u
xc1_46 plate vss cap_cmim w=43.15u l=43.15u
xc1_47 plate vss cap_cmim w=43.15u l=43.15u
xc1_48 plate vss cap_cmim w=43.15u l=43.15u
xc1_49 plate vss cap_cmim w=43.15u l=43.15u
xc1_50 plate vss cap_cmim w=43.15u l=43.15u
xc2 vctrl vss cap_cmim w=43.15u l=43.15u ; one unit, so c2 tracks c1/50
* bottom plates sit on vss, so only the top-plate routing loads the two nodes
cw_plate plate vss 120f
cw_vctrl vctrl vss 30f

* control
xnen tap_enb tap_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xpen tap_enb tap_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xnnd1 buffer_enb preset nand_mid vss sg13_lv_nmos w=1u l=0.13u
xnnd2 nand_mid tap_en vss vss sg13_lv_nmos w=1u l=0.13u
xpnd1 buffer_enb preset vdd vdd sg13_lv_pmos w=1u l=0.13u
xpnd2 buffer_enb tap_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xnbe buffer_en buffer_enb vss vss sg13_lv_nmos w=1u l=0.13u
xpbe buffer_en buffer_enb vdd vdd sg13_lv_pmos w=2u l=0.13u
xns0 tap_sel0b tap_sel0 vss vss sg13_lv_nmos w=1u l=0.13u
xps0 tap_sel0b tap_sel0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xns1 tap_sel1b tap_sel1 vss vss sg13_lv_nmos w=1u l=0.13u
xps1 tap_sel1b tap_sel1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xns2 tap_sel2b tap_sel2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xps2 tap_sel2b tap_sel2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xns3 tap_sel3b tap_sel3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xps3 tap_sel3b tap_sel3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xns4 tap_sel4b tap_sel4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xps4 tap_sel4b tap_sel4 vdd vdd sg13_lv_pmos w=1u l=0.13u
cw_tap_en tap_en vss 3f
cw_preset preset vss 2f
cw_tap_enb tap_enb vss 5f
cw_nand_mid nand_mid vss 0.5f
cw_buffer_enb buffer_enb vss 5f
cw_buffer_en buffer_en vss 5f
cw_tap_sel0 tap_sel0 vss 10f
cw_tap_sel0b tap_sel0b vss 10f
cw_tap_sel1 tap_sel1 vss 6f
cw_tap_sel1b tap_sel1b vss 6f
cw_tap_sel2 tap_sel2 vss 3f
cw_tap_sel2b tap_sel2b vss 3f
cw_tap_sel3 tap_sel3 vss 3f
cw_tap_sel3b tap_sel3b vss 3f
cw_tap_sel4 tap_sel4 vss 3f
cw_tap_sel4b tap_sel4b vss 3f

* tap string
* no top switch: the bottom one alone stops the string current, and a top switch's drop would move every tap with the corner
* vref sits about 8 % high at the slow process, so the nine taps above t22 take a third of a
* step each, which keeps t31 inside the regulator's reach at 1.14 v; they serve only the limit
* count, and every lock tap and gain-trim tap lies at or below t22
xrtop vref t31 vss rppd w=1u l=106.4u b=0 ; t31 near 0.736 v with vref at 0.850 v
xrs31 t31 t30 vss rppd w=1u l=3.4u b=0
xrs30 t30 t29 vss rppd w=1u l=3.4u b=0
xrs29 t29 t28 vss rppd w=1u l=3.4u b=0
xrs28 t28 t27 vss rppd w=1u l=3.4u b=0
xrs27 t27 t26 vss rppd w=1u l=3.4u b=0
xrs26 t26 t25 vss rppd w=1u l=3.4u b=0
xrs25 t25 t24 vss rppd w=1u l=3.4u b=0
xrs24 t24 t23 vss rppd w=1u l=3.4u b=0
xrs23 t23 t22 vss rppd w=1u l=3.4u b=0
xrs22 t22 t21 vss rppd w=1u l=10u b=0 ; 2.64 kohm, 4.12 ua through the string
xrs21 t21 t20 vss rppd w=1u l=10u b=0
xrs20 t20 t19 vss rppd w=1u l=10u b=0
xrs19 t19 t18 vss rppd w=1u l=10u b=0
xrs18 t18 t17 vss rppd w=1u l=10u b=0
xrs17 t17 t16 vss rppd w=1u l=10u b=0
xrs16 t16 t15 vss rppd w=1u l=10u b=0
xrs15 t15 t14 vss rppd w=1u l=10u b=0
xrs14 t14 t13 vss rppd w=1u l=10u b=0
xrs13 t13 t12 vss rppd w=1u l=10u b=0
xrs12 t12 t11 vss rppd w=1u l=10u b=0
xrs11 t11 t10 vss rppd w=1u l=10u b=0
xrs10 t10 t9 vss rppd w=1u l=10u b=0
xrs9 t9 t8 vss rppd w=1u l=10u b=0
xrs8 t8 t7 vss rppd w=1u l=10u b=0
xrs7 t7 t6 vss rppd w=1u l=10u b=0
xrs6 t6 t5 vss rppd w=1u l=10u b=0
xrs5 t5 t4 vss rppd w=1u l=10u b=0
xrs4 t4 t3 vss rppd w=1u l=10u b=0
xrs3 t3 t2 vss rppd w=1u l=10u b=0
xrs2 t2 t1 vss rppd w=1u l=10u b=0
xrs1 t1 t0 vss rppd w=1u l=10u b=0
xrbot t0 string_bottom vss rppd w=1u l=437.39u b=0 ; with the switch 112.5 kohm, t0 at 0.4632 v
xnst string_bottom tap_en vss vss sg13_lv_nmos w=8u l=0.13u
cw_vref vref vss 5f
cw_string_bottom string_bottom vss 1f
cw_t0 t0 vss 2f
cw_t1 t1 vss 2f
cw_t2 t2 vss 2f
cw_t3 t3 vss 2f
cw_t4 t4 vss 2f
cw_t5 t5 vss 2f
cw_t6 t6 vss 2f
cw_t7 t7 vss 2f
cw_t8 t8 vss 2f
cw_t9 t9 vss 2f
cw_t10 t10 vss 2f
cw_t11 t11 vss 2f
cw_t12 t12 vss 2f
cw_t13 t13 vss 2f
cw_t14 t14 vss 2f
cw_t15 t15 vss 2f
cw_t16 t16 vss 2f
cw_t17 t17 vss 2f
cw_t18 t18 vss 2f
cw_t19 t19 vss 2f
cw_t20 t20 vss 2f
cw_t21 t21 vss 2f
cw_t22 t22 vss 2f
cw_t23 t23 vss 2f
cw_t24 t24 vss 2f
cw_t25 t25 vss 2f
cw_t26 t26 vss 2f
cw_t27 t27 vss 2f
cw_t28 t28 vss 2f
cw_t29 t29 vss 2f
cw_t30 t30 vss 2f
cw_t31 t31 vss 2f

* tap select
xnm0_0a t0 tap_sel0b mux1_0 vss sg13_lv_nmos w=2u l=0.13u ; wide enough for mid-rail taps at slow and cold, yet its junction leakage at 125 c moves no tap by 1.5 mv
xpm0_0a t0 tap_sel0 mux1_0 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_0b t1 tap_sel0 mux1_0 vss sg13_lv_nmos w=2u l=0.13u
xpm0_0b t1 tap_sel0b mux1_0 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_1a t2 tap_sel0b mux1_1 vss sg13_lv_nmos w=2u l=0.13u
xpm0_1a t2 tap_sel0 mux1_1 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_1b t3 tap_sel0 mux1_1 vss sg13_lv_nmos w=2u l=0.13u
xpm0_1b t3 tap_sel0b mux1_1 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_2a t4 tap_sel0b mux1_2 vss sg13_lv_nmos w=2u l=0.13u
xpm0_2a t4 tap_sel0 mux1_2 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_2b t5 tap_sel0 mux1_2 vss sg13_lv_nmos w=2u l=0.13u
xpm0_2b t5 tap_sel0b mux1_2 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_3a t6 tap_sel0b mux1_3 vss sg13_lv_nmos w=2u l=0.13u
xpm0_3a t6 tap_sel0 mux1_3 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_3b t7 tap_sel0 mux1_3 vss sg13_lv_nmos w=2u l=0.13u
xpm0_3b t7 tap_sel0b mux1_3 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_4a t8 tap_sel0b mux1_4 vss sg13_lv_nmos w=2u l=0.13u
xpm0_4a t8 tap_sel0 mux1_4 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_4b t9 tap_sel0 mux1_4 vss sg13_lv_nmos w=2u l=0.13u
xpm0_4b t9 tap_sel0b mux1_4 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_5a t10 tap_sel0b mux1_5 vss sg13_lv_nmos w=2u l=0.13u
xpm0_5a t10 tap_sel0 mux1_5 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_5b t11 tap_sel0 mux1_5 vss sg13_lv_nmos w=2u l=0.13u
xpm0_5b t11 tap_sel0b mux1_5 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_6a t12 tap_sel0b mux1_6 vss sg13_lv_nmos w=2u l=0.13u
xpm0_6a t12 tap_sel0 mux1_6 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_6b t13 tap_sel0 mux1_6 vss sg13_lv_nmos w=2u l=0.13u
xpm0_6b t13 tap_sel0b mux1_6 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_7a t14 tap_sel0b mux1_7 vss sg13_lv_nmos w=2u l=0.13u
xpm0_7a t14 tap_sel0 mux1_7 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_7b t15 tap_sel0 mux1_7 vss sg13_lv_nmos w=2u l=0.13u
xpm0_7b t15 tap_sel0b mux1_7 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_8a t16 tap_sel0b mux1_8 vss sg13_lv_nmos w=2u l=0.13u
xpm0_8a t16 tap_sel0 mux1_8 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_8b t17 tap_sel0 mux1_8 vss sg13_lv_nmos w=2u l=0.13u
xpm0_8b t17 tap_sel0b mux1_8 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_9a t18 tap_sel0b mux1_9 vss sg13_lv_nmos w=2u l=0.13u
xpm0_9a t18 tap_sel0 mux1_9 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_9b t19 tap_sel0 mux1_9 vss sg13_lv_nmos w=2u l=0.13u
xpm0_9b t19 tap_sel0b mux1_9 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_10a t20 tap_sel0b mux1_10 vss sg13_lv_nmos w=2u l=0.13u
xpm0_10a t20 tap_sel0 mux1_10 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_10b t21 tap_sel0 mux1_10 vss sg13_lv_nmos w=2u l=0.13u
xpm0_10b t21 tap_sel0b mux1_10 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_11a t22 tap_sel0b mux1_11 vss sg13_lv_nmos w=2u l=0.13u
xpm0_11a t22 tap_sel0 mux1_11 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_11b t23 tap_sel0 mux1_11 vss sg13_lv_nmos w=2u l=0.13u
xpm0_11b t23 tap_sel0b mux1_11 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_12a t24 tap_sel0b mux1_12 vss sg13_lv_nmos w=2u l=0.13u
xpm0_12a t24 tap_sel0 mux1_12 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_12b t25 tap_sel0 mux1_12 vss sg13_lv_nmos w=2u l=0.13u
xpm0_12b t25 tap_sel0b mux1_12 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_13a t26 tap_sel0b mux1_13 vss sg13_lv_nmos w=2u l=0.13u
xpm0_13a t26 tap_sel0 mux1_13 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_13b t27 tap_sel0 mux1_13 vss sg13_lv_nmos w=2u l=0.13u
xpm0_13b t27 tap_sel0b mux1_13 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_14a t28 tap_sel0b mux1_14 vss sg13_lv_nmos w=2u l=0.13u
xpm0_14a t28 tap_sel0 mux1_14 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_14b t29 tap_sel0 mux1_14 vss sg13_lv_nmos w=2u l=0.13u
xpm0_14b t29 tap_sel0b mux1_14 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_15a t30 tap_sel0b mux1_15 vss sg13_lv_nmos w=2u l=0.13u
xpm0_15a t30 tap_sel0 mux1_15 vdd sg13_lv_pmos w=2u l=0.13u
xnm0_15b t31 tap_sel0 mux1_15 vss sg13_lv_nmos w=2u l=0.13u
xpm0_15b t31 tap_sel0b mux1_15 vdd sg13_lv_pmos w=2u l=0.13u
xnm1_0a mux1_0 tap_sel1b mux2_0 vss sg13_lv_nmos w=2u l=0.13u
xpm1_0a mux1_0 tap_sel1 mux2_0 vdd sg13_lv_pmos w=2u l=0.13u
xnm1_0b mux1_1 tap_sel1 mux2_0 vss sg13_lv_nmos w=2u l=0.13u
xpm1_0b mux1_1 tap_sel1b mux2_0 vdd sg13_lv_pmos w=2u l=0.13u
xnm1_1a mux1_2 tap_sel1b mux2_1 vss sg13_lv_nmos w=2u l=0.13u
xpm1_1a mux1_2 tap_sel1 mux2_1 vdd sg13_lv_pmos w=2u l=0.13u
xnm1_1b mux1_3 tap_sel1 mux2_1 vss sg13_lv_nmos w=2u l=0.13u
xpm1_1b mux1_3 tap_sel1b mux2_1 vdd sg13_lv_pmos w=2u l=0.13u
xnm1_2a mux1_4 tap_sel1b mux2_2 vss sg13_lv_nmos w=2u l=0.13u
xpm1_2a mux1_4 tap_sel1 mux2_2 vdd sg13_lv_pmos w=2u l=0.13u
xnm1_2b mux1_5 tap_sel1 mux2_2 vss sg13_lv_nmos w=2u l=0.13u
xpm1_2b mux1_5 tap_sel1b mux2_2 vdd sg13_lv_pmos w=2u l=0.13u
xnm1_3a mux1_6 tap_sel1b mux2_3 vss sg13_lv_nmos w=2u l=0.13u
xpm1_3a mux1_6 tap_sel1 mux2_3 vdd sg13_lv_pmos w=2u l=0.13u
xnm1_3b mux1_7 tap_sel1 mux2_3 vss sg13_lv_nmos w=2u l=0.13u
xpm1_3b mux1_7 tap_sel1b mux2_3 vdd sg13_lv_pmos w=2u l=0.13u
xnm1_4a mux1_8 tap_sel1b mux2_4 vss sg13_lv_nmos w=2u l=0.13u
xpm1_4a mux1_8 tap_sel1 mux2_4 vdd sg13_lv_pmos w=2u l=0.13u
xnm1_4b mux1_9 tap_sel1 mux2_4 vss sg13_lv_nmos w=2u l=0.13u
xpm1_4b mux1_9 tap_sel1b mux2_4 vdd sg13_lv_pmos w=2u l=0.13u
xnm1_5a mux1_10 tap_sel1b mux2_5 vss sg13_lv_nmos w=2u l=0.13u
xpm1_5a mux1_10 tap_sel1 mux2_5 vdd sg13_lv_pmos w=2u l=0.13u
xnm1_5b mux1_11 tap_sel1 mux2_5 vss sg13_lv_nmos w=2u l=0.13u
xpm1_5b mux1_11 tap_sel1b mux2_5 vdd sg13_lv_pmos w=2u l=0.13u
xnm1_6a mux1_12 tap_sel1b mux2_6 vss sg13_lv_nmos w=2u l=0.13u
xpm1_6a mux1_12 tap_sel1 mux2_6 vdd sg13_lv_pmos w=2u l=0.13u
xnm1_6b mux1_13 tap_sel1 mux2_6 vss sg13_lv_nmos w=2u l=0.13u
xpm1_6b mux1_13 tap_sel1b mux2_6 vdd sg13_lv_pmos w=2u l=0.13u
xnm1_7a mux1_14 tap_sel1b mux2_7 vss sg13_lv_nmos w=2u l=0.13u
xpm1_7a mux1_14 tap_sel1 mux2_7 vdd sg13_lv_pmos w=2u l=0.13u
xnm1_7b mux1_15 tap_sel1 mux2_7 vss sg13_lv_nmos w=2u l=0.13u
xpm1_7b mux1_15 tap_sel1b mux2_7 vdd sg13_lv_pmos w=2u l=0.13u
xnm2_0a mux2_0 tap_sel2b mux3_0 vss sg13_lv_nmos w=2u l=0.13u
xpm2_0a mux2_0 tap_sel2 mux3_0 vdd sg13_lv_pmos w=2u l=0.13u
xnm2_0b mux2_1 tap_sel2 mux3_0 vss sg13_lv_nmos w=2u l=0.13u
xpm2_0b mux2_1 tap_sel2b mux3_0 vdd sg13_lv_pmos w=2u l=0.13u
xnm2_1a mux2_2 tap_sel2b mux3_1 vss sg13_lv_nmos w=2u l=0.13u
xpm2_1a mux2_2 tap_sel2 mux3_1 vdd sg13_lv_pmos w=2u l=0.13u
xnm2_1b mux2_3 tap_sel2 mux3_1 vss sg13_lv_nmos w=2u l=0.13u
xpm2_1b mux2_3 tap_sel2b mux3_1 vdd sg13_lv_pmos w=2u l=0.13u
xnm2_2a mux2_4 tap_sel2b mux3_2 vss sg13_lv_nmos w=2u l=0.13u
xpm2_2a mux2_4 tap_sel2 mux3_2 vdd sg13_lv_pmos w=2u l=0.13u
xnm2_2b mux2_5 tap_sel2 mux3_2 vss sg13_lv_nmos w=2u l=0.13u
xpm2_2b mux2_5 tap_sel2b mux3_2 vdd sg13_lv_pmos w=2u l=0.13u
xnm2_3a mux2_6 tap_sel2b mux3_3 vss sg13_lv_nmos w=2u l=0.13u
xpm2_3a mux2_6 tap_sel2 mux3_3 vdd sg13_lv_pmos w=2u l=0.13u
xnm2_3b mux2_7 tap_sel2 mux3_3 vss sg13_lv_nmos w=2u l=0.13u
xpm2_3b mux2_7 tap_sel2b mux3_3 vdd sg13_lv_pmos w=2u l=0.13u
xnm3_0a mux3_0 tap_sel3b mux4_0 vss sg13_lv_nmos w=2u l=0.13u
xpm3_0a mux3_0 tap_sel3 mux4_0 vdd sg13_lv_pmos w=2u l=0.13u
xnm3_0b mux3_1 tap_sel3 mux4_0 vss sg13_lv_nmos w=2u l=0.13u
xpm3_0b mux3_1 tap_sel3b mux4_0 vdd sg13_lv_pmos w=2u l=0.13u
xnm3_1a mux3_2 tap_sel3b mux4_1 vss sg13_lv_nmos w=2u l=0.13u
xpm3_1a mux3_2 tap_sel3 mux4_1 vdd sg13_lv_pmos w=2u l=0.13u
xnm3_1b mux3_3 tap_sel3 mux4_1 vss sg13_lv_nmos w=2u l=0.13u
xpm3_1b mux3_3 tap_sel3b mux4_1 vdd sg13_lv_pmos w=2u l=0.13u
xnm4_0a mux4_0 tap_sel4b tap vss sg13_lv_nmos w=2u l=0.13u
xpm4_0a mux4_0 tap_sel4 tap vdd sg13_lv_pmos w=2u l=0.13u
xnm4_0b mux4_1 tap_sel4 tap vss sg13_lv_nmos w=2u l=0.13u
xpm4_0b mux4_1 tap_sel4b tap vdd sg13_lv_pmos w=2u l=0.13u
cw_mux1_0 mux1_0 vss 1f
cw_mux1_1 mux1_1 vss 1f
cw_mux1_2 mux1_2 vss 1f
cw_mux1_3 mux1_3 vss 1f
cw_mux1_4 mux1_4 vss 1f
cw_mux1_5 mux1_5 vss 1f
cw_mux1_6 mux1_6 vss 1f
cw_mux1_7 mux1_7 vss 1f
cw_mux1_8 mux1_8 vss 1f
cw_mux1_9 mux1_9 vss 1f
cw_mux1_10 mux1_10 vss 1f
cw_mux1_11 mux1_11 vss 1f
cw_mux1_12 mux1_12 vss 1f
cw_mux1_13 mux1_13 vss 1f
cw_mux1_14 mux1_14 vss 1f
cw_mux1_15 mux1_15 vss 1f
cw_mux2_0 mux2_0 vss 1f
cw_mux2_1 mux2_1 vss 1f
cw_mux2_2 mux2_2 vss 1f
cw_mux2_3 mux2_3 vss 1f
cw_mux2_4 mux2_4 vss 1f
cw_mux2_5 mux2_5 vss 1f
cw_mux2_6 mux2_6 vss 1f
cw_mux2_7 mux2_7 vss 1f
cw_mux3_0 mux3_0 vss 1f
cw_mux3_1 mux3_1 vss 1f
cw_mux3_2 mux3_2 vss 1f
cw_mux3_3 mux3_3 vss 1f
cw_mux4_0 mux4_0 vss 1f
cw_mux4_1 mux4_1 vss 1f
cw_tap tap vss 5f

* comparator's upper tap
* the same select, one tap higher, so the comparator judges the plate against the half-step point above the selected tap
xnn0_0a t1 tap_sel0b next1_0 vss sg13_lv_nmos w=1u l=0.13u ; narrow, since it only charges the comparator gates, yet it settles within 100 ns at the low taps at slow
xpn0_0a t1 tap_sel0 next1_0 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_0b t2 tap_sel0 next1_0 vss sg13_lv_nmos w=1u l=0.13u
xpn0_0b t2 tap_sel0b next1_0 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_1a t3 tap_sel0b next1_1 vss sg13_lv_nmos w=1u l=0.13u
xpn0_1a t3 tap_sel0 next1_1 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_1b t4 tap_sel0 next1_1 vss sg13_lv_nmos w=1u l=0.13u
xpn0_1b t4 tap_sel0b next1_1 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_2a t5 tap_sel0b next1_2 vss sg13_lv_nmos w=1u l=0.13u
xpn0_2a t5 tap_sel0 next1_2 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_2b t6 tap_sel0 next1_2 vss sg13_lv_nmos w=1u l=0.13u
xpn0_2b t6 tap_sel0b next1_2 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_3a t7 tap_sel0b next1_3 vss sg13_lv_nmos w=1u l=0.13u
xpn0_3a t7 tap_sel0 next1_3 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_3b t8 tap_sel0 next1_3 vss sg13_lv_nmos w=1u l=0.13u
xpn0_3b t8 tap_sel0b next1_3 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_4a t9 tap_sel0b next1_4 vss sg13_lv_nmos w=1u l=0.13u
xpn0_4a t9 tap_sel0 next1_4 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_4b t10 tap_sel0 next1_4 vss sg13_lv_nmos w=1u l=0.13u
xpn0_4b t10 tap_sel0b next1_4 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_5a t11 tap_sel0b next1_5 vss sg13_lv_nmos w=1u l=0.13u
xpn0_5a t11 tap_sel0 next1_5 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_5b t12 tap_sel0 next1_5 vss sg13_lv_nmos w=1u l=0.13u
xpn0_5b t12 tap_sel0b next1_5 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_6a t13 tap_sel0b next1_6 vss sg13_lv_nmos w=1u l=0.13u
xpn0_6a t13 tap_sel0 next1_6 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_6b t14 tap_sel0 next1_6 vss sg13_lv_nmos w=1u l=0.13u
xpn0_6b t14 tap_sel0b next1_6 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_7a t15 tap_sel0b next1_7 vss sg13_lv_nmos w=1u l=0.13u
xpn0_7a t15 tap_sel0 next1_7 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_7b t16 tap_sel0 next1_7 vss sg13_lv_nmos w=1u l=0.13u
xpn0_7b t16 tap_sel0b next1_7 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_8a t17 tap_sel0b next1_8 vss sg13_lv_nmos w=1u l=0.13u
xpn0_8a t17 tap_sel0 next1_8 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_8b t18 tap_sel0 next1_8 vss sg13_lv_nmos w=1u l=0.13u
xpn0_8b t18 tap_sel0b next1_8 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_9a t19 tap_sel0b next1_9 vss sg13_lv_nmos w=1u l=0.13u
xpn0_9a t19 tap_sel0 next1_9 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_9b t20 tap_sel0 next1_9 vss sg13_lv_nmos w=1u l=0.13u
xpn0_9b t20 tap_sel0b next1_9 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_10a t21 tap_sel0b next1_10 vss sg13_lv_nmos w=1u l=0.13u
xpn0_10a t21 tap_sel0 next1_10 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_10b t22 tap_sel0 next1_10 vss sg13_lv_nmos w=1u l=0.13u
xpn0_10b t22 tap_sel0b next1_10 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_11a t23 tap_sel0b next1_11 vss sg13_lv_nmos w=1u l=0.13u
xpn0_11a t23 tap_sel0 next1_11 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_11b t24 tap_sel0 next1_11 vss sg13_lv_nmos w=1u l=0.13u
xpn0_11b t24 tap_sel0b next1_11 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_12a t25 tap_sel0b next1_12 vss sg13_lv_nmos w=1u l=0.13u
xpn0_12a t25 tap_sel0 next1_12 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_12b t26 tap_sel0 next1_12 vss sg13_lv_nmos w=1u l=0.13u
xpn0_12b t26 tap_sel0b next1_12 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_13a t27 tap_sel0b next1_13 vss sg13_lv_nmos w=1u l=0.13u
xpn0_13a t27 tap_sel0 next1_13 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_13b t28 tap_sel0 next1_13 vss sg13_lv_nmos w=1u l=0.13u
xpn0_13b t28 tap_sel0b next1_13 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_14a t29 tap_sel0b next1_14 vss sg13_lv_nmos w=1u l=0.13u
xpn0_14a t29 tap_sel0 next1_14 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_14b t30 tap_sel0 next1_14 vss sg13_lv_nmos w=1u l=0.13u
xpn0_14b t30 tap_sel0b next1_14 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_15a t31 tap_sel0b next1_15 vss sg13_lv_nmos w=1u l=0.13u
xpn0_15a t31 tap_sel0 next1_15 vdd sg13_lv_pmos w=1u l=0.13u
xnn0_15b t31 tap_sel0 next1_15 vss sg13_lv_nmos w=1u l=0.13u
xpn0_15b t31 tap_sel0b next1_15 vdd sg13_lv_pmos w=1u l=0.13u
xnn1_0a next1_0 tap_sel1b next2_0 vss sg13_lv_nmos w=1u l=0.13u
xpn1_0a next1_0 tap_sel1 next2_0 vdd sg13_lv_pmos w=1u l=0.13u
xnn1_0b next1_1 tap_sel1 next2_0 vss sg13_lv_nmos w=1u l=0.13u
xpn1_0b next1_1 tap_sel1b next2_0 vdd sg13_lv_pmos w=1u l=0.13u
xnn1_1a next1_2 tap_sel1b next2_1 vss sg13_lv_nmos w=1u l=0.13u
xpn1_1a next1_2 tap_sel1 next2_1 vdd sg13_lv_pmos w=1u l=0.13u
xnn1_1b next1_3 tap_sel1 next2_1 vss sg13_lv_nmos w=1u l=0.13u
xpn1_1b next1_3 tap_sel1b next2_1 vdd sg13_lv_pmos w=1u l=0.13u
xnn1_2a next1_4 tap_sel1b next2_2 vss sg13_lv_nmos w=1u l=0.13u
xpn1_2a next1_4 tap_sel1 next2_2 vdd sg13_lv_pmos w=1u l=0.13u
xnn1_2b next1_5 tap_sel1 next2_2 vss sg13_lv_nmos w=1u l=0.13u
xpn1_2b next1_5 tap_sel1b next2_2 vdd sg13_lv_pmos w=1u l=0.13u
xnn1_3a next1_6 tap_sel1b next2_3 vss sg13_lv_nmos w=1u l=0.13u
xpn1_3a next1_6 tap_sel1 next2_3 vdd sg13_lv_pmos w=1u l=0.13u
xnn1_3b next1_7 tap_sel1 next2_3 vss sg13_lv_nmos w=1u l=0.13u
xpn1_3b next1_7 tap_sel1b next2_3 vdd sg13_lv_pmos w=1u l=0.13u
xnn1_4a next1_8 tap_sel1b next2_4 vss sg13_lv_nmos w=1u l=0.13u
xpn1_4a next1_8 tap_sel1 next2_4 vdd sg13_lv_pmos w=1u l=0.13u
xnn1_4b next1_9 tap_sel1 next2_4 vss sg13_lv_nmos w=1u l=0.13u
xpn1_4b next1_9 tap_sel1b next2_4 vdd sg13_lv_pmos w=1u l=0.13u
xnn1_5a next1_10 tap_sel1b next2_5 vss sg13_lv_nmos w=1u l=0.13u
xpn1_5a next1_10 tap_sel1 next2_5 vdd sg13_lv_pmos w=1u l=0.13u
xnn1_5b next1_11 tap_sel1 next2_5 vss sg13_lv_nmos w=1u l=0.13u
xpn1_5b next1_11 tap_sel1b next2_5 vdd sg13_lv_pmos w=1u l=0.13u
xnn1_6a next1_12 tap_sel1b next2_6 vss sg13_lv_nmos w=1u l=0.13u
xpn1_6a next1_12 tap_sel1 next2_6 vdd sg13_lv_pmos w=1u l=0.13u
xnn1_6b next1_13 tap_sel1 next2_6 vss sg13_lv_nmos w=1u l=0.13u
xpn1_6b next1_13 tap_sel1b next2_6 vdd sg13_lv_pmos w=1u l=0.13u
xnn1_7a next1_14 tap_sel1b next2_7 vss sg13_lv_nmos w=1u l=0.13u
xpn1_7a next1_14 tap_sel1 next2_7 vdd sg13_lv_pmos w=1u l=0.13u
xnn1_7b next1_15 tap_sel1 next2_7 vss sg13_lv_nmos w=1u l=0.13u
xpn1_7b next1_15 tap_sel1b next2_7 vdd sg13_lv_pmos w=1u l=0.13u
xnn2_0a next2_0 tap_sel2b next3_0 vss sg13_lv_nmos w=1u l=0.13u
xpn2_0a next2_0 tap_sel2 next3_0 vdd sg13_lv_pmos w=1u l=0.13u
xnn2_0b next2_1 tap_sel2 next3_0 vss sg13_lv_nmos w=1u l=0.13u
xpn2_0b next2_1 tap_sel2b next3_0 vdd sg13_lv_pmos w=1u l=0.13u
xnn2_1a next2_2 tap_sel2b next3_1 vss sg13_lv_nmos w=1u l=0.13u
xpn2_1a next2_2 tap_sel2 next3_1 vdd sg13_lv_pmos w=1u l=0.13u
xnn2_1b next2_3 tap_sel2 next3_1 vss sg13_lv_nmos w=1u l=0.13u
xpn2_1b next2_3 tap_sel2b next3_1 vdd sg13_lv_pmos w=1u l=0.13u
xnn2_2a next2_4 tap_sel2b next3_2 vss sg13_lv_nmos w=1u l=0.13u
xpn2_2a next2_4 tap_sel2 next3_2 vdd sg13_lv_pmos w=1u l=0.13u
xnn2_2b next2_5 tap_sel2 next3_2 vss sg13_lv_nmos w=1u l=0.13u
xpn2_2b next2_5 tap_sel2b next3_2 vdd sg13_lv_pmos w=1u l=0.13u
xnn2_3a next2_6 tap_sel2b next3_3 vss sg13_lv_nmos w=1u l=0.13u
xpn2_3a next2_6 tap_sel2 next3_3 vdd sg13_lv_pmos w=1u l=0.13u
xnn2_3b next2_7 tap_sel2 next3_3 vss sg13_lv_nmos w=1u l=0.13u
xpn2_3b next2_7 tap_sel2b next3_3 vdd sg13_lv_pmos w=1u l=0.13u
xnn3_0a next3_0 tap_sel3b next4_0 vss sg13_lv_nmos w=1u l=0.13u
xpn3_0a next3_0 tap_sel3 next4_0 vdd sg13_lv_pmos w=1u l=0.13u
xnn3_0b next3_1 tap_sel3 next4_0 vss sg13_lv_nmos w=1u l=0.13u
xpn3_0b next3_1 tap_sel3b next4_0 vdd sg13_lv_pmos w=1u l=0.13u
xnn3_1a next3_2 tap_sel3b next4_1 vss sg13_lv_nmos w=1u l=0.13u
xpn3_1a next3_2 tap_sel3 next4_1 vdd sg13_lv_pmos w=1u l=0.13u
xnn3_1b next3_3 tap_sel3 next4_1 vss sg13_lv_nmos w=1u l=0.13u
xpn3_1b next3_3 tap_sel3b next4_1 vdd sg13_lv_pmos w=1u l=0.13u
xnn4_0a next4_0 tap_sel4b tap_next vss sg13_lv_nmos w=1u l=0.13u
xpn4_0a next4_0 tap_sel4 tap_next vdd sg13_lv_pmos w=1u l=0.13u
xnn4_0b next4_1 tap_sel4 tap_next vss sg13_lv_nmos w=1u l=0.13u
xpn4_0b next4_1 tap_sel4b tap_next vdd sg13_lv_pmos w=1u l=0.13u
cw_next1_0 next1_0 vss 1f
cw_next1_1 next1_1 vss 1f
cw_next1_2 next1_2 vss 1f
cw_next1_3 next1_3 vss 1f
cw_next1_4 next1_4 vss 1f
cw_next1_5 next1_5 vss 1f
cw_next1_6 next1_6 vss 1f
cw_next1_7 next1_7 vss 1f
cw_next1_8 next1_8 vss 1f
cw_next1_9 next1_9 vss 1f
cw_next1_10 next1_10 vss 1f
cw_next1_11 next1_11 vss 1f
cw_next1_12 next1_12 vss 1f
cw_next1_13 next1_13 vss 1f
cw_next1_14 next1_14 vss 1f
cw_next1_15 next1_15 vss 1f
cw_next2_0 next2_0 vss 1f
cw_next2_1 next2_1 vss 1f
cw_next2_2 next2_2 vss 1f
cw_next2_3 next2_3 vss 1f
cw_next2_4 next2_4 vss 1f
cw_next2_5 next2_5 vss 1f
cw_next2_6 next2_6 vss 1f
cw_next2_7 next2_7 vss 1f
cw_next3_0 next3_0 vss 1f
cw_next3_1 next3_1 vss 1f
cw_next3_2 next3_2 vss 1f
cw_next3_3 next3_3 vss 1f
cw_next4_0 next4_0 vss 1f
cw_next4_1 next4_1 vss 1f
cw_tap_next tap_next vss 5f

* reference and cascode bias
xpre ref_top tap_enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrrt ref_top ncas vss rppd w=0.5u l=250u b=0 ; about 5 ua
xrrc ncas nbias vss rppd w=0.5u l=96u b=0 ; sets the nmos cascodes 0.23 v above nbias
xnrd nbias nbias vss vss sg13_lv_nmos w=2u l=1u
xnro nbias tap_enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xppd pref pref vdd vdd sg13_lv_pmos w=3u l=0.3u
xrpc pref pcas vss rppd w=0.5u l=65u b=0
xnpc pcas nbias vss vss sg13_lv_nmos w=2u l=1u
cw_ref_top ref_top vss 1f
cw_ncas ncas vss 3f
cw_nbias nbias vss 3f
cw_pref pref vss 2f
cw_pcas pcas vss 3f

* buffer input pair
xntail tail nbias tail_sw vss sg13_lv_nmos w=6.4u l=1u ; 16 ua
xnten tail_sw buffer_en vss vss sg13_lv_nmos w=4u l=0.13u
xnka tail nbias vss vss sg13_lv_nmos w=0.4u l=1u ; 1 ua holds the tail near its working level, and waking the buffer then hardly kicks the tap
xnin1 source_gate tap tail vss sg13_lv_nmos w=30u l=0.3u ng=6 ; weak inversion, for tail headroom at the low taps
xnin2 sense_load sense tail vss sg13_lv_nmos w=30u l=0.3u ng=6

* buffer low-range pair
xppe ptail_sw buffer_enb vdd vdd sg13_lv_pmos w=4u l=0.13u
xpptl ptail pref ptail_sw vdd sg13_lv_pmos w=2.4u l=0.3u ; 4 ua
xppka ptail pref vdd vdd sg13_lv_pmos w=0.3u l=0.3u ; keep-alive, as xnka
xpin1 fold_tap tap ptail ptail sg13_lv_pmos w=30u l=0.3u ng=6 ; takes over near t0, where the nmos tail starves at slow and cold, and sits in its own well tied to the tail
xpin2 fold_sense sense ptail ptail sg13_lv_pmos w=30u l=0.3u ng=6
xnfd1 fold_tap fold_tap vss vss sg13_lv_nmos w=1u l=1u
xnfd2 fold_sense fold_sense vss vss sg13_lv_nmos w=1u l=1u
xnfo1 sense_load fold_tap vss vss sg13_lv_nmos w=1u l=1u ; crossed, because the pmos current falls as its gate rises
xnfo2 source_gate fold_sense vss vss sg13_lv_nmos w=1u l=1u
cw_ptail_sw ptail_sw vss 1f
cw_ptail ptail vss 2f
cw_fold_tap fold_tap vss 1f
cw_fold_sense fold_sense vss 1f

* buffer mirrors
xph1 source_head buffer_enb vdd vdd sg13_lv_pmos w=4u l=0.13u ; replica of the output header
xpd1 source_mid source_gate source_head vdd sg13_lv_pmos w=10u l=0.3u
xpk1 source_gate pcas source_mid vdd sg13_lv_pmos w=20u l=0.5u
xph2 sense_head buffer_enb vdd vdd sg13_lv_pmos w=4u l=0.13u
xpd2 sense_mid sense_load sense_head vdd sg13_lv_pmos w=10u l=0.3u
xpk2 sense_load pcas sense_mid vdd sg13_lv_pmos w=20u l=0.5u
xph3 turn_head buffer_enb vdd vdd sg13_lv_pmos w=4u l=0.13u
xpm3 turn_mid sense_load turn_head vdd sg13_lv_pmos w=10u l=0.3u
xpk3 sink_gate pcas turn_mid vdd sg13_lv_pmos w=20u l=0.5u
xnk3 sink_gate ncas sink_mid vss sg13_lv_nmos w=8u l=0.5u
xnd3 sink_mid sink_gate sink_foot vss sg13_lv_nmos w=1u l=1u
xnf3 sink_foot buffer_en vss vss sg13_lv_nmos w=1u l=0.13u ; replica of the output footer

* buffer idle levels
xnq1 source_gate buffer_enb pref vss sg13_lv_nmos w=0.5u l=0.13u
xpq1 source_gate buffer_en pref vdd sg13_lv_pmos w=0.5u l=0.13u
xnq2 sense_load buffer_enb pref vss sg13_lv_nmos w=0.5u l=0.13u
xpq2 sense_load buffer_en pref vdd sg13_lv_pmos w=0.5u l=0.13u
xnq3 sink_gate buffer_enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xnbl1 drive drive bleed vss sg13_lv_nmos w=0.15u l=4u ; weak diodes pull the idle drive node away from vdd, where the open pmos switches would conduct
xnbl2 bleed bleed vss vss sg13_lv_nmos w=0.15u l=4u
cw_bleed bleed vss 0.5f

* buffer output, 40 times the mirrors
* the input tails stay at 16 and 4 ua, because larger tails kicked the tap node by 25 mv as the buffer woke
xphd out_head buffer_enb vdd vdd sg13_lv_pmos w=160u l=0.13u ng=8 ; the off header and footer stack with the output devices and cut their leakage into drive
xpout source_out source_gate out_head vdd sg13_lv_pmos w=400u l=0.3u ng=40
xpoc drive pcas source_out vdd sg13_lv_pmos w=800u l=0.5u ng=40
xnoc drive ncas sink_out vss sg13_lv_nmos w=320u l=0.5u ng=40
xnout sink_out sink_gate out_foot vss sg13_lv_nmos w=40u l=1u ng=40
xnfd out_foot buffer_en vss vss sg13_lv_nmos w=40u l=0.13u ng=8
cw_tail tail vss 2f
cw_tail_sw tail_sw vss 1f
cw_source_gate source_gate vss 8f
cw_sense_load sense_load vss 3f
cw_source_head source_head vss 0.5f
cw_sense_head sense_head vss 0.5f
cw_turn_head turn_head vss 0.5f
cw_source_mid source_mid vss 1f
cw_sense_mid sense_mid vss 1f
cw_turn_mid turn_mid vss 1f
cw_sink_gate sink_gate vss 5f
cw_sink_mid sink_mid vss 1f
cw_sink_foot sink_foot vss 0.5f
cw_out_head out_head vss 10f
cw_source_out source_out vss 10f
cw_sink_out sink_out vss 10f
cw_out_foot out_foot vss 10f
cw_drive drive vss 25f

* preset switches
xnsw drive buffer_en plate vss sg13_lv_nmos w=40u l=0.13u ng=4 ; at 20 um the mid-rail preset at slow and -40 c was 5.9 mv off after 300 ns
xpsw drive buffer_enb plate vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; at the top taps only the pmos conducts, and narrower let the plate lag 11 mv after 300 ns at slow
xnsv drive buffer_en vctrl vss sg13_lv_nmos w=60u l=0.13u ng=6 ; vctrl is outside the loop, so its own switch must stay under 0.7 kohm. the nmos is widened, since each um of pmos adds about 75 pa of leakage at 125 c
xpsv drive buffer_enb vctrl vdd sg13_lv_pmos w=10u l=0.13u ng=4

* plate sense
xnss plate_sense buffer_en plate vss sg13_lv_nmos w=12u l=0.13u ; at 4 um the plate still lagged 4.9 mv at t16 (0.689 v on vref) at slow, 1.14 v and -40 c
xpss plate_sense buffer_enb plate vdd sg13_lv_pmos w=0.5u l=0.13u
xra drive sense vss rppd w=0.5u l=320u b=0 ; sense is 0.8 plate and 0.2 drive, which puts most of the switch resistance inside the loop
xrb sense plate_sense vss rppd w=0.5u l=80u b=0
cw_sense sense vss 2f
cw_plate_sense plate_sense vss 2f

* tap comparator
xnct comp_tail nbias vss vss sg13_lv_nmos w=4u l=1u ; 10 ua, so the large pair still turns within 200 ns at 3 mv
xnc1 comp_load plate comp_tail vss sg13_lv_nmos w=40u l=1u ng=8 ; large, so the pair's offset stays well under the half step of 5.4 mv
xnc2 comp_first tap comp_tail vss sg13_lv_nmos w=20u l=1u ng=4 ; half on each tap, so the pair balances at their midpoint
xnc2n comp_first tap_next comp_tail vss sg13_lv_nmos w=20u l=1u ng=4
xpc1 comp_load comp_load vdd vdd sg13_lv_pmos w=8u l=1u ; 8 um2, so their mismatch refers to the input at a fraction, and short enough to leave the pair its headroom at t20 at slow
xpc2 comp_first comp_load vdd vdd sg13_lv_pmos w=8u l=1u
xpc3 comp_second comp_first vdd vdd sg13_lv_pmos w=16u l=1u ; twice the load, for the tail's current
xnc3 comp_second nbias vss vss sg13_lv_nmos w=4u l=1u
xpco comp_second tap_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; above stays low while tap_en is low
xnab above comp_second vss vss sg13_lv_nmos w=0.5u l=0.13u
xpab above comp_second vdd vdd sg13_lv_pmos w=1u l=0.13u
cw_comp_tail comp_tail vss 1f
cw_comp_load comp_load vss 1f
cw_comp_first comp_first vss 1f
cw_comp_second comp_second vss 1f
cw_above above vss 2f

.ends loopfilter

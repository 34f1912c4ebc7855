.subckt prescaler clk mon_clk vdd vss

* clock buffer
xiclkb_n clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiclkb_p clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xiclk1_n clk1 clkb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xiclk1_p clk1 clkb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
cw_clk clk vss 0.5f
cw_clkb clkb vss 0.5f
cw_clk1 clk1 vss 0.5f

* divide by 2, stage 1
xstage1_p1 stage1_m by2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xstage1_p2 stage1_a clk1 stage1_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xstage1_n1 stage1_a by2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xstage1_p3 stage1_b clk1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xstage1_n2 stage1_b stage1_a stage1_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1  $ wide so that the precharged node falls before the output stage evaluates
xstage1_n3 stage1_x clk1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xstage1_p4 by2 stage1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xstage1_n4 by2 clk1 stage1_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xstage1_n5 stage1_y stage1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiclk2_n clk2 by2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiclk2_p clk2 by2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_stage1_a stage1_a vss 0.5f
cw_stage1_b stage1_b vss 0.5f
cw_stage1_m stage1_m vss 0.1f
cw_stage1_x stage1_x vss 0.1f
cw_stage1_y stage1_y vss 0.1f
cw_by2 by2 vss 0.5f
cw_clk2 clk2 vss 0.5f

* divide by 2, stage 2
xstage2_p1 stage2_m by4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xstage2_p2 stage2_a clk2 stage2_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xstage2_n1 stage2_a by4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xstage2_p3 stage2_b clk2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xstage2_n2 stage2_b stage2_a stage2_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xstage2_n3 stage2_x clk2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xstage2_p4 by4 stage2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xstage2_n4 by4 clk2 stage2_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xstage2_n5 stage2_y stage2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiclk4_n clk4 by4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiclk4_p clk4 by4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_stage2_a stage2_a vss 0.5f
cw_stage2_b stage2_b vss 0.5f
cw_stage2_m stage2_m vss 0.1f
cw_stage2_x stage2_x vss 0.1f
cw_stage2_y stage2_y vss 0.1f
cw_by4 by4 vss 0.5f
cw_clk4 clk4 vss 0.5f

* divide by 2, stage 3
xstage3_p1 stage3_m by8 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xstage3_p2 stage3_a clk4 stage3_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xstage3_n1 stage3_a by8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xstage3_p3 stage3_b clk4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xstage3_n2 stage3_b stage3_a stage3_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xstage3_n3 stage3_x clk4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xstage3_p4 by8 stage3_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xstage3_n4 by8 clk4 stage3_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xstage3_n5 stage3_y stage3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
ximon_clkb_n mon_clkb by8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
ximon_clkb_p mon_clkb by8 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_stage3_a stage3_a vss 0.5f
cw_stage3_b stage3_b vss 0.5f
cw_stage3_m stage3_m vss 0.1f
cw_stage3_x stage3_x vss 0.1f
cw_stage3_y stage3_y vss 0.1f
cw_by8 by8 vss 0.5f
cw_mon_clkb mon_clkb vss 0.5f

* output driver
ximon_clk_n mon_clk mon_clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ drives the monitor counter's clock tree
ximon_clk_p mon_clk mon_clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
cw_mon_clk mon_clk vss 2f

.ends prescaler

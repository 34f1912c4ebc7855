.subckt outbuf ring0 ring1 ring2 vreg clk_out clk_div clk_mon vdd vss

* input inverter on vreg
* its switching point sits low so that clk_out keeps a 50 % duty cycle
xin_n inverted ring0 vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xin_p inverted ring0 vreg vreg sg13_lv_pmos w=4.5u l=0.13u ng=1

* dummy loads
* ring1 and ring2 carry the same gates as ring0
xdummy1_n dummy1 ring1 vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xdummy1_p dummy1 ring1 vreg vreg sg13_lv_pmos w=4.5u l=0.13u ng=1
xdummy1a vss ring1 vss vss sg13_lv_nmos w=3u l=0.26u ng=1
xdummy1b vss ring1 vss vss sg13_lv_nmos w=3u l=0.26u ng=1
xdummy2_n dummy2 ring2 vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xdummy2_p dummy2 ring2 vreg vreg sg13_lv_pmos w=4.5u l=0.13u ng=1
xdummy2a vss ring2 vss vss sg13_lv_nmos w=3u l=0.26u ng=1
xdummy2b vss ring2 vss vss sg13_lv_nmos w=3u l=0.26u ng=1

* level shifter, two current-mirror halves
* both edges of shifted and shifted_b come from currents that the ring's own levels set, and
* each drives one output inverter, whose switching then moves little with vdd; a chain of
* inverters on vdd after the shifter moved clk_out by 0.15 ps per mV of supply
xpull_a mirror inverted vss vss sg13_lv_nmos w=3u l=0.26u ng=1
xdiode_a mirror mirror vdd vdd sg13_lv_pmos w=6u l=0.26u ng=3
xup_a shifted mirror vdd vdd sg13_lv_pmos w=6u l=0.26u ng=3
xdown_a shifted ring0 vss vss sg13_lv_nmos w=3u l=0.26u ng=1
xpull_b mirror_b ring0 vss vss sg13_lv_nmos w=3u l=0.26u ng=1
xdiode_b mirror_b mirror_b vdd vdd sg13_lv_pmos w=6u l=0.26u ng=3
xup_b shifted_b mirror_b vdd vdd sg13_lv_pmos w=6u l=0.26u ng=3
xdown_b shifted_b inverted vss vss sg13_lv_nmos w=3u l=0.26u ng=1

* clk_out driver
xout_n clk_out shifted_b vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xout_p clk_out shifted_b vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6

* clk_div and clk_mon drivers
xdiv_n clk_div shifted vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xdiv_p clk_div shifted vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3
xmon_n clk_mon shifted vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmon_p clk_mon shifted vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3

* wire loads
cw_inverted inverted vss 3f
cw_dummy1 dummy1 vss 2f
cw_dummy2 dummy2 vss 2f
cw_mirror mirror vss 1f
cw_mirror_b mirror_b vss 1f
cw_shifted shifted vss 2f
cw_shifted_b shifted_b vss 2f
cw_clk_out clk_out vss 10f
cw_clk_div clk_div vss 10f
cw_clk_mon clk_mon vss 10f
cw_ring0 ring0 vss 6f
cw_ring1 ring1 vss 6f
cw_ring2 ring2 vss 6f
cw_vreg vreg vss 5f

.ends outbuf

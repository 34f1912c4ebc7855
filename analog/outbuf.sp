.subckt outbuf ring0 ring1 ring2 vreg clk_out clk_div clk_mon vdd vss

* tail bias
* the replica current rises with vreg, so the comparators speed up with the ring
xrepn bias vreg vss vss sg13_lv_nmos w=1u l=0.8u ng=1
xrfloor bias vss vss rppd w=0.5u l=96u b=0
xmir bias bias vdd vdd sg13_lv_pmos w=12u l=0.26u ng=6

* reference at 0.42 vreg
* below mid-swing because the ring node rises more slowly than it falls, which would
* otherwise stretch the high phase of clk_out
xr1 vreg ref vss rppd w=0.5u l=35u b=0
xr2 ref vss vss rppd w=0.5u l=25u b=0
xcr ref vss cap_cmim w=12u l=12u

* comparator pair on ring0, both polarities
xtp tailp bias vdd vdd sg13_lv_pmos w=12u l=0.26u ng=6
xap dp ring0 tailp tailp sg13_lv_pmos w=14u l=0.13u ng=7
xbp cp ref tailp tailp sg13_lv_pmos w=14u l=0.13u ng=7
xmap dp dp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmbp cp dp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xtn tailn bias vdd vdd sg13_lv_pmos w=12u l=0.26u ng=6
xan dn ref tailn tailn sg13_lv_pmos w=14u l=0.13u ng=7
xbn cn ring0 tailn tailn sg13_lv_pmos w=14u l=0.13u ng=7
xman dn dn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmbn cn dn vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* dummy input gates
* ring1 and ring2 carry the same gate load as ring0
xg1a vdd ring1 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7
xg1b vdd ring1 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7
xg2a vdd ring2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7
xg2b vdd ring2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7

* edge alignment
* the latch makes each output edge the mean of the two comparator edges, which cancels
* the slower mirror side of each comparator
xi1n pb cp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi1p pb cp vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xi2n nb cn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi2p nb cn vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xl1n nb pb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xl1p nb pb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xl2n pb nb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xl2p pb nb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1

* clk_out driver
xo1n oq pb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xo1p oq pb vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3
xo2n clk_out oq vss vss sg13_lv_nmos w=9u l=0.13u ng=3
xo2p clk_out oq vdd vdd sg13_lv_pmos w=22.5u l=0.13u ng=9

* clk_div and clk_mon drivers
xd1n dq nb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xd1p dq nb vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=1
xd2n clk_div dq vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xd2p clk_div dq vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3
xm1n mq nb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm1p mq nb vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=1
xm2n clk_mon mq vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xm2p clk_mon mq vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3

* wire loads
cw_bias bias vss 8f
cw_ref ref vss 10f
cw_tailp tailp vss 2f
cw_tailn tailn vss 2f
cw_dp dp vss 1f
cw_dn dn vss 1f
cw_cp cp vss 2f
cw_cn cn vss 2f
cw_pb pb vss 3f
cw_nb nb vss 3f
cw_oq oq vss 3f
cw_dq dq vss 2f
cw_mq mq vss 2f
cw_clk_out clk_out vss 10f
cw_clk_div clk_div vss 10f
cw_clk_mon clk_mon vss 10f
cw_ring0 ring0 vss 6f
cw_ring1 ring1 vss 6f
cw_ring2 ring2 vss 6f
cw_vreg vreg vss 5f

.ends outbuf

.subckt outbuf ring0 ring1 ring2 vreg clk_out clk_div clk_mon vdd vss

* tail bias
* the replica current rises with vreg, so the comparators speed up with the ring
xbn nb vreg vss vss sg13_lv_nmos w=2u l=1.0u ng=1
xrb nb vss vss rppd w=0.5u l=96u b=0
xbp nb nb vdd vdd sg13_lv_pmos w=16u l=0.26u ng=8

* mid-swing reference
xr1 vreg mid vss rppd w=0.5u l=30u b=0
xr2 mid vss vss rppd w=0.5u l=30u b=0
xcm mid vss cap_cmim w=12u l=12u

* comparators against mid-swing, both polarities
* each ring node feeds one channel, so all three carry the same two input gates
xtop tailop nb vdd vdd sg13_lv_pmos w=16u l=0.26u ng=8
xaop dop ring0 tailop tailop sg13_lv_pmos w=20u l=0.13u ng=10
xbop op mid tailop tailop sg13_lv_pmos w=20u l=0.13u ng=10
xmaop dop dop vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmbop op dop vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xton tailon nb vdd vdd sg13_lv_pmos w=16u l=0.26u ng=8
xaon don mid tailon tailon sg13_lv_pmos w=20u l=0.13u ng=10
xbon on ring0 tailon tailon sg13_lv_pmos w=20u l=0.13u ng=10
xmaon don don vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmbon on don vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xtdp taildp nb vdd vdd sg13_lv_pmos w=16u l=0.26u ng=8
xadp ddp ring1 taildp taildp sg13_lv_pmos w=20u l=0.13u ng=10
xbdp dp mid taildp taildp sg13_lv_pmos w=20u l=0.13u ng=10
xmadp ddp ddp vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmbdp dp ddp vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xtdn taildn nb vdd vdd sg13_lv_pmos w=16u l=0.26u ng=8
xadn ddn mid taildn taildn sg13_lv_pmos w=20u l=0.13u ng=10
xbdn dn ring1 taildn taildn sg13_lv_pmos w=20u l=0.13u ng=10
xmadn ddn ddn vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmbdn dn ddn vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xtmp tailmp nb vdd vdd sg13_lv_pmos w=16u l=0.26u ng=8
xamp dmp ring2 tailmp tailmp sg13_lv_pmos w=20u l=0.13u ng=10
xbmp mp mid tailmp tailmp sg13_lv_pmos w=20u l=0.13u ng=10
xmamp dmp dmp vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmbmp mp dmp vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xtmn tailmn nb vdd vdd sg13_lv_pmos w=16u l=0.26u ng=8
xamn dmn mid tailmn tailmn sg13_lv_pmos w=20u l=0.13u ng=10
xbmn mn ring2 tailmn tailmn sg13_lv_pmos w=20u l=0.13u ng=10
xmamn dmn dmn vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmbmn mn dmn vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* edge alignment
* the latch takes each output edge from the rising edges of both comparators, so the slower
* mirror side of a comparator does not skew the duty cycle
xo1n opb op vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo1p opb op vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xo2n onb on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo2p onb on vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xo3n onb opb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xo3p onb opb vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1
xo4n opb onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xo4p opb onb vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1
xd1n dpb dp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xd1p dpb dp vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xd2n dnb dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xd2p dnb dn vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xd3n dnb dpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd3p dnb dpb vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1
xd4n dpb dnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd4p dpb dnb vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1
xm1n mpb mp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm1p mpb mp vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xm2n mnb mn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm2p mnb mn vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xm3n mnb mpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm3p mnb mpb vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1
xm4n mpb mnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm4p mpb mnb vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1

* output drivers
xo5n oq opb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xo5p oq opb vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3
xo6n clk_out oq vss vss sg13_lv_nmos w=9u l=0.13u ng=3
xo6p clk_out oq vdd vdd sg13_lv_pmos w=22.5u l=0.13u ng=9
xo7n oqd onb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xo7p oqd onb vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3
xd5n clk_div dpb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xd5p clk_div dpb vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3
xd6n dqd dnb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xd6p dqd dnb vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3
xm5n clk_mon mpb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xm5p clk_mon mpb vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3
xm6n mqd mnb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xm6p mqd mnb vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3

* wire loads
cw_nb nb vss 8f
cw_mid mid vss 10f
cw_tailop tailop vss 2f
cw_dop dop vss 1f
cw_op op vss 2f
cw_opb opb vss 2f
cw_tailon tailon vss 2f
cw_don don vss 1f
cw_on on vss 2f
cw_onb onb vss 2f
cw_taildp taildp vss 2f
cw_ddp ddp vss 1f
cw_dp dp vss 2f
cw_dpb dpb vss 2f
cw_taildn taildn vss 2f
cw_ddn ddn vss 1f
cw_dn dn vss 2f
cw_dnb dnb vss 2f
cw_tailmp tailmp vss 2f
cw_dmp dmp vss 1f
cw_mp mp vss 2f
cw_mpb mpb vss 2f
cw_tailmn tailmn vss 2f
cw_dmn dmn vss 1f
cw_mn mn vss 2f
cw_mnb mnb vss 2f
cw_oq oq vss 3f
cw_oqd oqd vss 1f
cw_dqd dqd vss 1f
cw_mqd mqd vss 1f
cw_clk_out clk_out vss 10f
cw_clk_div clk_div vss 10f
cw_clk_mon clk_mon vss 10f
cw_ring0 ring0 vss 6f
cw_ring1 ring1 vss 6f
cw_ring2 ring2 vss 6f
cw_vreg vreg vss 5f

.ends outbuf

* reimon analog macro
.subckt pll ref rst en_bias en_reg en_cp trim0 trim1 trim2 trim3
+ tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_en preset above wide
+ band0 band1 band2 ratio0 ratio1 ratio2 ratio3 restart fb clk_out mon_clk vdd vss

xpfd ref fb rst up upb dn dnb vdd vss pfd
xlw up dn wide vdd vss lockwindow
xcp up upb dn dnb trim0 trim1 trim2 trim3 en_cp ibias_cp vctrl vdd vss chargepump
xlf vctrl vref tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 preset tap_en above vdd vss loopfilter
xbias en_bias ibias_cp ibias_reg vref vdd vss bias
xreg vctrl en_reg ibias_reg vreg gate vdd vss regulator
xvco gate vreg band0 band1 band2 ring0 ring1 ring2 vdd vss vco_core
xbuf ring0 ring1 ring2 vreg clk_out clk_div clk_mon vdd vss outbuf
xdiv clk_div ratio0 ratio1 ratio2 ratio3 restart fb vdd vss divider
xpre clk_mon mon_clk vdd vss prescaler

* wire loads between blocks
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_vctrl vctrl vss 10f
cw_ibias_cp ibias_cp vss 6f
cw_ibias_reg ibias_reg vss 6f
cw_vref vref vss 10f
cw_gate gate vss 5f
cw_vreg vreg vss 10f
cw_ring0 ring0 vss 3f
cw_ring1 ring1 vss 3f
cw_ring2 ring2 vss 3f
cw_clk_div clk_div vss 8f
cw_clk_mon clk_mon vss 8f
cw_fb fb vss 8f
cw_wide wide vss 4f
.ends pll

reimon loop on behavioural cells
.param vdd=1.2 tclose=400n lag=2n tstop=3.9u
.include behavioural/cells.sp
.include ../analog/pll.sp

vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rref refsrc ref 200

* loop closes at tclose: divider restarted late by lag, preset released, pfd reset released
vrestart restartsrc 0 pwl(0 {vdd} {tclose+lag} {vdd} {tclose+lag+100p} 0)
vpreset presetsrc 0 pwl(0 {vdd} {tclose+lag} {vdd} {tclose+lag+100p} 0)
vrst rstsrc 0 pwl(0 {vdd} {tclose+lag+3n} {vdd} {tclose+lag+3.1n} 0)
rrestart restartsrc restart 1k
rpreset presetsrc preset 1k
rrst rstsrc rst 1k

* static codes: band 4, trim 5, tap 17, ratio 12, as the loop bench picks for these cells
vhigh high 0 {vdd}
rhigh high hi 1k
rlow 0 lo 1k
xpll ref rst hi hi hi hi lo hi lo hi lo lo lo hi hi preset above wide lo lo hi lo lo hi hi restart fb clk_out mon_clk vdd 0 pll
cload clk_out 0 100f

.options method=trap reltol=1e-4
.tran 20p {tstop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_behavioural.data v(ref) v(fb) v(xpll.vctrl) i(vdd)
.endc
.end

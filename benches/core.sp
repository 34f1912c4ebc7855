reimon core bench, the top band with vreg held at 1.0 V, loaded by outbuf as in the macro

.include ../analog/outbuf.sp

* options
.csparam supply={vdd}
.param vreg_set=1.0 tmax=8p
.csparam tmax={tmax}
.options method=trap reltol=1e-4 rshunt=1e13

* supplies
* vreg comes from a source through 0.5 ohm, and the pass device is held off by its gate
vdd vdd 0 dc {vdd}
v_vreg vreg_drive 0 dc {vreg_set}
r_vreg vreg_drive vreg 0.5
r_gate vdd gate 1k

* band bits high through their drivers' output resistance
r_band0 vdd band0 1k
r_band1 vdd band1 1k
r_band2 vdd band2 1k

* cells under test
xvco gate vreg band0 band1 band2 ring0 ring1 ring2 vdd 0 vco_core
xbuf ring0 ring1 ring2 vreg clk_out clk_div clk_mon vdd 0 outbuf

* loads: clk_out's 100 fF, the divider's and prescaler's input stages, and the macro's wires
cload clk_out 0 100f
xdivin_n div_in clk_div 0 0 sg13_lv_nmos w=0.75u l=0.13u ng=1
xdivin_p div_in clk_div vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
cdivin div_in 0 3f
xprein_n pre_in clk_mon 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xprein_p pre_in clk_mon vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cprein pre_in 0 3f
cw_gate gate 0 5f
cw_vreg vreg 0 10f
cw_ring0 ring0 0 3f
cw_ring1 ring1 0 3f
cw_ring2 ring2 0 3f
cw_clk_div clk_div 0 8f
cw_clk_mon clk_mon 0 8f

* start
* ring0 is held low through the operating point, so the ring leaves it unbalanced at once
.ic v(ring0)=0

.control
set noaskquit
tran 1p 18n 0 $&tmax

* eight periods of clk_out from 4 ns, which a ring down to 570 MHz gives before the stop
let vth = supply/2
meas tran rise_a when v(clk_out)=$&vth rise=1 from=4n
meas tran rise_k when v(clk_out)=$&vth rise=9 from=4n
meas tran vreg_mean avg v(vreg) from=4n to=18n
let fresh = (rise_a ge 4n) and (rise_k gt rise_a)
if fresh = 0
  echo "core: no clock at clk_out after 4 ns"
  quit 1
end
let period = (rise_k - rise_a)/8
if period < 50*tmax
  echo "core: the largest step is over 1/50 of a period"
  quit 1
end
let f_top_mhz = 1e-6/period
let vreg_mean_v = vreg_mean
echo "f_top_mhz = $&f_top_mhz"
echo "vreg_mean_v = $&vreg_mean_v"
.endc
.end

reimon ring tuning curves, every band at nine taps

* options
.csparam supply={vdd}
.csparam set_ratio=1.25
.param ramp=50n

* tap string, T0 and the steps below and above T22, in volts of vctrl at nominal vref; vref moves
* with the process, so the run scales the taps by its own vref once the bias has settled
.param tap_low=0.4632 tap_step=0.010865 top_step=0.003884 vref_nominal=0.850
.csparam tap_low={tap_low}
.csparam tap_step={tap_step}
.csparam top_step={top_step}
.csparam vref_nominal={vref_nominal}
.options method=trap reltol=1e-3 rshunt=1e13 xmu=0.4

* supply and ammeter of the ring's own supply pin
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vring_sense vdd ring_supply 0

* logic levels through their output resistance
v_en en_drive 0 pwl(0 0 {ramp} {vdd})
r_en en_drive en 1k
v_band0 band0_drive 0 dc 0
r_band0 band0_drive band0 1k
v_band1 band1_drive 0 dc 0
r_band1 band1_drive band1 1k
v_band2 band2_drive 0 dc 0
r_band2 band2_drive band2 1k
v_ratio0 ratio0_drive 0 dc 0
r_ratio0 ratio0_drive ratio0 1k
v_ratio1 ratio1_drive 0 dc 0
r_ratio1 ratio1_drive ratio1 1k
v_ratio2 ratio2_drive 0 pwl(0 0 {ramp} {vdd})
r_ratio2 ratio2_drive ratio2 1k
v_ratio3 ratio3_drive 0 pwl(0 0 {ramp} {vdd})
r_ratio3 ratio3_drive ratio3 1k
v_restart restart_drive 0 dc 0
r_restart restart_drive restart 1k

* control voltage
* the tap rises with the supply, and vctrl_step moves it from T0 to the other points
v_tap tap 0 pwl(0 0 {ramp} {tap_low})
vctrl_step vctrl_drive tap dc 0
rfilter vctrl_drive vctrl 9k

* cells under test
xbias en ibias_cp ibias_reg vref vdd 0 bias
cvref vref 0 0.2p
xreg vctrl en ibias_reg vreg gate vdd 0 regulator
xvco gate vreg band0 band1 band2 ring0 ring1 ring2 ring_supply 0 vco_core
xbuf ring0 ring1 ring2 vreg clk_out clk_div clk_mon vdd 0 outbuf
xdiv clk_div ratio0 ratio1 ratio2 ratio3 restart fb vdd 0 divider
xpre clk_mon mon_clk vdd 0 prescaler

* loads
* the pump takes ibias_cp through its own diode, about 50 kohm at the bias point
rpump ibias_cp vdd 50k
cload clk_out 0 100f
cmonitor mon_clk 0 5f
cfb fb 0 5f
cw_en en 0 10f
cw_band0 band0 0 10f
cw_band1 band1 0 10f
cw_band2 band2 0 10f
cw_ratio0 ratio0 0 10f
cw_ratio1 ratio1 0 10f
cw_ratio2 ratio2 0 10f
cw_ratio3 ratio3 0 10f
cw_restart restart 0 10f
cw_vctrl vctrl 0 10f
cw_ibias_cp ibias_cp 0 6f
cw_ibias_reg ibias_reg 0 6f
cw_gate gate 0 5f
cw_vreg vreg 0 10f
cw_ring0 ring0 0 3f
cw_ring1 ring1 0 3f
cw_ring2 ring2 0 3f
cw_clk_div clk_div 0 8f
cw_clk_mon clk_mon 0 8f
cw_fb fb 0 8f

* measures
.control
set noaskquit

let vth = supply/2
let taps = vector(9)*4
let taps[8] = 31
let v_low = tap_low

* start-up
* the first window waits until vreg is above vctrl and two 60 ns means of it agree within 1.5 mV
let started = 0
let now = 300n
let vreg_last = 0
let settled = 0
while settled = 0
  set stop_time = "$&now"
  delete all
  stop when time > $stop_time
  if started = 0
    tran 100p 20u
    let started = 1
  else
    resume
  end
  let span_start = now - 60n
  meas tran vreg_span avg v(vreg) from=$&span_start to=$&now
  if (abs(vreg_span - vreg_last) < 1.5e-3) and (vreg_span > v_low)
    let settled = 1
  else
    let now = now + 60n
  end
  let vreg_last = vreg_span
  if now > 2u
    echo "ring: vreg had not settled 2 us after the start"
    quit 1
  end
end

* taps on this run's vref
meas tran vref_mean avg v(vref) from=$&span_start to=$&now
let scale = vref_mean/vref_nominal
echo "taps on vref $&vref_mean V, scale $&scale"

let point = 0
while point < 72
  let level = floor(point/8)
  let band = point - 8*level
  let tap_now = taps[level]
  let vctrl_now = tap_low + tap_step*tap_now
  if tap_now > 22
    let vctrl_now = tap_low + tap_step*22 + top_step*(tap_now - 22)
  end
  let vctrl_now = scale*vctrl_now
  if band = 0
    if level = 0
      let guess = 20e6
      let settle = 100n
    else
      let guess = f_last0
      let settle = 100n
    end
  else
    let guess = f_last
    let settle = 2n + 0.5/guess
  end

  * band bits and control step
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  let level0 = bit0*supply
  let level1 = bit1*supply
  let level2 = bit2*supply
  let step = vctrl_now - tap_low
  alter v_band0 dc = $&level0
  alter v_band1 dc = $&level1
  alter v_band2 dc = $&level2
  alter vctrl_step dc = $&step

  let window_start = now + settle
  let now = window_start + 4.3/guess
  set stop_time = "$&now"
  delete all
  stop when time > $stop_time
  if started = 0
    tran 100p 20u
    let started = 1
  else
    resume
  end

  * counted from the second rising edge, as in the ring bench
  let fresh = 0
  meas tran rise_a when v(clk_out)=$&vth rise=2 from=$&window_start
  meas tran rise_c when v(clk_out)=$&vth rise=4 from=$&window_start
  meas tran vreg_mean avg v(vreg) from=$&rise_a to=$&rise_c
  let fresh = (rise_a ge window_start - 1n) and (rise_c gt rise_a)
  if fresh = 0
    echo "ring: no clock at clk_out in the window from $&window_start s"
    quit 1
  end
  let f_last = 2/(rise_c - rise_a)
  if band = 0
    let f_last0 = f_last
  end
  let mhz = f_last/1e6
  echo "tap $&tap_now band $&band: $&mhz MHz, vctrl $&vctrl_now V, vreg $&vreg_mean V"
  let point = point + 1
end
.endc
.end

reimon ring bench, every band at both control limits and both lock-window limits, and the 300 and 600 MHz lock points

* options
.csparam supply={vdd}
.csparam set_ratio=1.25
.param ramp=50n

* tap string ends, T0 and T31, in volts of vctrl at nominal vref; vref moves with the process,
* so each run scales the taps by its own vref once the bias has settled
.param tap_low=0.4632 tap_step=0.010865 tap_high=0.7372 vref_nominal=0.850
.csparam tap_low={tap_low}
.csparam tap_step={tap_step}
.csparam tap_high={tap_high}
.csparam vref_nominal={vref_nominal}
.options method=trap reltol=1e-3 rshunt=1e13 xmu=0.4

* supply and ammeter of the ring's own supply pin; the supply ramps from zero with en high, so the
* bias's and the regulator's start-up run in every corner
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
* the divider's and prescaler's input stages load clk_div and clk_mon; the counters behind them draw
* on vdd, not vreg, and are left out as in the counting runs of the other benches
xdivin_n div_in clk_div 0 0 sg13_lv_nmos w=0.75u l=0.13u ng=1
xdivin_p div_in clk_div vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
cdivin div_in 0 3f
xprein_n pre_in clk_mon 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xprein_p pre_in clk_mon vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cprein pre_in 0 3f

* loads
* the pump takes ibias_cp through its own diode, about 50 kohm at the bias point
rpump ibias_cp vdd 50k
cload clk_out 0 100f
cw_en en 0 10f
cw_band0 band0 0 10f
cw_band1 band1 0 10f
cw_band2 band2 0 10f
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

* measures
.control
set noaskquit

let vth = supply/2
let v_low = tap_low
let level = vector(4)

* bands: frequency, vreg, duty, ring supply current, at T0, T31, T12 and T20
let f = vector(32)*0
let vr = vector(32)*0
let dc = vector(32)*0
let ir = vector(32)*0
let steps_min = 1e9

* lock points: target, control voltage, band, and the two measured points
let target = vector(2)
let target[0] = 600e6
let target[1] = 300e6
let lock_f = vector(4)*0
let lock_vctrl = vector(4)*0
let lock_vr = vector(4)*0
let lock_dc = vector(4)*0
let lock_ir = vector(4)*0
let lock_band = vector(2)*0
let lock_gain = vector(2)*0

* start-up
* the regulator comes up a few hundred ns after the supply, later at slow and cold, so the
* first window waits until vreg is above vctrl and two 60 ns means of it agree within 1.5 mV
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
let step_here = scale*tap_step
let v_low = scale*tap_low
let v_high = scale*tap_high
let v_window_low = v_low + 12*step_here
let v_window_high = v_low + 20*step_here
let v_mid = v_low + 16*step_here
let level[0] = v_low
let level[1] = v_high
let level[2] = v_window_low
let level[3] = v_window_high
echo "taps on vref $&vref_mean V: T0 $&v_low V, T12 $&v_window_low V, T20 $&v_window_high V, T31 $&v_high V"

* run to the end of each window, then measure it
let point = 0
let lock = 0
let attempt = 0
let try_vctrl = 0
while lock < 2
  let phase = floor(point/8)
  if phase > 4
    let phase = 4
  end
  if phase < 4
    let band = point - 8*phase
    let vctrl_now = level[phase]
    if band = 0
      if phase = 0
        let guess = 20e6
        let settle = 2n
      end
      if phase = 1
        let guess = 1.5*f[0]
        let settle = 120n
      end
      if phase = 2
        let guess = f[0]
        let settle = 150n
      end
      if phase = 3
        let guess = f[16]
        let settle = 120n
      end
    else
      let guess = f[point - 1]
      let settle = 2n + 0.5/guess
    end
  else
    let band = lock_band[lock]
    let vctrl_now = try_vctrl
    let guess = 0.8*target[lock]
    let settle = 80n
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

  * a measure that fails keeps its last value, so each result must lie inside its own window
  * the count starts at the second rising edge, because the first one was once reported 0.24 ns
  * early, at the window's start, where clk_out lay at zero (fast corner, 125 C, band 5 at T20)
  let fresh = 0
  meas tran rise_a when v(clk_out)=$&vth rise=2 from=$&window_start
  meas tran rise_c when v(clk_out)=$&vth rise=4 from=$&window_start
  meas tran fall_a when v(clk_out)=$&vth fall=1 from=$&rise_a
  meas tran fall_b when v(clk_out)=$&vth fall=2 from=$&rise_a
  meas tran vreg_mean avg v(vreg) from=$&rise_a to=$&rise_c
  meas tran ring_current avg i(vring_sense) from=$&rise_a to=$&rise_c
  let fresh = (rise_a ge window_start - 1n) and (fall_a gt rise_a) and (fall_b gt fall_a) and (rise_c gt fall_b)
  if fresh = 0
    echo "ring: no clock at clk_out in the window from $&window_start s"
    quit 1
  end
  let period = (rise_c - rise_a)/2
  let high_time = (fall_a - rise_a + fall_b - rise_a - period)/2
  let inside = (time ge rise_a) and (time le rise_c)
  let steps = mean(inside)*length(time)/2
  if steps < steps_min
    let steps_min = steps
  end

  if phase < 4
    let f[point] = 1/period
    let vr[point] = vreg_mean
    let dc[point] = 100*high_time/period
    let ir[point] = ring_current
  else
    let index = 2*lock + attempt
    if attempt > 1
      let index = 2*lock + 1
    end
    let lock_f[index] = 1/period
    let lock_vctrl[index] = vctrl_now
    let lock_vr[index] = vreg_mean
    let lock_dc[index] = 100*high_time/period
    let lock_ir[index] = ring_current
  end

  * lock band: the one whose crossing lies nearest T16, interpolated in log frequency
  if point = 31
    let lock = 0
    while lock < 2
      let best = 1e9
      let candidate = 0
      while candidate < 8
        let f_low_band = f[candidate]
        let f_high_band = f[candidate + 8]
        let f_window_low = f[candidate + 16]
        let f_window_high = f[candidate + 24]
        let crossing = -1
        let slope = 0
        if (target[lock] ge f_low_band) and (target[lock] le f_window_low)
          let slope = ln(f_window_low/f_low_band)/(v_window_low - v_low)
          let crossing = v_low + ln(target[lock]/f_low_band)/slope
        end
        if (target[lock] gt f_window_low) and (target[lock] le f_window_high)
          let slope = ln(f_window_high/f_window_low)/(v_window_high - v_window_low)
          let crossing = v_window_low + ln(target[lock]/f_window_low)/slope
        end
        if (target[lock] gt f_window_high) and (target[lock] le f_high_band)
          let slope = ln(f_high_band/f_window_high)/(v_high - v_window_high)
          let crossing = v_window_high + ln(target[lock]/f_window_high)/slope
        end
        if crossing > 0
          if abs(crossing - v_mid) < best
            let best = abs(crossing - v_mid)
            let lock_band[lock] = candidate
            let lock_vctrl[2*lock] = crossing
            let lock_slope = slope
          end
        end
        let candidate = candidate + 1
      end
      if best > 1
        echo "ring: no band crosses the lock point inside the control window"
        quit 1
      end
      let lock_gain[lock] = lock_slope
      let lock = lock + 1
    end
    let lock = 0
    let try_vctrl = lock_vctrl[0]
  end

  * lock points: step on until the target lies within half a spacing of the last pair
  if phase = 4
    let first = 2*lock
    let move = 0
    let next_lock = 0
    if attempt = 0
      let move = ln(target[lock]/lock_f[first])/lock_gain[lock]
    else
      let share = (target[lock] - lock_f[first])/(lock_f[first + 1] - lock_f[first])
      if abs(share - 0.5) le 1
        let next_lock = 1
      else
        let slope = ln(lock_f[first + 1]/lock_f[first])/(lock_vctrl[first + 1] - lock_vctrl[first])
        if slope le 0
          echo "ring: the lock band does not speed up with vctrl"
          quit 1
        end
        if abs(ln(target[lock]/lock_f[first + 1])) < abs(ln(target[lock]/lock_f[first]))
          let lock_f[first] = lock_f[first + 1]
          let lock_vctrl[first] = lock_vctrl[first + 1]
          let lock_vr[first] = lock_vr[first + 1]
          let lock_dc[first] = lock_dc[first + 1]
          let lock_ir[first] = lock_ir[first + 1]
        end
        let move = ln(target[lock]/lock_f[first])/slope
      end
    end
    if next_lock = 1
      let lock = lock + 1
      let attempt = 0
      if lock < 2
        let try_vctrl = lock_vctrl[2*lock]
      end
    else
      if (move ge 0) and (move < 0.01)
        let move = 0.01
      end
      if (move < 0) and (move > -0.01)
        let move = -0.01
      end
      if move > 0.04
        let move = 0.04
      end
      if move < -0.04
        let move = -0.04
      end
      let try_vctrl = lock_vctrl[first] + move
      let attempt = attempt + 1
      if attempt > 5
        let mhz = target[lock]/1e6
        echo "ring: the $&mhz MHz lock point was not bracketed in five steps"
        quit 1
      end
    end
  end
  let point = point + 1
end

* per-band results
let band = 0
while band < 8
  let f_low_mhz_band = f[band]/1e6
  let f_high_mhz_band = f[band + 8]/1e6
  let f_window_low_mhz = f[band + 16]/1e6
  let f_window_high_mhz = f[band + 24]/1e6
  let vr_low = vr[band]
  let vr_high = vr[band + 8]
  let vr_window_low = vr[band + 16]
  let vr_window_high = vr[band + 24]
  echo "band $&band: T0 $&f_low_mhz_band MHz (vreg $&vr_low V), T31 $&f_high_mhz_band MHz (vreg $&vr_high V)"
  echo "band $&band window: T12 $&f_window_low_mhz MHz (vreg $&vr_window_low V), T20 $&f_window_high_mhz MHz (vreg $&vr_window_high V)"
  let band = band + 1
end

* targets that no band holds between T12 and T20
let window_misses = 0
let goal = 300e6
while goal < 601e6
  let held = 0
  let band = 0
  while band < 8
    if (f[band + 16] le goal) and (f[band + 24] ge goal)
      let held = 1
    end
    let band = band + 1
  end
  if held = 0
    let window_misses = window_misses + 1
    let mhz = goal/1e6
    echo "window miss: $&mhz MHz"
  end
  let goal = goal + 50e6
end

* band order and overlap
if vecmin(f) le 0
  echo "ring: a band point has no frequency"
  quit 1
end
let overlap_min_pct = 1e9
let band = 0
while band < 7
  if f[band + 9] le f[band + 8]
    echo "ring: band $&band is not slower than the next band at T31"
    quit 1
  end
  let overlap = 100*(f[band + 8] - f[band + 1])/f[band + 1]
  if overlap < overlap_min_pct
    let overlap_min_pct = overlap
  end
  let band = band + 1
end

* lock points, interpolated to the target
let lock = 0
while lock < 2
  let low_index = 2*lock
  let share = (target[lock] - lock_f[low_index])/(lock_f[low_index + 1] - lock_f[low_index])
  let gain = (lock_f[low_index + 1] - lock_f[low_index])/(lock_vctrl[low_index + 1] - lock_vctrl[low_index])
  let vctrl_at = lock_vctrl[low_index] + share*(lock_vctrl[low_index + 1] - lock_vctrl[low_index])
  let vreg_at = lock_vr[low_index] + share*(lock_vr[low_index + 1] - lock_vr[low_index])
  let duty_at = lock_dc[low_index] + share*(lock_dc[low_index + 1] - lock_dc[low_index])
  let current_at = lock_ir[low_index] + share*(lock_ir[low_index + 1] - lock_ir[low_index])
  let lock_band_now = lock_band[lock]
  let mhz = target[lock]/1e6
  let f_a = lock_f[low_index]/1e6
  let f_b = lock_f[low_index + 1]/1e6
  echo "lock point $&mhz MHz: band $&lock_band_now, $&f_a and $&f_b MHz measured, share $&share"
  if abs(share - 0.5) > 1.5
    echo "ring: the $&mhz MHz lock point lies too far outside its measured pair"
    quit 1
  end
  let kvco = gain/1e9
  let relative = gain/target[lock]
  let headroom = supply - vreg_at
  let power = supply*current_at*1e3
  let tap_at = (vctrl_at - v_low)/step_here
  if lock = 0
    echo "kvco_600_ghz_per_v = $&kvco"
    echo "gain_600_per_v = $&relative"
    echo "headroom_600_v = $&headroom"
    echo "duty_600_pct = $&duty_at"
    echo "ring_power_600_mw = $&power"
    echo "vctrl_600_v = $&vctrl_at"
    echo "tap_600 = $&tap_at"
    echo "band_600 = $&lock_band_now"
  else
    echo "kvco_300_ghz_per_v = $&kvco"
    echo "gain_300_per_v = $&relative"
    echo "headroom_300_v = $&headroom"
    echo "duty_300_pct = $&duty_at"
    echo "vctrl_300_v = $&vctrl_at"
    echo "tap_300 = $&tap_at"
    echo "band_300 = $&lock_band_now"
  end
  let lock = lock + 1
end

let f_low_mhz = f[0]/1e6
let f_high_mhz = f[15]/1e6
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "overlap_min_pct = $&overlap_min_pct"
echo "window_misses = $&window_misses"
echo "steps_per_cycle_min = $&steps_min"
.endc
.end

Regulator: set ratio, input range, loop, supply rejection and noise with every band as load

* options
* taps T0 and T31 of the string at nominal vref, in vctrl; the taps follow the bias block's vref,
* which moves with the process, so the window is scaled by this run's vref
* equal steps from T0 to T22, a third of a step above
.csparam window_low = 0.4632
.csparam tap_pitch = 0.010865
.csparam top_pitch = 0.003884
.csparam vref_nominal = 0.850
.csparam vsupply = {vdd}
* sparse solver, because KLU breaks .noise
.option sparse noopiter

* sources
vdd_t vdd_t 0 {vdd}
rhi hi vdd_t 1k
rlo lo 0 1k

vb0 b0_drive 0 0
vb1 b1_drive 0 0
vb2 b2_drive 0 0
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k

* regulator and bias on vddr, everything else on vddv
vddr vddr 0 {vdd} ac 0
vddv vddv 0 {vdd} ac 0
ven en_drive 0 {vdd}
ren en_drive en 1k

* vctrl behind the loop filter's R and C2, the C1 plate held
* The drive resistor is 1 mOhm for the bandwidth and noise runs and 1 TOhm for the rejection
* run, where vctrl sees the filter alone. The preset switches are left out.
vdrive drive 0 0.6 ac 0
rdrive drive vctrl 1m
vplate plate 0 0.6
xrfilter vctrl plate 0 rppd w=2u l=34.45u b=0
xcfilter vctrl 0 cap_cmim w=43.15u l=43.15u
cw_filter vctrl 0 30f
vprobe vctrl vctrl_in 0

* loop injection at the sense input
vinject vreg sense 0 ac 0
iinject 0 sense 0 ac 0

* ring load transient, vreg forced
* band 0 runs near 40 MHz at 0.6 V and 90 MHz at 0.7 V at slow and -40 C, so the low levels last longer
vload0 vload0 0 pwl(0 0.6 110n 0.6 111n 0.7 155n 0.7 156n 0.8 185n 0.8 186n 0.9 210n 0.9 211n 1.0 235n 1.0)
vload1 vload1 0 pwl(0 0.6 110n 0.6 111n 0.7 155n 0.7 156n 0.8 185n 0.8 186n 0.9 210n 0.9 211n 1.0 235n 1.0)
vload2 vload2 0 pwl(0 0.6 110n 0.6 111n 0.7 155n 0.7 156n 0.8 185n 0.8 186n 0.9 210n 0.9 211n 1.0 235n 1.0)
vload3 vload3 0 pwl(0 0.6 110n 0.6 111n 0.7 155n 0.7 156n 0.8 185n 0.8 186n 0.9 210n 0.9 211n 1.0 235n 1.0)
vload4 vload4 0 pwl(0 0.6 110n 0.6 111n 0.7 155n 0.7 156n 0.8 185n 0.8 186n 0.9 210n 0.9 211n 1.0 235n 1.0)
vload5 vload5 0 pwl(0 0.6 110n 0.6 111n 0.7 155n 0.7 156n 0.8 185n 0.8 186n 0.9 210n 0.9 211n 1.0 235n 1.0)
vload6 vload6 0 pwl(0 0.6 110n 0.6 111n 0.7 155n 0.7 156n 0.8 185n 0.8 186n 0.9 210n 0.9 211n 1.0 235n 1.0)
vload7 vload7 0 pwl(0 0.6 110n 0.6 111n 0.7 155n 0.7 156n 0.8 185n 0.8 186n 0.9 210n 0.9 211n 1.0 235n 1.0)

* cells under test
xbias en icp ibias vref vddr 0 bias
cvref vref 0 0.2p
xreg vctrl_in en ibias sense gate vddr 0 regulator
xvco gate vreg b0 b1 b2 ring0 ring1 ring2 vddv 0 vco_core
xbuf ring0 ring1 ring2 vreg clk div mon vddv 0 outbuf

* one ring per band for the load transient, pass device off
xring0 vdd_t vload0 lo lo lo rr0_0 rr1_0 rr2_0 vdd_t 0 vco_core
xring1 vdd_t vload1 hi lo lo rr0_1 rr1_1 rr2_1 vdd_t 0 vco_core
xring2 vdd_t vload2 lo hi lo rr0_2 rr1_2 rr2_2 vdd_t 0 vco_core
xring3 vdd_t vload3 hi hi lo rr0_3 rr1_3 rr2_3 vdd_t 0 vco_core
xring4 vdd_t vload4 lo lo hi rr0_4 rr1_4 rr2_4 vdd_t 0 vco_core
xring5 vdd_t vload5 hi lo hi rr0_5 rr1_5 rr2_5 vdd_t 0 vco_core
xring6 vdd_t vload6 lo hi hi rr0_6 rr1_6 rr2_6 vdd_t 0 vco_core
xring7 vdd_t vload7 hi hi hi rr0_7 rr1_7 rr2_7 vdd_t 0 vco_core
.ic v(rr0_0)=0 v(rr0_1)=0 v(rr0_2)=0 v(rr0_3)=0 v(rr0_4)=0 v(rr0_5)=0 v(rr0_6)=0 v(rr0_7)=0

* loads
* the pump's bias input device takes ibias_cp
xcpin icp icp vddv vddv sg13_lv_pmos w=23u l=0.5u ng=23
cclk clk 0 100f
cdiv div 0 10f
cmon mon 0 10f

* ring load model for the small-signal runs
* The ring nodes follow vreg so the ring itself draws nothing, and a current source with a
* transconductance stands for the ring's average current against vreg, measured per band by
* the transient above.
epark0 ring0 0 vreg 0 1
epark1 ring1 0 vreg 0 1
epark2 ring2 0 vreg 0 1
gring vreg 0 vreg 0 5m
iring vreg 0 0

* measures
.control
set num_threads=1
let ratio_set = 1.25
let levels_count = 5
compose levels values 0.6 0.7 0.8 0.9 1.0
* taps where the set ratio is judged, and the lock window T12 to T20 for the small-signal runs
compose taps values 0 6 12 16 20 26 31
compose locked values 0 0 1 1 1 0 0
let current = vector(40)
let window_start = 0
let window_end = 0
let tap_step = 0
let top_step = 0
let failures = 0
let ratio_worst = 0
let margin_worst = 1
let phase_worst = 360
let bandwidth_worst = 1e6
let capacitance_worst = 0
let rejection_worst = 1000
let noise_worst = 0
let power_worst = 0
let ratio_error = 0
let power = 0
let crossover = 0
let margin = 0
let bandwidth = 0
let capacitance = 0
let rejection = 0
let rejection_ideal = 0
let ripple = 0
let noise = 0
let tail_margin = 0
let output = 0
let headroom = 0

* ring current per band and level, over whole periods
compose starts values 0 110e-9 155e-9 185e-9 210e-9 235e-9
tran 25p 235n 0 25p
meas tran vref_run avg v(vref) from=170n to=235n
let const.window_start = window_low * vref_run / vref_nominal
let const.window_end = (window_low + 22 * tap_pitch + 9 * top_pitch) * vref_run / vref_nominal
let const.tap_step = tap_pitch * vref_run / vref_nominal
let const.top_step = top_pitch * vref_run / vref_nominal
let taps_low = const.window_start
let taps_high = const.window_end
echo "taps on vref $&vref_run V: T0 $&taps_low V, T31 $&taps_high V"
foreach band 0 1 2 3 4 5 6 7
  let b = $band
  let j = 0
  while j < levels_count
    let threshold = levels[j] / 2
    let delay = starts[j] + 4e-9
    let stop = starts[j + 1] - 0.5e-9
    meas tran edge_first when v(rr0_$band)=$&threshold rise=1 td=$&delay
    meas tran edge_second when v(rr0_$band)=$&threshold rise=2 td=$&delay
    let periods = floor((stop - edge_first) / (edge_second - edge_first))
    if periods < 2
      let level = levels[j]
      echo "regulator: band $band ring too slow or stopped at vreg $&level V"
      let const.failures = const.failures + 1
      let periods = 2
    end
    let edge_count = periods + 1
    meas tran edge_last when v(rr0_$band)=$&threshold rise=$&edge_count td=$&delay
    meas tran load_average avg i(vload$band) from=$&edge_first to=$&edge_last
    let const.current[b * levels_count + j] = -load_average
    let j = j + 1
  end
end
setplot const
destroy all

* set ratio with every band over the window, small-signal runs in the lock window
let k = 0
while k < length(taps)
  let control = window_start + taps[k] * tap_step
  if taps[k] > 22
    let control = window_start + 22 * tap_step + (taps[k] - 22) * top_step
  end
  let point = control * ratio_set
  alter vdrive dc = $&control
  alter vplate dc = $&control
  * load segment, extrapolated at the window ends
  let j = 0
  repeat 3
    if point > levels[j + 1]
      let j = j + 1
    end
  end
  let load_low = 1
  let load_high = 0
  let band_low = 0
  let band_high = 0
  let pass = 0
  let passes = 8 + 2 * locked[k]
  while pass < passes
    if pass < 8
      let b = pass
    else
      if pass = 8
        let b = band_low
      else
        let b = band_high
      end
    end
    let bit0 = b - 2 * floor(b / 2)
    let bit1 = floor(b / 2) - 2 * floor(b / 4)
    let bit2 = floor(b / 4)
    let level0 = bit0 * vsupply
    let level1 = bit1 * vsupply
    let level2 = bit2 * vsupply
    alter vb0 dc = $&level0
    alter vb1 dc = $&level1
    alter vb2 dc = $&level2

    * load model on the measured segment
    let first = b * levels_count + j
    let slope = (current[first + 1] - current[first]) / (levels[j + 1] - levels[j])
    let offset = current[first] - slope * levels[j]
    let load = offset + slope * point
    alter @gring[gain] = $&slope
    alter iring dc = $&offset

    if pass < 8
      * set ratio and power
      op
      let const.ratio_error = 100 * abs(v(vreg) / v(vctrl) / const.ratio_set - 1)
      let const.power = -const.vsupply * i(vddr) * 1e3
      let const.headroom = @n.xvco.xpass.nsg13_lv_pmos[vds] - @n.xvco.xpass.nsg13_lv_pmos[vdss]
      setplot const
      destroy all
      let ratio_worst = max(ratio_worst, ratio_error)
      let power_worst = max(power_worst, power)
      if load < load_low
        let load_low = load
        let band_low = b
      end
      if load > load_high
        let load_high = load
        let band_high = b
      end
      echo "band $&b vreg $&point V: ring load $&load A, ratio error $&ratio_error %, power $&power mW, pass device saturation margin $&headroom V"
    else
      * loop gain by voltage and current injection
      alter vinject acmag = 1
      ac dec 20 1meg 1g
      let voltage_ratio = -v(vreg) / v(sense)
      alter vinject acmag = 0
      alter iinject acmag = 1
      ac dec 20 1meg 1g
      alter iinject acmag = 0
      let current_ratio = -i(vinject) / (i(vinject) + 1)
      let loop = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
      let loop_db = db(loop)
      let loop_phase = 180 / pi * cph(loop)
      let loop_phase = loop_phase - 360 * floor(loop_phase[0] / 360 + 0.5)
      meas ac crossover when loop_db=0 fall=1
      meas ac crossover_phase find loop_phase at=$&crossover
      let const.crossover = crossover / 1e6
      let const.margin = 180 + crossover_phase

      * closed-loop bandwidth and vctrl load
      alter vdrive acmag = 1
      ac dec 20 1meg 1g
      alter vdrive acmag = 0
      let response_db = db(v(vreg) / v(vctrl))
      let corner_db = response_db[0] - 3
      meas ac bandwidth when response_db=$&corner_db fall=1
      let const.bandwidth = bandwidth / 1e6
      let input_cap = mag(i(vprobe) / v(vctrl)) / (2 * pi * frequency)
      meas ac input_capacitance find input_cap at=10e6
      let const.capacitance = input_capacitance * 1e12

      * supply rejection, vctrl behind the filter and, for the log, from the source
      alter vddr acmag = 1
      alter vddv acmag = 1
      ac lin 1 10meg 10meg
      let const.rejection_ideal = -db(v(vreg))
      alter rdrive = 1e12
      ac lin 1 10meg 10meg
      alter rdrive = 1e-3
      alter vddr acmag = 0
      alter vddv acmag = 0
      let const.rejection = -db(v(vreg))
      let const.ripple = db(v(vctrl))
      setplot const
      destroy all

      * output noise
      noise v(vreg) vdrive dec 10 1meg 25meg
      setplot noise1
      let const.noise = vecmax(onoise_spectrum) * 1e9
      setplot const
      destroy all

      let phase_worst = min(phase_worst, margin)
      let bandwidth_worst = min(bandwidth_worst, bandwidth)
      let capacitance_worst = max(capacitance_worst, capacitance)
      let rejection_worst = min(rejection_worst, rejection)
      let noise_worst = max(noise_worst, noise)
      echo "band $&b vreg $&point V: crossover $&crossover MHz, phase margin $&margin deg, bandwidth $&bandwidth MHz, rejection $&rejection dB ($&rejection_ideal dB from the source, vctrl at $&ripple dB of vdd), noise $&noise nV/rtHz, vctrl load $&capacitance pF"
    end
    let pass = pass + 1
  end
  let k = k + 1
end

* input stage at the window ends, band 7 as load
let m = 0
while m < 2
  let control = window_start + m * (window_end - window_start)
  let point = control * ratio_set
  let j = m * (levels_count - 2)
  let first = 7 * levels_count + j
  let slope = (current[first + 1] - current[first]) / (levels[j + 1] - levels[j])
  let offset = current[first] - slope * levels[j]
  alter @gring[gain] = $&slope
  alter iring dc = $&offset
  alter vdrive dc = $&control
  alter vplate dc = $&control
  op
  let const.tail_margin = @n.xreg.xtail.nsg13_lv_nmos[vds] - @n.xreg.xtail.nsg13_lv_nmos[vdss]
  let const.output = v(vreg)
  setplot const
  destroy all
  let margin_worst = min(margin_worst, tail_margin)
  echo "window end: vctrl $&control V, vreg $&output V, tail margin $&tail_margin V"
  let m = m + 1
end

let j = 0
while j < levels_count
  let level = levels[j]
  let c0 = current[j] * 1e3
  let c1 = current[levels_count + j] * 1e3
  let c2 = current[2 * levels_count + j] * 1e3
  let c3 = current[3 * levels_count + j] * 1e3
  let c4 = current[4 * levels_count + j] * 1e3
  let c5 = current[5 * levels_count + j] * 1e3
  let c6 = current[6 * levels_count + j] * 1e3
  let c7 = current[7 * levels_count + j] * 1e3
  echo "ring current in mA at vreg $&level V, bands 0 to 7: $&c0 $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7"
  let j = j + 1
end

if failures = 0
  echo "ratio_error_max_pct = $&ratio_worst"
  echo "input_margin_min_v = $&margin_worst"
  echo "phase_margin_min_deg = $&phase_worst"
  echo "bandwidth_min_mhz = $&bandwidth_worst"
  echo "input_capacitance_max_pf = $&capacitance_worst"
  echo "rejection_10mhz_min_db = $&rejection_worst"
  echo "noise_max_nv = $&noise_worst"
  echo "power_mw = $&power_worst"
end
rusage
.endc

.end

* charge pump: current per trim code, up/down match over the window, leakage when disabled, and the bias block's vref

* options
.options reltol=1e-4 gmin=1e-15
.csparam supply={vdd}

* sources
vdd vdd 0 {vdd}
vctrl vctrl 0 0.6375
ven_bias en_bias_drive 0 {vdd}
ren_bias en_bias_drive en_bias 1k
ven en_drive 0 {vdd}
ren en_drive en 1k
vup up_drive 0 0
rup up_drive up 1k
vupb upb_drive 0 {vdd}
rupb upb_drive upb 1k
vdn dn_drive 0 0
rdn dn_drive dn 1k
vdnb dnb_drive 0 {vdd}
rdnb dnb_drive dnb 1k
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trim2 1k
vtrim3 trim3_drive 0 0
rtrim3 trim3_drive trim3 1k

* cells under test
xbias en_bias ibias_cp ibias_reg vref vdd 0 bias
xcp up upb dn dnb trim0 trim1 trim2 trim3 en ibias_cp vctrl vdd 0 chargepump

* loads
* the regulator's input diode and its wire
xregload ibias_reg ibias_reg vdd vdd sg13_lv_pmos w=4u l=2u ng=2
cregload ibias_reg 0 10f
* the tap string with tap_en high, 206 kohm of rppd, and its wire
xstring vref 0 0 rppd w=1u l=803.5u b=0
cstring vref 0 20f

* measures
.control
* vref at the corner's supply and its change from 1.14 to 1.26 v
op
set nominal_plot = $curplot
alter vdd dc = 1.14
alter ven_bias dc = 1.14
op
set low_plot = $curplot
alter vdd dc = 1.26
alter ven_bias dc = 1.26
op
set high_plot = $curplot
setplot const
let vref_v = {$nominal_plot}.vref
let vref_supply_pct = 100 * abs({$high_plot}.vref - {$low_plot}.vref) / vref_v
destroy $nominal_plot $low_plot $high_plot
alter vdd dc = $&supply
alter ven_bias dc = $&supply

* the taps follow vref over the corners, so the sweep steps over this corner's own taps,
* t0 to t31, and the codes are read at t16
let spacing = 0.0127818 * vref_v
let low = 0.544941 * vref_v
let high = 0.867294 * vref_v + spacing / 2
let middle = 16
let up_current = vector(16)
let dn_current = vector(16)
let mismatch_max_pct = 0
let code = 0

* up and down at every code, each a dc sweep over the window
while code lt 16
  let bit = code
  let index = 0
  while index lt 4
    let level = supply * (bit - 2 * floor(bit / 2))
    alter vtrim$&index dc = $&level
    let bit = floor(bit / 2)
    let index = index + 1
  end

  alter vup dc = $&supply
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&supply
  dc vctrl $&low $&high $&spacing
  let source = i(vctrl)
  set up_plot = $curplot

  alter vup dc = 0
  alter vupb dc = $&supply
  alter vdn dc = $&supply
  alter vdnb dc = 0
  dc vctrl $&low $&high $&spacing
  let sink = -i(vctrl)
  set dn_plot = $curplot

  setplot const
  let source = {$up_plot}.source
  let sink = {$dn_plot}.sink
  if vecmin(source) le 0 or vecmin(sink) le 0
    echo "error: code $&code drives a current of the wrong sign"
    quit 1
  end
  let mismatch = 200 * abs(source - sink) / (source + sink)
  let mismatch_max_pct = max(mismatch_max_pct, vecmax(mismatch))
  let up_current[code] = source[middle]
  let dn_current[code] = sink[middle]
  let up_ua = 1e6 * source[middle]
  let dn_ua = 1e6 * sink[middle]
  if code lt 10
    echo "up_ua_code0$&code = $&up_ua"
    echo "dn_ua_code0$&code = $&dn_ua"
  else
    echo "up_ua_code$&code = $&up_ua"
    echo "dn_ua_code$&code = $&dn_ua"
  end
  destroy $up_plot $dn_plot
  let code = code + 1
end

* steps between adjacent codes, up and down
let steps_up = 100 * abs(up_current[1,15] / up_current[0,14] - 1)
let steps_dn = 100 * abs(dn_current[1,15] / dn_current[0,14] - 1)
let step_max_pct = max(vecmax(steps_up), vecmax(steps_dn))
let code0_ua = 1e6 * up_current[0]
let code15_ua = 1e6 * up_current[15]
let span = up_current[15] / up_current[0]

* disabled, every up/down state
alter ven dc = 0
let leak_worst = 0
foreach state 00 01 10 11
  let up_level = supply * floor($state / 10)
  let dn_level = supply * ($state - 10 * floor($state / 10))
  let upb_level = supply - up_level
  let dnb_level = supply - dn_level
  alter vup dc = $&up_level
  alter vupb dc = $&upb_level
  alter vdn dc = $&dn_level
  alter vdnb dc = $&dnb_level
  dc vctrl $&low $&high $&spacing
  let leak = vecmax(abs(i(vctrl)))
  set leak_plot = $curplot
  setplot const
  let leak_worst = max(leak_worst, {$leak_plot}.leak)
  destroy $leak_plot
end
let leak_na = 1e9 * leak_worst

echo "step_max_pct = $&step_max_pct"
echo "mismatch_max_pct = $&mismatch_max_pct"
echo "code0_ua = $&code0_ua"
echo "code15_ua = $&code15_ua"
echo "span = $&span"
echo "leak_na = $&leak_na"
echo "vref_v = $&vref_v"
echo "vref_supply_pct = $&vref_supply_pct"
.endc

.end

* loop filter: preset settling and tap comparator

* options
.options method=trap
.csparam supply={vdd}

* sources
vdd vdd 0 {vdd}

vtap_en tap_en_drive 0 pwl(0 0 50n 0 50.1n {vdd})
rtap_en tap_en_drive tap_en 1k

* presets to T0 from a discharged filter, T0 to T31 and T31 to T0, then one for each comparator check
vpreset preset_drive 0 pwl(0 0 300n 0 300.1n {vdd} 1100n {vdd} 1100.1n 0
+ 1400n 0 1400.1n {vdd} 2200n {vdd} 2200.1n 0 2500n 0 2500.1n {vdd} 3300n {vdd} 3300.1n 0
+ 3500n 0 3500.1n {vdd} 4000n {vdd} 4000.1n 0 4600n 0 4600.1n {vdd} 5100n {vdd} 5100.1n 0
+ 5700n 0 5700.1n {vdd} 6200n {vdd} 6200.1n 0)
rpreset preset_drive preset 1k

* taps 0, 31 at 1200 ns, 0 at 2300 ns, then 1 1 0, 16 16 15, 20 20 19 for the comparator
vtap_sel0 tap_sel0_drive 0 pwl(0 0 1200n 0 1200.1n {vdd} 2300n {vdd} 2300.1n 0 3400n 0 3400.1n {vdd}
+ 4300n {vdd} 4300.1n 0 5400n 0 5400.1n {vdd} 5600n {vdd} 5600.1n 0 6500n 0 6500.1n {vdd})
rtap_sel0 tap_sel0_drive tap_sel0 1k
vtap_sel1 tap_sel1_drive 0 pwl(0 0 1200n 0 1200.1n {vdd} 2300n {vdd} 2300.1n 0 5400n 0 5400.1n {vdd}
+ 5600n {vdd} 5600.1n 0 6500n 0 6500.1n {vdd})
rtap_sel1 tap_sel1_drive tap_sel1 1k
vtap_sel2 tap_sel2_drive 0 pwl(0 0 1200n 0 1200.1n {vdd} 2300n {vdd} 2300.1n 0 5400n 0 5400.1n {vdd}
+ 6500n {vdd} 6500.1n 0)
rtap_sel2 tap_sel2_drive tap_sel2 1k
vtap_sel3 tap_sel3_drive 0 pwl(0 0 1200n 0 1200.1n {vdd} 2300n {vdd} 2300.1n 0 5400n 0 5400.1n {vdd}
+ 5600n {vdd} 5600.1n 0)
rtap_sel3 tap_sel3_drive tap_sel3 1k
vtap_sel4 tap_sel4_drive 0 pwl(0 0 1200n 0 1200.1n {vdd} 2300n {vdd} 2300.1n 0 4500n 0 4500.1n {vdd}
+ 5400n {vdd} 5400.1n 0 5600n 0 5600.1n {vdd})
rtap_sel4 tap_sel4_drive tap_sel4 1k

* cells under test
xfilter vctrl vref tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 preset tap_en above vdd 0 loopfilter

* the bias block drives vref and the pump's bias input; the regulator's input diode takes ibias_reg
ven_bias en_bias_drive 0 {vdd}
ren_bias en_bias_drive en_bias 1k
xbias en_bias pump_bias ibias_reg vref vdd 0 bias
xregload ibias_reg ibias_reg vdd vdd sg13_lv_pmos w=4u l=2u ng=2
cregload ibias_reg 0 10f

* loads
* the regulator's input and its wire, and the disabled pump
cload_vctrl vctrl 0 50f
cload_above above 0 5f
xpump pump_low pump_high pump_low pump_high pump_low pump_low pump_low pump_low pump_low pump_bias vctrl vdd 0 chargepump
rpump_low pump_low 0 1k
rpump_high pump_high vdd 1k

* the filter starts discharged and tap_en low, where the operating point has the buffer off at every corner
.ic v(vctrl)=0 v(xfilter.plate)=0

* measures
.control
tran 0.5n 6700n
let vctrl_error = abs(v(vctrl) - v(xfilter.tap))
let plate_error = abs(v(xfilter.plate) - v(xfilter.tap))
let error = (vctrl_error + plate_error + abs(vctrl_error - plate_error)) / 2

* error 300 ns after each preset rise, and the time until both nodes stay within 5 mV
compose rises values 300n 1400n 2500n 3500n 4600n 5700n
compose falls values 1100n 2200n 3300n 4000n 5100n 6200n
let error_mv = 0
let settle_ns = 0
let index = 0
while index lt 6
  let rise = rises[index] + 50e-12
  let fall = falls[index]
  let at = rise + 300e-9
  meas tran sample find error at=$&at
  let error_mv = max(error_mv, 1e3 * sample)
  meas tran last_in when error=5e-3 fall=last from=$&rise to=$&fall
  meas tran end_error find error at=$&fall
  let settled = last_in - rise
  if end_error gt 5e-3
    let settled = fall - rise
  end
  let settle_ns = max(settle_ns, 1e9 * settled)
  let index = index + 1
end

* comparator after presets to T1, T16 and T20, read with the preset tap and then the tap below selected,
* that is against the half-step points above and below the plate
compose reads values 4280n 4480n 5380n 5580n 6480n 6680n
compose expected values 0 1 0 1 0 1
let above_ok = 1
let index = 0
while index lt 6
  let at = reads[index]
  meas tran level find v(above) at=$&at
  let high = level gt supply / 2
  if high ne expected[index]
    let above_ok = 0
  end
  let index = index + 1
end

echo "error_mv = $&error_mv"
echo "settle_ns = $&settle_ns"
echo "above_ok = $&above_ok"
.endc

.end

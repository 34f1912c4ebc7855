ring bench
xbias en ibias_cp ibias_reg vref vdd 0 bias
xvco gate vreg band0 band1 band2 ring0 ring1 ring2 vdd 0 vco_core
.end

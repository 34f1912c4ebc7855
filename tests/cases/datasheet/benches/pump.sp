pump bench
xbias en ibias_cp ibias_reg vref vdd 0 bias
.end

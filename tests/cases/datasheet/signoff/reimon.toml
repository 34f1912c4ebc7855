include = "signoff/reimon.limits.toml"

[library]
cells = ["bias", "regulator", "vco_core"]

[[cell]]
name = "vco_core"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "ring"
deck = "benches/ring.sp"

[[bench]]
name = "pump"
deck = "benches/pump.sp"

[[bench]]
name = "model"
command = "python3 -m model"
cell = ["bias", "regulator", "vco_core"]

[[bench]]
name = "flow"
command = "python3 -m benches.flow"
no_corners = "the flow times its own library corners"

[[spec]]
name = "pump_leak"
figure = "pump.leak_na"
max = 1
unit = "nA"
about = "current into vctrl with en low"

[[bench]]
name = "loop"
command = "python3 -m benches.loop"
cell = ["bias", "regulator", "vco_core"]

[[bench]]
name = "ripple"
command = "python3 -m benches.ripple"
cell = ["bias", "regulator", "vco_core"]

[[spec]]
name = "period_jitter"
figure = "ripple.period_jitter_pp_ps"
max = 20
unit = "ps"
about = "period jitter, peak to peak, supply ripple 30 mV at 10 MHz"

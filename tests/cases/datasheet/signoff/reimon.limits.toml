kind = "models"

[[spec]]
name = "range_high"
figure = "ring.f_high_mhz"
min = 600
unit = "MHz"
about = "top band at the high control limit"

[[spec]]
name = "relock"
figure = "model.relock_us"
max = 3
unit = "us"
about = "worst relock after any ratio change"

[[spec]]
name = "relock_stretch"
figure = "model.relock_us"
max = 1.5
unit = "us"
about = "relock, stretch goal"
stretch = true

[[spec]]
name = "power"
figure = "ring.power_mw"
max = 14
unit = "mW"
about = "supply power | locked"

[[spec]]
name = "logic_power"
figure = "flow.power_mw"
max = 1
unit = "mW"
about = "logic power of the routed netlist"

[[spec]]
name = "lock"
figure = "loop.phase_error_ps"
max = 100
unit = "ps"
about = "phase error over the last 20 reference cycles"

kind = "analog"

[[spec]]
name = "core_top"
figure = "core.f_top_mhz"
min = 600
unit = "MHz"
about = "ring frequency in the top band"

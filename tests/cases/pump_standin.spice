* stand-in cells for the pump deck: up 2 uA times 1.05 per code, down 2 % below up, 1 GOhm from vctrl with en low
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
r1 d s 1meg
.ends sg13_lv_pmos

.subckt rppd a b bn w=1u l=1u b=0
r1 a b {257 * l / w}
.ends rppd

.subckt bias en ibias_cp ibias_reg vref vdd vss
r1 ibias_cp vdd 1meg
r2 ibias_reg vss 1meg
bref vref vss v={0.85 + 0.01 * (v(vdd) - 1.2)}
.ends bias

.subckt chargepump up upb dn dnb trim0 trim1 trim2 trim3 en ibias vctrl vdd vss
bup vdd vctrl i = u(v(en) - 0.6) * u(v(up) - 0.6) * {source} * pow(1.05, u(v(trim0) - 0.6) + 2 * u(v(trim1) - 0.6) + 4 * u(v(trim2) - 0.6) + 8 * u(v(trim3) - 0.6))
bdn vctrl vss i = u(v(en) - 0.6) * u(v(dn) - 0.6) * {sink} * pow(1.05, u(v(trim0) - 0.6) + 2 * u(v(trim1) - 0.6) + 4 * u(v(trim2) - 0.6) + 8 * u(v(trim3) - 0.6))
bleak vctrl vss i = u(0.6 - v(en)) * v(vctrl) / 1e9
.ends chargepump

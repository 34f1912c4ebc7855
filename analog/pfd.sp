.subckt pfd a vdd vss
.ends

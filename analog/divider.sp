.subckt divider a vdd vss
.ends

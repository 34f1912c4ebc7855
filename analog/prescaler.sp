.subckt prescaler a vdd vss
.ends

* cells for the macro parser tests
.subckt vco_core gate vreg band0 band1 band2 ring0 ring1 ring2 vdd vss
xpass vreg gate vdd vdd sg13_lv_pmos w=400u l=0.26u ng=80
xdec0 vreg vss cap_cmim w=100u l=100u
xn0 ring1 ring0 vss vss sg13_lv_nmos w=48u l=0.26u ng=24
xc00 ring0 sw00 cap_cmim w=12.25u l=12.25u
cw_vreg vreg vss 120f
cw_ring0 ring0 vss 30f
.ends vco_core

.subckt loopfilter vctrl tap_sel0 preset tap_en above vdd vss
xr1 vctrl plate vss rppd w=2u l=69.4u b=0 ; 9 kohm
xc1_1 plate vss cap_cmim w=30.55u l=30.55u
xc1_2 plate vss
+ cap_cmim w=30.55u l=30.55u
xc2 vctrl vss cap_cmim w=30.55u l=30.55u
xct tap vss cap_cmim w=5u l=5u
xnsw drive preset plate vss sg13_lv_nmos w=20u l=0.13u ng=2
.ends loopfilter

.subckt chargepump up dn vctrl vdd vss
xcrep rep vss cap_cmim w=26u l=26u
xcfly top bottom cap_cmim w=5u l=5u
.ends chargepump

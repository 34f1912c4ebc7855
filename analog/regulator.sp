.subckt regulator vctrl en ibias vreg gate vdd vss

* bias input and tail
xbias ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xtail tail ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=20

* enable
xeninvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xeninvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffbias ibias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffgate gate en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xoffamp amp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* error amplifier
* pmos pair because vctrl reaches down to 0.34 V; wide and long for noise and flicker
xinref ref vctrl tail tail sg13_lv_pmos w=200u l=0.5u ng=40
xinfb amp fb tail tail sg13_lv_pmos w=200u l=0.5u ng=40
xloadref ref ref vss vss sg13_lv_nmos w=32u l=2u ng=8
xloadfb amp ref vss vss sg13_lv_nmos w=32u l=2u ng=8

* lag-lead network
* the zero sits on the vreg pole of a 600 MHz load (9 mS on 60 pF), so the loop crosses
* near 50 MHz as an integrator, while the amplifier keeps its dc gain
xrz amp zero vss rppd w=4u l=15.4u b=0
xcz zero vss cap_cmim w=93u l=93u

* pass gate driver
* the diode mirrors into the pass device about 1:16, so the gate is low impedance and rides on vdd
xdrv gate amp vss vss sg13_lv_nmos w=10u l=0.26u ng=2
xdiode gate gate vdd vdd sg13_lv_pmos w=25u l=0.26u ng=5

* feedback divider, vreg = 1.25 vctrl
xrfb1 vreg fb vss rppd w=2u l=9.6u b=0
xrfb2 fb div1 vss rppd w=2u l=9.6u b=0
xrfb3 div1 div2 vss rppd w=2u l=9.6u b=0
xrfb4 div2 div3 vss rppd w=2u l=9.6u b=0
xrfb5 div3 vss vss rppd w=2u l=9.6u b=0

* wire loads
cw_ibias ibias vss 5f
cw_tail tail vss 10f
cw_enb enb vss 2f
cw_en en vss 2f
cw_ref ref vss 5f
cw_amp amp vss 8f
cw_zero zero vss 30f
cw_gate gate vss 20f
cw_fb fb vss 10f
cw_div1 div1 vss 3f
cw_div2 div2 vss 3f
cw_div3 div3 vss 3f
cw_vreg vreg vss 10f
cw_vctrl vctrl vss 5f

.ends regulator

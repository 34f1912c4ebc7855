.subckt vco_core gate vreg band0 band1 band2 ring0 ring1 ring2 vdd vss

* pass device
* wide so that 2 mA at the slow corner still leaves it saturated at vreg 0.85 V
xpass vreg gate vdd vdd sg13_lv_pmos w=600u l=0.26u ng=120

* vreg decoupling
* 240 pF, with the loop's gain raised to match, so the crossover stays and the supply
* rejection at 10 MHz rises
* the kit allows at most 5625 um2 in one cap_cmim (MIM.g), so it is drawn as 32 units of 100 x 50 um
xdec0 vreg vss cap_cmim w=100u l=50u
xdec1 vreg vss cap_cmim w=100u l=50u
xdec2 vreg vss cap_cmim w=100u l=50u
xdec3 vreg vss cap_cmim w=100u l=50u
xdec4 vreg vss cap_cmim w=100u l=50u
xdec5 vreg vss cap_cmim w=100u l=50u
xdec6 vreg vss cap_cmim w=100u l=50u
xdec7 vreg vss cap_cmim w=100u l=50u
xdec8 vreg vss cap_cmim w=100u l=50u
xdec9 vreg vss cap_cmim w=100u l=50u
xdec10 vreg vss cap_cmim w=100u l=50u
xdec11 vreg vss cap_cmim w=100u l=50u
xdec12 vreg vss cap_cmim w=100u l=50u
xdec13 vreg vss cap_cmim w=100u l=50u
xdec14 vreg vss cap_cmim w=100u l=50u
xdec15 vreg vss cap_cmim w=100u l=50u
xdec16 vreg vss cap_cmim w=100u l=50u
xdec17 vreg vss cap_cmim w=100u l=50u
xdec18 vreg vss cap_cmim w=100u l=50u
xdec19 vreg vss cap_cmim w=100u l=50u
xdec20 vreg vss cap_cmim w=100u l=50u
xdec21 vreg vss cap_cmim w=100u l=50u
xdec22 vreg vss cap_cmim w=100u l=50u
xdec23 vreg vss cap_cmim w=100u l=50u
xdec24 vreg vss cap_cmim w=100u l=50u
xdec25 vreg vss cap_cmim w=100u l=50u
xdec26 vreg vss cap_cmim w=100u l=50u
xdec27 vreg vss cap_cmim w=100u l=50u
xdec28 vreg vss cap_cmim w=100u l=50u
xdec29 vreg vss cap_cmim w=100u l=50u
xdec30 vreg vss cap_cmim w=100u l=50u
xdec31 vreg vss cap_cmim w=100u l=50u

* ring
xn0 ring1 ring0 vss vss sg13_lv_nmos w=48u l=0.26u ng=24
xp0 ring1 ring0 vreg vreg sg13_lv_pmos w=128u l=0.26u ng=64
xn1 ring2 ring1 vss vss sg13_lv_nmos w=48u l=0.26u ng=24
xp1 ring2 ring1 vreg vreg sg13_lv_pmos w=128u l=0.26u ng=64
xn2 ring0 ring2 vss vss sg13_lv_nmos w=48u l=0.26u ng=24
xp2 ring0 ring2 vreg vreg sg13_lv_pmos w=128u l=0.26u ng=64

* fixed load
* band 7 keeps about 5 % above 600 MHz at T20 at the slow corner
xcf0 ring0 vss cap_cmim w=15.7u l=18.26u
xcf1 ring1 vss cap_cmim w=15.7u l=18.26u
xcf2 ring2 vss cap_cmim w=15.7u l=18.26u

* band select, high removes capacitance
xsn0 sel0 band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsp0 sel0 band0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsn1 sel1 band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsp1 sel1 band1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsn2 sel2 band2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsp2 sel2 band2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* band bank, 380 fF unit
* the unit sets band 0 at T12 about 6 % under 300 MHz at the fast corner
* bottom plates face the switches, so their parasitics sit on the sw nets
* the weak pull-ups hold an open switch node near vdd, so its junction never forward biases
xc00 ring0 sw00 cap_cmim w=12.96u l=19.55u
xs00 sw00 sel0 vss vss sg13_lv_nmos w=18u l=0.13u ng=6
xu00 sw00 sel0 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xc01 ring0 sw01 cap_cmim w=18.33u l=27.64u
xs01 sw01 sel1 vss vss sg13_lv_nmos w=36u l=0.13u ng=12
xu01 sw01 sel1 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xc02 ring0 sw02 cap_cmim w=25.92u l=39.09u
xs02 sw02 sel2 vss vss sg13_lv_nmos w=72u l=0.13u ng=24
xu02 sw02 sel2 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xc10 ring1 sw10 cap_cmim w=12.96u l=19.55u
xs10 sw10 sel0 vss vss sg13_lv_nmos w=18u l=0.13u ng=6
xu10 sw10 sel0 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xc11 ring1 sw11 cap_cmim w=18.33u l=27.64u
xs11 sw11 sel1 vss vss sg13_lv_nmos w=36u l=0.13u ng=12
xu11 sw11 sel1 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xc12 ring1 sw12 cap_cmim w=25.92u l=39.09u
xs12 sw12 sel2 vss vss sg13_lv_nmos w=72u l=0.13u ng=24
xu12 sw12 sel2 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xc20 ring2 sw20 cap_cmim w=12.96u l=19.55u
xs20 sw20 sel0 vss vss sg13_lv_nmos w=18u l=0.13u ng=6
xu20 sw20 sel0 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xc21 ring2 sw21 cap_cmim w=18.33u l=27.64u
xs21 sw21 sel1 vss vss sg13_lv_nmos w=36u l=0.13u ng=12
xu21 sw21 sel1 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xc22 ring2 sw22 cap_cmim w=25.92u l=39.09u
xs22 sw22 sel2 vss vss sg13_lv_nmos w=72u l=0.13u ng=24
xu22 sw22 sel2 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1

.ends vco_core

.subckt regulator vctrl en ibias vreg gate vdd vss

* bias
* the tail runs at low current density, so it stays saturated at the low control limit
xbias ibias ibias vdd vdd sg13_lv_pmos w=10.68u l=2u ng=4
xbiasn nbias ibias vdd vdd sg13_lv_pmos w=10.68u l=2u ng=4
xnbias nbias nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=1
xtail tail nbias vss vss sg13_lv_nmos w=480u l=0.5u ng=120

* bias line decoupling
* ibias sits 0.5 to 0.9 dB off vdd at 10 MHz, where the bias block's sink holds it, and the fold
* sources and the tail mirror pass that error on. 5 pF to vdd cut it, which was worth 0.8 ps of
* period jitter at 300 MHz at the slow corner.
xcbias ibias vdd cap_cmim w=58u l=58u

* cascode gate
* pcas is one ibias through rppd, referred to vss, so the fold nodes and the input pair's
* drains on them stay still when vdd moves. From vdd they put the ripple on vctrl through the
* pair's gate-drain overlap. The cascode wells sit on their sources to keep body effect off.
* The resistor is kept short because pcas rises with the bias current. At 22 kOhm the 13.5 uA
* of the slow corner put the fold nodes at 0.86 V, where the fold sources leave saturation at
* 1.14 V and 125 C and pass the supply on.
xpcas pcas ibias vdd vdd sg13_lv_pmos w=10.68u l=2u ng=4
xrpcas pcas vss vss rppd w=1u l=75u b=0
xcpcas pcas vss cap_cmim w=45u l=45u

* enable
xeninvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xeninvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffbias ibias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffnbias nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoffamp amp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoffgate gate en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* error amplifier
* nmos pair, wide for weak inversion, long for flicker
xinref fref vctrl tail vss sg13_lv_nmos w=800u l=1u ng=160
xinfb ffb fb tail vss sg13_lv_nmos w=800u l=1u ng=160
* fold sources 36 times ibias against a tail of 60 times, the branch share that kept the
* cascodes alive at ff, 125 C and 1.14 V; their vdsat leaves them saturated at ss, 125 C, 1.14 V
xsrcref fref ibias vdd vdd sg13_lv_pmos w=384u l=2u ng=96
xsrcfb ffb ibias vdd vdd sg13_lv_pmos w=384u l=2u ng=96
xcasref mir pcas fref fref sg13_lv_pmos w=64u l=0.5u ng=16
xcasfb amp pcas ffb ffb sg13_lv_pmos w=64u l=0.5u ng=16
* Short mirror, so its pole stays far above the crossover. 12 um rather than 8 um lowers the
* floor of amp, where the sink must nearly turn off at T0 at fast and 125 C.
xmirdiode mir mir vss vss sg13_lv_nmos w=12u l=1u ng=6
xmirout amp mir vss vss sg13_lv_nmos w=12u l=1u ng=6

* lag-lead
* zero near 4 MHz, and the mid-band gain puts the crossover at 32 to 80 MHz over corners and load
xrz amp zero vss rppd w=4u l=43u b=0
xcz zero vss cap_cmim w=94.8u l=94.8u

* pass gate driver
* The sink's 1.5 kOhm degeneration caps its transconductance at high load, where the pass
* device's gm would otherwise triple the crossover. The 1.5 pF across it restores gain above
* about 70 MHz and gives phase lead at the crossover.
xsink gate amp sink vss sg13_lv_nmos w=32u l=0.5u ng=8
xrsink sink vss vss rppd w=2u l=11u b=0
xcsink sink vss cap_cmim w=32u l=32u
* diode to pass device 1:21, so the gate is a low-impedance node that rides on vdd
xdiode gate gate vdd vdd sg13_lv_pmos w=28.5u l=0.26u ng=6

* feedback divider, vreg = 1.25 vctrl
* The resistors' noise above the divider's corner falls with R times C squared, so 20 kOhm units
* carry 80 pF across the top. The bottom pair is about 1.4 pF short of a quarter of it, which
* allows for the input pair's gate capacitance on fb and holds the capacitive ratio within
* 0.5 % of the resistive one. With 100 kOhm units and no allowance the two parted by 2 %.
xrfb1 vreg fb vss rppd w=2u l=160u b=0
xrfb2 fb div1 vss rppd w=2u l=160u b=0
xrfb3 div1 div2 vss rppd w=2u l=160u b=0
xrfb4 div2 div3 vss rppd w=2u l=160u b=0
xrfb5 div3 vss vss rppd w=2u l=160u b=0
xcfb1 vreg fb cap_cmim w=82u l=82u
xcfb2 vreg fb cap_cmim w=82u l=82u
xcfb3 vreg fb cap_cmim w=82u l=82u
xcfb4 vreg fb cap_cmim w=82u l=82u
xcfb5 vreg fb cap_cmim w=82u l=82u
xcfb6 vreg fb cap_cmim w=82u l=82u
xcfb7 vreg fb cap_cmim w=82u l=82u
xcfb8 vreg fb cap_cmim w=82u l=82u
xcfb9 fb vss cap_cmim w=82u l=82u
xcfb10 fb vss cap_cmim w=76u l=76u

* wire loads
cw_ibias ibias vss 20f
cw_nbias nbias vss 10f
cw_pcas pcas vss 10f
cw_tail tail vss 40f
cw_enb enb vss 2f
cw_en en vss 2f
cw_fref fref vss 30f
cw_ffb ffb vss 30f
cw_mir mir vss 8f
cw_amp amp vss 10f
cw_zero zero vss 20f
cw_gate gate vss 20f
cw_sink sink vss 5f
cw_fb fb vss 60f
cw_div1 div1 vss 15f
cw_div2 div2 vss 15f
cw_div3 div3 vss 15f
cw_vreg vreg vss 20f
cw_vctrl vctrl vss 20f

.ends regulator

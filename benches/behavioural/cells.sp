* behavioural stand-ins with the ports of the leaf cells

.model rb_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model rb_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model rb_buf d_buffer(rise_delay=5p fall_delay=5p)
.model rb_inv d_inverter(rise_delay=5p fall_delay=5p)
.model rb_or d_or(rise_delay=5p fall_delay=5p)
.model rb_and d_and(rise_delay=150p fall_delay=20p)
.model rb_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p)
.model rb_high d_pullup
.model rb_low d_pulldown

.subckt pfd ref fb rst up upb dn dnb vdd vss
aref [ref fb rst] [refd fbd rstd] rb_adc
ahigh high rb_high
alow low rb_low
aup high refd low clear upd upn rb_dff
adn high fbd low clear dnd dnn rb_dff
aboth [upd dnd] both rb_and
aclear [both rstd] clear rb_or
aout [upd upn dnd dnn] [up upb dn dnb] rb_dac
.ends pfd

.subckt chargepump up upb dn dnb trim0 trim1 trim2 trim3 en ibias vctrl vdd vss
.param iunit=8u ratio=1.075
bcode code vss v={(v(trim0)>0.6) + 2*(v(trim1)>0.6) + 4*(v(trim2)>0.6) + 8*(v(trim3)>0.6)}
bpump vss vctrl i={(v(en)>0.6)*iunit*pwr(ratio, v(code)-8)*((v(up)>0.6) - (v(dn)>0.6))}
rbias ibias vdd 100k
.ends chargepump

.subckt loopfilter vctrl vref tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 preset tap_en above vdd vss
.param rz=9k c1=70p c2=1.4p
rfilter vctrl plate {rz}
cone plate vss {c1}
ctwo vctrl vss {c2}
rleak plate vss 1e12
btap tap vss v={v(vdd)*(0.30 + 0.40/31*((v(tap_sel0)>0.6) + 2*(v(tap_sel1)>0.6) + 4*(v(tap_sel2)>0.6) + 8*(v(tap_sel3)>0.6) + 16*(v(tap_sel4)>0.6)))}
bplate vss plate i={(v(preset)>0.6)*(v(tap)-v(plate))/700}
bvctrl vss vctrl i={(v(preset)>0.6)*(v(tap)-v(vctrl))/700}
babove above vss v={(v(tap_en)>0.6)*v(vdd)*(v(plate)>v(tap))}
.ends loopfilter

.subckt bias en ibias_cp ibias_reg vref vdd vss
bcp ibias_cp vss i={(v(en)>0.6)*2u}
breg ibias_reg vss i={(v(en)>0.6)*10u}
bref vref vss v={(v(en)>0.6)*0.85}
.ends bias

.subckt regulator vctrl en ibias vreg gate vdd vss
breg drive vss v={(v(en)>0.6)*1.25*v(vctrl)}
rout drive vreg 20
rgate gate vss 1meg
rbias ibias vdd 50k
.ends regulator

* ring frequency f = gain*(vreg - vt)*step^(band - 4)
.subckt vco_core gate vreg band0 band1 band2 ring0 ring1 ring2 vdd vss
.param gain=1.333e9 vt=0.3 step=1.15
bband band vss v={(v(band0)>0.6) + 2*(v(band1)>0.6) + 4*(v(band2)>0.6)}
bcontrol control vss v={max(gain*(v(vreg)-vt)*pwr(step, v(band)-4), 1e7)/1e9}
aosc control ringd osc
.model osc d_osc(cntl_array=[0 10] freq_array=[0.1 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
ainv ringd ringn rb_inv
aout [ringd ringn ringd] [ring0 ring1 ring2] rb_dac
rload vreg vss 600
.ends vco_core

.subckt outbuf ring0 ring1 ring2 vreg clk_out clk_div clk_mon vdd vss
ain [ring0] [ringd] rb_adc
aout [ringd ringd ringd] [clk_out clk_div clk_mon] rb_dac
.ends outbuf

* divide by n from the release of restart; the ratio pins are read by the bench instead
.subckt divider clk ratio0 ratio1 ratio2 ratio3 restart fb vdd vss
.param n=12
ain [clk restart] [clkd restartd] rb_adc
ahold restartd run rb_inv
agate [clkd run] clkg rb_and_fast
.model rb_and_fast d_and(rise_delay=5p fall_delay=5p)
adiv clkg fbd div
.model div d_fdiv(div_factor={n} high_cycles={n/2} i_count=0 rise_delay=20p fall_delay=20p)
aout [fbd] [fb] rb_dac
.ends divider

.subckt prescaler clk mon_clk vdd vss
ain [clk] [clkd] rb_adc
adiv clkd mond div8
.model div8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=20p fall_delay=20p)
aout [mond] [mon_clk] rb_dac
.ends prescaler

.subckt lockwindow up dn wide vdd vss
* load only; wide stays low
rwide wide vss 1meg
.ends lockwindow

lock window against the width of the detector's pulses

* options
.options method=trap
.tran 10p 276n 0 40p

* sources
* the feedback period is 100 ps longer than the reference's, so the phase error walks from
* -1.3 ns to +1.3 ns in 100 ps steps, one comparison a cycle; 100 MHz keeps the run short and
* still leaves the delay node 8 ns to discharge
vdd vdd 0 {vdd}
vref ref_drive 0 pulse(0 {vdd} 10n 60p 60p 4.94n 10n)
rref ref_drive ref 200
vfb fb_drive 0 pulse(0 {vdd} 8.7n 60p 60p 4.94n 10.1n)
rfb fb_drive fb 200
vrst rst_drive 0 0
rrst rst_drive rst 1k
ven en_drive 0 {vdd}
ren en_drive en 1k
vtrim3 trim3_drive 0 {vdd}
rtrim3 trim3_drive trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
vctrl vctrl 0 {0.5*vdd}

* cells under test
xpfd ref fb rst up upb dn dnb vdd 0 pfd
xlockwindow up dn wide vdd 0 lockwindow

* loads
xbias en ibias_cp ibias_reg vref vdd 0 bias
cvref vref 0 0.2p
rreg ibias_reg vdd 50k
xcp up upb dn dnb trim0 trim1 trim2 trim3 en ibias_cp vctrl vdd 0 chargepump
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_wide wide 0 4f
* synchroniser flip-flop input of the logic
cwide wide 0 2f

* measures
* comparison k starts near 10 ns + 10 ns k; wide is read 5 ns after that reference edge,
* when the comparison has ended and the next has not begun
.control
run
let half = 0.5*mean(v(vdd))
let shortest_wide = 1
let longest_short = 0
let judged = 0
let k = 1
while k < 27
  let begin = 8.5n + 10n*k
  let sample = 15n + 10n*k
  meas tran up_width trig v(up) val=$&half td=$&begin rise=1 targ v(up) val=$&half td=$&begin fall=1
  meas tran dn_width trig v(dn) val=$&half td=$&begin rise=1 targ v(dn) val=$&half td=$&begin fall=1
  meas tran level find v(wide) at=$&sample
  let width = up_width
  if dn_width > up_width
    let width = dn_width
  end
  if level > half
    if width < shortest_wide
      let shortest_wide = width
    end
  else
    if width > longest_short
      let longest_short = width
    end
  end
  let judged = judged + 1
  let k = k + 1
end
let shortest_wide_ns = shortest_wide*1e9
let longest_short_ns = longest_short*1e9
echo "shortest_wide_ns = $&shortest_wide_ns"
echo "longest_short_ns = $&longest_short_ns"
echo "pulses_judged = $&judged"
.endc

.end

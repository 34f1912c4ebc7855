# Design failures

Each entry says what did not work, why, and what fixed it.

## Loop benches

The behavioural divider (XSPICE d_fdiv) gives its first edge at once, and the behavioural deck first preset tap 15, which left the oscillator 4.5 % slow. The first comparison then saw 4.2 ns of phase error instead of 2 ns. The deck now presets tap 17, the tap that the loop bench picks for the behavioural cells.

ngspice writes a repeated time point at each breakpoint, which the measurements refused as time that does not increase. The waveform reader now keeps the later of two samples at one time, and refuses a file whose time runs backwards.

The whole macro has no DC operating point that ngspice finds, although each cell alone converges with the others behavioural. A start with `uic` and initial conditions on vctrl and the C1 plate did not hold either, because each cap_cmim keeps its charge on an inner node behind a 55 mOhm resistor, which started at zero and pulled the plate down. Every loop run now starts unpowered, with the supply and the logic levels rising together over 50 ns, and the loop closes 450 ns later, once the bias, the regulator and the preset have settled.

The CPU time of 0.5 us of the whole deck at typical was 652 s with a 25 ps largest step, and 623 s with the KLU solver, so nearly all of it is device evaluation. The tuning run therefore uses the oscillator chain alone, with vctrl from a source, and the loop run uses a 40 ps largest step (40 steps a cycle at 600 MHz).

The ring bench first counted every window over 30 ns. At slow and 125 C band 0 runs near 30 MHz at the low control limit, so a window held only one or two edges and the run failed as if the ring had stopped. The low limit is now counted over 120 ns. At −40 C at the typical and slow corners that is still too short, or the ring stops there, and the range rows stand on the pending list.

The loop bench first waited for the whole loop, which takes over 30 minutes a corner, so no lock row had a figure in CI. It now uses the two-run method. Its first settling run, run by hand at typical with a 50 ps largest step, took 934 s of CPU for 2.85 us, at 14 ms a step, because the loop filter and regulator stay transistors. A 200 ps step (100 steps a reference cycle) took 544 s, and its figures agreed with the 50 ps run within 0.6 ps of phase error and 0.01 mV of plate voltage.

The first transistor run started C1 and C2 at the settled voltage on both nodes of every cap_cmim unit and left every other net at zero under `uic`. The preset switches then conducted between the plate, vctrl and the preset buffer's output until the supply had risen, and vctrl settled 2.4 mV low, which is 0.4 % in vreg and about 1 % in frequency, the whole tolerance of row lock_count. The buffer's output and sense nets now start at the same voltage, and vctrl then settled within 0.1 mV of its start.

The first transistor run judged all eleven comparisons of its run, and the net pump charge of the last, integrated over 8 ns either side of it, ran past the waveform, which stops 2 ns after that edge, so the run failed. Only the ten comparisons that open the ten counted feedback periods are judged now.

The transistor run then showed 1.2 to 1.9 fC more up charge at each comparison than its pulse widths gave, at every corner, and at typical one cycle with the feedback 61 ps early still drew net up charge, so row lock_correction failed there. The detector's up and down pulses were right (down 68 ps longer than up in that cycle). The pump's replica branch, which sets the down source's gate, charges its 1.4 pF capacitor at about 1 uA, so it takes over a microsecond to settle after the supply comes up, and the transistor run closed the loop 220 ns after its start. The settling run showed the same excess during its first microsecond and none once settled. Every grounded cap_cmim of the pump and the regulator now starts the transistor run at the settling run's locked voltage, on both nodes.

## Regulator

The first regulator had a PMOS input pair only. Its tail source ran out of headroom once vctrl passed about 0.6 V at 1.2 V, so vreg stopped at 0.82 V however high vctrl went. An NMOS pair in parallel, whose reference-side current is folded into the same sum node, now covers the upper half of the control window.

The regulator is a single stage whose dominant pole is vreg with its 60 pF, so a 30 MHz loop leaves a DC loop gain of only about 3 to 7. vreg then follows vctrl with a slope near 0.5 rather than 1.25, and it depends on the ring's load. The ring still covers the range rows through this compression, and the loop is designed from the measured gain. A higher-gain regulator is still open.

The first full loop run at typical was stopped by the bench's 60-minute limit with the loop run still going, after 9 minutes of tuning and about 50 minutes of the loop run at a 40 ps step. The CPU time of 0.5 us had been scaled by the step alone, but the closed loop's pump and detector edges hold the step short whatever its limit. Since the whole loop takes over 30 minutes a corner, `signoff run` now leaves it to the two-run method, and `make whole-loop` runs it alone.

That run's tuning measured 2.61 GHz/V in band 7 between T8 and T23 at typical, against the 1.0 to 1.5 GHz/V that the loop was sized for, so the wanted pump current (3.84 uA) fell below the lowest trim code (4.68 uA). Band 7 moved 2.4 GHz/V in vreg there, and vreg moved about as much as vctrl, so the gain the loop sees is twice its plan. A flatter ring or a wider trim span is still open, and the loop gain at typical is about 20 % above its target until then.

## Bias and charge pump

A test deck with the resistor length written as `l={rlen}u` gave a 5 GOhm rppd, because ngspice does not attach a unit suffix to a brace expression. The length is now written as `{rlen*1u}`.

The first trim chain used plain NMOS mirrors, and the lv NMOS output conductance at low drain voltage gave each mirror a gain that fell as its current rose. Code 8 came out at 13.5 uA instead of 8 uA and the span at 2.2 instead of 2.95. Cascoding every NMOS mirror of the chain fixed both.

An NMOS switch between a PMOS trim leg and the cascoded NMOS diode (about 0.68 V) barely conducted because of body effect, so code 8 gave less current than code 7 at typical and slow. Transmission gates replaced the single switches.

The first replica loop drove the UP side from the chain's NMOS output, and the chain's NMOS mirror errors (10 to 15 %) exceeded what a 1 uA amplifier tail could correct. The replica node sat 40 to 100 mV away from vctrl and the mismatch at T0 reached 5 %. The UP source now mirrors the chain's PMOS diode directly and the amplifier only trims the DN side.

With en low the DN sink (16/1 um) leaked 52 nA at 125 C with its gate at ground. Pulling its source to vdd through an enable switch reverse biases it. The UP drain junction then still leaked 3 nA into vctrl when up was high, so the switch drivers were gated with en.

The enable switches added to the sources of the UP and DN devices dropped a few millivolts that the reference diodes did not see, which compressed the span from 2.87 to 2.79. Matching switches, scaled by finger count, were added to the diodes.

The first leakage sweep reported 1.5 nA at a single point at typical, where the DC solution of the floating 1 pF replica node jumped. Clamping that node while disabled gave a smooth sweep of a few pA.

The first code run sampled the vctrl source current at points and reported 1.16 % mismatch where a .dc sweep gave 0.5 %. Trapezoidal integration rings in the current of a source holding a node, so the bench now divides the charge over each window by its length.

The NAND in the UP driver path turned its switch on 24 ps before the NOR in the DN path, so equal 300 ps pulses left 0.19 fC per cycle on vctrl. Widening the NOR pull-ups and narrowing the NAND pull-downs brought this to 0.03 fC at typical.

With 2 um unit lengths the chain took more than 30 ns to settle after a code change and read 13 % low in the loop bench's 30 ns window at code 8. Units of 0.5 um length settle in about 40 ns.

## PFD, divider and prescaler

The first divider used minimum evaluation transistors in its TSPC flip-flops and minimum decode gates. It counted at 1.1 GHz at slow but failed at 1.6 GHz, because the path from clock through the three-input OR into bit 3 took 620 ps. The flip-flop outputs also dipped for 30 ps on each clock edge, because the precharged node had not fallen when the output stage began to evaluate. Wider evaluation transistors and a wider OR stack removed the dip and cut the path to 530 ps.

The first PFD had NAND-latch flip-flops, reset through a chain of four inverters and the `rst` merge. Its reset pulse was 724 ps at slow and 366 ps at fast, because each gate takes 60 to 90 ps at the slow corner and the loop had nine of them. NOR latches that `clear` resets directly, a chain of two inverters and wider gates on `clear` brought the loop to five gates and the pulse to 294 ps at slow.

A single NAND for the reset detection made up wider than dn by 2.7 ps at equal inputs, because its two inputs sit at different places in the stack. Two half-size NANDs with their inputs swapped made the dead-zone response symmetric.

Moving the output stages onto a buffered copy of q, to take their load off the reset loop, left upb 27 ps behind up at slow. A smaller transmission gate on the up side and a wider first inverter on the upb side brought the skew to 14 ps.

In ngspice the PFD deck stopped with "timestep too small" at 7 ns, where two pulse edges start, when the largest step was 2 ps. A largest step of 3 ps ran cleanly, and 20 ps gave the same widths within 2 ps and ran in a fifth of the time. The bench uses 10 ps.

The first divider deck had seven dividers side by side and a DC operating point. The operating point alone took 30 s (about 2000 iterations). The bench now starts from a 100 ps supply ramp with `uic` and writes the ratios in turn to one divider, as the logic does.

## Loop filter

The first buffer was a two-stage Miller amplifier. With 70 pF behind the switch its inner Miller loop had right-half-plane poles for compensation capacitors below about 2 pF, and with 2.4 pF its 10 uA first stage slewed at 4 V/us, so the T0 to T31 preset took 600 ns at slow. A single-stage current-mirror amplifier with C1 as the dominant pole replaced it.

The first current-mirror buffer had plain mirrors whose output devices used wider fingers than their diodes, and its offset reached −24 mV at T31. Equal finger widths brought that to −6 mV at slow, where channel-length modulation remained, because the output devices' drain voltages followed the output across the window. Wide-swing cascodes, which hold each output device at its diode's drain voltage, brought the worst case to about −2 mV.

The cascode bias was first powered from preset. The cascode gates carry about 2 pF, so the bias took about 100 ns to settle after preset rose and the slow corner needed 340 ns. The reference and cascode bias now run whenever tap_en is high.

The sense divider was first 40 kOhm and 10 kOhm with a 0.5 um sense switch, whose resistance near the top of the window was comparable to the 10 kOhm leg. The blend was then mostly `drive`, and the plate crept to its last millivolts. Raising the divider to 164 kOhm and 41 kOhm fixed it.

The idle `drive` node was first held at the selected tap, which hung about 1 pF on the tap node and left it about 300 ns to settle after a select change. Holding it at `pref` instead cured that but let `drive` float to 1.08 V with tap_en low, where the PMOS switches leaked 1.4 nA into the filter. Two weak diodes to vss now hold it.

With only the NMOS pair, the slow process at −40 C starved its tail at T0, and a preset from a discharged filter to T0 took 480 ns. The PMOS pair for the lower taps fixed this. The select tree then had 0.5 um gates, whose resistance at mid-rail taps reached 200 kOhm per level at the slow corner and −40 C, so the tap node was still 15 mV off 300 ns after a preset to T16. 2 um gates cut that to under 1 mV, and 4 um gates were dropped because their junction leakage at 125 C moved T0 by 2 mV.

The bench first started from a DC operating point with the preset to T0 already applied. At the slow process and −40 C that operating point did not converge, so the bench now starts with tap_en low and a discharged filter.

## Measurements

`average_power` did not check its voltage argument. A voltage array holding nan returned nan instead of raising, and a voltage array of the wrong length raised numpy's plain `ValueError`. The voltage is now expanded to the time shape when it is a scalar and checked with the current by `_checked`.

Non-numeric input (text in a waveform or in the values given to `worst_abs`) raised numpy's plain `ValueError`, which a bench catching `MeasurementError` would not see. Conversion to float now goes through a new helper `_numeric`, which raises `MeasurementError`.

## Monitor

The first counter started its first window at the release of rst_n and ended it on a snapshot that trailed the boundary by two reference cycles, so the first window after reset was two cycles short and read 190 instead of 192 at 300 MHz in an RTL run. The window is now held for three cycles after reset, as abort holds it, and the first window reads 192.

The first bench deck drove the ring nodes with trapezoid pulses whose edges took a sixth of a period. The end of one node's rise then fell on the start of another node's fall, and the two breakpoints, a rounding error apart, drove ngspice to steps of 1e-16 s. Without the counter, 400 ns at 300 MHz took 54 s of CPU. Smooth tanh drives set no breakpoints, and the same stretch took 20 s.

ngspice lowers trtol from 7 to 1 as soon as the deck holds an XSPICE device, which cut the time step of the whole analog deck. The bench sets `xtrtol=7` before the run.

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

With the folded-cascode regulator the loop bench's band search found no edges in its first window at typical. The regulator's fold sources and mirrors hang on the bias line, so vreg rose only 250 ns after the supply at typical and 450 ns after it at slow and −40 C, while the search counted from 180 ns. Calibration runs and the settling run now start counting and close the loop after the bias's own settling time of 1 us.

The transistor run then started with vreg at 0.15 V and found no feedback edge, because under `uic` the bias line and the regulator's mirrors started from zero with the supply ramp. The run now starts from an operating point with the supply up, in which every net of the bias and the regulator, the grounded cap_cmim nodes of the pump and regulator, C1, C2 and the preset buffer's nets are held at the settling run's locked values, and ring0 is held low so that the ring starts unbalanced. With the nets of the bias and regulator held, the operating point converged where the whole macro's had not, and vreg stayed within 1 mV of its locked value through the start pass at typical (4.5 minutes of CPU for 130 ns).

With the new pump output stage and regulator the settling run at fast stopped with a time step too small at the detector's rst node, 0.65 us after release (sign-off run of 181d978). The same deck with the whole-macro runs' options (xmu = 0.4, rshunt = 1e13) and with the gear method both ran through by hand, and the settling run now takes the former.

With the new bank, bias and regulator the settling run at typical started half a tap off the lock point (T18 for a lock at 0.655 V), overshot to −1.1 ns and still read −55 ps 2.0 us after release, so the lock row read 101 ps against 100 ps. The settling window is now 2.6 us.

The transistor run's ten cycles started with the phase error falling about 100 ps a cycle from +500 ps and crossing zero by the sixth cycle, because the macro's ring ran about 0.45 % faster than the fitted oscillator. Hand-run copies of the fit at typical traced three parts: the fit started from a supply ramp, with the band bank's switch nodes still settling 300 ns later (0.26 % slow), it used tighter simulator options than the transistor run (the run's reltol 1e-3 and xmu 0.4 read the ring 0.36 % faster), and it lacked the macro's 3 fF on each ring node (0.19 % slow). The fit now runs the macro's ring side from an operating point with the transistor run's options, and the ring runs within 0.05 % of the fitted oscillator at each cycle's vreg. The mean frequency against N·fref stays near 0.2 %, because the run's deliberate 500 ps start makes the loop pull in at about that rate.

At fast the phase-step settling run stopped with "Timestep too small" at 1.04 us on node ref, as the sign-off run of 181d978 had at node rst. The gear method stopped earlier (0.38 us), and 20 fF on ref stopped at 0.80 us. A 100 ps step ran through. The bench now repeats a settling run once at a 100 ps step only when its log names that error, and keeps the first log beside it. The failures move with the fitted oscillator's values and were not traced further.

## Regulator

The first regulator had a PMOS input pair only. Its tail ran out of headroom once vctrl passed about 0.6 V at 1.2 V, so vreg stopped near 0.82 V however high vctrl went. Its notes described an NMOS pair in parallel that the netlist never had, and said that vreg followed vctrl with a slope near 0.5, which the loop bench contradicted (vreg/vctrl of 1.247 at lock at typical). The error amplifier is now an NMOS pair alone, which covers the control window from 0.386·vdd to 0.70·vdd at every corner.

An NMOS pair with a PMOS mirror load gave an amplifier gain of only 13 to 16, because the lv NMOS at 0.28 V of drain voltage has a gm/gds near 20, and the loop gain was 21 to 28 dB. Its output also sits one PMOS gate voltage below vdd, which would push the input pair into triode near the top of the window. A folded cascode with the output referred to vss replaced it.

The cascode gate was first taken from an NMOS diode to vss. At the slow corner the fold nodes then sat so high that the fold sources ran in triode and the amplifier gain fell. The cascode gate now hangs from vdd through a weak PMOS diode, so the fold sources keep their drain voltage as vdd moves.

The first fold sources carried 18 times ibias against a tail of 32 times ibias. The two mirrors do not track across corners, and the cascode branches fell to 8 uA and 1.5 uA. Fold sources at 24 times and a tail at 44 times, both at low current density, leave about 60 uA in each branch.

With a tail of 176/1 um the tail sat 30 mV inside triode at the low control limit at the slow corner. A tail of 352/0.5 um with a matching wider diode lowered its vdsat enough to keep it saturated.

The first divider was five 1.25 kOhm units. Its top resistor alone put 4.5 nV/rtHz on vreg, and the divider drew 135 uA. Units of 100 kOhm with 40 pF across the top and 10 pF across the bottom keep the 4:1 ratio at every frequency, draw about 2 uA and leave about 2 nV/rtHz at 1 MHz.

A pass-gate mirror of 1:40 put the noise of the gate diode and of its sink on vreg multiplied by the mirror ratio, about 10 nV/rtHz at 25 MHz with 60 pF of decoupling. A 1:17 mirror and 120 pF bring that term to about 3 nV/rtHz at 20 MHz at typical.

Without degeneration in the pass-gate sink, the crossover followed the pass device's gm and rose from 18 MHz at the slow corner and vreg 0.6 V to 127 MHz at the fast corner and vreg 0.85 V, where the phase margin was 29 degrees. The sink's 1.5 kOhm degeneration caps its transconductance at high load, and 1 pF across it gives phase lead near the crossover, which brought the fast corner to 59 degrees. The same change lowered the loop gain at 10 MHz at high load, and with the 400/0.26 um pass device the rejection at vreg 0.85 V fell from 35 dB to 28 dB at typical. A 600/0.26 um pass device, further from triode at that current, brought it to 30 dB at typical and 34 dB at fast, still short of 35 dB.

That design gave 25.4 dB of rejection and 11.8 nV/rtHz of noise at the slow corner. An operating point of the bench's deck at that corner, with the bench's load model, showed the cascode gate pcas at 0.12 V, because its PMOS diode (1/1.5 um) needed about 1 V at 10 uA. The reference-side cascode was then inside triode at vreg 0.6 V, and the output cascode at 0.85 V. The fold nodes no longer matched, so the tail and bias noise, which should cancel, reached amp, and the bias block's mirror and the tail bias gave four of the largest noise terms at 1 MHz. The amplifier's own supply path also added to the ripple. A trial with a wider pass device (up to 1200 um with the gate diode scaled) did not raise the rejection at vreg 0.85 V and lowered it at 0.6 V, because the larger gate capacitance lowered the loop gain, so the pass device was left at 600/0.26 um.

Three attempts followed. Each was run with `signoff sim signoff/reimon.toml regulator --corner X` at typical, slow and fast.

1. A wider pcas diode (1.5/1.5 um), cascodes of 64/0.5 um, a mirror of 16/2 um and a sink of 32/0.5 um (which lowers amp at high load) put every cascode in saturation at vreg 0.6 V. The decoupling was doubled to 240 pF and the lag-lead resistor lengthened from 44 to 62 um, with its capacitor cut to 79 um square to hold the zero near 4 MHz, so the crossover stayed where it was. The sink's lead capacitor grew from 26 to 32 um square (1.5 pF) for phase at the fast corner. Rejection was met at typical and fast. At the slow corner it was 37.1 dB up to vreg 0.77 V and 30.1 dB at 0.85 V, where the pass device has 76 mV of saturation margin and the loop gain at 10 MHz is lowest. The noise fell to 7.39 nV/rtHz at slow, with the input pair and the fold sources now giving it in about equal parts.
2. For the noise, the pair was doubled to 800/1 um, the fold sources cut to 21 times ibias and the tail to 40 times, and the lag-lead resistor shortened to 54 um (capacitor 84.6 um square) to hold the phase margin at the fast corner. The noise fell to 5.24 nV/rtHz at typical and 6.38 at slow. The rejection at slow and vreg 0.85 V fell to 28.4 dB, because at about 130 uA of sink current amp sits so high that the output cascode is in triode and the amplifier's gain drops.
3. The gate diode went to 1:21 (28.5/0.26 um), so the sink carries less current and amp sits lower at high load. The fold sources moved to a higher vdsat (112/2 um, the bias diodes at 5.34/2 um, still 21 times), and the mirror was shortened to 8/1 um, which moved its pole up and bought about 5 degrees at the fast corner. The lag-lead resistor is 50 um, with its capacitor at 87.9 um square. The rejection at slow and vreg 0.85 V rose to 31.5 dB, and the short mirror's flicker noise put the noise at typical back up to 5.33 nV/rtHz.

| Attempt | Corner | Rejection (dB) | Noise (nV/rtHz) | Phase margin (deg) | Bandwidth (MHz) | Power (mW) |
|---|---|---|---|---|---|---|
| 1 | typical | 36.1 | 5.71 | 63.3 | 62.3 | 0.85 |
| 1 | slow | 30.1 | 7.39 | 68.3 | 33.5 | 0.86 |
| 1 | fast | 38.3 | 4.62 | 57.9 | 106.5 | 0.94 |
| 2 | typical | 35.8 | 5.24 | 62.4 | 58.4 | 0.78 |
| 2 | slow | 28.4 | 6.38 | 65.5 | 34.7 | 0.78 |
| 2 | fast | 38.2 | 4.36 | 57.3 | 98.0 | 0.87 |
| 3 | typical | 36.3 | 5.33 | 61.4 | 55.7 | 0.72 |
| 3 | slow | 31.5 | 6.56 | 65.3 | 32.8 | 0.73 |
| 3 | fast | 38.6 | 4.41 | 56.4 | 95.5 | 0.79 |

The third attempt is the netlist in analog/regulator.sp. The rejection row is still missed at the slow corner at vreg 0.85 V, and the noise row at typical and slow. Both are bound by the fast corner's phase margin. The crossover at the slow corner is 2.5 to 3 times lower than at the fast corner, mostly because the weak-inversion pair loses transconductance at 125 C, and more gain at slow raises the fast crossover, where the margin is 56 degrees. A pass device wide enough for 0.1 V of saturation margin at slow and 0.85 V (1000 um) cost phase margin at the fast corner and rejection at 0.6 V in a trial. The noise is set by the pair and the fold sources in equal parts at a tail current of about 0.3 mA, and more tail and fold current lowers it only slowly, because the fold sources' noise grows with their current as the pair's falls.

The crossing runs of that netlist (`signoff sim benches/crossings.toml regulator --corner NAME`) found two misses that the sign-off corners do not show. At fast_hot_low the tail current rises far above its share of the fold current, because the tail's NMOS mirror and the fold sources' PMOS mirror part at ff and 125 C, and 40 against 21 times ibias leaves less room for that than the first design's 44 against 24. The cascode branches then run nearly dry, the pair leaves saturation and the regulator tops out at vreg 0.84 V, so the lock point at 0.85 V fails the set ratio (3.2 %) and every small-signal row. At slow_cold the bandwidth is 25.8 MHz at vreg 0.6 V, where the ring draws only 0.32 mA and the pass device's gm is lowest. The circuit was frozen by then, so the fix is not made. It is a wider fold-to-tail margin (fold sources near 24 times ibias with the tail at 40 times) checked at fast_hot_low, and a little more mid-band gain at light load checked at slow_cold against the phase margin at fast.

The first regulator bench held three copies of the regulator (open loop, vctrl drive and supply drive) and a ring for every band in one deck. Its transient and 48 small-signal points ran for over 11 minutes at typical. One copy with voltage and current injection at the sense input replaced the three copies. Every ac analysis repeats the operating point, which costs about 1 s with the eight rings of the transient in the deck, so all 32 band and lock-point pairs took 15 s each. The set ratio is now taken for every band, and the small-signal runs for the lightest and heaviest band at each lock point, because the eight bands draw the same current within 1 %. A single ring switched through the bands took longer in the transient than eight rings side by side, because the small-signal copy is simulated through the whole transient.

The first transient windows of 18 ns at vreg 0.7 V were too short for band 0 at the slow corner, where the ring runs under 160 MHz, so the bench stopped with a ring counted as stopped. At the slow corner and −40 C band 0 runs at 64 MHz at vreg 0.6 V and first rises 17 ns after the start, so a first window of 45 ns also held too few periods. The windows are now 70, 28, 23 and 22 ns long.

The first full loop run at typical was stopped by the bench's 60-minute limit with the loop run still going, after 9 minutes of tuning and about 50 minutes of the loop run at a 40 ps step. The CPU time of 0.5 us had been scaled by the step alone, but the closed loop's pump and detector edges hold the step short whatever its limit. Since the whole loop takes over 30 minutes a corner, `signoff run` now leaves it to the two-run method, and `make whole-loop` runs it alone.

That run's tuning measured 2.61 GHz/V in band 7 between T8 and T23 at typical, against the 1.0 to 1.5 GHz/V that the loop was sized for, so the wanted pump current (3.84 uA) fell below the lowest trim code (4.68 uA). Band 7 moved 2.4 GHz/V in vreg there, and vreg moved about as much as vctrl, so the gain the loop sees is twice its plan. A flatter ring or a wider trim span is still open, and the loop gain at typical is about 20 % above its target until then.

The feedback divider was first built from 100 kOhm units with a 40 pF and 10 pF capacitive divider across it. The input pair's gate capacitance on fb made the capacitive ratio about 2 % different from the resistive one, which is a pole-zero doublet with a 4 us time constant. vreg followed a step of vctrl 2 % high and then drifted back over about 10 us, and in the loop bench's settling run the loop still drifted through +318 ps of phase error 2.4 us after closure, while vctrl rose 1.8 mV to make up the regulator's drift. Units of 10 kOhm and a bottom capacitor 1 pF smaller leave a 0.6 % step that settles with a time constant near 0.4 us.

At the crossing of the fast process, 125 C and 1.14 V the fold sources at 21 times ibias, with the tail at 40 times, left the cascode branches nearly without current, so the pair left saturation and vreg topped out at 0.84 V (ratio error 3.2 %, bandwidth 4.9 MHz, rejection 17 dB). Fold sources at 24 times gave 0.38 %, 65 MHz, 58.9 degrees and 23.7 dB there (`signoff sim benches/crossings.toml regulator --corner fast_hot_low`), and 57.9 degrees and 39.6 dB at the fast corner.

The regulator bench drove vctrl from an ideal source, so it measured 33 to 40 dB of rejection while the ripple bench saw 22 to 24 dB. In the ripple bench vctrl sits behind the filter's R and C2, and the input pair's drains folded into nodes that followed vdd, because the cascode gate pcas hung from vdd. The pair's 314 fF of gate-drain overlap then put 3.3 mV pp of the 60 mV pp ripple on vctrl, and the regulator passed it to vreg. The cascode gate is now one ibias through about 22 kOhm of rppd to vss with 1 pF, with the cascode wells on their sources, so the fold nodes sit at 0.69 to 0.80 V whatever vdd does, and the regulator bench measures the rejection with vctrl behind the filter's R and C2. vctrl then carries −37 to −50 dB of the ripple. On the way:

1. NMOS cascodes on the pair, their gate riding on the tail, left the cascode gate's current source without headroom at 1.14 V (0.08 V at slow and T20), and vctrl went to −31 dB. They were dropped.
2. pcas from one ibias through rppd rises with temperature. With 104 um of resistor the fold sources reached triode at ss and 125 C (vctrl −37 dB), and with 75 um the output cascode was in triode at ff and −40 C (the small-signal ratio about 5 % low). 90 um is the compromise.
3. The tail at 60 times and the fold sources at 36 times ibias cut the noise but the phase margin at fast fell to 52 degrees. The lag-lead resistor went from 50 to 43 um.
4. An RC filter on the bias line (50 kOhm, 5 pF to vdd) stretched the start-up at slow and −40 C to 1.48 us with the line still creeping at 6 us. The resistor bought nothing measurable and was removed. The 5 pF to vdd stayed, because without it the slow corner's period jitter at 300 MHz was 20.3 ps.
5. Cross-coupled capacitors from ffb to vctrl made vctrl's ripple worse, an NMOS clamp on pcas raised the noise, and fold sources of 3 um length or at 40 times ibias did not help (hand-run decks).

The rejection row is still missed at every corner by 0.4 to 5.4 dB (attempts: the vss-referred fold, the tail and fold rescale, the bias-line filter, and the trials above). From an ideal vctrl the regulator alone gives 32.3 to 37.2 dB at T20, where the loop gain at 10 MHz is lowest and the pass device is nearest triode, and the remaining vctrl ripple costs another 1.3 to 5 dB, most at 125 C. The noise row is missed at slow and at typical and 125 C (5.3 to 5.9 nV/rtHz), where the fold sources, the pair, the divider and the mirror give it in near-equal parts.

Once vref followed the process, the regulator bench judged the set ratio over the corner's own taps. With equal steps up to T31, vref 8 % high at the slow process asked for vreg 1.08 V at T31 at 1.14 V, and the set ratio failed by 6.0 % (125 C) and 7.8 % (−40 C). The nine taps above T22 now take a third of a step, which puts T31 near vreg 1.0 V there, and the ratio is 1.0 to 1.6 % (regulator bench at slow, commit 684f563). At the same corner T20 lies at vreg 0.92 V, near the pass device's triode edge, and the rejection there is 24 to 26 dB.

Scaling the window by the run's vref first failed in the regulator bench itself: vectors made with `let const.NAME` after the transient did not exist once the later analyses changed the current plot, and every operating point stopped on "no such variable". They are now created in the const plot before the transient and assigned after it.

The bench's first ring-current level lasted 70 ns. With the larger band bank band 0 runs near 40 MHz at vreg 0.6 V at slow and −40 C, and the bench stopped with band 0 counted as stopped. The 0.6 V level now lasts 110 ns and the 0.7 V level 45 ns.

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

The replica node carried a 1 pF cap_cmim (with its wiring and gates about 1.4 pF) and was charged by the quarter-scale replica source, about 2 uA at code 8. After enable the down source stayed off until that node reached vctrl. In a hand run at typical (supply and en rising together over 50 ns, vctrl held at 0.66 V, up and down both on at code 8) the full up current flowed as net current until 450 ns, and the net current came within 1 nA of its final value at 520 ns, so a loop closed 220 ns after its start saw extra up charge. The replica branch now runs at half scale with a 0.5 pF capacitor, which charges the node four times faster. The same run now settles within 1 nA by 322 ns, of which about 100 ns is the bias start. With en rising 400 ns after the supply the down source now turns on 150 ns after en, against 400 ns before. A switch that held the replica node at vctrl while en was low would have removed the charging time, but it passed 1.2 nA of replica leakage into vctrl at the slow corner, so the node is still clamped to vss. A slower drift of the net current, about 2 % of the pump current over the first microsecond after enable, is seen in both versions and has not been traced.

The trim span was checked against lock-point gains measured at every ratio (see the pump document, Trim span). On the ring and regulator before the band bank grew by 12 %, code 15 held the highest wanted current with only 12 % to spare at slow (N = 10) and 15 % at fast (N = 12), with the input diode at 27 fingers. A 26-finger diode raised every code by 3.7 %. Rerun on the current ring and regulator, typical, slow and fast meet the 20 % at both ends (22 % at the low end of fast). At the slow_cold and fast_hot_low crossings, run only on the earlier schematics, the wanted current lies outside the codes altogether (code 15 8 % low at slow_cold, code 0 13 % high at fast_hot_low), because the beta multiplier's current moves 3.2 times between them and the wanted current does not. This needs a different pump reference and is open.

The pump's codes were first centred on the wanted current from the ring's measured gain (26 fingers at the input diode). The logic's gain trim, mirrored by the loop model, asks for its own rise target instead, and at the slow corner and −40 C it asked above code 15 for four ratios, which then kept their reset codes and relocked in up to 7.7 us after a temperature swing. The input diode went to 22 fingers, so every code rose by 17 %.

The beta multiplier's current goes as 1/(mu R^2). Over the crossings it spread 3.24 times on the pump's 26 input fingers, more than the 16 codes span, and slow and fast differed about 1.5 times at one temperature. The pump's reference is now a flat voltage forced across an rppd, which goes as 1/R, and the unit current spreads 1.32 times. On the way:

1. vref moved 1.2 % from 1.14 to 1.26 V because the core current did (7 %). A PMOS cascode and longer core devices left the core current moving 6.9 and 5.8 %. An NMOS cascode on the wide core device brought it to 3.4 % and vref to 0.2 to 0.3 %. One size of its bias diode (1/1 um) sent the core to about 1.5 uA.
2. An NMOS follower on the pump's rppd had no drain voltage left at slow and −40 C, where the pump's input sat at 0.30 V and code 0 gave 3.33 uA. A PMOS source with an NMOS mirror and a 4 um enable switch at the pump's input replaced it.
3. Both amplifiers of the bias block rang (vref 6 mV pp, the pump current swinging 2 to 8 uA). An rppd in series with each Miller capacitor stopped it.
4. The weak-inversion NMOS output mirror gave 10 to 25 % more current than its input, and 8 um of length did not help. A 1/8 um mirror in strong inversion is within 0 to 3 %.
5. At slow_passives_low vref sat at 0.97 V at 1.14 V and moved 1.17 % with the supply. A pass device of 8 um in place of 2 um brought it to 0.74 %.
6. With the bias driving vref, the preset at slow_cold was 4.92 mV off, since T16 sits at 0.689 V there. A 12 um sense switch brought it to 2.05 mV.

With the flat/R reference alone the unit current barely moved with temperature, while the current that the gain trim asks rises 1.45 to 1.7 times from −40 to 125 C at every corner (the ring's relative gain falls with temperature). At slow and 125 C three ratios asked for 12.3 to 14.5 uA against code 15's 11.57 uA (trim spare −16 %, relock 3.26 us, relock_drift 4.02 us). A share of the core current (about 0.31 of the core diode's, which rises as T^1.5) beside the flat/R current brought the spare to +11.3 % at slow and +8.6 % at fast (517e3b2), then +11.0 % and +11.3 % (1d17014) and +11.8 % and +11.3 % (7e6f08a), with no ratio failing. The regulator's later change moved the binding ends to slow at −40 C (upper edge, +5.9 %) and fast at 125 C (lower edge, +9.8 %) in the sign-off run of 181d978. Larger codes at slow_passives_low pushed the pump's up/down mismatch to 3.75 %, and an output mirror of twice the width brought it to 2.78 %. Longer pump mirrors (1 um) gained only 1.4 % between the binding ends and were not kept.

vref is a PMOS diode's source-gate voltage plus the core current through rppd, amplified 1.86 times. The diode's threshold follows the process, so vref is 0.78 V at the fast process and 0.92 V at the slow one, and every tap follows. That moved the lock window up by 8 % in vreg at the slow process (T20 at 0.92 V, where the regulator's rejection is 24 dB) and put T31 beyond the regulator's reach there (see Regulator). No row limits vref's process spread, and the benches read the taps at the corner. A reference that holds its value over the process is still open.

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

When C1 was doubled to 140 pF, the buffer's input tails were doubled first, to keep the slew rate. The larger tails kicked the tap node by 25 mV as the buffer woke, and the plate followed the tap's slow recovery, so the T0 to T31 preset was still 5.7 mV off after 300 ns at typical. The tails went back to 16 and 4 uA and the output mirrors to 40 times instead. At slow the same preset was then 15 mV off, because the plate switch's PMOS had been narrowed to 3 um for leakage, and near T31 at 1.14 V only the PMOS conducts. Its resistance there (about 1.4 kOhm) limited the plate current once `drive` reached the top of its swing. A 6 um PMOS brought the error to 3.2 mV. At slow and −40 C the preset from T1 to T16 was then 5.9 mV off after 300 ns, where the mid-rail plate switch is weakest, and a 40 um NMOS (from 20 um) brought it to 1.2 mV in a hand run. The DC test of the drive resistance had not shown this, because the plate lies inside the buffer's loop and the test reads the switch divided by the loop gain.

On the moved string the same preset from T1 to T16 failed again at the slow_cold crossing (slow process, 1.14 V, −40 C), 10.4 mV off after 300 ns and settled only after 407 ns (`signoff sim benches/crossings.toml preset --corner slow_cold`). T16 now lies at 0.625 V, where the 0.5 um sense switch was nearly off. The divider then gave `sense` mostly from `drive`, the buffer held `sense` at the tap while the plate still lagged, and the plate crept up through the plate switch. A 4 um NMOS sense switch brought the error to 1.6 mV in the same run. Its PMOS stays at 0.5 um, because every um of PMOS on the plate adds junction leakage into the filter at 125 C.

A DC test of the preset drive on the moved string found 1.20 kOhm into vctrl and 0.78 kOhm into the plate near T20 at slow_cold, against the 0.7 kOhm limit. Both switches are weakest there at 1.14 V and −40 C. Widening the vctrl PMOS enough to meet the limit would add about 1.5 nA of leakage at 125 C, so the switches were kept, and the preset bench still settles within 1.6 mV at that crossing. The case is open.

The tap comparator was first made to judge half-step points by splitting the reference side of its old pair (10 um by 0.5 um with a 1 um by 0.5 um PMOS load) over `tap` and `tap_next`. Eight mismatch samples at typical then put its trip point from −8.5 to +5.4 mV off the midpoint, as far as a whole half step, mostly from the short PMOS load. A 40 um by 1 um pair with a 4 um by 2 um load and its 2.5 uA tail brought the spread to a standard deviation of 1.1 mV, but in the preset bench at slow it still read `above` wrong at T1 180 ns after the select change, because the larger gates slowed both the comparator and the 0.5 um second tree. A 10 uA tail and 1 um gates in the second tree fixed the speed, but the longer load then left the pair no headroom at T20 at slow (125 C, 1.14 V), where the trip point fell 6.9 mV below the midpoint. An 8 um by 1 um load of the same area holds the systematic offset within 0.44 mV and the spread at 1.15 mV.

## Ring and control window

The control window first ran from 0.30·vdd to 0.70·vdd, which put vreg near 0.44 V at T0, at the threshold voltage. There the ring crawled at 31 to 152 MHz at 125 C and stopped at −40 C at the typical and slow corners, and band 0 gained about 4 per volt. T0 was moved to 0.386·vdd (vreg 0.55 V at 1.14 V, 0.61 V at 1.26 V), sized from a check deck for band 0 under 270 MHz at the fast corner and 125 C and every band running at the slow corner and −40 C.

The ring bench first ran every band at both limits in one transient with a 20 ps largest step, and took about 20 minutes of CPU a corner. A step costs about 13 ms, 90 % of it in device evaluation, so the number of steps sets the time. The bench is now a plain deck that pauses one transient at the end of each window, sizes each window from the previous band's frequency and leaves the step to the truncation-error control.

With trtol = 1 the truncation-error control took 90 to 136 steps a period, and the bench would again have taken about 20 minutes. The default trtol gives 28 to 50 steps a period. At typical, band 5 to 7 at T31 read within 0.3 % of a run with a 20 ps largest step (36 to 52 steps a period), so the default stays, and the deck prints its fewest steps a period as steps_per_cycle_min. A check that failed the run below 50 steps a period was dropped for that reason.

Without a step ceiling, ngspice stopped with "timestep too small" at node ratio0 during start-up: at 144 ns at typical and 27 C with trtol = 3, at 135 ns at typical and −40 C with the default, at 284 ns after 10 fF wire loads were added to the logic inputs, and at 345 ns at the fast corner and −40 C with xmu = 0.4 as well. A 100 ps ceiling on the step, with xmu = 0.4 and 1e13 Ohm shunts, ran through.

A measure in the control block that finds no crossing leaves the vector of its previous run in place, so a stopped ring could have reported the last band's frequency. Each result must now lie inside its own window, and the run ends with exit code 1 otherwise. The first form of that check compared the first edge with the window start exactly, and failed a good run at the fast corner and −40 C, because the measure reports a crossing in the step that contains its start time. A 1 ns allowance now covers that, far less than the 40 ns between windows.

In the first runs of the plain ring deck the first window opened 300 ns after the start. The regulator only brings vreg up about 270 ns after the supply ramp begins, and later at the slow corner and −40 C, so band 0 at T0 was counted while vreg was still rising: 50 MHz at vreg 0.572 V at typical and −40 C, where every other band sat at 0.5875 V. A hand run of the same deck showed vreg settling after each vctrl step with a tail of about 60 ns, so band 0 at mid-window, counted 60 ns after the step down from T31, read vreg 11 mV high. A fixed wait of 450 ns was still short at the slow corner and −40 C (band 0 at 31 MHz with vreg 0.542 V against 0.558 V). The first window now opens once vreg lies above vctrl and two 60 ns means of it agree within 1.5 mV, and band 0 is counted 120 ns after the step to T31 and 150 ns after the step to mid-window.

The same run at typical and −40 C ended without figures at the 300 MHz lock point. Its second point was placed one Newton step on with the slope of band 0 between T0 and mid-window (11 per volt, inflated by the unsettled T0 point), the pair read 338 and 320 MHz, and 300 MHz lay 2.1 spacings outside it. The lock points now step on with the slope of the last measured pair until the target lies within half a spacing of the pair, and the run fails after five steps.

At the fast corner, 1.26 V and 125 C, band 0 counted 274 MHz at T0 (vreg 0.621 V), 1.6 % over the 270 MHz that leaves 10 % below the range limit. Moving T0 lower would also move the control window of the regulator, pump and loop-model benches, which are sized at 0.386·vdd, so band 0 got more capacitance instead. The bank of every ring node went from 225, 450 and 900 fF to 252, 504 and 1008 fF, which adds 189 fF a node to band 0 and nothing to band 7. The band frequencies at that corner fit an effective fixed load of 1.32 pF a node, which predicts 258 MHz for band 0. The same run then gave 257 MHz, and 249 MHz once the regulator of the frozen revision was merged (`signoff sim -j 1 signoff/reimon.toml ring --corner fast --at temp=125`).

With the taps on vref, band 0 of the old bank read 375 MHz at T12 at fast and 125 C, so 300 and 350 MHz had no band in the window. A fit of the band frequencies to the ring's own load (750 to 960 fF a node) gave a bank unit of 380 fF and a fixed load of 480 fF, but then band 7 at T20 at slow and 125 C ran 610 MHz against the 639 MHz predicted, because the wider switches' residual capacitance and the wire estimates added about 55 fF. A fixed load of 430 fF gives 631 MHz.

The ring bench read band 5 at T20 at fast and 125 C as 628 MHz against 680 MHz in the waveform, because ngspice placed the first rising edge of the window 0.24 ns early, at the window's start, where clk_out lay at zero. Each window is now counted from its second rising edge.

The ring bench first set the taps at their nominal voltages. vref follows the process by about ±8 %, so the corners' own taps lie elsewhere, and the count of targets in the window was taken at the wrong voltages. The bench now scales the taps by its own run's vref once the bias has settled. With the taps scaled and the closer upper taps, no target lacks a band at any corner or temperature end, and the nearest target lies 3.5 % inside its band's window (slow, 125 C, 550 MHz; commit 684f563).

The old output buffer added 3.7 ps of period jitter under the ripple with a clean vreg, and 2.9 ps with ideal tails, because its latch and driver chain slow down as vdd falls (−0.15 ps per mV). A level shifter with a chain of three inverters still gave 2.5 ps. A current-mirror level shifter with one driver stage gives 0.02 to 0.81 ps. Gating its pull-up from a second vreg inverter gave a 60 % duty cycle, gating it straight from ring0 fixed that, and a 5/2.5 um input inverter gave 44.3 % at slow and −40 C, which 10/4.5 um brought to 48.0 %. A 6 um shifter drew 0.6 mA (1.09 mA at fast with vreg at 1.0 V), and 3 um draws 0.29 mA.

## Measurements

`average_power` did not check its voltage argument. A voltage array holding nan returned nan instead of raising, and a voltage array of the wrong length raised numpy's plain `ValueError`. The voltage is now expanded to the time shape when it is a scalar and checked with the current by `_checked`.

Non-numeric input (text in a waveform or in the values given to `worst_abs`) raised numpy's plain `ValueError`, which a bench catching `MeasurementError` would not see. Conversion to float now goes through a new helper `_numeric`, which raises `MeasurementError`.

## Logic

The first trim target was set at 123/16 counts of rise per unit of N, from a hand estimate of the ring's gain. Against the plant's typical data that sat 3 % above code 8, so N = 8 trimmed to code 9. The target is now 119/16, the rise that code 8 gives when each ratio's chosen band and tap are charged on the plant, and every ratio trims to 7 or 8.

The logic bench's first plant measured each detector pulse from a start time kept within its own reference cycle. A pulse that crossed a cycle boundary then read about −20 ns, so `wide` stayed low and lock came at once whatever the phase error. Pulse times are now absolute, and a unit test holds a 1.5 ns pulse wide and a 0.5 ns pulse narrow.

The limit check first took the target's side from the interpolated count at the chosen tap. With the ring scaled so that band 0 at T0 lay 3 % above 300 MHz, the search extrapolated far below T12, predicted the target slightly above the chosen tap, and counted band 0 at T31, which passed. Only the trim then failed N = 6. The side now comes from the band's measured count at T16, and the failure cases check that the limit check is the one that fails.

The trim target then moved to 122/16 when the charge was cut to exactly 48 reference periods and the plant's taps were placed on vref, which is the mean rise that code 8 gives at the central lock points of the plant.

Once lock became a flip-flop, the bench's relock measure read 0 cycles at every ratio change, because lock falls on the edge after the write and the bench looked on the write's own edge. The case now waits for lock to fall first.

On the typical plant every tracking weight rounds to 16, since the plant's relative gain is nearly the same in every band, so the tracking cases could not tell a scaled shift from a common one. They now run at N = 12 on a plant variant whose relative gain falls 4 % a band, as the ring bench found between 300 and 600 MHz at the slow corner and −40 C.

## Loop model

The model's band sweep first counted from 60 ns after a 40 ns supply ramp. The regulator brings vreg up only about 120 ns after the ramp starts, so the first bands showed no edges and the run failed. The sweep now starts counting after 140 ns.

At T10 band 0 runs near 170 MHz at typical and 110 MHz at slow and 125 C, and a 12 ns count held too few falling edges for the chain sweep's duty cycle, which failed the run. At slow and 125 C band 0 reached only 267 MHz at T22, so 300 MHz lay above both taps. The sweep now runs at T14 and T26 and counts the low tap for 32 ns. The first band after the step between the taps read vreg 0.7 % low after 10 ns, so each tap settles for at least 8 ns after a band change and 18 ns after the tap step.

The divider bench's own deck, which runs every ratio with the prescaler, took about 3 minutes of CPU for one delay figure. The model runs N = 12 alone for three output cycles instead (about 30 s).

The regulator pole was first fitted to the phase taken relative to the 100 kHz point, whose own lag of 0.2 degrees made the pole 3 % high. The fit now uses the absolute phase and tan(lag)/f, which is flat for one pole and interpolates exactly.

A first estimate of the ring's impulse sensitivity function kicked ring0 with 24 charges of 1 fC, four periods apart, at a held vreg, and fitted the rising edges with one period and a step after each kick. A kick moved the phase by only about 0.002 rad, while the ring's period still drifted by 0.16 % over 60 periods as the chain settled, so the fitted steps held no shape of an ISF. The jitter estimate was withdrawn from the model bench. It needs a reference run without kicks (or a drift term) and larger kicks. The kick run took 6.5 minutes of CPU with the whole chain at 200 steps a cycle, and one .noise point of the whole chain with the ring nodes held took over a minute, so its noise runs need the ring and its buffer alone.

The model's first gain trim took the code whose measured current lay nearest the wanted one. A pump with its trim bits wired in reverse therefore still got the right current, and no model row could see the fault. The trim now runs the logic's arithmetic on the trial code's charge and the designed stage ratios, so such a pump gets the code that the logic would give it.

After the regulator changed, vreg came up about 220 ns after the start of the band sweep, and the sweep, which counted from 140 ns, found no edges in band 0 ("0 edges through 0.6 where 3 are needed"). Counting from 400 ns then failed at slow and −40 C, where vreg comes up near 370 ns. With the frozen ring, band 0 at T16 ran at 215 MHz at slow and 125 C, and a 12 ns count held two rising edges. The sweep now counts from 600 ns, T16 and T20 over 20 ns, at the band search's taps T12, T16 and T20. It runs the ring and its buffer with the divider's and prescaler's input inverters as loads, which changed no band frequency by more than 0.2 %. The sweep of 1.2 us then took 4.5 minutes, where 0.7 us with both cells had taken 5.5 minutes.

At fast and −40 C the limit check failed N = 6, because band 0 counts 197 at T0 against 192. The model ran that ratio on the kept band 4, whose lock point for 300 MHz lay far below T0, and the regulator run there returned a response inverted at low frequency, which stopped the bench. A failed ratio whose kept band locks off the tap string is now left out of the figures, and the failure is still counted.

The jitter runs were brought back with a reference run beside the kick run and kicks of 20 fC. Their first run held vreg through 10 Ohm, which dropped 36 mV under the ring's 3.6 mA, so the ring ran at 563 MHz instead of 603 MHz; the source now has 0.1 Ohm. The .noise runs had no AC value on their input source, so ngspice stopped before any noise was computed, which the first estimate had never reached.

The planted trim fault (the pump's trim bits reversed) was not caught in the sign-off runs of e40a81f and 136e638: the patched model at slow stopped on a failed ratio whose kept band locked above the lock window, where the regulator's response is no longer a low-pass, and signoff counts no catch from a crashed run. Such a ratio is now left out of the loop figures and still counts in cal_failed_ratios; the run of 75ae2ee caught the fault (Loop model, section Planted fault).

relock_drift (calibrated at one temperature end, relocked at the other) is still missed at the slow corner after three attempts. The second landing gave 3.60 us at slow and 5.30 us at fast, with ratios preset below the lock window at fast. With the string on vref, the new band bank and the flat/R pump reference, fast came to 1.92 us but slow rose to 4.02 us, because three ratios asked for more pump current at 125 C than code 15 gives and kept their reset codes. With the pump reference tracking the wanted current no ratio fails, and slow gave 3.34 us on the pump's own branch (7e6f08a) and 3.50 us in the sign-off run of 181d978, where typical gave 2.62 us and fast 2.34 us. The worst changes start from presets 12 to 25 mV off their lock point, where the model's common tap shift leaves the stored taps. The fourth attempt built the tracker's comparison against half-step points, the shift scaled for each ratio by its own gain count, and relock counted as the logic closes the loop (22 cycles from the write, the preset's residual, the divider's restart phase). It gave 3.04 us at typical and 3.96 us at slow with the comparator's offset bound of 4 mV, and 3.80 us at slow with a bound of 3 mV. The worst changes start 24 to 28 mV off their lock point. The lock points of different bands do not drift by a common share of frequency (at slow from 125 to −40 C the ratios that keep their band move two taps down, while a ratio that changes band moves the other way), so a weight from the gain count alone sends some ratios the wrong way, and a running ratio within the offset of a half-step point can move one tap more than it should. relock_supply, built in the same change, misses at slow (3.54 us) for the same reason, the supply moving the lock points of bands 4 and 7 in opposite directions.

## Lock window, ripple and spur benches

The first lock window had the drain and gate of its two transmission gates swapped in the netlist, so the master and slave nodes sat near mid-rail and `wide` never moved. The lines now read drain, gate, source.

Its first sizing, with two inverters between the delay node and the master, put the threshold near 0.75 ns at typical, 1.05 ns at slow and 0.57 ns at fast, over the 1.0 ns limit at slow. One inverter there brought it to 0.72, 0.95 and 0.52 ns. Two inverters more in the sampling clock gave 0.62, 0.90 and 0.47 ns, and a stronger driver into twice the resistance and half the capacitance gave 0.57, 0.80 and 0.42 ns, so both moved the threshold without narrowing its spread and were dropped. About half of the threshold is gate delay, which is why it spreads further than the passives alone (about ±20 %).

The first lock-window deck walked the phase error in 50 ps steps at the 50 MHz reference rate with a 10 ps largest step, and took 380 s of CPU at typical. With a 100 ps largest step the pulse widths came out up to 50 ps off. The deck now runs the reference at 100 MHz in 100 ps steps with a 40 ps largest step, in about 60 s.

Band search first counted every band at T8 and T23 and interpolated in log frequency between them. For 300 MHz at typical it kept T16 in band 2, where the ring ran at 356 MHz, because the ring's frequency is far from exponential across the window. Counting at T12 and T19, about the window's middle, fixed it. Band 0 at T8 also gave fewer than three edges in a 16 ns window.

The first jitter run began its window at 150 ns. The bias starts near 110 ns and vreg settles by about 190 ns, so the periods drifted through the window and read 113 ps peak to peak at 300 MHz. The window now opens at 200 ns.

At the slow corner the bias starts near 210 ns and vreg overshoots and settles by about 360 ns, so the first spur runs counted the first bands while the chain was still starting. Band 0 gave no count at T12, the gain run found no edges in its first window, and all eight mismatch samples failed with "band 7 stops near T17". Band search now opens its first window at 400 ns and fails the run when vreg still moves by 5 mV or more in the 40 ns before it. The ripple window opens at the same time.

The ripple bench misses period jitter at typical (60.5 ps at 300 MHz) and at slow (66.9 ps), against 20 ps. vreg keeps 5 to 7 mV pp of the 60 mV pp supply ripple, 19 to 21 dB of rejection with the ring running, where the regulator's ac analysis gives at least 30 dB at typical. No fix is in place, and the cause of the gap between the two benches has not been found.

At fast the ripple bench gives no figure. Band 0 runs at 466 MHz at T12, so 300 MHz lies near T2, below the lock window (T8 to T23), and band search fails. No fix is in place.

The first spur run stepped the feedback offset by 30 ps and measured the second and third cycles of each block. vctrl settles with R·C2 (about 13 ns) after a step, so about a fifth of the step in vctrl's tone (30 to 40 µV) was still present at the start of the measured cycles, against a result near 1.5 µV. The offsets are now 20 ps apart and each block has two settling cycles.

The corner benches' band search first opened its first window at 400 ns. In the sign-off run at slow, mismatch sample 4 of the spur bench still had vreg moving by 8.1 mV in the 40 ns before it, so the start check failed the run and the spur row had no figure for that sample. The first window now opens after the bias block's own settling time of 1 us, as in the loop bench. This was not yet run again.

The ripple bench ran each point at the tap that band search kept, whose frequency can lie half a tap (about 2.5 %) from the target, and at fast it once ran a 300 MHz point at 233.6 MHz, placed at T1 by extrapolation. Each point now runs at the lock vctrl interpolated from counts at the taps beside the kept one, and a point more than 2 % from its target fails the run.

The ripple bench runs the typical, slow and fast corners at their own temperatures only, and the oscillator chain without the charge pump. Its row read met, the README and the datasheet gave it as met and the corner document as met at every corner, while it fails at slow transistors, 1.14 V, −40 C and at slow transistors with low passives (review of the third landing, T1), and the pump's output on vctrl carries part of the supply ripple onto it, which the chain leaves out. The three documents now say both beside the figure, and the pending list names the crossings (period_jitter_crossings). The repair and a ripple run of the whole macro are not built.

## Monitor

The first counter started its first window at the release of rst_n and ended it on a snapshot that trailed the boundary by two reference cycles, so the first window after reset was two cycles short and read 190 instead of 192 at 300 MHz in an RTL run. The window is now held for three cycles after reset, as abort holds it, and the first window reads 192.

The first bench deck drove the ring nodes with trapezoid pulses whose edges took a sixth of a period. The end of one node's rise then fell on the start of another node's fall, and the two breakpoints, a rounding error apart, drove ngspice to steps of 1e-16 s. Without the counter, 400 ns at 300 MHz took 54 s of CPU. Smooth tanh drives set no breakpoints, and the same stretch took 20 s.

ngspice lowers trtol from 7 to 1 as soon as the deck holds an XSPICE device, which cut the time step of the whole analog deck. The bench sets `xtrtol=7` before the run.

At the fast corner ngspice stopped the 600 MHz deck at 1.90 us with "timestep too small" at ring0, the step having fallen to 8e-23 s. With xmu = 0.4 and 1e13 Ohm shunts, as in the ring bench, the same deck ran through and read 384, but the 300 MHz deck, which had run through with plain trap, then stopped at 439 ns at vreg. Hand runs of that deck without the counter and the bridges still stopped, as they did with gear, KLU, itl4 = 50 or gmin = 1e-10. Two runs with an ideal resistor in place of outbuf's rppd from vreg to ref (xr1) ran past the stall, but so did runs that changed only the vreg source resistance, so the cause is not pinned down beyond a Newton stall whose time moves with the time grid. A rerun of a stalled deck inside one bench run would still void that run, because signoff voids a run on any ngspice error. The bench therefore keeps plain trap for every deck except the fast 600 MHz deck, which runs with the ring bench's options. Both fast decks then run through, and each reproduces its count exactly.

## Run time

The project's CI run on the previous revision took 6,900 s against a bound of 60 minutes. Every counting run began with a supply ramp and waited out the bias block's 1 us start-up before its first window (the loop bench's band search ran 1.24 us of the chain, 11.5 minutes under the load of an earlier sign-off run), the ring bench and the loop bench's fit carried the divider and prescaler, which cost more than half of each run, and the model measured its temperature ends one after the other. The counting runs (band search, the model's band sweep, the ripple runs and the loop bench's search, regulator and settling runs) now start from their DC operating point with the supply up, ring0 held low so that the ring starts at once, and count from 150 ns; the counting decks and the ring bench load the buffer with the divider's and prescaler's input stages; the fit takes the divider's delay from its own short run; and the model measures the temperature ends in threads beside the corner's own blocks. The ring bench keeps its start from a supply ramp, which the review asks of it. In the sign-off run after these changes the spec check took 52 minutes instead of 82, and the whole run about 70, still over the bound: the loop bench's corners (24 to 28 minutes) start only after every bench ahead of them in the row order has had its run, and the planted trim fault runs the model again at every corner.

Started from its operating point, the ripple deck at 600 MHz and typical found no operating point ("Transient op failed, timestep too small"), and a copy of the ring deck started the same way failed at typical and 125 C. The divider's and prescaler's flip-flops have no single DC solution with their clock at rest. With the divider held in restart the ripple deck converged, and the ring deck converged once the divider was replaced by its input stage, or once the divider's and prescaler's flip-flop outputs were held low in the operating point. The counting decks now use the input stages, and the ripple deck, which keeps both counters for their supply current, holds their flip-flop outputs low and the divider in restart for its first 2 ns.

Counting from the operating point moved the model's band curves at fast: band 0 at T16 now reads 558 MHz at vreg 0.862 V, as the loop bench's search reads it, where the earlier sweep, which came to T16 from T12 within 28 ns, read 543 MHz at 0.853 V. With the settled counts band search at fast and −40 C keeps band 5 for N = 6, whose count at T0 lies above the target, so that ratio's calibration fails and its relock from the reset codes takes 5.94 us. The row relock is missed at fast and stands on the pending list with model_calibration; the band choice below the lock window at fast is the open finding lock_window_fast_band0.

In a sign-off run made while other benches ran on the same machine, the ripple bench hit its 20-minute limit at every corner: its 600 MHz run, at 200 steps a ring period and after the 300 MHz run, had not finished. The two runs now go side by side at 100 steps a period, and the limit is 30 minutes; the spur bench's limit went from 8 to 15 minutes, since its samples took up to 11 minutes under the same load.

The sign-off run of 66e084f in a fresh clone took about 50 minutes, the spec check 2,096 s of it and the faults 593 s. signoff hands the benches out eight at a time in the order of the locked rows, so the loop bench, sixth in that order, started 15.7 minutes in, once ring, ripple, model, the spur bench's eight samples and the monitor had all been handed out, and its corners ran 16 to 19 minutes. Each ngspice run of a command bench now logs its own CPU time (from wait4), which showed where the time went:

- The model's band sweep was bound by its largest time step: at 20 ps it accepted 59,751 time points over 1.19 us, and 93 % of its CPU went to loading the device models. The sweep now runs in four parts (T0; T12; T16 and T20; T31) with a largest step of 40 ps at T0 and 25 ps at T12. Run by hand at typical, counts at 40 ps against 20 ps moved by under 0.013 % at T0 and by up to 0.1 % at T12; at fast and −40 C, T0 at 80 ps against 40 ps moved by up to 0.1 % and saved only a quarter of the run, so T0 stays at 40 ps.
- The split showed that the old sweep counted T31 too early: T31 followed T20 in one run, and band 0 there was counted 20 ns after the tap step. It read 541.4 MHz at typical in the sign-off run of 66e084f, against 580.2 MHz from the run that now starts at T31 (run by hand), and bands 1 to 7 read 0.65 % to 0.06 % low. T20 after T16, a step of 48 mV, reads the same either way, and the model's figures at typical moved by under 0.1 % (bw_max 1.8759 against 1.8753 MHz, the others equal).
- The operating points of the pump sweep (32 biases) and of the whole-macro runs of the loop bench came only from source stepping, after dynamic and true gmin stepping had both failed. Going straight to source stepping (`gminsteps=0`) cut the pump sweep at fast and 125 C from 131 s to 29 s of CPU, and it held in the sign-off run at every corner and temperature end, so the pump sweep keeps it. It cut the loop bench's start run at typical from 161 s to 61 s, but in the next sign-off run source stepping alone failed at slow ("Transient op failed, timestep too small"), where gmin stepping had found the operating point, so the whole-macro runs went back to ngspice's default order. A pump sweep at 0.02 vdd steps in place of 0.01 saved nothing (60 s against 57 to 69 s), so the steps stay.
- The ripple runs carried the divider and prescaler, whose flip-flops cost more than half of a chain run. They now run with the counters' input stages as the buffer's loads, as the counting runs do. Run by hand at typical, the period jitter read 49.9 ps at 300 MHz and 23.9 ps at 600 MHz, against 52.1 and 23.8 ps with the counters in the sign-off run of 66e084f, and the two runs took 37 and 68 s of CPU.
- The monitor's two runs (241 and 380 s of CPU at typical) now go side by side, as do the model's pump, divider and band runs, the spur bench's filter run beside its band search, and the loop bench's comparison with the model beside its transistor run, which no longer repeats the regulator run of the calibration.
- The settling window went from 2.4 to 2.0 us: in that sign-off run the loop settled within 0.9, 0.7 and 1.4 us at typical, slow and fast, so the last 20 cycles still start 0.2 us after the slowest settling. The settling run at typical then took 388 s of CPU.

The sign-off run of revision c7ec3b4, with these changes and going straight to source stepping in the whole-macro runs too, took 41 minutes (spec check 1,742 s, faults 668 s) and failed on the loop bench at slow, where source stepping alone found no operating point. With the runs of one bench capped at four ngspice processes at once and the whole-macro runs back on ngspice's own steps, the sign-off run of revision 1ed96f8 in a fresh clone with an empty HOME took 35.5 minutes: the spec check 1,659 s, with the loop corners starting 11.2 to 12.8 minutes in and running 12.7 to 15.7 minutes, and the faults 429 s.

The model's band sweep, first split into runs that each stop at their last window, failed with "window 1.458e-06 s to 1.478e-06 s outside the waveform": the stop time, a sum of window lengths, came out a rounding error short of the last window's end. Each run now goes a nanosecond past its last window.

The loop bench's settling run was tried with reltol = 1e-3 in place of 1e-4 at typical, run by hand: it took 406 s of CPU against 556 s, but the mean phase error over the last 20 cycles moved from −23 ps to +83 ps, so reltol stays at 1e-4.

The planted trim fault's model run at fast failed in CI with "regulator response lags by 271.0 degrees at 300 MHz, not as a low-pass". Rerun by hand, the regulator's ac response at N = 6 (band 1 at T2, 125 C) led by 0.03 degrees at one frequency above 300 kHz, a ripple of the ac result, and the pole fit refused any lead there; the message quoted the lag at the top frequency instead. The fit now refuses a lag at 3 MHz outside 0 to 90 degrees or a lead of over 10 degrees above 300 kHz, and says which.

## Layout of vco_core

The schematic's decoupling was 16 units of 100 x 100 um. The kit's extra rule deck limits one MIM device to 5625 um² (MIM.g), so a 10,000 um² unit cannot be drawn. The decoupling is now 32 units of 100 x 50 um, the same 240 pF of area, whose larger perimeter adds about 0.13 pF at the model's 0.04 fF/um.

The first drawn core, checked with the kit's three DRC runs as signoff runs them, had five kinds of error:

- Cnt.d and Cnt.g: the gate's poly strap ended at the first and last fingers' edges, so their contacts had no poly enclosure beyond the finger (0.13 um fingers are narrower than a contact). The strap now runs 0.16 um past the outer fingers' centres.
- M2.b: the pass device's source strap and its extension to the vdd bar left a 10 nm notch. The extension now overlaps the strap.
- M1.d: the pull-up's drain strip with its via pad came to about 0.05 um² of Metal1 against the 0.09 um² minimum. A Metal1 pad now covers the strip's via.
- M2.d: 107 Metal1 to Metal3 via stacks left isolated 0.058 um² Metal2 pads against the 0.144 um² minimum. Every such stack now has a 0.4 um square of Metal2.
- LU.a: the pass device's rows, 19.4 um long, had a tap at one end only, which left their far ends more than 20 um from an NWell tie. Each row now has a tap at both ends.

The second version passed DRC and LVS (75 devices and 10 ports) with `signoff run signoff/vco_core.toml --only drc,lvs,pex`.

The first core bench counted ten periods of clk_out between 4 and 14 ns, which needs a ring above 1 GHz. In the first whole run of the drawn core's configuration the top band at slow and 125 C gave no eleventh edge, and the row had no figure there. The bench now runs to 18 ns and counts eight periods, which a ring down to 570 MHz gives.

With the decoupling drawn as 32 units of 100 x 50 um in place of 16 of 100 x 100 um, the sign-off run of 35a6e39 failed the loop bench at slow: the whole macro's operating point failed dynamic and true gmin stepping and source stepping, where the run of 1ed96f8 had found it by dynamic gmin stepping. The `.ic` values of the two runs differed in the sixth digit, so the operating point was on the edge. Run by hand on that run's start decks, rshunt = 1e12 alone, more iterations (itl1 = 1000) and source stepping alone failed again, and xmu = 0.4 with 1e13 Ohm shunts, the ring bench's options, found it by dynamic gmin stepping at every corner. The whole-macro runs now use those options.

With those options the sign-off run of e2187ed in a fresh clone with an empty HOME took 23 minutes: the drawn core's configuration under a minute, the spec check 1,001 s and the faults 304 s. Every whole-macro operating point came from dynamic gmin stepping, and the two passes of the transistor run took 126 to 196 s of CPU for the second pass.

Magic's netlist of the drawn core holds one transistor for each finger. `layout/merge_fingers.py` merges the parallel fingers and keeps every extracted capacitor. Merged into one device of ng fingers, the core ran 9.6 % faster than Magic's netlist (1523 against 1389 MHz at typical and −40 C), because the kit's model divides the outer fringe capacitance by ng, so a multi-finger device carries it once where Magic's fingers carry it each. Kept as m single fingers, the merged netlist matched Magic's f_top_mhz within 0.002 % at typical at both temperature ends, in 4.6 and 7.1 s of CPU against 32 s (single hand runs while other jobs loaded the machine). Whether the drawn ring follows the fingers' fringe or the multi-finger model is not settled, so the extracted core's figures may read the ring up to about 9 % slow.

The first run of the regulator bench on the merged netlist in the models configuration stopped at both temperature ends with "no such device or model name n.xvco.xpass.nsg13_lv_pmos", because the merged devices kept the name of their first finger in Magic's netlist (X1 for the pass device), and the bench reads the pass device's headroom by name. The merge now takes each device's name, drain and source from the schematic device on the same nets, and refuses a device that has no such match or two.

## Logic power through the flow

The first run of the flow bench (c679678), on the logic with a store of every band count and no clock gating, drew 3.61 mW against 1 mW. Its 1,006 flip-flops were clocked every reference cycle, and their clock pins took 2.75 mW with the calibration idle, so the calibration's own activity added only 0.1 mW. The clock tree, first built of sg13g2_buf_4 with dummy loads (1.09 mW in hand runs of the clock-tree step), now uses sg13g2_buf_1 and sg13g2_buf_2 without dummy loads (0.75 mW).

The second run (4bfff14) gated the calibration's datapath and the weight divider through sg13g2_lgcp_1 and drew 1.60 mW, 1.37 mW of it while running: about 360 flip-flops of the stored codes, the sequencer and the bus registers were still clocked every cycle. The third (ccbcaa7) gates those groups too, leaving 110 flip-flops on clk_ref and the monitor's 23 on mon_clk, and draws 0.840 mW while calibrating and 0.606 mW while running.

The band search that keeps only each ratio's best pair was first built as one search per ratio that counted the bands again for each. It saved about 155 flip-flops but took about 3.5 times as long, and the calibration case then chose T16 over T17 at N = 9, where the two lie within a count of the half-step bound (T17 inside by 0.17 counts, T16 outside by 0.43), so one count's difference in window phase moved the choice. The search now sweeps every ratio over each band while the next band is counted, keeps the scan's timing, and stores the same pairs as the store of every count.

## Settling run closed by the logic at slow

In CI's run of 6fa1c12 the loop bench's settling run at slow, now closed by the co-simulated logic, stopped on a time step too small in the filter's resistor 3.2 us after the release (11.2 us into the run). The cause was not traced further. The bench's repeat with a 100 ps step, built for such stops at the detector's nodes at fast, ran through (1494 s of CPU), but it reruns the logic's whole 7.8 us start-up, so the slow corner set CI's wall time. A repeat that resumes from the stop, or a run that brings the transistor blocks in at the release, is not built.

## CI past its 120 minutes

CI's run of 778fa84, alone on a machine of 8 Xeon cores at 2.0 GHz, took 216 minutes and 954 minutes of CPU, and the same work on ccc5575 did not finish in CI's 120 minutes. On that machine the divider bench, whose decks and cells had not changed since e431c90, took 2.2 times the ngspice CPU of CI's run of e431c90, the ripple and pfdcp benches 1.5 and 1.6 times, and the loop bench 3.3 times, because its settling runs now carried the logic. Two things set the time. The logic's settling run takes 50 to 64 minutes of CPU a corner, mostly for the logic's 390-cycle start-up on the transistor blocks. At slow that run stopped at 11.2 us and was repeated whole, so the slow loop bench ran 140 minutes. The planted trim fault then reran the model at three corners, about 130 minutes of CPU and 47 minutes of wall time after the spec stage. A larger largest step does not help the logic's run much. In hand runs of its deck at typical, 400 ps in place of 200 ps took 28 % less CPU over the start-up's first 1.5 us, but only 3 % less over the first microsecond after a release, where the detector's and pump's edges set the steps.

The loop bench now closes its settling run by the bench's sources at every corner, as it did before 6fa1c12. That run gives the lock rows, the model's agreement and the transistor run's start. The trim fault is now caught by the pump bench's row pump_step. The logic's run was first kept at typical beside the bench's own settling run (848f5bb). In CI's run of that revision the spec stage was still running after 70 minutes, with the logic's run about half done, and CI was stopped there. The logic's run is therefore made by request only (`make loop-logic`).


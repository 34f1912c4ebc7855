# Loop bench

The loop bench (`benches/loop.py`, bench `loop`) closes the Reimon loop at N = 12 and 600 MHz at its corner. Every leaf cell is listed in its `cell` key, so signoff hands it the corner's models and netlists, and the bench measures everything it needs at that corner itself. The whole transistor loop from the preset takes over 30 minutes of CPU a corner, so the bench uses the specification's two-run method: a settling run in which only the ring, output buffer and dividers are a fitted behavioural cell, then ten reference cycles of the whole transistor macro started in lock.

## Calibration

Four short runs give the preset codes, much as the logic's calibration will.

| Run | Cells | What it gives |
|---|---|---|
| search | bias, regulator, vco_core, outbuf with the divider's and prescaler's input stages as its loads; vctrl at T16 from a source through 9 kOhm | every band's frequency at the middle tap; the band nearest 600 MHz is taken |
| fit | vco_core with its pass device held off, outbuf, divider and prescaler with the wire loads of their nets, as `analog/pll.sp` instantiates them, 100 fF on clk_out and 5 fF on mon_clk; vreg from a source through 10 Ohm | the chosen band's frequency and the ring's supply current at seven vreg levels 30 mV apart around the expected lock point |
| divider | the divider at N = 12 from a 600 MHz clock through 200 Ohm, the PFD as its load (the model's own divider run) | the divider's clock-to-output delay |
| regulator | bias, regulator, pass device and decoupling, the fitted ring current as the load; vctrl stepped over T6 to T26 | vreg at each tap |
| pump | a bias and pump copy for every code and direction on one vctrl, swept in DC (the model's own pump run) | the up current of every code at the preset tap |

The search, fit and regulator runs start from their DC operating point with the supply up, so the bias and the regulator begin at their working point instead of taking the bias block's 1 us start-up; the search holds ring0 low in that operating point so that the ring starts at once, and counts from 150 ns, after vreg has recovered from the ring's load step (the run fails if vreg still moves by 5 mV in the 40 ns before). The ring bench keeps the start from a supply ramp, so the start-up itself is still run at every corner.

The fit stands for the ring of the transistor run, so it counts the ring as that run does. It starts from an operating point with ring0 and the divider's and prescaler's flip-flop outputs held low, and it uses the transistor run's options (reltol 1e-3, xmu 0.4) and its 33 ps largest step. Hand-run copies of the fit deck at typical showed why. From a supply ramp the band bank's switch nodes were still settling 300 ns later, and the ring read about 0.26 % slow. The transistor run's options read the ring 0.36 % faster than reltol 1e-4 with xmu 0.5 and a 24 ps step. The macro's 3 fF on each ring node slow it by 0.19 %. Together these made the macro's ring in the transistor run about 0.45 % faster than the fitted oscillator at the same vreg (Design review, S22). The fit leaves out the detector's input on fb and the regulator on gate and vreg, none of which loads the ring. With this fit the transistor run's ring ran within 0.05 % of the fitted oscillator at the same vreg at typical, slow and fast (start_fit_error_signed_pct −0.041, −0.054 and −0.046 %), and the phase error of its ten cycles fell from +500 ps to +51, +65 and +131 ps without crossing zero. The preset tap is the tap nearest the point where the chosen band reaches 600 MHz, interpolated over the regulator curve, and the gain from vctrl is taken there. The pump code is the one whose current is nearest the first-cut target Icp = (2π·0.55 MHz)²·N·C1/Kvco.

## Settling runs

The pfd, chargepump, loopfilter, bias and regulator are transistors, and so are vco_core's pass device, vreg decoupling and their wire loads, which the bench reads out of vco_core in the corner's netlist, because they are the regulator's output stage and its dominant pole. The pump drives vctrl through the same 0 V current probe as in the transistor run. The rest of the macro (`analog/pll.sp`) is replaced by one behavioural cell, written into the deck with the fit run's table in its comments. Its phase, counted in feedback cycles, integrates f(vreg)/N while restart is low. Its output is high for two of every N ring cycles, lags by the fitted divider delay, and drives fb through 500 Ohm. It draws the fitted ring current from vreg. Apart from this cell and the current probe, which holds 0 V, the run has no ideal element between the blocks.

Two runs share this deck in the sign-off run and go side by side. They take the logic's outputs from the bench's sources (1 kOhm and 100 ps edges, as the logic's output cells) and leave out the logic's start-up. They start from their DC operating point with the preset on. The preset opens four reference cycles before rst is released, 5 ns before the first reference edge after 200 ns. restart is released so that the first feedback edge follows that reference edge by 2 ns. Each run goes on for 2.6 us after the release with a 200 ps largest step (100 steps a reference cycle).

- The settling run presets the calibrated tap. Its lock figures are the ones the rows judge at every corner. The model's agreement is taken against it, and its last 20 cycles give the transistor run its start.
- The frequency-step run presets the tap next to the calibrated one, on the side away from the lock point. It starts one to one and a half taps off the lock point (a frequency step of about 5 %) with the same 2 ns phase error. It gives the model comparison below and is not judged on lock.

A third run, closed by the co-simulated logic, goes beside them by request: `make loop-logic CORNER=typical` (REIMON_LOGIC_SETTLING=1). It is not part of the sign-off run. Its 390-cycle start-up on the transistor blocks took 50 to 64 minutes of CPU a corner on CI's machine in CI's run of 778fa84, where the slow corner's run stopped at 11.2 us and was repeated whole, and with this run at every corner CI ran past its 120 minutes. With it at typical alone, CI's run of 848f5bb was still in its spec stage after 70 minutes, with that run about half done (Measurement document, section CI on the 2.0 GHz machine). Its figures carry the prefix logic_.

The logic is the synthesised reimon_logic, co-simulated in Icarus through d_cosim. In its run folder the bench maps the Makefile's logic sources onto the kit's standard cells of the corner's process with Yosys (flattened, no latches, the hand-placed sg13g2_lgcp_1 kept, about 7,900 cells at typical) and compiles the netlist with the kit's Verilog cell models, whose delays are zero. The logic's inputs pass through adc_bridge at vdd/2. Its outputs drive the macro through dac_bridge with 100 ps edges and 1 kOhm, which stand for its output cells. The bridges and the co-simulation each take 1 ps of delay. band and ratio end on digital nodes, because the fitted cell stands for one band at N = 12, and the bench checks their values at closure. mon_clk is made by the bench from the fitted band's frequency over 8 at the run's vreg, with a ring's rounded edges and a phase that restart does not hold. The monitor is not under test here, but a static mon_clk would read as a stalled count and hold lock low.

The logic's run follows normal operation from reset, starting from its DC operating point with the logic in reset and the macro off. rst_n is released at 30 ns. On the fifth, sixth and seventh reference edges the bus writes the CODES register of N = 12 with the calibrated band, tap and trim, then RATIO = 12, then CONTROL with enable and skip_calibration. From the enabling write to the edge on which restart falls the start-up takes 390 reference cycles: bias, the tap lead, the soft start from T0 to T16, the 16-cycle preset at the written tap and four cycles with the loop open (Logic, sections Start-up and Loop closure and ratio change). rst falls on the next falling edge of the reference, and the lock detector judges the loop from the lock-window cell's `wide`. The fitted cell's phase starts one feedback cycle and 2 ns, less its divider delay, behind its edge, so that a ring at the target would meet the first reference edge after the release 2 ns late. Its output stays low while the phase lies more than half a cycle behind, so it gives no edge before that. The release is read from the run as rst's fall through vdd/2, and the first phase error as the first pair of edges after it.

The logic's run goes on for 3.6 us after the release with the same 200 ps largest step. Its lock figures come from its first 2.6 us and the logic's lock from the whole run, because lock follows the last wide comparison by 67 cycles. The bench fails when the logic closes the loop on other codes than those written, raises cal_error, releases rst later than its start-up count gives, or never declares lock.

In every run the phase error is the feedback edge time less the reference edge time at the PFD inputs at vdd/2, with edges paired by count from the release of rst, as the detector pairs them. At fast a settling run has stopped on a time step too small at the detector's rst or ref node, at a time that moves with the fitted oscillator, while the same deck with a 100 ps step ran through. A run that stops this way is therefore repeated once with a 100 ps step, and the bench's log says so.

## Transistor run

The whole macro, with a 0 V current probe between the pump's output and vctrl in the bench's copy of the macro, starts from an operating point with the supply up. In that operating point every cap_cmim unit of C1 and C2 is held at the settled plate voltage of the settling run on both of its nodes, and so are the preset buffer's output and sense nets. Every grounded cap_cmim of the pump and the regulator, and every net of the bias block and the regulator, is held at its voltage over the settling run's last 20 cycles, because the pump's replica capacitor would otherwise take over a microsecond to settle and the bias line several hundred nanoseconds. ring0 is held low, so the ring starts from an unbalanced state. The preset is off, and the pump sees no pulse while rst is high. restart is released at 50 ns.

A first pass runs to the first feedback edge after the restart. The second pass, identical up to the PFD's release, delays the reference so that its edge comes 500 ps before that feedback edge, releases rst 5 ns earlier, and runs eleven reference edges with a 33 ps largest step (50 steps a cycle at 600 MHz). From the ten cycles it gives the count errors (feedback periods more than 1 % off the reference period), the correction-sign errors (cycles with over 50 ps of error whose net pump charge, integrated over 8 ns either side of the pair, does not oppose the error; fewer than five such cycles fail the run) and the supply power.

The bench reads the cells it rebuilds (the supply stage of vco_core, the filter's capacitors, the pump's and regulator's grounded capacitors) from the corner's netlist, and builds its variants of the macro from `analog/pll.sp` by instance name, so a changed cell or macro changes the bench's decks too, and a missing instance or net fails the run. `tests/test_macro.py` checks that parsing on a small netlist in `tests/cases/cells.spice`.

## Figures

| Figure | Run | Meaning |
|---|---|---|
| phase_error_ps | settling | largest error over the last 20 reference cycles (rows lock_typical, lock) |
| phase_error_initial_ps | settling | first error the detector sees |
| settle_us | settling | time from the first comparison to the first after which every error stays under 100 ps |
| vctrl_v, plate_v, headroom_v | settling | vctrl, C1 plate and vdd − vreg over the last 20 cycles |
| vreg_ratio_settling, vreg_ratio_transistor | both | vreg/vctrl at lock; their difference is vreg_ratio_difference_pct (row loop_vreg_agreement, at most 0.5 %) |
| count_errors | transistor | row lock_count |
| correction_sign_errors, judged_cycles | transistor | row lock_correction, and the cycles it judged |
| transistor_error_initial_ps | transistor | first error of the ten cycles |
| start_frequency_error_pct | transistor | absolute mean frequency error of the ten feedback periods against N·fref (row loop_start_frequency, at most 0.2 %), signed as start_frequency_error_signed_pct, positive when the feedback runs fast; it includes the loop's own pull-in of the 500 ps start, 0.20 to 0.24 % at typical, slow and fast |
| start_fit_error_pct | transistor | absolute mean of each cycle's feedback frequency against the fitted oscillator's at that cycle's mean vreg, so the loop's own pull on vreg drops out (row loop_start_fit, at most 0.2 %), signed as start_fit_error_signed_pct |
| model_error_pct | settling run and the model | row model_agreement, see the model document |
| peak_error_pct | frequency-step run and the model | row model_peak, see the model document |
| frequency_step_tap, frequency_step_peak_ps, frequency_step_model_peak_ps | frequency-step run and the model | the preset tap of the frequency-step run, and the largest phase error of the run and of the model |
| frequency_step_error_pct | frequency-step run and the model | largest difference of the two responses over the run, in percent of the run's largest error (row model_step_shape, at most 20 %) |
| vctrl_start_v | transistor | vctrl when rst is released |
| power_mw | transistor | supply power over the ten cycles, with the prescaler running and 100 fF on clk_out (row power) |
| band, tap, trim, kvco_ghz_per_v, icp_ua | calibration | preset codes, gain from vctrl and the chosen pump current |
| logic_phase_error_ps | the logic's run | largest error over the last 20 reference cycles of its window |
| logic_phase_error_initial_ps, logic_settle_us, logic_vctrl_v, logic_plate_v, logic_headroom_v, logic_vreg_ratio | the logic's run | the settling run's figures of the same names, from the logic's run |
| logic_lock_us | the logic's run | time from rst's release to the logic's lock |
| logic_lock_cycles | the logic's run | reference cycles from the edge on which restart fell to the edge on which lock rose |
| logic_write_lock_us | the logic's run | time from the enabling write to lock, start-up included |
| logic_start_cycles | the logic's run | reference cycles from the enabling write to the edge on which restart fell |
| logic_lock_losses | the logic's run | falls of lock after it first rose, within the run |

The logic's figures are printed only by `make loop-logic`.

## Whole loop

`make whole-loop` sets REIMON_WHOLE_LOOP=1 and runs the whole transistor macro from the preset instead of the two runs, after the same calibration. It closes the loop from the bench's own sources for the logic's outputs, with rst released 5 ns before the first reference edge after 1.2 us and the preset four cycles before that, and the transistor divider's first edge follows the Nth ring edge after restart, so it lands within one ring period of 2 ns late. It prints the settling run's lock figures and the power.

## Ratio change

`make ratio-change` sets REIMON_RATIO_CHANGE=1 and runs one ratio change on the whole transistor macro (`benches/ratio_change.py`), after the model's own block runs at the corner. The loop bench's wall limit of 420 minutes holds this run, which took 58 minutes on a shared machine. signoff then reports the bench's lock rows as not measured, since the run prints none of their figures, and `make` returns an error.

The stored codes of every ratio come from the model's calibration on those block runs (Loop model, section Calibration), since the loop bench's own calibration covers N = 12 alone and picks its pump code by the first-cut target rather than by the logic's gain trim. The model's relock (Loop model, section Relock) is worked out for every change between ratios stored on different bands, with the model bench's own function, and the change with the longest relock is run. The preset erases the old ratio's state long before closure, so the model's relock into a ratio is the same from every old ratio, and among equal relocks the widest band step is taken.

The old ratio starts in lock as the transistor run does. The run starts from an operating point with ring0 held low and both filter nodes held at a set vctrl. The slow nets of the bias, the regulator and the idle pump are held at their operating point at that vctrl with the ring as a linear load on vreg, as in the model's regulator run. A first pass counts the ring from 60 to 100 ns, once vreg has settled from the operating point, and moves vctrl by the band curve's gain while the ring lies more than 0.2 % off N·fref (at most twice). It then finds the first feedback edge after the divider's restart at 100 ns. The second pass places a reference edge on that feedback edge, releases rst 5 ns before it and lets five comparisons pass before the write.

The logic's outputs follow the sequencer from the write's clock edge (Logic, section Loop closure and ratio change), as bench sources through 1 kOhm with 100 ps edges that start at the reference edge's mid-swing.

| Reference cycle after the write | Change |
|---|---|
| 0 | restart high |
| 0.5 | rst high |
| 1 | ratio, band, tap_sel and trim of the new ratio, preset high |
| 17 | preset low |
| 22 | restart low (closure) |
| 22.5 | rst low |

The run goes on for the specification's 3 us relock limit after the write and 20 more reference cycles, with a largest step of 50 a ring cycle of the faster ratio. Relock is counted as the model counts it. The comparisons are paired by count from the release of rst, a comparison's time is its later edge, and relock is the time from the write to the first comparison after the last one at or over 100 ps, with at least 20 comparisons after it. Beside the model's figure, the bench runs the model's transient once more from the transistor run's own closure, with its vctrl and plate at closure and its first phase error.

| Figure | Meaning |
|---|---|
| relock_transistor_us, relocked_transistor | relock from the write on transistors; where no relock is held within the run, relocked_transistor is 0 and the figure is the run's length after the write |
| relock_model_us | the model bench's relock for the same change, worst of its ten starts |
| relock_model_matched_us | the model's relock from the transistor run's closure |
| old_phase_error_ps | largest error of the five comparisons before the write |
| preset_residual_vctrl_mv, preset_residual_plate_mv | vctrl and the C1 plate at closure less the new tap |
| closure_error_initial_ps, phase_error_peak_ps | first and largest error after closure |
| held_phase_error_ps | largest error over the last 20 comparisons |
| vctrl_locked_v, lock_point_model_v | vctrl over the last 20 comparisons, and the model's lock point of the new ratio |

`tests/test_ratio_change.py` checks the relock count and the choice of the change on hand-made edges, with no simulation.

### Result at typical

The run of `make ratio-change` on revision 24806e1 calibrated N = 6 to 12 to bands 2, 4, 5, 5, 6, 6 and 7. Relock into N = 11 set the model's figure from every old ratio on another band (2.480 us, the figure the model bench gives for relock_us at typical), so the change from N = 6 on band 2 to N = 11 on band 6 was run.

| Figure | N = 6 (old) | N = 11 (new) |
|---|---|---|
| band, tap, pump code | 2, T17, 7 | 6, T17, 7 |
| lock point in the model | 0.6492 V | 0.6425 V |
| vctrl locked on transistors | 0.6468 V (set by the first pass) | 0.6410 V |

| Figure | Value |
|---|---|
| phase error before the write | −1.9, 86.3, 177.4, 263.7 and 333.6 ps |
| vctrl and plate at closure against T17 (0.6479 V) | −1.67 mV and −1.65 mV |
| first comparison after closure | −1446 ps |
| largest phase error | −2356 ps, 0.62 us after the write |
| relock on transistors | 2.00 us |
| model, worst of its ten starts | 2.48 us |
| model from the transistor run's closure | 2.04 us |
| largest error over the last 20 comparisons | 2.3 ps |

The ring ran fast at closure, so the feedback came early, the pump drew vctrl down to 0.6397 V within 0.3 us of closure, and the error then fell without crossing zero and stayed under 100 ps from 2.00 us after the write. On transistors the change relocked 0.48 us sooner than the model's figure. That figure is the worst of ten starts, with the preset's residual at its worse sign (1.40 mV above the tap, 6.9 mV above the model's lock point) and the divider restarting 1.77 ns after the closing edge. The transistor run's preset left both filter nodes 1.67 mV below the tap, which is the favourable sign, so it started 5.3 mV above its own lock point. Started from that closure state, the model relocked in 2.04 us, within 0.04 us of the transistors. This residual was read at closure, after the preset switch's charge had spread over both nodes, while the preset bench reads its 1.40 mV 300 ns after a step with the preset still on. The macro's ring locked N = 11 1.5 mV below the model's lock point, so at a given vctrl it runs about 0.6 % faster than the model's band curve, which is interpolated between the swept taps. At the model's lock point of N = 6 the first pass counted it 0.96 % fast.

The old ratio was not held fully in lock. Its error grew by about 85 ps a cycle over the five comparisons, so the ring ran about 0.4 % slower than the first pass had counted it at the same vctrl 100 ns earlier, and the cause was not traced. The preset holds the filter at the new tap for 16 cycles and the regulator's pole settles within them, so the old ratio's state does not reach the relock, and the model's start does not depend on it either.

The run took 60 minutes of CPU in ngspice and 58 minutes of wall clock, with the block runs two at a time and the rest one at a time. The block runs took 329 s, the two first passes 117 and 157 s, and the 3.62 us of the change run 2,995 s with a 36.4 ps largest step (828 s a simulated microsecond). It was run at typical alone, and the other corners and the other changes were not run.

## Results

Figures of the loop bench at each corner, from the sign-off run of revision e40a81f in a fresh clone (schematic core with wire-load estimates), and of revision e431c90 in a fresh clone with an empty HOME (the drawn core's merged extraction).

| Figure | typical | slow | fast |
|---|---|---|---|
| band, tap, pump code: e40a81f | 6, T18, 7 | 7, T14, 9 | 6, T15, 1 |
| band, tap, pump code: e431c90 | 6, T18, 7 | 7, T15, 9 | 6, T16, 1 |
| gain from vctrl (GHz/V): e40a81f | 2.29 | 2.05 | 2.96 |
| gain from vctrl (GHz/V): e431c90 | 2.27 | 2.01 | 2.92 |
| pump current (uA) | 8.85 | 11.00 | 6.05 |
| phase_error_ps: e40a81f | 23.3 | 36.1 | 4.4 |
| phase_error_ps: e431c90 | 5.6 | 13.8 | 6.4 |
| settle_us: e40a81f | 1.18 | 1.78 | 1.30 |
| settle_us: e431c90 | 1.54 | 1.42 | 0.98 |
| model_error_pct: e40a81f | 3.6 | 6.1 | 4.1 |
| model_error_pct: e431c90 | 5.0 | 7.8 | 4.8 |
| frequency-step tap: e40a81f | T19 | T13 | T14 |
| frequency-step tap: e431c90 | T17 | T14 | T17 |
| frequency-step peak, run and model (ns): e40a81f | −5.10, −4.70 | +5.71, +5.56 | +9.80, +9.62 |
| frequency-step peak, run and model (ns): e431c90 | +7.00, +6.82 | +5.05, +4.96 | −6.70, −6.02 |
| peak_error_pct: e40a81f | 7.8 | 2.7 | 1.8 |
| peak_error_pct: e431c90 | 2.5 | 1.8 | 10.2 |
| frequency_step_error_pct: e40a81f | 8.4 | 3.8 | 2.4 |
| frequency_step_error_pct: e431c90 | 3.2 | 3.4 | 14.0 |
| start_frequency_error_signed_pct: e40a81f | +0.236 | +0.227 | +0.200 |
| start_frequency_error_signed_pct: e431c90 | +0.228 | +0.236 | +0.199 |
| start_fit_error_signed_pct: e40a81f | −0.041 | −0.054 | −0.046 |
| start_fit_error_signed_pct: e431c90 | −0.033 | −0.053 | −0.050 |
| count_errors, correction_sign_errors (judged cycles): e40a81f | 0, 0 (10) | 0, 0 (10) | 0, 0 (10) |
| count_errors, correction_sign_errors (judged cycles): e431c90 | 0, 0 (10) | 0, 0 (9) | 0, 0 (10) |
| vreg_ratio_difference_pct: e40a81f | 0.0001 | 0.0026 | 0.0004 |
| vreg_ratio_difference_pct: e431c90 | 0.0001 | 0.0024 | 0.0005 |
| power_mw: e40a81f | 4.84 | 4.22 | 4.52 |
| power_mw: e431c90 | 4.96 | 4.34 | 4.62 |

Every row of the bench is met at every corner in both runs except loop_start_frequency, which measures the loop's own pull-in of the 500 ps start as well as the ring (pending list). On the extracted core the fast corner's response to a preset one tap off (from T17 towards the lock point near T16, with a negative peak) differs most from the model, 10.2 % at its peak and 14.0 % over the whole response, against 1.8 and 2.4 % for the schematic core's step from T14. The cause was not traced, and both figures remain inside their 20 % rows. In the run of e40a81f the two settling runs took 406 and 465 s of CPU at typical side by side, and the two passes of the transistor run 92 and 215 s (slow 396, 434, 65 and 205 s; fast 432, 456, 100 and 229 s). No settling run needed the repeat at a 100 ps step.

An earlier run of the bench, with the preset released at closure, gave count_errors 0, correction_sign_errors 0 of 10 judged cycles, vreg/vctrl agreeing within 0.0014 % and power 4.55, 3.40 and 6.78 mW at typical, slow and fast. That run's model differences were 31, 33 and 23 %, all in the first comparisons: when the preset opened at closure its switch left about 6 mV on vctrl, which slowed the ring for a reference cycle. The logic and the bench now open the preset four cycles before closing the loop.

### Settling run closed by the logic

`make loop` on e37163e at typical, the revision whose frequency-step run keeps the bench's sources, calibrated band 6, T18 and trim 7 as the run of 868d30a before it. The logic released the divider's restart 390 reference cycles after the enabling write, closed the loop on band 6, T18, trim 7 and N = 12, and declared lock 2.33 us after the release of rst, 117 cycles after restart fell, and held it to the end of the run. The frequency-step and transistor runs gave the figures of 868d30a within 0.005 points of each percentage and 0.001 mW of power (loop_start_frequency 0.227 %, still pending). The bench took 38.7 minutes of wall time and 37 minutes of CPU on a machine shared with other runs.

| Figure | 868d30a, bench sources | e37163e, co-simulated logic |
|---|---|---|
| phase_error_ps | 5.59 | 6.00 |
| phase_error_initial_ps | 2057 | 2569 |
| settle_us | 1.54 | 1.52 |
| vctrl_v | 0.66303 | 0.66302 |
| plate_v | 0.66298 | 0.66297 |
| headroom_v | 0.37223 | 0.37223 |
| model_error_pct | 4.96 | 4.29 |
| peak_error_pct, frequency_step_error_pct | 2.52, 3.19 | 2.52, 3.19 |
| logic_lock_us, logic_lock_cycles | | 2.33, 117 |
| logic_start_cycles, logic_write_lock_us | | 390, 10.14 |
| settling run CPU | 522 s | 1454 s (1864dd1) |

The first error is 0.51 ns larger because the ring at T18 runs slow of the target through the whole first feedback cycle after restart, where the bench's earlier restart came 0.4 ns before the edge. The phase error stays over 0.45 ns until comparison 51, so lock came at 2.33 us of the 2.6 us window. The logic's start-up adds 7.8 us of run before the release at the same 200 ps largest step, and the run goes on 1.0 us past the window for the lock, so the settling run takes 2.8 times its CPU with the bench's sources (1864dd1 against 868d30a, both at typical on a shared machine). The frequency-step run keeps the bench's sources for that reason.

In the sign-off run of 6fa1c12 (CI, fresh clone) the logic declared lock 2.33, 1.81 and 1.57 us after the release of rst at typical, slow and fast (117, 91 and 79 cycles after restart fell) and never lost it, with phase_error_ps 6.0, 10.4 and 3.4 and model_error_pct 4.3, 6.5 and 3.7 %. The settling run took 1027 s of CPU at typical and 1023 s at fast. At slow its first attempt stopped on a time step too small at 11.2 us, in the filter's resistor about 3.2 us after the release, and the repeat with a 100 ps step took 1494 s, so the slow corner's loop bench set the end of the sign-off's spec stage.

Since 60381cc the sign-off run closes its settling run by the bench's sources again, and the logic's run is made by `make loop-logic`. In CI's run of 60381cc the settling run gave phase_error_ps 5.7, 14.1 and 6.4 ps and model_error_pct 5.0, 7.8 and 4.8 % at typical, slow and fast, within 0.4 ps and 0.1 point of the run of e431c90, which closed it the same way. The transistor runs gave loop_start_frequency 0.228, 0.236 and 0.199 %, count and correction-sign errors 0, and power 4.96, 4.34 and 4.62 mW. At slow the settling run stopped on a time step too small at 2.06 us, 1.86 us after the release, and its repeat at a 100 ps step took 1017 s of CPU. The logic's run was last made in CI's run of 778fa84, with the figures of 6fa1c12 above, and `make loop-logic` runs the same code for it.

## CPU time

0.5 us of the whole deck at typical (0.3 us of preset and 0.2 us of closed loop) took 652 s of CPU with a 25 ps largest step on the deck version that started with `uic`, and 623 s with the KLU solver. The whole loop from the preset at typical took 42 minutes of CPU and locked to 18 ps (8 minutes of tuning, 34 in the loop), run by hand on the first landing.

The whole-loop mode of this bench was run once at typical, outside signoff, on the same netlists and corner header that signoff gives the bench (the schematics of this revision, with the whole-loop code as committed). It took 67.7 minutes of CPU, about 7 of them in the calibration runs and 60 in the loop run with a 40 ps largest step. It chose band 6, tap 16 and pump code 0 (4.67 uA, where 3.77 uA was wanted at 2.66 GHz/V). The first comparison saw the feedback 1.55 ns late, the error stayed under 100 ps for good 1.9 us later, and the largest error over the last 20 of 120 comparisons was 67.9 ps, still falling (18.4 ps at the last). Locked, vctrl was 0.6154 V, vdd − vreg 0.432 V and the supply power 3.68 mW. The settling run of the two-run method at the same corner settles its vctrl within 0.5 mV of this and gives the same power within 0.02 mW.

The full sign-off run took 57.5 minutes on 8 cores (279 minutes of CPU). Its six ring runs and the loop bench's three corners were the longest jobs, so the third loop corner started only once the ring runs had finished. Each corner of the loop bench took about 35 minutes of CPU in the `signoff sim` runs, side by side on one thread each: about 6 minutes of calibration, 9 to 15 minutes of settling run and 12 to 14 minutes for the two passes of the transistor run, whose whole deck runs at about 1,000 s of CPU per simulated microsecond.

With the counting runs started from their operating point, the sign-off run of the revision "Loop bench: the pump codes from the model's DC pump run, beside the search", in a fresh clone on 8 cores, took 52 minutes for its spec check. Its loop corners ran 26, 24 and 28 minutes of wall clock at typical, slow and fast (about 1.5 minutes of calibration, 11 of settling run and 11 for the two passes of the transistor run at typical), but they started only 23 minutes in, once every bench ahead of them in the specification's row order had its run. The figures of that run are in the README's results table.

The sign-off run of revision 1ed96f8 (settling window 2.0 us, at most four ngspice runs at once in a bench) took 1,659 s for its spec check. The loop corners started 11.2, 12.8 and 12.8 minutes in and ran 15.7, 12.7 and 14.8 minutes. At typical the calibration runs took 159 s of CPU side by side, the settling run 374 s and the two passes of the transistor run 112 and 258 s (slow 348, 62 and 201 s; fast 390, 87 and 253 s).

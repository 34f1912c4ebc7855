Design review
=============

The plan was reviewed before design work began, and a second reading of the plan and the specification added R13 to R18. Each finding below gives its failing case, its severity, the fix, and the test or run that covers it. A run named as "to come" does not exist yet, and its item stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Gain trim that measures only the ring's gain misses the pump's 1/(mu R^2) spread, so bandwidth reaches 3.7 to 3.9 MHz at slow and 0.9 to 1.1 MHz at fast.
     - high
     - Gain trim also counts the frequency rise while the pump charges the open loop, which measures Icp·Kvco/(C1 + C2), and holds ωn at one target.
     - Model bench rows bandwidth_min, bandwidth_max and peaking at every corner, with the calibration mirroring the logic's gain trim; logic-bench cases unit_current_low and unit_current_high (×0.68 and ×1.57, trimmed without error) and unit_current_below_span and unit_current_above_span (×0.4 and ×2.5, which must raise the error).
   * - R2
     - The earlier first cut (16 kOhm, 50 pF, 6 uA) had ζ of 1.26 to 1.55 and relocked in 3.3 us from a 5 % error, and the second-order formulas understate bandwidth and peaking by a third.
     - high
     - First cut fn = 0.55 MHz and ζ = 1.1 (8 uA, 9 kOhm, 70 pF, C2 = C1/50), sized from the full sampled loop.
     - Loop bench at typical (``signoff sim signoff/reimon.toml loop --corner typical``) runs these values on transistors, and ``make loop-behavioural`` on behavioural cells. Model rows relock, bandwidth_min, bandwidth_max and peaking at every corner, and the model's unit test on a linear second-order case (``tests/test_model.py``).
   * - R3
     - A band alone leaves the preset up to 12 % off, and a preset switch on vctrl alone charges C1 through R with a time constant of 0.8 us.
     - high
     - A (band, tap) pair is stored per ratio on a 32-tap string at most 30 mV apart, and the preset drives both the C1 plate and vctrl from at most 1.5 kOhm.
     - Preset bench, row preset_settle (both nodes within 5 mV of the tap 300 ns after the largest step) at every corner. The loop bench chooses its band and tap the same way and prints the first phase error. Model row relock over all 42 ratio changes from stored presets.
   * - R4
     - At slow with vreg near 1.0 V the pass device is in triode, supply rejection falls to −9 to −15 dB at 10 MHz and period jitter reaches 23 to 44 ps.
     - high
     - The top band reaches 600 MHz at slow with vreg at most 0.85 V, so every lock point leaves the pass device saturated.
     - Ring bench figure headroom_600_v at every corner, and the loop bench's headroom_v (vdd − vreg at lock). Ripple bench at 300 and 600 MHz at every corner, printing the vreg ripple beside the period jitter (row period_jitter); regulator bench row regulator_rejection.
   * - R5
     - A ratio change in mid-window raised a false deviation flag, and lock tied to the count returned 5 to 10 us later.
     - medium
     - A ratio write aborts the monitor window and lock is declared on phase.
     - Logic bench cases ratio_changes (all 42 changes at fixed-seed random window phases, no false flag) and frequency_error (a 2 % error flagged within two windows), rows logic_bench, monitor_ratios and monitor_flag.
   * - R6
     - Codes stored cold leave a hot preset 25 to 30 % off.
     - medium
     - The stored tap of the running ratio follows the C1 plate through the tap comparator, and row relock_drift holds relock across the temperature range.
     - Preset bench figure above_ok (the comparator on both sides of a tap). Model row relock_drift at every corner, and logic-bench cases tap_tracking_slow and tap_tracking_fast.
   * - R7
     - A weak part whose top band ends below the target rails vctrl and never locks, with no error raised.
     - medium
     - The chosen band is counted at the control limit on the target's side, and a target beyond it raises the calibration error.
     - Logic-bench cases beyond_band7_high and beyond_band0_low, row calibration_failure.
   * - R8
     - A ring that stops prints 0 MHz and passes range_low, no bench starts from a supply ramp, a dead monitor clock could hang calibration, and no mode change runs on transistors.
     - medium
     - A measurement that finds no oscillation fails the run, the ring bench starts from a vdd ramp with en high, the count crosses as a Gray-coded snapshot, and one ratio change runs on transistors as a make target.
     - Unit tests of ``reimon.measure`` on flat and short waveforms (``tests/test_measure.py``), and the ring bench at every corner and both temperature ends. Logic-bench cases mon_clk_dead and mon_clk_stops. Still to come: the recorded ratio change on transistors (pending item transistor_ratio_change).
   * - R9
     - A linear 4-bit trim cannot give both a 3:1 span and steps under 10 %.
     - medium
     - The 16 codes follow a near-geometric progression with steps of at most 8 %.
     - Pump bench rows pump_step and pump_match, with the current of every code, at every corner.
   * - R10
     - The filter resistor and the regulator noise were budgeted low.
     - medium
     - Jitter re-budgeted to 7.3 ps against 12 ps.
     - Model bench row jitter_rms at typical, printing the jitter of each source.
   * - R11
     - The transistor loop could overrun 30 minutes a corner.
     - medium
     - The whole deck's CPU time is measured on a short stretch before the bench is built out, the bench measures only what it needs, and the two-run method replaces a corner that would overrun.
     - CPU time of 0.5 us of the whole deck, recorded in the loop bench document; the loop bench's two-run method at every corner and its ``minutes``; the CPU time of each bench and corner from the sign-off run, recorded in the loop bench document.
   * - R12
     - The top margin was smaller than the usual extraction loss, and the logic power budget equalled its row.
     - low
     - Top band at least 720 MHz at slow before extraction, logic budget 0.5 mW.
     - Ring bench row range_high with f_high_mhz at slow, both temperature ends. To come: the extracted core and the flow's power row.
   * - R13
     - Drift tracking moves only the running ratio's tap, so a later write of another ratio presets from a stale tap and relock after warming takes about 3.3 us.
     - medium
     - The tracked shift of the running ratio must correct every stored tap, and relock_drift must use exactly the taps the logic leaves after dwelling at one ratio.
     - Logic-bench cases tap_tracking_slow and tap_tracking_fast (every stored tap moved by the same step), the planted logic fault tap_tracking_own_ratio, and model row relock_drift with the taps the logic leaves.
   * - R14
     - Band search takes the candidate nearest in frequency, which can be a lower band near the top of its tap range, leaving 0.17 V across the pass device at the ripple trough.
     - medium
     - Lock taps are kept to a window that leaves the pass device saturated with drift margin, and the most central candidate is preferred. The loop bench already prefers the most central tap.
     - Logic-bench case calibration (tap in T12 to T20); the ripple bench runs at the band and tap that its band search picks.
   * - R15
     - With no PFD reset, the restart edge sets UP with no feedback edge to clear it, so the detector reports a 19 ns late feedback for a 0.4 ns early one and the loop slips a cycle.
     - medium
     - The PFD has an input rst that holds both flip-flops reset. The loop bench's transistor run holds it while the loop is open and releases it after the divider's restart, 5 ns before the first paired reference edge.
     - pfdstart bench, row pfd_start at every corner (feedback 0.4 ns early after the restart: the first net pump time is about −410 ps with the reset sequenced, and about +19 ns with rst held low). Logic-bench case ratio_changes checks that rst is released half a reference cycle after restart at every closure. The model's relock does not include this sequence (pending item pfd_reset_sequence).
   * - R16
     - Reference-clocked logic cannot tell a 3 ns UP pulse from a locked one, so lock on "pulses under 1 ns" would be declared wrongly.
     - medium
     - A transistor lock-window detector is added as a leaf cell, with its threshold bounded at every corner and its load included in the PFD and loop benches.
     - Lock-window cell ``analog/lockwindow.sp`` with its threshold bench, rows lock_window_short and lock_window_wide at every corner; the cell loads the detector in the loop and pfdcp benches.
   * - R17
     - Lock returns on a wrong frequency because it is declared on phase alone, and a window never starts if lock never comes.
     - medium
     - Monitor windows start a fixed relock time after loop closure and run continuously, locked or not, and after a bad count lock returns only after a good window.
     - Logic-bench case frequency_error (lock returns only after a good window) and the counter's own tests (``tests/test_monitor_rtl.py``); monitor bench row monitor_count at every corner.
   * - R18
     - The tap string divides vdd while the ring follows the absolute filter voltage, so a supply change from 1.26 V to 1.14 V moves a stored preset by 65 mV (13 %).
     - medium
     - The tap string must be fed from a supply-independent reference, with a model case that calibrates at one supply limit and relocks at the other.
     - The string hangs from the bias block's vref (S16, S18); the pump bench prints vref_supply_pct at every corner. The model's supply case, row relock_supply, is still to come and stands on the pending list.

Review of the first landing
---------------------------

The first transistor landing was reviewed once more, with every leaf netlist and bench read, the whole CI run repeated and the whole transistor loop run at typical. Its findings are L1 to L10.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The whole transistor deck costs about 700 to 1,300 s of CPU per simulated microsecond, so the loop bench could not finish inside a CI run and no lock row had a figure.
     - critical
     - The two-run method at every corner: a settling run on the transistor detector, pump, filter, bias, regulator, pass device and decoupling around a fitted oscillator and divider, then ten reference cycles of the whole transistor deck started in lock. The whole loop stays a make target.
     - Loop bench at every corner, rows lock_typical, lock, lock_count, lock_correction, power and model_agreement (``signoff sim signoff/reimon.toml loop --corner CORNER``, and every corner in ``signoff run``). ``make whole-loop`` for the whole loop at typical.
   * - L2
     - The control window reaches down to vreg 0.44 V, where the ring crawls or stops cold, and a window set at 1.14 V sits 10 % higher at 1.26 V.
     - high
     - Low limit near vreg 0.6 V, sized at fast, 1.26 V and 125 C, with more capacitance in band 0 if needed, and the string centred on the lock window.
     - Ring bench (a plain deck, ``benches/ring.sp``) at every corner and both temperature ends, rows range_low, range_high and band_overlap, with every band at T0, mid-window and T31; the crossings run by hand with ``benches/crossings.toml`` and recorded in the oscillator document.
   * - L3
     - The gain at lock is 2.55 GHz/V at typical, so the wanted pump current (3.9 uA) lies below the lowest trim code (4.7 uA).
     - high
     - The loop and the trim span are sized from the measured gain at every corner, band and ratio, with 20 % to spare.
     - Model bench at every corner: trim_code_min and trim_code_max (the run fails when a wanted current lies outside the span) and rows bandwidth_min, bandwidth_max and peaking. The pump bench prints the current of every code at every corner and crossing. The loop bench prints the wanted and chosen pump current at its corner.
   * - L4
     - The regulator's loop gain was judged too low to hold vreg at its set ratio, and its note and netlist disagreed. Period jitter under 30 mV of ripple at 10 MHz was 33 to 61 ps pp.
     - high
     - vreg within 2 % of its set ratio over every band and corner, the input range covering the window, and 15 to 20 dB more rejection at 10 MHz.
     - Regulator bench (``benches/regulator.sp``) at every corner, own rows regulator_ratio, regulator_input, regulator_phase, regulator_bandwidth, regulator_rejection and regulator_noise; ripple bench at every corner, row period_jitter. The loop bench prints vreg/vctrl at lock in both of its runs (row loop_vreg_agreement).
   * - L5
     - At the measured gain the resistor and regulator terms break the integrated jitter budget, and period jitter at 300 MHz reaches 22 to 32 ps.
     - high
     - C1 and Icp doubled and R halved, preset drive at most 0.7 kOhm, regulator noise under 5 nV/rtHz and rejection at least 35 dB at 10 MHz.
     - Model bench at typical, row jitter_rms with the jitter of each source; ripple bench at every corner, row period_jitter; regulator bench, rows regulator_rejection and regulator_noise; preset bench, row preset_settle.
   * - L6
     - Counting N output periods per feedback period cannot fail, because the divider always does it.
     - high
     - Row lock_count counts reference cycles whose feedback period differs from the reference period by more than 1 %, so the transistor run must start truly in lock.
     - Loop bench, row lock_count at every corner, with ``reimon.measure.period_errors`` tested on a period 1.5 % long and 0.5 % long in both directions.
   * - L7
     - A settling run without the pass device and its decoupling does not contain the regulator that was built.
     - high
     - The settling run keeps the pass device, decoupling and their wire loads as kit devices, read from vco_core in the corner's netlist. Both runs print vreg/vctrl.
     - Loop bench figures vreg_ratio_settling and vreg_ratio_transistor, and the project's own row loop_vreg_agreement (at most 0.5 %).
   * - L8
     - Near lock the detector's and pump's own offsets set the sign of the net charge, so a sign test on small errors fails a correct loop.
     - medium
     - The transistor run starts 500 ps off, only cycles with more than 50 ps of error are judged, and fewer than five judged cycles fail the run.
     - Loop bench, row lock_correction, with ``reimon.measure.correction_signs`` and ``window_charges`` under unit test.
   * - L9
     - The README's main command ran the whole transistor loop for over an hour, and the output buffer's duty cycle fell to 38 to 44 % at some band and limit pairs.
     - low
     - The main command runs the two-run lock at typical, and the duty cycle is judged at the lock points.
     - ``make loop`` runs the loop bench at typical. The ring bench prints duty_600_pct, gain_600_per_v and headroom_600_v at the 600 MHz lock point at every corner.
   * - L10
     - The whole loop was released 12 ns after a reference edge, and the nearest-edge pairing printed −8.1 ns for a feedback 12 ns late.
     - medium
     - The release is placed from the reference's own timing, and edges are paired by count from the detector's reset release.
     - ``reimon.measure.paired_edges`` and ``phase_errors`` under unit test (feedback 12 ns late in a 20 ns period reads +12 ns). The loop bench prints the first error as the detector sees it (phase_error_initial_ps).

Review of the second landing
----------------------------

The landing that built the logic, the model, the corner benches and the drawn core was reviewed with the whole CI run repeated, the logic bench and the model mutated in scratch copies, and the ripple bench's decks rerun one change at a time. Its findings are S1 to S22, each below with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Period jitter under 30 mV at 10 MHz on vdd was 50.0, 49.3 and 102.4 ps. The regulator's input pair had its drains on fold nodes that followed vdd, and its gate-drain overlap put 3.3 mV pp on vctrl, which the regulator passed to vreg. The regulator bench drove vctrl from an ideal source and so did not see it.
     - critical
     - The cascode gate of the fold is referred to vss (one ibias through rppd) with the cascode wells on their sources, so the pair's drains no longer follow vdd. The regulator bench takes vctrl behind the filter's own R and C2 with the plate held, and judges the rows at both temperature ends.
     - Ripple bench at every corner (row period_jitter), which prints vctrl's ripple and the ring's own period jitter beside clk_out's. Regulator bench rows regulator_rejection, regulator_ratio and the others at −40 and 125 C of every corner.
   * - S2
     - outbuf's comparator tails hung from vdd and added 3 to 4 ps pp at 300 MHz.
     - high
     - outbuf is a current-mirror level shifter from the ring's own levels with one driver stage on vdd.
     - Ripple bench figures period_jitter and ring_jitter side by side; the difference is outbuf's share.
   * - S3
     - At fast the ripple bench's 300 MHz point ran at 233.6 MHz, placed at T1 by extrapolation.
     - high
     - Every target lies in the lock window (S4). Each ripple point runs at the lock vctrl interpolated from counts at the taps beside band search's tap, and a point more than 2 % from its target fails the run.
     - Ripple bench at every corner; ``benches.search.crossing`` under unit test.
   * - S4
     - At fast and −40 C band 0 ran 464 MHz at T12, so 300 to 450 MHz lay below the lock window, four ratios failed calibration and relock at fast took 5.94 us.
     - high
     - Bank unit 380 fF and fixed load 430 fF, sized with the taps on vref so that each band step and its overlap fit the window.
     - Ring bench at every corner and both temperature ends, with every band at T12 and T20 and the count of targets without a band in the window (own row lock_window_targets, limit 0); model rows relock, relock_drift and model_calibration.
   * - S5
     - The pump's unit current came from the beta multiplier and spread 2.75 times over the crossings, against a span of 2.95 for the 16 codes, so codes fell outside the span at the temperature ends.
     - high
     - The pump's reference is a flat voltage over an rppd (1/R instead of 1/(mu R^2)), which cut the unit current's spread to 1.32 times.
     - Pump bench at every corner and the crossings (codes 0, 8 and 15); model figures trim_spare_low_pct and trim_spare_high_pct at the corner and both its temperature ends (own row trim_spare, at least 10 %); row model_calibration.
   * - S6
     - The model closed the loop 16 cycles after a ratio write where the logic takes 22, started the filter exactly on the tap and the ring's phase at the reference edge, which left 0.25 to 0.35 us of relock uncounted.
     - high
     - Relock is counted from the write: the loop closes closure_cycles() reference periods later (read from the controller's parameters, 22 today), both filter nodes start off the tap by the preset's residual measured by the preset deck at the model's corner (worse sign taken), and the divider restarts at five points from 0 to one ring period after the reference edge (worst taken).
     - Rows relock, relock_drift and relock_supply; logic bench case ratio_changes compares the measured write-to-restart cycles with closure_cycles() at all 42 changes; tests/test_model.py holds the closure count to the controller's parameters and the restart phase to a closed form.
   * - S7
     - relock_drift moved the running ratio's tap to the nearest tap and copied the shift to every ratio, where the logic's probe left it within one step either side.
     - high
     - The model mirrors the logic's tracking rule (S19): the running ratio ends on the tap nearest its lock point, or on either neighbour of a half-step point within the comparator's offset bound (4 mV, the worse taken), and every other ratio takes the weighted shift of its own gain count.
     - Row relock_drift at every corner; tests/test_model.py cases on the tracking rule near and away from a half-step point.
   * - S8
     - model_agreement divided by the 2 ns step, so C1 doubled passed at 7 %, C1 halved at 11 % and Kvco doubled at 10 %.
     - high
     - The loop bench runs a second settling run from one tap off the lock tap (about 5 % in frequency) with the same phase error, and prints peak_error_pct (row model_peak) and the response's largest difference of its peak (own row model_step_shape).
     - Rows model_agreement, model_peak and model_step_shape at every corner; tests/test_agreement.py (see S21).
   * - S9
     - The model's unit tests passed with the pump current doubled in relock, C1 or Kvco doubled, up and down swapped, a jitter transfer halved, the regulator's gain inverted and settling judged at the first crossing.
     - high
     - Closed-form tests of the locked loop, the open-loop gain, bandwidth and peaking, each jitter transfer with a white source, relock against the pump current and after a dip under 100 ps, the restart phase, the trim's charge and the tracking rule. pytest's default absolute tolerance of 1e-12, which had let any jitter figure pass, is set to zero for small values.
     - tests/test_model.py. 25 mutations were applied to scratch copies (a factor of two or a swapped sign in each function); 24 failed a test. The one that passed, the sign of the filter zero in the noise transfer, cannot change any figure, since the magnitudes of 1 - jwRC1 and 1 + jwRC1 are equal.
   * - S10
     - Band search's fallback stored a pair outside the lock window as valid (ring scaled by 0.5975, N = 12 stored at band 6, T25 with no error).
     - high
     - A pair outside T12 to T20, or one without a predicted crossing, is counted at its own tap first, and the search then counts one tap at a time toward the target and keeps the counted tap nearer it. Pairs inside the window rank above those outside it. A stored tap outside the window sets STATUS bit outside.
     - Logic bench case tap_outside_window (ring scaled so that band 7 reaches 600 MHz at T21.3: N = 12 stored at band 7, T21, 1.25 % low, outside set, no error). On the plant with vref taps the case as first written (scale 0.5975) no longer reproduces the silent store; the old RTL failed the new case by marking N = 12 invalid with no outside bit.
   * - S11
     - The gain trim's open-loop charge lasted 48.5 reference cycles where the document, the constant and the model took 47.5.
     - medium
     - The pump is switched off on the 48th edge after up sets, so the charge lasts exactly CHARGE_CYCLES (48) reference periods; RISE_PER_RATIO was worked out again for it (122), and the model takes CHARGE_CYCLES periods with no offset.
     - Logic bench case calibration checks every charge's width as the plant's pump sees it (960 ns); the old RTL gave 970 ns. tests/test_logic_constants.py ties RISE_PER_RATIO to the plant; the model reads CHARGE_CYCLES from the controller.
   * - S12
     - A comparison that never ended left lock high: ring scaled to 0 while locked, lock stayed high 183 cycles.
     - high
     - The monitor reports a stalled count when its synchronised Gray count has not changed for three reference cycles, and a stall restarts the lock count as a wide comparison does.
     - Logic bench cases dead_ring (lock falls within 6 cycles) and lost_feedback_edge (within 4). A divider that stops for good while the ring runs is caught only by the next monitor window and stands on the pending list.
   * - S13
     - Writing the same ratio again cleared a deviating count, so lock returned on phase alone (354 locked cycles at a 2 % count error).
     - high
     - Each ratio has its own deviation flag, set and cleared only by that ratio's monitor windows; writes, closures and calibrations leave the flags alone.
     - Logic bench case count_error_rewrite (0 locked cycles of 768 with the error present; the old RTL gave 308).
   * - S14
     - The logic bench passed with lock ignoring the lock-window detector and with band search's central preference removed.
     - medium
     - A phase kick while locked, timed against the detector, and the calibration case compares each stored pair with the most central pair.
     - Logic bench cases phase_kick and calibration; planted faults lock_ignores_wide (2 cases fail) and search_not_central (4 cases fail), both listed in signoff/reimon.toml.
   * - S15
     - The logic was not ready for the flow: no SDC, lock combinational, and +0.79 ns of setup slack at slow before any wire.
     - high
     - lock is a flip-flop; band search's multiply runs through two register stages; logic/reimon_logic.sdc constrains clk_ref at 20 ns and mon_clk at 7.1 ns, bounds the Gray bus by a maximum delay and cuts above, wide and rst_n.
     - make timing (the kit's slow cells at 1.08 V and 125 C, the SDC, a 5 % derate, no wires): worst setup slack +4.88 ns, worst hold slack +0.28 ns. Flow rows setup_slack and hold_slack stand on the pending list until the flow is built.
   * - S16
     - The tap string divided vdd, so a preset stored at one supply limit lay about 10 % off at the other.
     - medium
     - The string hangs from the bias block's vref, which moves 0.2 to 0.3 % over 1.14 to 1.26 V.
     - Pump bench figure vref_supply_pct at every corner and crossing. Row relock_supply (the model calibrated at one supply end and relocked at the other, at the corner's process and temperature).
   * - S17
     - The model document's figures came from an older run than the README's.
     - low
     - The model document's results are those of the README's sign-off run.
     - Reading of the model document against the README table.
   * - S18
     - With the taps on vdd the lock window sat 0.72 to 0.84 V of vreg at 1.14 V but 0.80 to 0.93 V at 1.26 V, and at fast and 125 C vreg stopped near 0.86 V, so the upper taps could not be reached.
     - high
     - The string on vref fixes the window in vreg at every supply. vref follows the process by about ±8 %, so the nine taps above T22 take a third of a step, which keeps T31 within the regulator's reach at the slow process. The ring and regulator benches scale the taps by their own run's vref, and the model and loop bench read the taps from the string.
     - Ring bench row lock_window_targets at both temperature ends; regulator bench row regulator_ratio from T0 to T31 of the corner's own taps at both temperature ends.
   * - S19
     - A supply change moved a stored tap 66 mV, and after temperature drift a shift common to every ratio was not enough, while the tracker left up to one full step.
     - high
     - The string hangs from vref (S18). The loop filter's comparator judges the plate against the midpoint of the selected tap and the one above it (a second select tree and a split input pair), so the tracker's probes at k and k - 1 leave the tap nearest the plate. Each other ratio follows each step of the running ratio by round(16 N_j d_r / (N_r d_j)) sixteenths of a tap, d being the gain trim's count difference stored at calibration.
     - Preset bench reads the comparator at the preset tap and the one below at T1, T16 and T20 of every corner; hand-run DC sweeps of the comparator over corners and 16 mismatch samples (Loop filter, Tap comparator); logic bench cases tap_tracking_slow and tap_tracking_fast and tests/test_logic_weights.py; rows relock_drift and relock_supply.
   * - S20
     - A temperature leg alone could not fit the unit current to the span, since slow and fast differ about 1.5 times at one temperature.
     - high
     - The pump reference is set by the flat voltage over an rppd; the wanted current still rises with temperature, which the unit current must follow (see S5).
     - Model figures trim_spare_low_pct and trim_spare_high_pct at both temperature ends (row trim_spare); row model_calibration.
   * - S21
     - A settling time is blind to a factor of two in Icp or Kvco, and a 40 ps offset of the transistor loop moves its 100 ps crossing by up to 14.5 %.
     - high
     - The frequency-step settling run and rows model_peak and model_step_shape (S8).
     - tests/test_agreement.py: on a model loop at the loop bench's typical values every factor of two in Icp, R and Kvco fails model_agreement or model_peak; a factor of two in C1 passes both (6.8 and 11.0 %, 6.2 and 7.0 %, kept as expected failures) and fails model_step_shape (35.7 and 40.0 %).
   * - S22
     - The transistor run's ten cycles did not start in lock: from +500 ps the phase error fell about 100 ps a cycle and crossed zero by the sixth cycle, because the macro's ring ran about 0.45 % faster than the fitted oscillator.
     - medium
     - The fit runs the macro's ring side (vco_core, outbuf, divider and prescaler with their wire loads and the transistor run's loads) from an operating point with the transistor run's simulator options. The 0.45 % came from the fit's supply ramp (0.26 % slow), the options (0.36 % fast) and the ring nodes' wire loads (0.19 % slow).
     - Own row loop_start_fit (the ring against the fitted oscillator at each cycle's vreg, at most 0.2 %). The own row loop_start_frequency, the mean against N times fref, includes the loop's own pull-in of the 500 ps start and is missed (pending list).

Review of the third landing
---------------------------

The landing that moved the regulator's input stage off vdd, hung the taps on a reference and repaired the logic and the model was reviewed with the whole CI run repeated in a clean clone, the supply path run at three crossings, the drawn core extracted and merged against its schematic, the logic mutated and taken through the kit's OpenROAD flow, and relock reproduced in the model. Its findings are T1 to T24. The rows below are those built so far, and the others stand on the pending list under review_third_landing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T7
     - The macro's benches simulated vco_core's schematic with wire-load estimates (36 fF on each ring node and 120 fF on vreg, against about 100 and 614 fF extracted), although the drawn core's merged extraction matched Magic's netlist and ran as fast as the schematic.
     - medium
     - ``make extracted`` extracts the core and merges its fingers into single-finger kit devices with m, named as the schematic's devices. The models configuration gives vco_core its layout and that netlist as ``extracted``, and the schematic loses its wire-load estimates.
     - Every bench of ``signoff/reimon.toml`` that lists vco_core runs the extraction, which signoff matches against the schematic first. The schematic-to-extracted table of every band at typical (Oscillator, section Extracted core in the macro) and the rows ring, ripple, regulator, model and loop at every corner in the sign-off run.
   * - T10
     - The logic drew 5.3 mW with its inputs still and 6.9 mW at default activity through the flow's clock-tree step, against logic_power's 1 mW. Its 1,006 flip-flops were clocked every cycle, 863 of them in the calibration's datapath with a store of all 24 band counts, and the clock tree was built of sg13g2_buf_16.
     - high
     - The calibration's datapath (570 flip-flops) and the weight divider (87) are clocked through the kit's sg13g2_lgcp_1, instantiated by hand and taken off the flow's do-not-use list, only on the edges that change them. The band search keeps each ratio's best pair, and the only counts kept are the band edges at T0 and T31, which the self-test reports. The clock tree uses sg13g2_buf_1 and sg13g2_buf_2.
     - The flow bench's power from a gate-level simulation of the routed netlist, running and calibrating (Logic, section Flow results). logic_power stays on the pending list at its figure, and the cell area fell by only 7 %.
   * - T11
     - A CODES write to the running ratio made tracking judge the running plate against the written tap and pass each step on to the other ratios, and five of six ended outside the lock window.
     - high
     - Such a write is refused and sets ``refused``. Writes of other ratios still go through.
     - Logic-bench case codes_write_running, which fails on the logic of caca80e.
   * - T12
     - The logic bench passed with LOCK_CYCLES at 48 and with the stall threshold at 4, since it read the first from the RTL and allowed 8 cycles for a dead ring.
     - medium
     - The bench holds the documented constants as its own numbers: lock rises exactly 67 cycles after the last wide comparison, and a dead ring drops lock within 6 cycles.
     - Planted faults lock_cycles_48 (caught by phase_kick) and stall_threshold_4 (caught by dead_ring), each a [[fault]] on logic_bench.
   * - T13
     - After a write of N = 12 at N = 6, busy fell 3.66 us after the write, and COUNT read N = 6's 192 for 321 cycles with lock high.
     - medium
     - busy falls at loop closure, the first window starts at lock (or 256 cycles after closure without lock, so that a dead loop still counts), and COUNT carries a valid bit that is clear from a ratio write until a full window of the new ratio.
     - Logic-bench cases status_after_write and dead_loop_after_write, which fail on the logic of caca80e.
   * - T14
     - The SDC checked hold between the two asynchronous clocks and counted clock latency in the Gray bus's bound, so the flow put 23 hold cells on the bus.
     - medium
     - ``set_max_delay -ignore_clock_latency`` bounds the bus at 7.1 ns and ``set_false_path -hold`` cuts hold both ways. The flow (``flow/``) takes the kit's track pitches, layer adjustment, corner settings and fill cells.
     - The flow bench's gray_bus_cells (0) and hold_cells, and the rows setup_slack, hold_slack and route_violations. The flow's run time is recorded in the logic document.
   * - T24
     - CI failed on a shared machine: the model ran past signoff's 45 minutes, two model runs hit the bench's own 10-minute kill of ngspice, and seven pfdcp samples ran past 15 minutes.
     - high
     - No wall-clock kill in any bench or script: ngspice runs end at their stop time, and signoff's ``minutes`` is the only wall limit, at least three times each bench's wall time in CI's run. The model calibrates each set of blocks once, its trim spares taken from that calibration. ``.ci/run`` prints its total CPU time.
     - The tests of ``reimon.spice``, the wall-limit table in the measurement document, and CI run on a clean clone beside a second full run (measurement document, section CI on a shared machine), and CI's runs alone of 6fa1c12 and, on a slower machine where 778fa84 took 216 minutes, of 60381cc (94.2 minutes, 589 of CPU; measurement document). Both stay over the 60 minutes aimed at and a 2-core machine's 120 (ci_cpu).

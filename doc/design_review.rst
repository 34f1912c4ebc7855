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

The landing that built the logic, the model, the corner benches and the drawn core was reviewed with the whole CI run repeated, the logic bench and the model mutated in scratch copies, and the ripple bench's decks rerun one change at a time. Its findings are S1 to S22. The rows below are those of the oscillator chain, the regulator, the bias block and the frequency plan. S6 to S15, S17, S19, S21 and S22 concern the logic, the model and the loop bench's settling run, and stand on the pending list until they are built.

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
   * - S16
     - The tap string divided vdd, so a preset stored at one supply limit lay about 10 % off at the other.
     - medium
     - The string hangs from the bias block's vref, which moves 0.2 to 0.3 % over 1.14 to 1.26 V.
     - Pump bench figure vref_supply_pct at every corner and crossing. Row relock_supply stands on the pending list until the model's case is built.
   * - S18
     - With the taps on vdd the lock window sat 0.72 to 0.84 V of vreg at 1.14 V but 0.80 to 0.93 V at 1.26 V, and at fast and 125 C vreg stopped near 0.86 V, so the upper taps could not be reached.
     - high
     - The string on vref fixes the window in vreg at every supply. vref follows the process by about ±8 %, so the nine taps above T22 take a third of a step, which keeps T31 within the regulator's reach at the slow process. The ring and regulator benches scale the taps by their own run's vref, and the model and loop bench read the taps from the string.
     - Ring bench row lock_window_targets at both temperature ends; regulator bench row regulator_ratio from T0 to T31 of the corner's own taps at both temperature ends.
   * - S20
     - A temperature leg alone could not fit the unit current to the span, since slow and fast differ about 1.5 times at one temperature.
     - high
     - The pump reference is set by the flat voltage over an rppd; the wanted current still rises with temperature, which the unit current must follow (see S5).
     - Model figures trim_spare_low_pct and trim_spare_high_pct at both temperature ends (row trim_spare); row model_calibration.

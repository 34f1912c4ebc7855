# Tests of the measurement code

The unit tests in `tests/test_measure.py` and `tests/test_spice.py` check `reimon.measure` and `reimon.spice.read_wrdata` on waveforms whose answers are known in closed form. Every waveform is built in the test itself, apart from one short wrdata file in `tests/cases`. Three tests of `reimon.spice.run` and `reimon.spice.ngspice` run ngspice on a resistor divider, on a deck with an unknown subcircuit and on a deck that quits with exit code 3, and check the saved signals, the refused run and the reported code. These tests take well under a second.

## Coverage

| Function | Known answer used |
|---|---|
| crossings | sine at 437 MHz, 30 % duty square at 50 MHz, a level at a quarter of the swing, ringing edges with and without hysteresis |
| edges | start and stop window, the minimum edge count |
| frequency | sine, square, a phase-continuous step from 300 MHz to 500 MHz, ringing with hysteresis |
| periods | alternating 2 ns and 3 ns periods, in order |
| phase_errors | feedback 300 ps late, 250 ps early and 12 ns late in a 20 ns period, a different error on each edge, a window, a reset release between a feedback edge and its reference edge in both orders, a missing first, middle and last feedback edge, ringing with and without hysteresis |
| paired_edges | the edges behind `phase_errors`, with the last feedback edge beyond `stop` |
| period_errors | one feedback period 1.5 % and 0.5 % long and short at the start, middle and end, with the lists in both orders, a reference alternating 20 ns and 21 ns periods, tolerances either side of the error, a slipped cycle |
| window_charges | 8 µA for 500 ps giving 4 fC and the same pulse negative, half of a pulse, windows reaching onto a pulse with their ends between samples, several windows in order |
| correction_signs | correct, wrong and zero charge in three orders, the charges inverted, errors below, at and above the threshold |
| worst_abs | the largest magnitude placed first, in the middle and last, positive and negative |
| average_power | constant, ramped and rippled supply current, a window between samples, an absorbing source |
| read_wrdata | a file in ngspice's `wr_singlescale` and `wr_vecnames` layout, a repeated time point, and damaged copies of the file |

The expected times are exact to 0.01 ps on piecewise-linear edges and 0.1 ps on sines, so a swapped edge, a factor of 2 or a flipped sign fails a test. A flat signal, a signal that never reaches the level and one with too few edges must raise `NoOscillation`. Short, misshapen, unsorted, nan-holding or non-numeric inputs must raise `MeasurementError` and nothing more specific, and so must a missing or non-finite release time, paired edges of unequal length, a charge window that reaches outside the waveform or holds fewer than two samples, and a negative tolerance or threshold. A missing, short, wrong-column or unparsed wrdata file must raise `SimulationError`.

## Behaviour a bench must allow for

Without hysteresis the bounce on a falling edge counts as a rising crossing, so a ringing output doubles its apparent frequency. Benches that measure a ringing node should pass a hysteresis larger than the ringing amplitude.

`phase_errors` and `paired_edges` count rising edges from `start`, the moment the phase detector's reset is released, and pair the k-th reference edge with the k-th feedback edge as the detector does. A feedback clock late by more than half a period therefore reads as late. A feedback edge that arrives just before the release is not counted, so its reference edge is paired with the next feedback edge almost a period later. Edges after `stop` are dropped and the longer list is cut to the shorter. A missing or extra feedback edge is not refused. It shifts every later pair, so a cycle slip shows as an error that grows by a whole reference period, and a slip between two pairs counts as one cycle in `period_errors`.

`window_charges` integrates each window on its own, so overlapping windows count the same charge twice. `correction_signs` counts a judged cycle with no net charge as wrong, and does not judge an error exactly at the threshold.

`read_wrdata` checks the number of columns against the signals asked for, but not the column names. Where a time point repeats it keeps the later sample, and a file whose time runs backwards is refused.

## What was run

The suite was run against the current `reimon` and against the version before these fixes, where exactly the three tests of the faults above failed. Each of nineteen deliberate single-line changes to `measure.py` and `spice.py` (swapped edge direction, doubled frequency, inverted phase or power sign, dropped hysteresis, dropped nan and column checks, among others) made at least one test fail.

After the change to count pairing the suite was run again and passed. Thirty-one single-line changes to the new functions and to `average_power` were then tried one at a time on a copy of the code. They included an inverted phase or power sign, feedback edges counted from before the release, hysteresis dropped for either clock, `stop` dropped for the feedback, a halved or doubled tolerance or window, a sign test that passes zero charge, a threshold that judges an error equal to it, and dropped length, order and finiteness checks. Each made at least one test fail except one that accepts a zero half width, which the window check refuses in any case.

# Run time of the benches

Every ngspice run of a bench ends at its own stop time, and a search ends after a set number of steps, so the amount of work in a bench does not depend on the load of the machine. The only wall-clock limit is the `minutes` of each bench in signoff/reimon.toml, which signoff applies to each run of the bench at one corner or sample.

## Wall limits

Each bench's `minutes` is at least three times its longest wall time under CI's own parallel load, rounded up to a whole minute. A limit that was already above that stays. The wall times are those of CI's run of e431c90 (`.ci/run` on a fresh clone, 8 cores, 53 minutes), read as the span between the first and last file times of each run folder, including the planted faults' reruns. The monitor's row is from its self-test mode, the longer of its two runs (in CI's run of 6fa1c12 the normal bench took at most 5.25 minutes). Rows marked 778fa84 are from CI's run of that revision (`.ci/run` on a fresh clone, alone on a machine of 8 Xeon cores at 2.0 GHz, 216 minutes), read the same way, where the benches took 1.3 to 2.7 times their earlier wall times for the same work; a limit was raised only where three times that run's time exceeded it. The loop's limit also holds its ratio-change mode, which took 58 minutes on a shared machine.

| Bench | Longest run | Wall time (min) | Three times (min) | minutes |
|---|---|---|---|---|
| ring | typical, -40 C | 3.19 | 9.58 | 15 |
| pump | typical | 0.34 | 1.03 | 5 |
| preset | fast (778fa84) | 6.11 | 18.33 | 19 |
| divider | slow, planted fault divider_load_bits (778fa84) | 9.71 | 29.13 | 30 |
| pfdstart | fast | 1.19 | 3.58 | 10 |
| monitor | self-test mode, typical (4283528, shared machine) | 45 | 135 | 150 |
| loop | slow (778fa84, logic in the settling run, repeated at 100 ps) | 139.90 | 419.70 | 420 |
| logic | typical (778fa84) | 4.93 | 14.79 | 15 |
| regulator | typical, -40 C (778fa84) | 9.98 | 29.94 | 30 |
| model | typical (778fa84) | 41.61 | 124.83 | 125 |
| lockwindow | typical | 0.74 | 2.23 | 10 |
| ripple | fast | 6.07 | 18.22 | 30 |
| pfdcp | slow, sample 6 (778fa84) | 10.80 | 32.40 | 33 |
| flow | (no corners; 778fa84) | 56.71 | 170.13 | 171 |

## CPU time

The table gives the CPU time of the ngspice runs that each command bench logs, summed over its corners or samples, in CI's run of e431c90. Deck benches (ring, pump, preset, regulator, lockwindow) are run by signoff itself and log no CPU time, and the model's own Python, about 155 s at typical, comes on top.

| Bench | ngspice CPU (s) |
|---|---|
| loop, three corners | 5026 |
| model, three corners | 4826 |
| model under the planted fault trim_bits_reversed, three corners | 3982 |
| pfdcp, eight samples at slow | 1432 |
| monitor, three corners | 931 |
| ripple, three corners | 656 |
| divider, three corners | 467 |
| divider under the planted fault divider_load_bits, three corners | 355 |
| pfdstart, three corners | 146 |
| all | 17821 |

The model's preset run now stops at 2805 ns, just after its third and last error read, and drops the settling-time reads of the preset bench's deck, which the model does not use. At typical every figure of the model bench is unchanged, and so is each of the five residuals (1.40, 1.29, 1.73, 1.64 and 1.17 mV at the corner, -40 C, 125 C, 1.14 V and 1.26 V). The five preset decks of the run before and the five of the run after, run by hand with `ngspice -b` in pairs side by side, took 204.5 s and 181.2 s of CPU. CI runs the deck 22 times, eleven in the model bench's three corners and eleven more under the trim fault, at about 75 s each under its load, so the cut saves about 3 minutes of CPU.

| Run | Revision | Command | ngspice CPU | Preset runs | Wall |
|---|---|---|---|---|---|
| before | e61a820 | `signoff sim signoff/reimon.toml model --corner typical` | 1603 s | 206 s | 11.3 min |
| after | 3c35f5d | the same | 1943 s | 276 s | 13.6 min |

Both runs kept to three ngspice processes at once, on a machine shared with other work whose load rose during the second, so their CPU times differ by more than the cut. The paired runs of the preset decks are the comparison.

The model calibrates each set of blocks once. It had calibrated every ratio a second time only to read the trim spares, which the first calibration already gives; the stored codes and every figure are the same, and the saving is Python time only, which was not measured apart.

The logic's flow bench took 49 minutes of CPU on 3 cores (4bfff14), 41 of them in detailed routing, whose first three passes each cover the whole die. A hand run of the flow with 40 % of the core in cells and a placement density of 0.5, in place of 50 % and 0.62, took those three passes in 21 minutes of CPU in place of 30.5, with 3,636 violations after the first pass in place of 4,198. It was stopped before the end of routing, its power was not measured, and the settings were not changed.

These were examined and kept.

- Every one of the model's five sets at typical, and of the three at slow and at fast, is both calibrated and relocked, since the drift and supply rows take each pair both ways round. Calibration reads the bands, taps, pump codes and filter (for the trim's charge), and relock reads all of these with the divider delay, the preset residual and the regulator pole, so no set measures anything that nothing reads. No two sets share a condition.
- The preset run with a largest step of 1 ns in place of 0.5 ns takes about 40 % less CPU, but moves the residual by 0.02, 0.32 and 0.04 % at typical, slow and fast, so it was not taken. These are hand runs of the new deck, on the header of the run before at typical and on the headers of CI's run of e431c90 at slow and fast.
- In the model's pump run, 37 of its 42 s go to the operating point by source stepping and the 32 sweep points take the rest, in hand runs of the typical deck of the run before with the sweep cut to its first point. A higher Newton iteration limit (itl1 = 1000) still fell back to source stepping and took 73 s.
- The loop bench's settling run from the calibrated tap gives lock, lock_typical, settle_us, the vreg ratio, the transistor run's start and model_agreement, and the frequency-step run gives model_peak and model_step_shape. In CI's run of e431c90 the frequency-step run's phase error last reached 100 ps at comparison 104, 123 and 73 of its 130 at typical, slow and fast, so neither run is longer than what it reads.
- The transistor run's first pass runs the first 80 ns of the whole deck to find the first feedback edge, and the second pass repeats them with the reference placed 500 ps ahead of that edge. A single pass would have to place the reference from inside the run.
- The trim fault reran the whole model at the three corners of model_calibration, about 130 minutes of CPU in CI's run of 778fa84. It now names row pump_step, whose bench sweeps every trim code in under a minute a corner (Loop model, section Planted fault).

## CI on a shared machine

Two runs of `.ci/run` on revision e600c5c, each in its own fresh clone with an empty HOME, were started together on the 8 cores, and `make loop` on a third clone shared the machine with them for their first hour (load 26 to 37). Both ended with exit status 0, vco_core SIGNOFF PASS and reimon SIGNOFF OPEN (spec 45 of 51 with every miss on the pending list, goals 1 of 1, planted faults 7 of 7 caught), with the same figures in every row.

| Run | Wall time | CPU time (the run's last line) | spec check | faults check |
|---|---|---|---|---|
| first | 99.7 min | 366 min | 4,534 s | 1,313 s |
| second | 99.4 min | 365 min | 4,526 s | 1,292 s |

The longest run of each bench in the first, read as in the wall-limit table above, against its limit:

| Bench | Longest run | Wall time (min) | minutes |
|---|---|---|---|
| loop | typical | 45.7 | 95 |
| model | typical | 40.9 | 70 |
| flow | (no corners) | 40.9 | 65 |
| pfdcp | slow, sample 1 | 13.4 | 23 |
| ripple | fast | 11.2 | 30 |
| monitor | typical | 11.1 | 30 |
| regulator | typical, -40 C | 8.7 | 13 |
| divider | fast | 8.6 | 13 |
| ring | slow, -40 C | 5.7 | 15 |
| preset | slow | 5.5 | 10 |
| logic | (no corners) | 4.2 | 10 |
| pfdstart | slow | 2.7 | 10 |
| lockwindow | slow | 1.3 | 10 |
| pump | typical | 0.7 | 5 |

Every bench kept within its limit with two whole runs on the machine, the closest being regulator and divider at two thirds of theirs. A run of `.ci/run` alone was not made on this revision. At 366 minutes of CPU it needs at least 46 minutes on 8 cores, and about three hours on 2, where CI's limit is 120 minutes. The logic's flow adds 49 minutes of CPU to the 272 to 356 of the runs before it.

On revision 6fa1c12, with the loop's settling run closed by the co-simulated logic, one `.ci/run` in a fresh clone with an empty HOME ran with no other work on the machine after its first five minutes. It exited 0 in 83.9 minutes and 361 minutes of CPU (376 unit tests passed, 2 expected failures, vco_core SIGNOFF PASS, reimon SIGNOFF OPEN with spec 45 of 51, the goal met and faults 7 of 7 caught). The spec stage took 62 minutes and ended on the loop bench at slow, whose settling run stopped on a time step too small 3.2 us after the release and was repeated whole with a 100 ps step. The faults stage took 21 minutes after it.

## CI on the 2.0 GHz machine

CI's run of 778fa84 (`.ci/run` in a fresh clone with an empty HOME, alone on a machine of 8 Xeon cores at 2.0 GHz) exited 0 after 216 minutes and 954 minutes of CPU. The same work on ccc5575 did not finish in CI's 120 minutes. The divider bench, whose decks and cells had not changed since e431c90, took 2.2 times the ngspice CPU of CI's run of e431c90 there (1023 s against 467 s). The logged ngspice CPU of that run was 16580 s for the loop bench and 7922 s for the model bench. The model under the planted trim fault took 7946 s, and the pfdcp bench 2283 s. The loop bench's settling runs closed by the logic took 3009, 3814 and 3152 s at typical, slow and fast. At slow the run before the logged repeat had stopped at 11.2 us, so the slow loop bench ran 140 minutes, and the trim fault's model runs then took 47 minutes after the spec stage.

Two changes followed.

- The trim fault names row pump_step (Loop model, section Planted fault).
- The loop bench closes its settling run by the bench's sources at every corner, and the logic's run is made by request (Loop bench, section Settling runs).

A first version kept the logic's run at typical (848f5bb). Its CI run was stopped 70 minutes into the spec stage with that run about half done.

CI's run of 60381cc, in a fresh clone with an empty HOME and alone on the same machine, exited 0 in 94.2 minutes and 589 minutes of CPU. 377 unit tests passed, with 2 expected failures. vco_core gave SIGNOFF PASS. reimon gave SIGNOFF OPEN: spec 45 of 51 with every miss on the pending list, the goal met, and faults 7 of 7 caught. The spec stage took 4719 s and the faults stage 761 s. Every figure outside the loop bench equals that of the run of 778fa84. The spec stage ended on the flow (48.0 minutes, from 30.6 minutes in) and on the loop bench at slow (52.5 minutes, from 24.3 minutes in). There the settling run with the bench's sources stopped on a time step too small at 2.06 us and was repeated at a 100 ps step (1017 s of CPU). The loop bench's logged ngspice CPU came to 8565 s over the three corners, the model's to 7644 s and the divider fault's to 750 s. The machine's load average read 15 to 22 in the run's first hour and 6 at the 64th minute of the spec stage, when only the loop's transistor runs, the slow settling run's repeat and the flow were left.

## Release check

`signoff run --release` was run on both configurations in a fresh clone of 868d30a with an empty HOME and the project's Python environment on PATH, on a machine shared with other runs. vco_core gave SIGNOFF PASS in 51 s, so the drawn core passes the release bars. The macro gave SIGNOFF FAIL after 70 minutes (349 minutes of CPU), with lock, goals (total_power_mw 5.80 mW) and faults (7 of 7 caught) passed and spec at 45 of 51. A release lets no pending row stand unless the locked limits mark it out of reach, so the six rows still missed fail the check there:

| Row | Worst | Limit | Corner |
|---|---|---|---|
| relock_drift | 3.92 us | at most 3 us | slow |
| relock_supply | 3.48 us | at most 3 us | slow |
| loop_start_frequency | 0.236 % | at most 0.2 % | slow |
| trim_spare | 7.70 % | at least 10 % | slow |
| regulator_rejection | 25.3 dB | at least 35 dB | slow, 125 C |
| regulator_noise | 6.38 nV/rtHz | at most 5 nV/rtHz | slow, −40 C |

regulator_rejection, regulator_noise and trim_spare have three recorded attempts, but none of them is marked out of reach in the locked limits, and a new design of the reference and the regulator is planned for them. relock_drift, relock_supply and loop_start_frequency wait on the fast-relock gear, the tracking of band moves and the start-frequency figure. A first run of the release check without the Python environment on PATH failed on a missing scipy in the loop and model benches and is not counted.

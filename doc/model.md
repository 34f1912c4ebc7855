# Loop model

The loop model is a sampled charge-pump loop in numpy, scipy and control (package `model`). It is built at each corner from block runs made at that corner, calibrates every ratio with the logic's own arithmetic, and gives the closed-loop bandwidth and peaking, the relock time after every ratio change, after a temperature swing and after a supply change and, at the typical corner, the integrated jitter at 600 MHz. The same code serves the loop bench, which compares the model's responses with its two settling runs.

## Measured inputs

`python3 -m model` (bench `model`) lists every cell, so signoff hands it the corner's header and netlists. It reads no value of a block from the schematics, and every block figure below comes from a run at the corner.

| Input | Run | Cells | Taken as |
|---|---|---|---|
| R, C1, C2 | `filter`, AC into vctrl from 10 kHz to 100 MHz | loopfilter, tap string off | least-squares fit of Y = jωC2 + jωC1/(1 + jωRC1) |
| pump current per code | `pump_codes`, one DC sweep of vctrl from 0.05 V below T0 to 0.05 V above T31 | 32 copies of bias and chargepump, one for each code and direction | up and down current of all 16 codes, interpolated in vctrl |
| divider delay | `divider`, N = 12 at 600 MHz from a 200 Ohm clock, the detector as load | divider, pfd | median clock-to-fb delay |
| band curves | `bands0` to `bands3`, every band at T0, T12, T16, T20 and T31 in four transients side by side (T0; T12; T16 and T20; T31) | bias, regulator, vco_core, outbuf | every band's frequency, vreg and supply current at the five taps |
| regulator response | `regulator_ac`, AC of vreg/vctrl at every ratio's lock point | bias, regulator, vco_core's supply stage | DC gain, and the pole whose phase lag matches at 3 MHz |
| preset residual | `preset`, the preset bench's deck (`benches/preset.sp`) over its first three steps until the last error read at 2.8 us, without its settling-time and comparator reads | loopfilter, bias, chargepump | largest error of vctrl and the plate against the tap 300 ns after a step (error_mv) |

The pump copies drive the trim pins with the code's bits, so the currents are those of the codes as the logic writes them. In the band sweep the buffer drives the input inverters of the divider and the prescaler in place of those cells. The sweep is the chain's counting run (`benches/chain.py`): each of its four transients starts from the DC operating point with ring0 held low and counts from 150 ns. T0 is counted over 100 ns, because band 0 runs near 34 MHz there at slow and −40 C, T12 over 25 ns and T16, T20 and T31 over 20 ns, so every count holds three periods or more. The runs are bound by their largest time step, which is 40 ps at T0, 25 ps at T12 and 20 ps from T16 up; run by hand at typical, counts at 40 ps against 20 ps moved by under 0.013 % at T0 and by up to 0.1 % at T12. T31 has a run of its own because a tap step needs time to settle: when T31 followed T20 in one run, band 0 at T31 was counted 20 ns after the step and read 541.4 MHz at typical, against 580.2 MHz from a run that starts at T31, and bands 1 to 7 read 0.65 % to 0.06 % low; T20 after T16, a step of 48 mV, read the same in both.

The band curves are interpolated linearly in log frequency against vctrl between the five taps. In the regulator run the ring is a linear load on vreg, whose current and conductance are the sweep's supply current and its slope against vreg. That current also holds the regulator's own and the bias, so the load is somewhat overstated. The pole is fitted at 3 MHz because the loop crosses over near there, and it stands for the regulator's whole lag at the loop's frequencies.

At the other temperature end of the corner (−40 C or 125 C, and both at the typical corner) the same runs are repeated with the header's `.temp` changed, in folders `temp_-40` and `temp_125`. At the other supply end (1.14 V or 1.26 V, and both at the typical corner) they are repeated at the corner's own process and temperature with the header's `vdd` changed, in folders `vdd_1.14` and `vdd_1.26`. All of these sets are measured side by side with the corner's own, within the ngspice runs that `reimon.spice` allows at once.

## Calibration

The model runs the logic's calibration on the blocks in hand. It reads the controller's parameters (scan taps, trial code, charge cycles, rise per ratio, preset cycles), its 17 trim boundaries and the reset values of the stored codes from the controller source, so the two cannot drift apart. A count is the ring frequency times 256 reference cycles over the prescaler's 8, rounded down.

1. Band search counts every band at T12, T16 and T20 from the sweep's counts. For each (band, tap) pair it predicts the count by the logic's linear interpolation in eighths of a count, and picks the pair exactly as the controller does: a tap in T12 to T20 within half a tap step of 32N wins by its distance from T16, then by its error, and without such a pair the smallest error over the string is taken.
2. The limit check counts the chosen band at T31 when 32N lies at or above its T16 count, and at T0 otherwise, from the sweep's count there. A count of 0, or one that does not reach 32N on that side, fails the ratio.
3. Gain trim counts the band at T(t−2) and T(t+2), moved inside the string at its ends. A difference under N counts between the two taps fails the ratio. The difference, saturated at 255, is stored with the codes for tap tracking.
4. The pump at the trial code 8 charges the filter from the lower tap for exactly CHARGE_CYCLES reference cycles. The filter's two nodes are integrated exactly over 40 steps a cycle with the up current measured at the present vctrl, and the rise is the count at the settled voltage less the lower tap's count.
5. The code is the number of the 15 inner boundaries that N·119·64 exceeds after each boundary is multiplied by the rise. A value at or below the lowest boundary, or above the highest, fails the ratio.

The boundaries follow the pump's designed stage ratios (14/13, 15/13, 4/3 and 16/9), not the currents measured per code. A pump whose codes do not follow those ratios therefore gets a wrong code, as the logic would give it, and the loop then runs on the current that the code really delivers.

A ratio that fails is run on the codes that the logic keeps for it, which after reset are band 4, T16 and code 8. The logic refuses a write of such a ratio while running, so its figures stand for the loop closed at start-up. When the kept band would lock off the tap string, the ratio is left out of every figure, since the model's band curves do not reach there. `cal_failed_ratios` counts the failures at the corner and at both temperature ends that are calibrated (row model_calibration).

## Small-signal loop

Kvco is the slope of the band curve at the lock point, in Hz/V from vctrl to the output. With the filter impedance Z(s) = (1 + sRC1)/(s(C1 + C2)(1 + sRC1C2/(C1 + C2))) and the regulator-and-ring pole P(s) = 1/(1 + s/ωp), the charge on vctrl reaches the feedback phase through

G(s) = 2π·Kvco·Z(s)·P(s)/(N·s).

The pump delivers Icp·θe/(2π·fref) once a reference period, and the detector sees the ring through the divider delay d. With (A, B, C) a state-space form of G and T = 1/fref, the sampled loop gain is

L(z) = Icp·T/(2π) · C·exp(A(T − d))·(zI − exp(AT))⁻¹·B.

The reference-to-output phase transfer, referred to the reference, is H(jω) = Icp·G(jω)/(2π·(1 + L(exp(jωT)))), with Icp the mean of the up and down currents of the stored code at the lock point. The bandwidth is the −3 dB frequency of H and the peaking its maximum above the value at 1 kHz. With C2, the pole and the delay set to zero and fref far above the loop, H is the second-order type-2 response, with ωn² = Icp·Kvco/(N·C1), ζ = R·C1·ωn/2, a bandwidth of ωn·(1 + 2ζ² + ((1 + 2ζ²)² + 1)^½)^½ and a peak power gain of (1 + 4ζ²x)/((1 − x)² + 4ζ²x) at x = ((1 + 8ζ²)^½ − 1)/(4ζ²). `tests/test_model.py` holds the model to these formulas within 1 %, and the open-loop gain of that loop to Icp·Kvco·(1 + sRC1)/(s²·N·C1).

## Relock

The relock transient is stepped at 100 steps a reference period. The filter and the pole are integrated exactly for the pump charge of each step, the ring's phase follows the band curve at the pole's output, and the detector is a tri-state machine fed by the reference edges and by each Nth ring cycle delayed by d. An edge that falls inside a step is placed exactly, so the charge of a short pulse is right.

A ratio write opens the loop, loads the stored codes and presets vctrl and the C1 plate to the stored tap. The loop closes `model.sequence.closure_cycles()` reference periods after the write, a count read from the controller's preset and float cycles. At closure both filter nodes lie off the tap by the preset's residual, measured on the same set of blocks, with either sign. The pole's state starts at the old ratio's lock point and follows the preset from the write, so vreg settling is counted. The divider restarts on the reference edge that closes the loop or up to one ring period later, and the model tries 0, 1/4, 1/2, 3/4 and one whole period of the ring at closure. Every change is counted at the worst of these ten starts.

relock_us is the time from the write to the comparison after which the detector's error stays under 100 ps for 20 comparisons, worst over the 42 ratio changes. An error that dips under 100 ps and comes out again before it settles is counted to its last entry. A change that does not relock within 20 us of closure is counted as the closure time plus 20 us.

One change has also been run on the whole transistor macro with these codes (Loop bench, section Ratio change).

## Tap tracking

For relock_drift_us the codes are calibrated on the blocks at one temperature end and the loop is relocked on the blocks at the other, both ways round. For relock_supply_us the same is done with the blocks at 1.14 V and 1.26 V. In both cases the old ratio of every change has run on the new blocks long enough for tap tracking to settle, and every stored tap lies where the logic's tracking leaves it.

The tap comparator judges the C1 plate against the midpoint of two adjacent taps. Once a monitor window the logic asks whether the plate lies above the half-step point over the running ratio's stored tap, and in the next window whether it lies above the one below, so the tap moves one step toward the plate at most every two windows. A dwell of about 10.24 us for each tap of drift therefore reaches the settled state, which is the state the model takes. The supply is taken to change slowly enough for that.

| Ratio | Stored tap after the dwell |
|---|---|
| running ratio r | the tap nearest its lock point on the new blocks, or either neighbour of a half-step point within COMPARATOR_OFFSET_V of the lock point (the worse is taken) |
| every other ratio j with valid codes | its calibrated tap plus floor((a_j + 8)/16), within T0 to T31 |
| a ratio that failed calibration | its reset tap |

Here a_j = s·q_j in sixteenths of a tap, saturating at ±496, and s is the running ratio's total move in taps. The weight is q_j = round(16·N_j·d_r/(N_r·d_j)), rounded half up and saturating at 63, and 16 when d_j is 0, where d is the gain trim's stored count difference. Since every tap in the lock window is one equal step, the weight is the ratio of r's relative gain per tap to j's, so a drift common to every ratio moves each stored tap by the steps its own gain asks. COMPARATOR_OFFSET_V in `model/calibration.py` is the comparator's offset bound. Each ratio's pole is measured on the new blocks at the lock point of its stored band. The calibration rows (model_calibration, trim_spare) cover the corner and its temperature ends, and the supply ends' calibrations are only logged.

## Jitter

At the typical corner the model estimates the rms jitter from 10 kHz to 25 MHz at 600 MHz (N = 12, with its stored codes). Every source is a separate term, and the terms add in power.

| Source | Run | Reaches the output through |
|---|---|---|
| ring | `kicks_reference` and `kicks`, `ring_noise0` to `ring_noise11` | 1/(1 + L) |
| resistor | `filter_noise`, open-circuit noise at vctrl of the filter cell | 2π·Kvco·P(s)/(s·(1 + L)) |
| regulator | `regulator_noise`, vreg noise of bias, regulator and pass device with the ring as a linear load | 2π·Kvco/(g·s·(1 + L)), g the regulator's DC gain |
| pump | `pump_noise` with up and down on, times the detector's on-time (`detector`) in fref | Z(s)·2π·Kvco·P(s)/(s·(1 + L)) |

The ring and its buffer run alone at the lock point's vreg, held from the bench with the pass device off. The kick run places 32 charges of 20 fC on ring0, four periods apart and 1/32 of a period later each time, and the reference run is the same deck with zero charge, so both take the same steps and drift alike. The difference of their rising edges is a staircase, and each step, read 1.5 periods after its kick, gives the impulse sensitivity at that phase. A hand run of the kick pair at typical with 40 fC kicks, on the blocks before the freeze, gave an rms sensitivity within 1 % of the 20 fC run and a mean 20 % lower, so the 20 fC kicks lie in the linear range for the white noise, and the mean, which carries the flicker, is known to about 20 %. ring1 and ring2 carry the same function and the same noise, shifted by their lags of a third of a cycle, so each adds the same term as ring0. For the device noise the three ring nodes are held at their voltages at 12 points of one cycle, and .noise gives the current noise into ring0 through its holding source. The white level is read at 1 GHz and counts with the whole sensitivity function. What lies above it at lower frequencies is taken as flicker and counts with the function's mean, weighted by its root at each point.

The divider and the reference are taken as noiseless. The jitter is a model estimate from .noise and simulated sensitivities, since the devices in an ngspice transient are silent.

`doc/plots/phase_noise.py` draws each term's phase noise at the output from the files and log that the bench leaves in its run folder, through the model's own functions, and stops unless every term integrates to the figure the bench printed within 1 %. From `make model` on revision 74c016c (the circuit and model of 868d30a) at the typical corner, N = 12 on band 7 at T13 with code 5, the terms were 1.76 ps (ring), 6.99 ps (resistor), 2.05 ps (pump) and 4.00 ps (regulator), 8.50 ps in all. The run took 38 minutes of CPU with its ngspice runs held to one or two cores. The model bench of `signoff run signoff/reimon.toml --release` on 868d30a printed the same figures from the same kick runs, and the plot below is drawn from that run's folder.

![Output phase noise at 600 MHz by source, typical corner](plots/phase_noise.png)

## Comparison with the loop bench

In the loop bench, after the settling run, `model.agreement` builds the model from that bench's own calibration: its band, the fitted frequency against vreg mapped to vctrl through its regulator curve (the regulator run is repeated, which takes seconds), its pump code with the down current taken equal to the up current, its divider delay, and R, C1, C2 and the regulator's pole from the runs above with the fitted ring current as the load. The model starts from the settling run's vctrl, plate and vreg 1 ns after the detector's release, read from the run as rst's fall, so both start with the preset buffer's offset and the charge that its switches leave on vctrl. The first feedback edge is placed at the settling run's first error, and the model runs as many comparisons as the settling run's 2.6 us window holds. model_error_pct is the largest difference between the two error sequences, paired by count, in percent of the first error.

The same model, started in the same way from the frequency-step run's state, gives peak_error_pct, the difference between the model's and the run's largest phase error (each taken with its sign) in percent of the run's. A settling time or a difference scaled by the 2 ns step is nearly blind to a factor of two in the loop's parameters (Design review, S8 and S21), while the peak after a frequency step follows the proportional path. In the loop bench at typical, slow and fast the frequency-step run's largest phase error was −5.10, +5.78 and +9.80 ns against the model's −4.70, +5.62 and +9.62 ns, so peak_error_pct was 7.8, 2.7 and 1.8 %, and model_error_pct was 3.6, 6.2 and 4.1 %.

`tests/test_agreement.py` checks what the two rows can tell, with no simulation. A model loop at the loop bench's typical values (Icp 8.8 uA, R 4.5 kOhm, C1 140 pF, C2 2.8 pF, N = 12, 2.3 GHz/V at 600 MHz, a 36 MHz pole and 0.3 ns of divider delay) stands for the settling runs, and the same loop with one parameter doubled or halved stands for a wrong model. The unchanged loop gives 0 % on both figures.

| Changed parameter | model_error_pct, doubled / halved | peak_error_pct, doubled / halved |
|---|---|---|
| Icp | 32.6 / 30.3 % | 42.8 / 72.9 % |
| R | 30.5 / 24.0 % | 35.3 / 48.6 % |
| Kvco | 32.6 / 30.3 % | 12.4 / 12.0 % |
| C1 | 6.8 / 11.0 % | 6.2 / 7.0 % |

A factor of two in C1 stays under both limits of 20 %, so those two rows cannot tell it, and the test lists both cases as expected failures. C1 sets the integral path, which acts after the peak. The largest difference over the whole frequency-step response, in percent of the run's peak, reaches 35.7 % and 40.0 % for C1 doubled and halved, and at least 44.8 % for every other change. The bench prints it as frequency_step_error_pct, which the own row model_step_shape holds to 20 %, so with it every factor of two fails a row (`test_factor_of_two_fails_a_row_with_the_step_shape`).

## Unit tests

`tests/test_model.py` holds each function that a row rests on to a closed form, on a loop with C2, the pole and the delay set aside where the form needs it.

| Function | Closed form |
|---|---|
| `bandwidth_peaking`, `responses` | second-order bandwidth and peaking, and L(s) = Icp·Kvco·(1 + sRC1)/(s²·N·C1) within 1 % |
| `calibration.locked_loop` | up and down currents, R, C1, C2 and Kvco of an exponential band at its lock point |
| `jitter.output_terms` | the integral over frequency of a white source through each transfer, against 2πKvco·s/D(s) and its kin with D(s) = s² + 2ζωn·s + ωn² |
| `jitter.integrated` | the rms of a 1/f² phase noise over the band |
| `relock` | the last 100 ps crossing of the second-order step response at two pump currents (fn near 0.1 MHz, so the sampled loop stays linear), and the last entry after an error that dips under 100 ps and comes back out |
| `calibration.calibrate_ratio` | the trim's charge of exactly CHARGE_CYCLES periods of a flat current |
| `calibration.weight`, `calibration.tracked_taps` | the tracking rule on hand-worked cases, near and away from a half-step point |

## Figures

| Figure | Meaning |
|---|---|
| bw_min_mhz, bw_max_mhz | smallest and largest closed-loop bandwidth over the seven ratios (rows bandwidth_min, bandwidth_max) |
| peaking_db | largest peaking over the ratios (row peaking) |
| relock_us | worst relock over the 42 ratio changes (rows relock, relock_stretch) |
| relock_drift_us | worst relock with codes from the other temperature end (row relock_drift) |
| relock_supply_us | worst relock with codes from the other supply end (row relock_supply) |
| cal_failed_ratios | ratios that fail calibration, over the temperatures calibrated (row model_calibration) |
| trim_code_min, trim_code_max | range of pump codes stored |
| jitter_rms_ps | integrated jitter at 600 MHz, typical corner only (row jitter_rms) |
| jitter_ring_ps, jitter_resistor_ps, jitter_regulator_ps, jitter_pump_ps | each source's share |
| loop.model_error_pct | model against the settling run (row model_agreement) |
| loop.peak_error_pct, loop.frequency_step_error_pct | model against the frequency-step settling run, its largest phase error and its whole response (rows model_peak and model_step_shape) |
| loop.peak_error_pct | model's largest phase error against the frequency-step run's (row model_peak) |
| loop.frequency_step_error_pct | largest difference over the frequency-step run, of its peak (not judged) |

## Planted fault

`tests/faults/trim_bits_reversed.patch` wires the pump's trim inputs in reverse order, so the trial code 8 drives the 14/13 stage instead of the 16/9 stage. The gain trim then measures a rise about 0.6 times the designed one, asks for a code near the top of the span, and gets a current that follows the reversed weights. The fault entry now names row pump_step of the pump bench, which sweeps every trim code in under a minute a corner. The paragraph below records the model's own catch of the same patch, by row model_calibration, which CI no longer reruns: its three model runs took about 130 minutes of CPU in CI's run of 778fa84. `signoff sim signoff/reimon.toml pump --corner typical` on a copy with the patch applied read pump_step 73.7 % against 8 %.

In the sign-off run of e40a81f the patched copy calibrated every ratio at 27 C of the typical corner to codes 13 to 15, whose reversed currents lay close to the asked ones except N = 10 (11.6 uA for 8.1 uA asked) and N = 12 (15.3 uA for 9.5 uA), so the bandwidth stayed within 1.67 to 2.95 MHz. One ratio failed its trim at a temperature end (cal_failed_ratios = 1, against 0 without the patch) and the trim spare fell to −0.8 %, which is the catch. At slow the patched model first stopped with an error, because a ratio that failed its trim kept band 4 and T16 and locked at 0.748 V, above the lock window, where the regulator's response is no longer a low-pass at 3 MHz, and signoff counts no catch from a row with a crashed run. A failed ratio whose kept band locks outside the lock window is now left out of the loop figures with a log line, as one that locks off the string was before, and its failure still counts in cal_failed_ratios. In the sign-off run of 75ae2ee (`.ci/run` on a fresh clone with an empty HOME) the patched model ran at every corner: cal_failed_ratios came to 1 at typical, 13 at slow (of the 21 calibrations of seven ratios at the corner and its two temperature ends), where the bandwidth spread to 1.10 to 3.65 MHz, and 0 at fast, where the reversed codes 8 to 10 at 27 C still gave the bandwidth 1.41 to 2.44 MHz; signoff counted the catch by model_calibration. Before the trim's charge was set to exactly 48 periods and RISE_PER_RATIO to 122, the same patch dropped bandwidth_min to 0.79 to 0.85 MHz at typical, and the fault entry named that row.

## Results

These are the figures of the sign-off run of revision e431c90, the run that the README's table holds (`make check` in a fresh clone with an empty HOME, the model bench at each corner beside the other benches). Its blocks include the drawn core's merged extraction (Oscillator, section Extracted core in the macro).

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| bw_min_mhz | 1.652 | 1.991 | 1.332 | at least 1.2 |
| bw_max_mhz | 1.826 | 2.341 | 1.512 | at most 3.0 |
| peaking_db | 1.219 | 0.921 | 1.709 | at most 2.0 |
| relock_us | 2.48 | 2.86 | 1.90 | at most 3 (stretch 1.5) |
| relock_drift_us | 3.08 | 3.92 | 2.30 | at most 3 |
| relock_supply_us | 2.92 | 3.48 | 2.24 | at most 3 |
| cal_failed_ratios | 0 | 0 | 0 | 0 |
| trim codes | 5 to 7 | 8 to 11 | 1 to 4 | |
| trim_spare_min_pct | 46.8 | 7.7 | 12.5 | at least 10 |

The jitter at typical (N = 12, band 7, T13, code 5) is 8.50 ps, which meets the row of 12 ps. On the extracted core N = 12 calibrates to band 7 at T13 with 7.73 uA of pump current, where the schematic with wire-load estimates chose band 6 at T18, code 8 (sign-off run of e40a81f, total 7.65 ps, resistor 5.92 ps). The resistor's share rose most, and its cause was not separated from the change of band and tap. The resistor, the regulator and the pump each lie over their share of the budget.

| Source | Jitter | Budget |
|---|---|---|
| ring | 1.76 ps | 3.0 ps |
| resistor | 6.99 ps | 5.0 ps |
| regulator | 4.00 ps | 4.0 ps |
| pump | 2.05 ps | 1.5 ps (others) |
| total | 8.50 ps | 12 ps |

Every corner meets bandwidth, peaking, relock and model_calibration. The worst relock at slow is 2.86 us (6 to 9, a preset 6.5 mV off its lock point and the divider's restart 2.2 ns late). None meets the relock stretch of 1.5 us. The rows missed are these, and they stand on the pending list.

- relock_drift at typical (3.08 us, calibrated at 125 C and relocked at −40 C, 12 to 10, which started at T12 where its lock point lay 24.8 mV away) and at slow (3.92 us, calibrated at 125 C and relocked at −40 C, 11 to 6, 30.5 mV off). The lock points of different bands do not drift by a common share of frequency, and the weight from each ratio's gain count cannot see that.
- relock_supply at slow (3.48 us, calibrated at 1.26 V and relocked at 1.14 V at 125 C, 6 to 9, 18.1 mV off).
- trim_spare at slow (7.7 %, the upper edge).

## CPU time

The CPU time is the sum of the ngspice runs' CPU time that the model bench logs, in the sign-off run of e40a81f (on the schematic core), where every bench of every corner ran at once on 8 cores.

| Corner | ngspice CPU | Wall clock |
|---|---|---|
| typical | 1724 s | 17 min |
| slow | 1012 s | 13 min |
| fast | 983 s | 13 min |

The band sweeps at the corner, its two temperature ends and its two supply ends take most of it, and at typical the jitter runs add about 6 minutes.

## Not yet modelled

The pump's up and down currents are taken from DC sweeps, not from the detector's pulses, so the reference spur and the detector's dead zone are outside the model. The gain taps between the swept taps use the band curves' interpolation, not counts at those taps.

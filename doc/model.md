# Loop model

The loop model is a sampled charge-pump loop in numpy, scipy and control (package `model`). It is built at each corner from block runs made at that corner, mirrors the logic's calibration of every ratio, and gives the closed-loop bandwidth and peaking, the relock time after every ratio change and the relock time after a temperature swing. The same code serves the loop bench, which compares the model's phase-step response with its settling run. The integrated jitter is not estimated yet (see the end of this document).

## Measured inputs

`python3 -m model` (bench `model`) lists every cell, so signoff hands it the corner's header and netlists. It reads no value of a block from the schematics, and every block figure below comes from a run at the corner.

| Input | Run | Cells | Taken as |
|---|---|---|---|
| R, C1, C2 | `filter`, AC into vctrl from 10 kHz to 100 MHz | loopfilter, tap string off | least-squares fit of Y = jωC2 + jωC1/(1 + jωRC1) |
| pump current per code | `pump_codes` of the pump bench | bias, chargepump | up and down current of all 16 codes at 0.3, 0.5 and 0.7 vdd, interpolated to the lock point |
| divider delay | `divider`, N = 12 at 600 MHz from a 200 Ohm clock, the detector as load | divider, pfd | median clock-to-fb delay |
| band curves | `bands`, the chain sweep of the loop bench | bias, regulator, vco_core, outbuf, divider, prescaler | every band's frequency, vreg and supply current at T14 and T26 |
| regulator response | `regulator_ac`, AC of vreg/vctrl at every ratio's lock point | bias, regulator, vco_core's supply stage | DC gain, and the pole whose phase lag matches at 3 MHz |

The band curves are interpolated linearly in log frequency against vctrl, which is how a ring near threshold behaves, and carried on beyond the two taps with the same slope. In the regulator run the ring is a linear load on vreg, whose current and conductance are the chain's supply current and its slope against vreg between the two taps. That current also holds the regulator's own, the bias and the dividers, so the load is somewhat overstated. The pole is fitted at 3 MHz because the loop crosses over near there, and it stands for the regulator's whole lag at the loop's frequencies.

At the other temperature end of the corner (−40 C or 125 C, and both at the typical corner) the same runs are repeated with the header's `.temp` changed.

## Calibration

The model calibrates every ratio N = 6 to 12 as the logic does, on the band curves of the blocks in hand.

1. Band search predicts every (band, tap) pair's frequency. A pair is a candidate when its tap lies in the lock window T12 to T20 and its frequency within half a tap step of N·fref. The candidate nearest T16 wins, then the one with the smaller error. Without a candidate the pair with the smallest error over the whole string is taken.
2. Gain trim counts the chosen band two taps either side of the preset tap (four taps apart, moved inside the string at its ends), and takes the code whose up current lies nearest the wanted Icp = (2π·0.55 MHz)²·N·C1/Kvco, in ratio.

A wanted current more than half a code step beyond code 0 or code 15 cannot be held. The run then fails after its figures are printed. trim_code_min and trim_code_max give the range of codes taken.

## Small-signal loop

Kvco is the slope of the band curve at the lock point, in Hz/V from vctrl to the output. With the filter impedance Z(s) = (1 + sRC1)/(s(C1 + C2)(1 + sRC1C2/(C1 + C2))) and the regulator-and-ring pole P(s) = 1/(1 + s/ωp), the charge on vctrl reaches the feedback phase through

G(s) = 2π·Kvco·Z(s)·P(s)/(N·s).

The pump delivers Icp·θe/(2π·fref) once a reference period, and the detector sees the ring through the divider delay d. With (A, B, C) a state-space form of G and T = 1/fref, the sampled loop gain is

L(z) = Icp·T/(2π) · C·exp(A(T − d))·(zI − exp(AT))⁻¹·B.

The reference-to-output phase transfer, referred to the reference, is H(jω) = Icp·G(jω)/(2π·(1 + L(exp(jωT)))), with Icp the mean of the up and down currents. The bandwidth is the −3 dB frequency of H and the peaking its maximum above the value at 1 kHz. With C2, the pole and the delay set to zero and fref far above the loop, H is the second-order type-2 response, with ωn² = Icp·Kvco/(N·C1), ζ = R·C1·ωn/2, a bandwidth of ωn·(1 + 2ζ² + ((1 + 2ζ²)² + 1)^½)^½ and a peak power gain of (1 + 4ζ²x)/((1 − x)² + 4ζ²x) at x = ((1 + 8ζ²)^½ − 1)/(4ζ²). `tests/test_model.py` holds the model to these formulas within 1 %.

## Relock

The relock transient is stepped at 100 steps a reference period. The filter and the pole are integrated exactly for the pump charge of each step, the ring's phase follows the band curve at the pole's output, and the detector is a tri-state machine fed by the reference edges and by each Nth ring cycle delayed by d. An edge that falls inside a step is placed exactly, so the charge of a short pulse is right.

A ratio write loads the stored codes and presets vctrl and the C1 plate to the stored tap for 16 reference cycles (0.32 us), as the logic does. The pole's state starts at the old ratio's lock point and follows the preset, so vreg settling is counted. The divider restarts on the reference edge that closes the loop. relock_us is the time from the write to the comparison after which the detector's error stays under 100 ps for 20 comparisons, worst over the 42 ratio changes. A change that does not relock within 20 us of closure is counted as 20.32 us.

For relock_drift_us the codes are calibrated on the blocks at one temperature end and the loop is relocked on the blocks at the other, both ways round. While the old ratio runs, its stored tap has followed the C1 plate to the tap nearest its new lock point, and the same shift is applied to every stored tap, as the logic's tap tracking must do. The log also gives the worst relock with the taps left as calibrated.

## Comparison with the loop bench

In the loop bench, after the settling run, `model.agreement` builds the model from that bench's own calibration: its band, the fitted frequency against vreg mapped to vctrl through its regulator curve (the regulator run is repeated, which takes seconds), its pump code with the down current taken equal to the up current, its divider delay, and R, C1, C2 and the regulator's pole from the runs above with the fitted ring current as the load. The model starts from the settling run's vctrl, plate and vreg 1 ns after the detector's release, so both start with the preset buffer's offset and the charge that its switches leave on vctrl. The first feedback edge is placed at the settling run's first error, and the model runs as many comparisons as the settling run. model_error_pct is the largest difference between the two error sequences, paired by count, in percent of the first error.

## Figures

| Figure | Meaning |
|---|---|
| bw_min_mhz, bw_max_mhz | smallest and largest closed-loop bandwidth over the seven ratios (rows bandwidth_min, bandwidth_max) |
| peaking_db | largest peaking over the ratios (row peaking) |
| relock_us | worst relock over the 42 ratio changes (rows relock, relock_stretch) |
| relock_drift_us | worst relock with codes from the other temperature end (row relock_drift) |
| trim_code_min, trim_code_max | range of pump codes taken |
| loop.model_error_pct | model against the settling run (row model_agreement) |

## Results

RESULTS

## CPU time

CPU

## Not yet modelled

The integrated jitter (row jitter_rms) is not estimated. A first run of the impulse sensitivity function is recorded in the failure notes. The pump's up and down currents are taken from the pump bench's fixed points, not from the detector's pulses, so the reference spur and the detector's dead zone are outside the model. The supply is the corner's vdd throughout, so the tap string's dependence on vdd is not covered.

# Ripple, spur and crossing benches

Two command benches hold the oscillator's period jitter under supply ripple and the reference spur to the specification's rows. Both start from the lock point that band search keeps, so they share one search (`benches/search.py`) that counts the oscillator chain as the logic will.

## Band search

The oscillator chain is the macro (`analog/pll.sp`) without the detector, lock window, pump and filter: bias, regulator, vco_core and outbuf with their wire loads, clk_out loaded by 100 fF, and the pump's bias input replaced by 50 kOhm to vdd. vctrl comes from a source standing for the C1 plate through the loop filter's own elements on vctrl, which the bench copies out of the corner's netlist (the rppd R, the cap_cmim C2 and the wire load). C1 is left out because its reactance at 10 MHz and at the reference rate is small against R and the loop holds its voltage.

The tap voltages are read from a short run of the loop filter cell and the bias block, which drives the string's top (vref), at the corner's supply. The lock window is T12 to T20. Each band is counted at T12 and T20, the ends of the lock window, in one transient that starts from the chain's DC operating point with the supply and en up, so the bias and the regulator begin at their working point instead of taking the bias block's 1 us start-up (which the ring bench still runs from a supply ramp). ring0 is held low in that operating point, so the ring starts at once, and the first window opens at 150 ns, once vreg has recovered from the ring's load step. The run fails when vreg's mean moves by 5 mV or more between the two 20 ns halves before the first window, so a late start cannot pass as a slow band. Windows last 30 ns at T12 and 16 ns at T20 after 9 ns of settling (40 ns more after a tap change), with a 40 ps largest step. The counting runs leave out the divider and the prescaler, which load only clk_div and clk_mon and cost more than half of the run, and their flip-flops have no single DC solution for the operating point; their input stages load the buffer in their place. For each band the tap that gives the target is interpolated in log frequency, the bands whose tap falls inside the lock window are candidates, and the one nearest the window's middle is kept. A target that no band reaches inside the window takes the pair of smallest predicted error over the whole string, as the logic does, and one beyond the string fails the run, as does a band whose frequency falls as the tap rises. A band that gives fewer than three edges in a window is no candidate.

## Period jitter under supply ripple

The ripple bench (`benches/ripple.py`, bench `ripple`) runs the chain at the lock point of 300 and 600 MHz, with the input stages of the divider and the prescaler loading outbuf, as in the counting runs: the counters behind them draw on vdd and cost more than half of a chain run. The band is the one that band search keeps. The chain is counted in that band at the kept tap and the taps either side (30 ns windows), and the lock vctrl is interpolated where the band crosses the target, so the point runs at the frequency that the loop would hold and not at the tap's, which can lie half a tap (about 2.5 %) away. A point whose measured frequency lies more than 2 % from its target fails the run. The supply is vdd in series with 30 mV peak at 10 MHz, through 0.5 Ohm. The run starts from its DC operating point, with ring0 held low, and measures over one ripple period after 250 ns (run by hand over 1 us at 300 MHz and typical, the period jitter of each ripple period read 48.5 ps from 150 ns and 49.5 to 50.1 ps from 250 ns on), with a largest step of 1/100 of the ring period and the trapezoidal method. The ring's own period jitter is read at ring0, cut at half the instantaneous vreg, so the difference from clk_out's is the output buffer's share.

| Figure | Meaning |
|---|---|
| period_jitter_pp_ps | worst of the two frequencies (rows period_jitter, at most 20 ps, and period_jitter_stretch, 10 ps) |
| period_jitter_300_ps, period_jitter_600_ps | largest less smallest period of clk_out, cut at half the instantaneous supply |
| vreg_ripple_300_mv, vreg_ripple_600_mv | vreg's 10 MHz component, peak to peak |
| rejection_300_db, rejection_600_db | vdd's 10 MHz component over vreg's |
| vdd_ripple_300_mv, vdd_ripple_600_mv | vdd's 10 MHz component at the macro's pin, peak to peak |
| frequency_300_mhz, frequency_600_mhz | mean frequency over the window |
| band_300, tap_300, band_600, tap_600 | the band and tap that band search kept |
| vctrl_300_v, vctrl_600_v, gain_300_per_v, gain_600_per_v | the interpolated lock vctrl and the relative gain there (per volt of vctrl) |
| ring_jitter_pp_ps, ring_jitter_300_ps, ring_jitter_600_ps | period jitter of ring0 itself, cut at half of vreg |
| vctrl_ripple_300_mv, vctrl_ripple_600_mv | vctrl's 10 MHz component, peak to peak |

The 10 MHz components are the Fourier coefficients of vdd, vctrl and vreg over the one ripple period. The runs are noiseless, so the figure is the deterministic jitter that the ripple causes and not random jitter.

## Reference spur

The spur bench (`benches/pfdcp.py`, bench `pfdcp`) runs at the slow corner with eight fixed-seed mismatch samples, one sample a run. The spur is the narrowband FM sideband of the ring modulated by vctrl's tone at the reference rate:

spur = 20·log10(Kvco·Vm / (2·fref))

where Kvco is the gain from vctrl to the output in Hz/V at the 600 MHz lock point, regulator included, Vm is the peak amplitude of vctrl's component at fref, and fref is 50 MHz.

Each sample makes five runs:

| Run | Cells | What it gives |
|---|---|---|
| taps, search | loopfilter; the oscillator chain | the band and tap for 600 MHz |
| kvco | the oscillator chain in that band at the tap and its two neighbours (30 ns windows) | the lock vctrl, interpolated where the band crosses 600 MHz; Kvco on that segment; vreg and the chain's supply current there |
| capacitance | loopfilter with preset low and tap_en high | C1 + C2 from the reactance at vctrl at 9 to 11 kHz |
| codes | bias and chargepump with up held, vctrl from a source at the lock vctrl | the up current of every trim code |
| spur | pfd, lockwindow, chargepump, loopfilter, bias, regulator, vco_core's pass device and decoupling; the ring as a resistor from vreg (vreg over the chain's supply current) | net pump charge and vctrl's tone for each feedback offset |

The trim code is the one nearest the current that gain trim would set, Icp = (2π·0.55 MHz)²·N·(C1 + C2)/Kvco. The spur run starts from its operating point with the filter preset to the kept tap and the detector in reset. The preset is released at 2 ns and rst at 5 ns. The reference and feedback clocks come through 200 Ohm with 60 ps edges, and the feedback edge follows the reference edge by −20, 0 and +20 ps for four cycles each. The last two cycles of each block give the net pump charge (through a 0 V probe between the pump and vctrl) and vctrl's tone at 50 MHz, with the steady drift of each block taken off. A straight line through the three blocks gives the static phase offset, where the net charge is zero, and the tone there, which is Vm. The largest step is 50 ps.

| Figure | Meaning |
|---|---|
| spur_dbc | the spur at the static phase offset (row spur, at most −35 dBc, slow corner, eight samples) |
| static_offset_ps | feedback lag at which the net pump charge is zero |
| vctrl_tone_uv | Vm |
| kvco_ghz_per_v, icp_ua, trim, band, tap | the lock point and the pump code |
| vctrl_v, vreg_v | vctrl and vreg over the measured cycles |

## Results

Every figure below comes from the schematics.

### Ripple

The sign-off run of revision 74f4937, in a fresh clone. Period jitter: oscillator chain without the charge pump; the pump's coupling of the supply ripple onto vctrl is not included.

| Corner | Target (MHz) | Band, tap | Frequency (MHz) | vctrl (V) | Gain (per V) | Period jitter (ps pp) | Ring's own (ps pp) | vctrl ripple (mV pp) | vreg ripple (mV pp) | Rejection (dB) | vreg (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 300 | 2, T17 | 300.6 | 0.646 | 3.81 | 11.9 | 10.8 | 0.24 | 1.06 | 35.1 | 0.807 |
| typical | 600 | 6, T18 | 601.9 | 0.658 | 3.54 | 5.6 | 5.4 | 0.25 | 1.13 | 34.5 | 0.822 |
| slow | 300 | 3, T18 | 300.4 | 0.700 | 2.82 | 17.4 | 17.0 | 0.62 | 2.18 | 28.8 | 0.875 |
| slow | 600 | 7, T15 | 601.3 | 0.666 | 3.01 | 8.0 | 7.9 | 0.54 | 1.69 | 31.0 | 0.832 |
| fast | 300 | 1, T17 | 300.1 | 0.587 | 4.80 | 10.7 | 10.0 | 0.18 | 0.78 | 37.7 | 0.734 |
| fast | 600 | 6, T16 | 600.8 | 0.581 | 4.76 | 5.2 | 5.1 | 0.18 | 0.77 | 37.8 | 0.726 |

The row period_jitter (at most 20 ps) is met at the three corners that the bench runs. It fails at slow transistors, 1.14 V, −40 C, which the ripple bench does not run, and at slow transistors with low passives (pending list, period_jitter_crossings). Its stretch row (10 ps) is met only at fast's 600 MHz point. The output buffer adds 0.1 to 1.2 ps to the ring's own jitter. The jitter follows vreg's ripple, and that follows the lock point's vreg: at slow the 300 MHz point sits at T18, vreg 0.875 V, where the pass device has the least saturation margin, and the rejection there is 28.8 dB. vctrl carries 0.18 to 0.62 mV pp of the 60 mV pp ripple, against 3.3 mV pp before the regulator's fold was referred to vss.

### Spur

The sign-off run of revision 74f4937 (`pfdcp` at slow, eight fixed-seed mismatch samples, one run each):

| Sample | spur_dbc | static_offset_ps | vctrl_tone_uv | kvco_ghz_per_v | icp_ua | trim | vctrl_v | vreg_v |
|---|---|---|---|---|---|---|---|---|
| 1 | −93.5 | 13.7 | 1.17 | 1.795 | 12.43 | 11 | 0.6737 | 0.8363 |
| 2 | −93.9 | 12.9 | 1.12 | 1.799 | 12.34 | 10 | 0.6463 | 0.8039 |
| 3 | −74.6 | −26.3 | 10.39 | 1.798 | 12.74 | 11 | 0.6725 | 0.8353 |
| 4 | −89.5 | 11.8 | 1.87 | 1.800 | 12.53 | 10 | 0.6649 | 0.8271 |
| 5 | −82.7 | −2.6 | 4.07 | 1.800 | 12.88 | 11 | 0.6709 | 0.8331 |
| 6 | −82.4 | −8.3 | 4.22 | 1.793 | 12.72 | 12 | 0.6841 | 0.8492 |
| 7 | −73.0 | 51.8 | 12.38 | 1.799 | 12.41 | 13 | 0.6696 | 0.8334 |
| 8 | −88.5 | 13.4 | 2.09 | 1.793 | 12.42 | 9 | 0.6699 | 0.8329 |

The row spur (at most −35 dBc) is met by every sample, the worst at −73.0 dBc. Every sample locked in band 7 at T14 to T16.

The first run of this command failed in all eight samples, because band search counted the first bands before the chain had started at slow (see the band search above).

## Crossings

Each block's shortest bench that no other document records was run once at the four crossings of the specification's ranges, with `signoff sim benches/crossings.toml BENCH --corner CORNER`. The crossings are slow_cold (ss, 1.14 V, −40 C, wcs passives), fast_hot_low (ff, 1.14 V, 125 C, bcs), slow_passives_low (ss, 1.14 V, 125 C, bcs) and fast_passives_high (ff, 1.26 V, −40 C, wcs).

| Figure (row, limit) | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| lockwindow.shortest_wide_ns (lock_window_short, at least 0.5) | 1.087 | 0.599 | 0.796 | 0.668 |
| lockwindow.longest_short_ns (lock_window_wide, at most 1.0) | 0.989 | 0.501 | 0.797 | 0.666 |
| divider.count_errors (divider_count, 0) | 0 | 0 | 0 | 0 |
| divider.reset_pulse_ps (pfd_reset, at most 400) | 284.8 | 186.8 | 290.4 | 148.2 |
| divider.deadzone_ok | 1 | 1 | 1 | 1 |
| divider.pulse_swing_pct | 100 | 99.5 | 100 | 100 |
| divider.complement_skew_ps | 31.1 | 19.5 | 31.4 | 15.4 |
| divider.rst_errors | 0 | 0 | 0 | 0 |
| pfdstart.start_sign_ok (pfd_start, at least 1) | 1 | 1 | 1 | 1 |
| pfdstart.start_net_up_ps | −411.4 | −408.2 | −412.1 | −406.1 |
| pfdstart.unreset_net_up_ps | 19156 | 18976 | 19167 | 18908 |

Every row holds at every crossing. These runs were made before the pump's input mirror went from 27 to 26 fingers, which changes the pump current in the lock-window and pfdstart decks but not the pump's load on the detector. The pfd, lockwindow, divider, prescaler and bias cells are unchanged since. Each lock-window run took under a minute of CPU, each pfdstart run about 70 s and each divider run about 4.5 minutes.

The divider bench clocks the divider at a target set by the process, 1.1 GHz for ss and 1.8 GHz for ff, so a crossing takes its process corner's target. Each target is meant to be 1.2 times the ring's top frequency at its sign-off corner. The ring's top frequency at the crossings was not measured here, so at slow_cold, where the ring may run faster than at slow, the divider is not shown to keep 20 % over the ring. A hand run of the same bench at slow_cold with the clock raised to 1.5 GHz (1.2 times 1.25 GHz) also gave no count error, with the prescaler correct too.

The lock window's threshold is highest at slow_cold and lowest at fast. Located in 10 ps steps by hand, it lies between 0.987 and 0.999 ns at slow_cold, between 0.558 and 0.568 ns at fast_hot_low and between 0.505 and 0.518 ns at fast, so both ends of the 0.5 to 1.0 ns window are held by 1 to 4 % only. The lock-window document gives the runs.

### Ring and regulator at the crossings

The ring and regulator benches were run once more at the four crossings after the string moved onto vref, the bank was resized and the regulator's fold was referred to vss (`signoff sim benches/crossings.toml BENCH --corner CORNER`; ring on 684f563 and 74f4937, regulator on 74f4937). Both benches run each crossing at −40 and 125 C, because their rows name both ends, so slow_cold repeats the slow corner's −40 C run.

| Figure (row, limit), −40 C / 125 C | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|
| vref in the ring bench | 0.782 / 0.802 V | 0.955 / 0.985 V | 0.751 / 0.731 V |
| ring.window_misses (lock_window_targets, 0) | 0 / 0 | 0 / 0 | 0 / 0 |
| ring.f_low_mhz (range_low, at most 300) | 94.6 / 158.8 | 83.5 / 112.1 | 76.8 / 126.3 |
| ring.f_high_mhz (range_high, at least 600) | 1117 / 1043 | 1161 / 985 | 945 / 827 |
| regulator.ratio_error_max_pct (at most 2) | 0.62 / 1.40 | 2.25 / 4.17 | 0.65 / 2.31 |
| regulator.phase_margin_min_deg (at least 55) | 62.0 / 57.4 | 72.5 / 65.8 | 71.9 / 64.5 |
| regulator.bandwidth_min_mhz (at least 30) | 120.6 / 113.3 | 65.5 / 37.9 | 99.2 / 88.3 |
| regulator.rejection_10mhz_min_db (at least 35) | 34.0 / 31.6 | 23.2 / 13.4 | 35.6 / 35.6 |
| regulator.noise_max_nv (at most 5) | 4.40 / 4.96 | 6.06 / 5.44 | 4.54 / 5.11 |

The ring holds every row at every crossing. The regulator misses where vref is furthest from nominal. At slow_passives_low vref sits 16 % high, so T31 asks vreg 1.07 V at 1.14 V and T20 lies near 0.99 V, where the pass device is in triode. At fast_passives_high vref sits 14 % low, and the set ratio misses at 125 C. Both stand on the pending list (regulator_crossings, vref_process).

## Open points

The regulator's rejection at the top of the lock window (T20) misses 35 dB at typical and slow, and at the slow process T20 lies high because vref follows the process. The spur was run with the sign-off run's eight mismatch samples only. The model bench was not run at the crossings.

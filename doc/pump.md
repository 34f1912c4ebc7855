# Bias and charge pump

## Bias

The bias block holds a beta multiplier, a reference voltage vref for the loop filter's tap string, and the pump's reference current.

| Port | Direction | Use |
|---|---|---|
| en | in | high enables the block |
| ibias_cp | out (sink) | the pump's reference, about 5 uA at typical |
| ibias_reg | out (sink) | the regulator's bias, about 10 uA at typical |
| vref | out | 0.850 V at typical, top of the tap string |

### Core

Two NMOS devices of width ratio 4 share a gate, an rppd of 46 squares (about 12 kOhm) sits in the source of the wide one, and a PMOS mirror forces equal currents in both branches. The core current goes as 1/(mu·R²) and rises with temperature about as T^1.5. The wide device has an NMOS cascode whose gate comes from a long NMOS diode fed by the PMOS mirror. pbias follows vdd, and without the cascode the wide device's drain followed it too, so the core current rose 7 % from 1.14 to 1.26 V (3.4 % with the cascode). ibias_reg mirrors the core diode at 4.2/4 of its width.

| Output (hand-run DC) | typical | slow | fast | slow_cold | fast_hot_low |
|---|---|---|---|---|---|
| ibias_cp (commit 7e6f08a) | 5.93 uA | 6.62 uA | 5.80 uA | 4.59 uA | 8.55 uA |
| ibias_reg (commit 60f8f3c) | 10.12 uA | 13.12 uA | 8.86 uA | 6.02 uA | 18.30 uA |

The currents were taken with the pump's 22-finger input diode on ibias_cp, a PMOS diode of 4/2 um (two fingers) on ibias_reg and the string's 206 kOhm on vref. The cascoded core's current rises more with temperature than before (ibias_reg 11.56 uA at slow and 9.83 uA at fast on the earlier core).

A weak PMOS (0.15/8 um) pulls the start-up node high whenever the core is off, and the start-up NMOS then injects current from the PMOS gate into the NMOS gate. Once the core runs, a sense NMOS on the NMOS gate holds the start-up node near ground.

### Reference voltage

A PMOS mirror feeds about 5 uA of core current into two 8.8 um rppd (0.5 um wide) in series over a PMOS diode whose well is tied to its source. The diode's source-gate voltage falls with temperature while the core current through the resistors rises, so their sum, the node `flat` (about 0.457 V at typical), stays nearly constant. An amplifier (NMOS pair, PMOS mirror load) drives a PMOS pass device, and an rppd divider of 269.4 um over 315 um feeds vref back to it, so vref is about 1.86 times `flat`. The divider carries about 1.5 uA at all times and the tap string's 4.12 uA is the only load that switches. A 0.35 pF Miller capacitor in series with about 15 kOhm of rppd compensates the loop. Without the resistor the zero of the Miller capacitor sat near the loop's crossover, and vref rang by 6 mV pp at typical once the string was switched in.

vref follows the process, because the diode's threshold does. It is about 8 % higher at the slow process and 8 % lower at the fast process than at typical, and with the passives at the other side it reaches 0.978 V (ss, bcs, 1.14 V, 125 C) and 0.749 V (ff, wcs, 1.26 V, −40 C). Every tap moves with it in proportion.

### Pump reference

ibias_cp is the sum of two currents. A second amplifier forces the midpoint of the `flat` resistors across a 168 um rppd (0.5 um wide, about 86 kOhm) through a PMOS source, and a copy of that PMOS at 1.08/2 of its width feeds an NMOS diode, whose mirror sinks the first part. That part goes as V/R and barely moves with temperature. An NMOS of 1.24/4 um on the core's NMOS gate sinks the second part, 0.31 of the core diode's current, which goes as 1/(mu·R²) and rises about as T^1.5.

The core share is needed because the gain trim asks for more current when hot. The trim holds Icp·Kvco/(N·C1), so the wanted current goes as C1/Kvco, and the ring's relative gain falls with temperature. On the V/R part alone the loop model asked 1.3 to 1.5 times more at 125 C than at −40 C at the slow corner while the codes rose by 5 %, and at the slow corner and 125 C three ratios asked for more than code 15 (see Unit current against the trim span). The two binding ends are the upper edge at the slow corner and 125 C and the lower edge at the fast corner and −40 C, and the share was set so that both keep about the same spare. The share cannot be made much larger, because the core current goes as 1/R² and so rises most at the bcs resistors, where C1 is low and less current is wanted.

The NMOS mirror of the V/R part is 1/8 um, in strong inversion, so that its diode's drain voltage lies near that of the pump's input. A wide diode in weak inversion at 0.2 to 0.4 V, against 0.66 to 0.90 V at ibias_cp, gave 10 to 25 % more output than input current. An NMOS follower on the rppd was tried first, but under the pump's input diode it had no drain voltage left at the slow process and −40 C (ibias_cp at 0.30 V).

A hand-run transient (commit 7e6f08a) stepped en at 100 ns through 1 kOhm with a 0.1 ns edge, with the pump enabled at code 8 on ibias_cp, the regulator's input diode on ibias_reg and the string on vref. ibias_cp was within 1 % of its final value 254 to 356 ns after en, and the pump's output current 217 to 354 ns after en, at typical, slow, fast, slow_cold and fast_hot_low.

With en low the core is off, both amplifier outputs are pulled to vdd, and vref, the cascode gate and the NMOS diode of ibias_cp are pulled to vss. The block then draws 0.03 uA at most (ss, 125 C), against 52.5 uA enabled at typical with the string on (63.0 uA at slow, 48.0 uA at fast), outputs excluded. These supply figures were taken before the core share was added and were not taken again.

### Results

vref and the taps were taken from operating points of a hand-run deck on commit 69a792f: the bias block, the loop filter with tap_en high, the disabled pump on ibias_cp and the regulator's input diode on ibias_reg, at the corner's own supply.

| vref (T0, T16, T31) | −40 C | 27 C | 125 C | Over temperature |
|---|---|---|---|---|
| typical, 1.2 V | 0.8515 V (0.4636, 0.6380, 0.8014) | 0.8500 V (0.4632, 0.6371, 0.8000) | 0.8524 V (0.4656, 0.6395, 0.8023) | 0.28 % |
| ss, 1.14 V, wcs | 0.9190 V (0.5009, 0.6888, 0.8650) | 0.9146 V | 0.9097 V (0.4972, 0.6826, 0.8562) | 1.0 % |
| ff, 1.26 V, bcs | 0.7819 V (0.4252, 0.5856, 0.7360) | 0.7846 V | 0.7963 V (0.4346, 0.5973, 0.7496) | 1.8 % |

At typical the taps move 0.18 % from 1.14 to 1.26 V (T16 from 0.6365 to 0.6376 V, T31 from 0.7993 to 0.8007 V).

A transient of the same deck with en stepped at 100 ns (1 kOhm, 0.1 ns edge) had vref within 1 % of its final value 222 to 378 ns after en at typical, ss, ff and the four crossings. With en high and vdd ramped from 0 in 1 us, vref was within 1 % by 5 to 18 ns after the ramp's end. When en rises vref first dips below ground, by 42 to 141 mV for a few tens of ns, through the Miller capacitor. When tap_en rises the string's 4.12 uA pulls vref down by 10 to 16 mV, and vref is back within 1 mV after 100 ns. T16 then settles within 0.5 mV 124 to 363 ns after tap_en, and lies 3 to 5 mV high at 150 to 250 ns while vref is already settled. That second step is in the taps alone and may come from the rppd model's self-heating, which the deck did not separate. vref's output resistance at low frequency was 0.65 to 2.1 kOhm in an AC run of an earlier version with the same amplifier (ff to ss).

The pump bench prints vref at the corner's supply and its change from 1.14 to 1.26 V (on commit 4a3046b, whose vref is that of 69a792f).

| Corner | vref_v | vref_supply_pct |
|---|---|---|
| typical | 0.8500 V | 0.18 % |
| slow | 0.9097 V | 0.22 % |
| fast | 0.7819 V | 0.21 % |
| slow_cold | 0.9190 V | 0.20 % |
| fast_hot_low | 0.7942 V | 0.26 % |
| slow_passives_low | 0.9776 V | 0.74 % |
| fast_passives_high | 0.7492 V | 0.21 % |
| typical at −40 C (hand-run copy) | 0.8515 V | 0.21 % |
| typical at 125 C (hand-run copy) | 0.8524 V | 0.22 % |

## Charge pump

### Current reference and trim

The pump takes ibias_cp through a 4 um enable switch and a PMOS diode of 22 unit fingers, which sets the scale of every code (see Trim span). A chain of four switched mirror stages multiplies that current by a fixed ratio for each trim bit, so the codes form a geometric progression without a decoder. Each stage has a base leg and a leg switched by its bit. The unit fingers of a stage are identical, so the ratio is set by finger counts alone.

| Bit | Stage | Ratio |
|---|---|---|
| trim3 | PMOS legs 9 + 7 | 16/9 = 1.778 |
| trim2 | cascoded NMOS legs 3 + 1 | 4/3 = 1.333 |
| trim1 | PMOS legs 13 + 2 | 15/13 = 1.154 |
| trim0 | cascoded NMOS legs 13 + 1 | 14/13 = 1.077 |

The ideal steps lie between 7.1 and 7.7 % and the ideal span is 2.95. The NMOS mirrors are cascoded, because the lv NMOS output conductance at low drain voltage made a plain mirror's gain change with its current and compressed the span. PMOS legs feed the cascoded NMOS diodes (about 0.6 V) through transmission gates, and NMOS legs feed the PMOS diodes through PMOS switches. The last stage ends in the PMOS diode vbp, which is the gate of the UP source.

### Output stage and up/down match

The UP source (16 fingers) mirrors vbp at twice the diode current. The vbp diode, the UP source, its replica copy and the down reference are twice as wide as first drawn, because the UP source ran short of headroom at T31 with the larger codes of the pump reference's core share (see Unit current against the trim span). The DN sink is not mirrored from the chain. A replica branch at half scale, with a PMOS copy of the UP source, an NMOS copy of the DN sink and on-state copies of both steering switches, is held at vctrl by the replica amplifier. That amplifier (NMOS input pair, folded push-pull output) adds its output current to a diode-connected NMOS at vbn, which sets the gates of the replica and of the DN sink. The DN sink therefore carries the UP current at whatever drain voltage vctrl gives, so the match does not depend on the headroom at T0 and T31. A 0.5 pF cap_cmim (18 um square) on the replica node sets the dominant pole of that loop. The replica was first at a quarter scale with 1 pF, and its node then took about 450 ns to charge to vctrl after enable.

Current steering switches send each source either to vctrl or to the dump node. A unity-gain buffer (NMOS input, 16 uA tail) holds the dump node at vctrl, about 8 mV above it while both sources are idle.

### Enable

With en low, the reference diodes, the amplifier tails and the bias input are switched off. The source of the UP PMOS is pulled to ground and the source of the DN NMOS to vdd, so both output devices are reverse biased. The switch drivers are NAND and NOR gates of each PFD signal with en, so a disabled pump keeps both vctrl switches open whatever the PFD does. The nor pull-ups are wide and the nand pull-downs narrow, so both vctrl switches turn on within 10 ps of each other at typical. The replica node is clamped to ground while disabled.

### Trim span

Gain trim holds Icp·Kvco/(N·C1), and so the natural frequency, at fn = 0.55 MHz. With Kvco = N·fref·g, where g = d ln f / d vctrl is the ring's relative gain at the lock point, the wanted current is

Icp = (2π·fn)²·N·C1/Kvco = (2π·fn)²·C1/(fref·g),

which is 33.4 uA·V / g at C1 = 140 pF and does not depend on N. The 16 codes must hold this current at every corner, band and ratio with 20 % to spare, so code 0 must lie at least 1.2 times below the lowest wanted current and code 15 at least 1.2 times above the highest. The low margin below is the lowest wanted current over code 0, and the high margin is code 15 over the highest wanted current.

The measurements in the rest of this section were made on the beta multiplier's current and with the taps on vdd, before the bias block's V/R reference. g was measured with a copy of the ring bench whose list of lock points holds the target of every ratio (300 to 600 MHz in 50 MHz steps) instead of 300 and 600 MHz alone. The copy was run by hand with the same corner settings that signoff writes. For each target it picks the band whose crossing lies nearest mid-window (0.543·vdd, between T15 and T16), brackets the target with two points and takes g from their slope, as the ring bench does at 600 MHz (`gain_600_per_v`). The logic's band search picks the band with a tap nearest T16 inside T12 to T20, so the two pick the same band except where two bands lie about equally near. C1 is 140 pF moved by the kit's cap corner (154 pF at wcs, 126 pF at bcs), and the code currents are those of the pump bench below at 0.54·vdd, not at each lock point.

At the three corners the copy was made from the current ring bench, which waits for vreg to settle and brackets each lock point, and run on the current schematics. Each run took 12 to 17 minutes of CPU time.

| Corner | C1 | Lock points | g (1/V) | Wanted current | Code 0 | Code 15 | Low margin | High margin |
|---|---|---|---|---|---|---|---|---|
| typical | 140 pF | 0.626 to 0.657 V | 3.84 to 4.83 | 6.93 to 8.71 uA | 4.14 uA | 11.75 uA | 1.68 | 1.35 |
| slow | 154 pF | 0.591 to 0.636 V | 3.98 to 4.45 | 8.27 to 9.24 uA | 4.72 uA | 13.25 uA | 1.75 | 1.43 |
| fast | 126 pF | 0.552 to 0.687 V | 3.28 to 5.86 | 5.13 to 9.18 uA | 4.20 uA | 12.02 uA | 1.22 | 1.31 |

The wanted current of each ratio is given below in uA, followed by the band, the tap nearest the lock point and g in 1/V.

| N | typical | slow | fast |
|---|---|---|---|
| 6 | 7.71 (0, T13, 4.34) | 8.65 (3, T16, 4.25) | 5.13 (0, T5, 5.86) |
| 7 | 7.92 (1, T15, 4.22) | 8.59 (5, T14, 4.28) | 5.87 (0, T7, 5.13) |
| 8 | 8.71 (2, T15, 3.84) | 8.93 (5, T16, 4.12) | 6.67 (0, T9, 4.51) |
| 9 | 6.93 (3, T16, 4.83) | 8.63 (6, T15, 4.26) | 7.05 (0, T12, 4.27) |
| 10 | 8.46 (4, T15, 3.95) | 8.27 (7, T13, 4.45) | 6.97 (0, T14, 4.32) |
| 11 | 7.79 (5, T14, 4.29) | 9.12 (7, T15, 4.03) | 9.18 (0, T16, 3.28) |
| 12 | 8.46 (5, T16, 3.95) | 9.24 (7, T17, 3.98) | 7.26 (1, T16, 4.14) |

With 26 fingers at the input diode the codes hold the wanted current at the three corners with at least 22 % to spare. The tightest end is the low end of fast (N = 6, band 0 at T5), and the high end of fast follows (N = 11, 31 %). At fast two lock points near 0.686 V, in bands 0 and 1, differ in g by 26 % (N = 11 and 12), so a single figure can be off by that much, and the fast high end rests on the lower of the two.

The loop model, which mirrors the logic's gain trim, then asked 6.9 to 7.3 uA at the slow corner and −40 C for N = 7, 8, 10 and 12, above code 15's 6.39 uA there, and codes 8 to 13 at the fast corner (`signoff sim signoff/reimon.toml model --corner slow` and `fast`). The input diode therefore went to 22 fingers, which raises every code by 17 % (code 8 from 7.20 to 8.43 uA at typical in `signoff sim signoff/reimon.toml pump --corner typical`). The analysis above was made with 26 fingers, so its low-end margin at fast falls by that factor (from 1.22 to about 1.04), and the tables below hold the 26-finger figures except where a run names 22. The three corners' figures on 22 fingers come from the sign-off run.

The input diode was moved from 27 to 26 fingers on the earlier runs described below, where the high end at slow had only 12 % to spare. The move raised every code by 3.7 %. On the current runs 27 fingers would have balanced the two ends of fast better (1.27 and 1.26 instead of 1.22 and 1.31), and both choices meet the 20 %.

The crossings were run earlier, before the band bank was made 12 % larger and the regulator's divider was changed, with a copy of the ring bench as it stood then. That bench took each lock point from one fixed step after a short wait, and two lock points at about the same vctrl in neighbouring bands differed in g by up to 15 % (N = 10 and 11 at fast_hot_low, both near 0.603 V), so these figures carry an uncertainty of that order. At slow_cold its first window at T0 was lengthened from 300 ns to 600 ns, because band 0 runs at 37 MHz there and the bench's own window saw no clock. At fast_passives_high it stopped at band 0 at T31 with no clock at clk_out, and gave no lock points.

| Corner | C1 | Lock points | g (1/V) | Wanted current | Code 0 | Code 15 | Low margin | High margin |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 154 pF | 0.599 to 0.636 V | 5.30 to 8.06 | 4.56 to 6.94 uA | 2.27 uA | 6.40 uA | 2.01 | 0.92 |
| fast_hot_low | 126 pF | 0.509 to 0.626 V | 2.58 to 4.62 | 6.51 to 11.67 uA | 7.35 uA | 20.39 uA | 0.89 | 1.75 |
| slow_passives_low | 126 pF | 0.601 to 0.626 V | 3.62 to 4.20 | 7.16 to 8.32 uA | 5.72 uA | 15.97 uA | 1.25 | 1.92 |

At slow_passives_low the codes hold the wanted current with 25 % to spare, but at the other two crossings they cannot hold it. At slow_cold code 15 lies 8 % below the highest wanted current (N = 9), and at fast_hot_low code 0 lies 13 % above the lowest (N = 6, band 0 at T6). Over those two runs the wanted current spans 0.89 to 3.06 times code 0, a factor of 3.45, and 16 codes with steps of at most 8 % span no more than 1.08^15 = 3.17. The code currents follow the beta multiplier (1/(mu·R²), with the resistor corner adding to the temperature) and rise 3.2 times from slow_cold to fast_hot_low, while the wanted current moves far less, because cold raises g and the lock points stay near mid-window. Neither stage ratios nor the input diode can close this, and the bias block's V/R reference replaced the beta multiplier's current (see Unit current against the trim span). The larger band bank slows band 0, which should move the 300 MHz lock point at fast_hot_low up the window and lower its g, so the low end there may improve, but it has not been rerun. The gain trim fails a ratio whose wanted current lies more than half a step outside codes 0 and 15. On these estimates that is N = 6 at fast_hot_low and N = 6, 7 and 9 at slow_cold, where the calibration would mark the ratio invalid. The logic measures g as a chord over four taps rather than this local slope, so its own figures will differ somewhat, and the model bench has not been run at the crossings.

## Unit current against the trim span

Every code scales with ibias_cp, so code 0 stands for the unit current. The model bench sweeps the pump at each corner and at both temperature ends, and its code currents at T16 (commit 7e6f08a) are given below together with those of the pump bench at the crossings.

| Corner | Process, supply, temperature | Code 0 | Code 8 | Code 15 |
|---|---|---|---|---|
| typical | tt, 1.2 V, −40 C | 4.52 uA | 7.84 uA | 12.78 uA |
| typical | tt, 1.2 V, 27 C | 5.40 uA | 9.38 uA | 15.30 uA |
| typical | tt, 1.2 V, 125 C | 7.24 uA | 12.51 uA | 20.37 uA |
| slow | ss, 1.14 V, −40 C, wcs | 3.62 uA | 6.22 uA | 10.09 uA |
| slow | ss, 1.14 V, 125 C, wcs | 5.92 uA | 10.22 uA | 16.61 uA |
| fast | ff, 1.26 V, −40 C, bcs | 5.61 uA | 9.80 uA | 16.01 uA |
| fast | ff, 1.26 V, 125 C, bcs | 9.00 uA | 15.47 uA | 25.15 uA |
| fast_hot_low (pump bench) | ff, 1.14 V, 125 C, bcs | 8.555 uA | 14.68 uA | 23.82 uA |
| slow_passives_low (pump bench) | ss, 1.14 V, 125 C, bcs | 7.782 uA | 13.35 uA | 21.62 uA |
| fast_passives_high (pump bench) | ff, 1.26 V, −40 C, wcs | 4.345 uA | 7.628 uA | 12.50 uA |

The gain trim measures the rise that the trial code (code 8) gives and picks the code whose bounds hold the wanted rise, so the room on each side is counted against the bounds of codes 0 and 15, 0.542 and 1.719 times the trial code's current. The model prints, for each temperature end, how far the asked currents lie inside those edges at the closest. The rows model_calibration and trim_spare read its figures cal_failed_ratios and trim_spare_min_pct (at least 10 %). On commit 7e6f08a (`signoff sim signoff/reimon.toml model --corner CORNER`) it gave:

| Corner | Temperature | Asked current | Above the lower edge | Below the upper edge |
|---|---|---|---|---|
| typical | −40 C | 7.31 to 8.33 uA | +71.5 % | +61.8 % |
| typical | 27 C | 7.95 to 9.74 uA | +55.9 % | +65.6 % |
| typical | 125 C | 10.89 to 12.40 uA | +60.4 % | +73.3 % |
| slow | −40 C | 7.35 to 9.27 uA | +116.7 % | +15.5 % |
| slow | 125 C | 10.64 to 15.76 uA | +91.5 % | +11.3 % |
| fast | −40 C | 5.95 to 7.03 uA | +11.8 % | +139.8 % |
| fast | 125 C | 9.61 to 10.56 uA | +14.4 % | +152.1 % |

The same circuits with the regulator's later pcas and mirror change (sign-off run of 181d978) gave spares of +11.8 % and +9.8 % at the lower edge at fast (−40 and 125 C), +5.9 % and +28.2 % at the upper edge at slow (−40 and 125 C), and +55.9 % at typical, so the row trim_spare is missed at slow and fast and stands on the pending list. At −40 C the slow corner's upper edge and the fast corner's lower edge then leave 17.7 % between them, less than the 20 % that both need, so no split of the flat and core legs holds both. A leg that raises the unit current at the slow process against the fast one is needed.

No ratio failed calibration at the three corners. The asked currents rise 1.45 to 1.7 times from −40 C to 125 C at every corner, and the code currents now rise about 1.6 times with them. slow_cold is the slow corner's −40 C end, and its code currents from the pump bench (3.619, 6.225 and 10.10 uA) agree with the model's. The spare is set by the whole count of the trial's rise, so it moves in steps of 1 to 2 % at the binding ratios (N = 11 at slow and 125 C, 53 counts, and N = 11 at fast and −40 C, 135 counts).

The pump reference was changed in steps, each judged by the model at the corners named:

| Commit | Pump reference | slow | fast | typical |
|---|---|---|---|---|
| 3dffc78 | V/R part alone, copy 2/2 | −16.0 %, 3 ratios failed | not run | not run |
| 517e3b2 | copy 1.3/2, core share 1.1/4 um | +11.3 %, none failed | +8.6 %, none failed | not run |
| 1d17014 | copy 1.1/2, core share 1.26/4 um | +11.3 %, none failed | +11.0 %, none failed | +54.2 %, none failed |
| 7e6f08a | copy 1.08/2, core share 1.24/4 um, output stage at twice the width | +11.3 %, none failed | +11.8 %, none failed | +55.9 %, none failed |

The figures are trim_spare_min_pct. On 3dffc78 the codes rose 4.6 % from −40 to 125 C at slow while the asked currents rose from 8.0 to 9.7 uA to 10.6 to 14.5 uA, and N = 7, 10 and 11 asked for 12.3 to 14.5 uA against code 15's 11.57 uA. On 517e3b2 the fast corner's −40 C end had its lowest asked current (5.97 uA, N = 11) 8.6 % above the lower edge. On 1d17014 the pump bench at slow_passives_low (ss, 1.14 V, 125 C, bcs) gave a mismatch of 3.75 % against the specification's 3 %, because code 15 there had risen to 21.7 uA and the UP source ran short of headroom at T31 (0.92 V). In hand-run copies of that deck (codes 12 to 15), doubling the width of the output mirror (vbp diode, UP source, its replica copy, the down reference and their enable switches) brought it to 2.78 %, and the pump bench gave the same on commit 905493a. Doubling the UP steering switches as well gave 2.40 %, but that was not kept, because it would load the switch drivers and move the up/down timing. Doubling the replica's switch with the output mirror, but not the UP steering switches, made the mismatch worse (3.33 %).

What is left of the spread of the V/R part is mostly the pump's own mirror chain. A hand run with a sense source in each stage's diode, code 0 and vctrl at T16 (commit 4a3046b), gave code 0 over ibias_cp as 0.912 at typical, 0.906 at slow, 0.963 at fast, 0.788 at slow_cold and 1.018 at fast_hot_low, against 0.818 from the finger ratios alone. The PMOS mirrors of the chain (0.5 um) run at a larger drain voltage than their diodes at the fast process (0.64 against 0.37 V at fast, −40 C and code 0, in a hand-run operating point on commit 517e3b2) and at a smaller one at slow_cold (0.32 against 0.46 V), so their gain follows the process. This sets part of the ratio between the two binding ends. The chain's PMOS mirrors and input diode at 1 um instead of 0.5 um (pump bench on a working copy of commit 58ea331) moved code 8 by −3.5 % at fast, −2.1 % at slow, +1.0 % at slow_cold and −4.0 % at fast_hot_low. That gains only 1.4 % between the fast corner's −40 C end and the slow corner's 125 C end, about one count of the trial's rise, so the longer devices were not kept and the model was not run on them.

## Results of the pump bench

`benches/pump.sp` is a plain deck with the bias block as the current source, the regulator's input diode on ibias_reg and the tap string's 206 kOhm of rppd on vref. It first reads vref from operating points at the corner's supply, at 1.14 V and at 1.26 V. For each code it then sets up and then down and sweeps vctrl by .dc over the corner's own taps, from T0 to T31 in steps of one tap, which it computes from vref (T0 is 0.5449·vref and the step 0.01278·vref). The code currents are read at T16. The mismatch is 2·abs(up − down)/(up + down) at every point of every sweep. With en low, one sweep for each up/down state gives the leakage, the largest current into vctrl. Each corner takes about 20 s of CPU time.

| Figure | Meaning |
|---|---|
| up_ua_codeNN, dn_ua_codeNN | up and down current of code NN at the corner's T16 |
| code0_ua, code15_ua, span | up current of codes 0 and 15, and their ratio |
| step_max_pct | largest step between adjacent codes, up or down |
| mismatch_max_pct | largest up/down mismatch over codes and window |
| leak_na | largest current into vctrl with en low |
| vref_v | vref at the corner's supply |
| vref_supply_pct | change of vref from 1.14 to 1.26 V, in % of vref_v |

| Figure | typical | slow | fast | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|---|---|
| code0_ua | 5.401 | 5.927 | 5.616 | 3.619 | 8.555 | 7.782 | 4.345 |
| up_ua_code08 | 9.382 | 10.22 | 9.803 | 6.225 | 14.68 | 13.35 | 7.628 |
| code15_ua | 15.31 | 16.61 | 16.02 | 10.10 | 23.82 | 21.62 | 12.50 |
| span | 2.834 | 2.803 | 2.852 | 2.789 | 2.785 | 2.778 | 2.878 |
| step_max_pct | 7.648 | 7.613 | 7.682 | 7.602 | 7.631 | 7.585 | 7.712 |
| mismatch_max_pct | 0.551 | 0.775 | 0.538 | 0.250 | 1.201 | 2.736 | 0.612 |
| leak_na | 0.0028 | 0.119 | 0.0091 | 0.0002 | 0.172 | 0.113 | 0.0098 |
| vref_v | 0.8500 | 0.9097 | 0.7819 | 0.9190 | 0.7942 | 0.9776 | 0.7492 |
| vref_supply_pct | 0.18 | 0.22 | 0.21 | 0.20 | 0.26 | 0.74 | 0.21 |

The commands were `signoff sim signoff/reimon.toml pump --corner CORNER` at the three corners and `signoff sim benches/crossings.toml pump --corner CORNER` at the four crossings, on commit 7e6f08a. The rows pump_step (at most 8 %), pump_match (at most 3 %) and pump_leak (at most 1 nA) are met at all seven. The pump bench was not run at the temperature ends of typical, slow and fast. The span is 2.78 to 2.88 against the ideal 2.95, because the PMOS output mirror loses a little gain as its current rises. The mismatch grows at the top of the string at 1.14 V, where the UP source runs out of headroom, and it is largest at slow_passives_low, where vref is highest and the codes are large (2.74 % at code 15 and T31). A sweep to three taps above T31 on the earlier output stage (commit 60f8f3c) gave 2.88 % at slow_cold and 4.44 % at slow_passives_low (T34 at 0.958 V).

The preset bench (`signoff sim signoff/reimon.toml preset --corner CORNER`, row preset_settle, at most 5 mV) read 1.40 mV at typical, 3.57 mV at slow and 0.97 mV at fast on the circuits of commit 7e6f08a.

## Hand runs

These decks were run by hand at the corner settings, with the bias block as the current source. All but the first were run on the quarter-scale replica and the 23-finger input diode, before the changes above.

- Replica start after enable: recorded under Bias and charge pump in Design failures.
- Net charge per 20 ns cycle with up and dn pulses of 300 ps (60 ps edges, 200 ohm) at vctrl = vdd/2 and code 8: +0.027 fC at typical, -0.034 fC at slow and +0.154 fC at fast, which equals a timing offset of 3, 4 and 18 ps.
- With the filter of the first cut (9 kOhm, 70 pF, 1.4 pF) on vctrl and both pulses at 300 ps at typical, the replica node, vbn and vbp stayed within 0.1, 3 and 5 mV over 0.8 us of pulses, with the extremes of vbn and vbp at switching edges.
- After a code change the UP current settles within about 40 ns, with one overshoot near 30 ns. Stepping the code every 30 ns and averaging the last 12 ns, as the loop bench does, reads up to 2 % low at the codes where trim1 turns on.

Not run: the pump with the real PFD and loop filter cells (the pfdcp bench), mismatch samples, the net charge per cycle and the settling after a code change on the half-scale replica and on the output stage at twice the width, the model bench with the 26-finger diode, and the model bench at the crossings.

# Bias and charge pump

## Bias

The bias block is a beta multiplier. Two NMOS devices of width ratio 4 share a gate, the wide one carries an rppd resistor of 46 squares (about 12 kOhm) in its source, and a PMOS mirror forces equal currents in both branches. The core current is therefore set by the resistor and the NMOS transconductance factor and goes as 1/(mu·R²), which rises with temperature roughly as T^1.5. NMOS mirrors of the core diode sink the two outputs.

A weak PMOS (0.15/8 um) pulls the start-up node high whenever the core is off, and the start-up NMOS then injects current from the PMOS gate into the NMOS gate. Once the core runs, a sense NMOS on the NMOS gate holds the start-up node near ground. With en low, the PMOS gate is pulled to vdd, the NMOS gate and the start-up node to ground, so the core and both outputs carry leakage only.

| Output | Typical | Slow | Fast |
|---|---|---|---|
| ibias_cp | 5.17 uA | 5.94 uA | 5.01 uA |
| ibias_reg | 10.13 uA | 11.56 uA | 9.83 uA |

The currents were taken with a PMOS diode of 4/2 um (two fingers) at vdd on each output. At the temperature crossings ibias_cp is 3.25 uA at slow and -40 C and 8.93 uA at fast and 125 C. After a step on en the outputs are within 1 % of their final value about 0.1 us after the edge at every corner. With en high during a vdd ramp from 0 in 1 us they are within 1 % by 0.99 us, when the ramp ends. Both start-up cases were also run at -40 C and 125 C at each corner. With en low the outputs sink at most 6 nA (slow corner).

## Charge pump

### Current reference and trim

The pump takes ibias_cp through a PMOS diode of 26 unit fingers, which sets the scale of every code (see Trim span). A chain of four switched mirror stages multiplies that current by a fixed ratio for each trim bit, so the codes form a geometric progression without a decoder. Each stage has a base leg and a leg switched by its bit. The unit fingers of a stage are identical, so the ratio is set by finger counts alone.

| Bit | Stage | Ratio |
|---|---|---|
| trim3 | PMOS legs 9 + 7 | 16/9 = 1.778 |
| trim2 | cascoded NMOS legs 3 + 1 | 4/3 = 1.333 |
| trim1 | PMOS legs 13 + 2 | 15/13 = 1.154 |
| trim0 | cascoded NMOS legs 13 + 1 | 14/13 = 1.077 |

The ideal steps lie between 7.1 and 7.7 % and the ideal span is 2.95. The NMOS mirrors are cascoded, because the lv NMOS output conductance at low drain voltage made a plain mirror's gain change with its current and compressed the span. PMOS legs feed the cascoded NMOS diodes (about 0.6 V) through transmission gates, and NMOS legs feed the PMOS diodes through PMOS switches. The last stage ends in the PMOS diode vbp, which is the gate of the UP source.

### Output stage and up/down match

The UP source (eight fingers) mirrors vbp at twice the diode current. The DN sink is not mirrored from the chain. A replica branch at half scale, with a PMOS copy of the UP source, an NMOS copy of the DN sink and on-state copies of both steering switches, is held at vctrl by the replica amplifier. That amplifier (NMOS input pair, folded push-pull output) adds its output current to a diode-connected NMOS at vbn, which sets the gates of the replica and of the DN sink. The DN sink therefore carries the UP current at whatever drain voltage vctrl gives, so the match does not depend on the headroom at T0 and T31. A 0.5 pF cap_cmim (18 um square) on the replica node sets the dominant pole of that loop. The replica was first at a quarter scale with 1 pF, and its node then took about 450 ns to charge to vctrl after enable.

Current steering switches send each source either to vctrl or to the dump node. A unity-gain buffer (NMOS input, 16 uA tail) holds the dump node at vctrl, about 8 mV above it while both sources are idle.

### Enable

With en low, the reference diodes, the amplifier tails and the bias input are switched off. The source of the UP PMOS is pulled to ground and the source of the DN NMOS to vdd, so both output devices are reverse biased. The switch drivers are NAND and NOR gates of each PFD signal with en, so a disabled pump keeps both vctrl switches open whatever the PFD does. The nor pull-ups are wide and the nand pull-downs narrow, so both vctrl switches turn on within 10 ps of each other at typical. The replica node is clamped to ground while disabled.

### Trim span

Gain trim holds Icp·Kvco/(N·C1), and so the natural frequency, at fn = 0.55 MHz. With Kvco = N·fref·g, where g = d ln f / d vctrl is the ring's relative gain at the lock point, the wanted current is

Icp = (2π·fn)²·N·C1/Kvco = (2π·fn)²·C1/(fref·g),

which is 33.4 uA·V / g at C1 = 140 pF and does not depend on N. The 16 codes must hold this current at every corner, band and ratio with 20 % to spare, so code 0 must lie at least 1.2 times below the lowest wanted current and code 15 at least 1.2 times above the highest. The low margin below is the lowest wanted current over code 0, and the high margin is code 15 over the highest wanted current.

g was measured with a copy of the ring bench whose list of lock points holds the target of every ratio (300 to 600 MHz in 50 MHz steps) instead of 300 and 600 MHz alone. The copy was run by hand with the same corner settings that signoff writes. For each target it picks the band whose crossing lies nearest mid-window (0.543·vdd, between T15 and T16), measures two points one Newton step apart and takes g from their slope, as the ring bench does at 600 MHz (`gain_600_per_v`). The logic's band search picks the band with a tap nearest T16 inside T12 to T20, so the two pick the same band except where two bands lie about equally near. At slow_cold the first window at T0 was lengthened from 300 ns to 600 ns, because band 0 runs at 37 MHz there and the bench's own window saw no clock. Each run took 8 to 14 minutes of CPU time. C1 is 140 pF moved by the kit's cap corner (154 pF at wcs, 126 pF at bcs), and the code currents are those of the pump bench below at 0.54·vdd, not at each lock point.

| Corner | C1 | Lock points | g (1/V) | Wanted current | Code 0 | Code 15 | Low margin | High margin |
|---|---|---|---|---|---|---|---|---|
| slow | 154 pF | 0.601 to 0.633 V | 3.23 to 4.19 | 8.78 to 11.37 uA | 4.72 uA | 13.25 uA | 1.86 | 1.16 |
| fast | 126 pF | 0.533 to 0.682 V | 2.98 to 5.90 | 5.10 to 10.10 uA | 4.20 uA | 12.02 uA | 1.21 | 1.19 |
| slow_cold | 154 pF | 0.599 to 0.636 V | 5.30 to 8.06 | 4.56 to 6.94 uA | 2.27 uA | 6.40 uA | 2.01 | 0.92 |
| fast_hot_low | 126 pF | 0.509 to 0.626 V | 2.58 to 4.62 | 6.51 to 11.67 uA | 7.35 uA | 20.39 uA | 0.89 | 1.75 |

The wanted current of each ratio is given below in uA, followed by the band, the tap nearest the lock point and g in 1/V.

| N | slow | fast | slow_cold | fast_hot_low |
|---|---|---|---|---|
| 6 | 9.93 (2, T17, 3.70) | 5.10 (0, T4, 5.90) | 6.91 (3, T15, 5.33) | 6.51 (0, T6, 4.62) |
| 7 | 9.49 (4, T15, 3.88) | 5.39 (0, T6, 5.58) | 6.73 (4, T16, 5.46) | 7.50 (0, T9, 4.01) |
| 8 | 9.60 (5, T15, 3.83) | 6.14 (0, T8, 4.90) | 6.53 (5, T16, 5.63) | 8.45 (0, T13, 3.56) |
| 9 | 8.78 (6, T14, 4.19) | 6.64 (0, T10, 4.53) | 6.94 (6, T15, 5.30) | 11.67 (0, T16, 2.58) |
| 10 | 11.37 (6, T16, 3.23) | 7.32 (0, T12, 4.11) | 6.40 (7, T14, 5.75) | 9.65 (2, T14, 3.12) |
| 11 | 9.17 (7, T14, 4.01) | 7.58 (0, T13, 3.97) | 6.16 (7, T15, 5.97) | 11.30 (3, T14, 2.66) |
| 12 | 10.45 (7, T16, 3.52) | 10.10 (0, T15, 2.98) | 4.56 (7, T17, 8.06) | 9.96 (4, T13, 3.02) |

Note that two lock points at about the same vctrl in neighbouring bands differ in g by up to 15 % (N = 10 and 11 at fast_hot_low, both near 0.603 V). The runs do not separate the band's own effect from the error of a slope taken over 10 to 40 mV with two periods a point, so each figure should be read with an uncertainty of that order.

The input diode was moved from 27 to 26 fingers, which raised every code by 3.7 % at typical. At the slow and fast corners the high end was the tighter one (1.12 at slow and 1.15 at fast with 27 fingers), while fast had 1.26 at the low end, so one finger fewer balances the two. With 26 fingers the codes hold the wanted current at the slow and fast corners with 16 % to spare at the high end of slow (N = 10, band 6, g = 3.23 at 0.629 V) and 19 % at the high end of fast (N = 12, where every ratio lies in band 0 and 600 MHz locks at T15), so the 20 % is not met there. The balance point is 25.5 fingers, which would give about 1.19 at both ends. A span of about 3.0 would close the gap, but it would put the steps near 7.9 %, with no room for mismatch under the 8 % limit of row pump_step, so the stage ratios were kept.

At the crossings the codes cannot hold the wanted current. At slow_cold code 15 lies 8 % below the highest wanted current, and at fast_hot_low code 0 lies 13 % above the lowest (N = 6, band 0 at T6). Over those two runs the wanted current spans 0.89 to 3.06 times code 0, a factor of 3.45, and 16 codes with steps of at most 8 % span no more than 1.08^15 = 3.17. The code currents follow the beta multiplier (1/(mu·R²), with the resistor corner adding to the temperature) and rise 3.2 times from slow_cold to fast_hot_low, while the wanted current moves far less, because cold raises g and the lock points stay near mid-window. Neither stage ratios nor the input diode can close this. The pump needs a reference that tracks C1/g more closely than the beta multiplier does, and this remains open. The gain trim fails a ratio whose wanted current lies more than half a step outside codes 0 and 15. On these estimates that is N = 6 at fast_hot_low and N = 6, 7 and 9 at slow_cold, where the calibration would mark the ratio invalid. The logic measures g as a chord over four taps rather than this local slope, so its own figures will differ somewhat, and the model bench has not been run at the crossings.

## Results of the pump bench

`benches/pump.sp` is a plain deck with the bias block as the current source and the regulator's input diode on ibias_reg. For each code it sets up and then down and sweeps vctrl by .dc from 0.30 vdd to 0.70 vdd in steps of 0.02 vdd, which covers both the first and the moved control window. The code currents are read at 0.54 vdd, the middle of the moved window. The mismatch is 2·abs(up − down)/(up + down) at every point of every sweep. With en low, one sweep for each up/down state gives the leakage, the largest current into vctrl. Each corner takes about 20 s of CPU time.

| Figure | Meaning |
|---|---|
| up_ua_codeNN, dn_ua_codeNN | up and down current of code NN at 0.54 vdd |
| code0_ua, code15_ua, span | up current of codes 0 and 15, and their ratio |
| step_max_pct | largest step between adjacent codes, up or down |
| mismatch_max_pct | largest up/down mismatch over codes and window |
| leak_na | largest current into vctrl with en low |

| Figure | typical | slow | fast | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|---|---|
| code0_ua | 4.136 | 4.720 | 4.203 | 2.271 | 7.352 | 5.717 | 3.232 |
| up_ua_code08 | 7.198 | 8.150 | 7.352 | 3.931 | 12.58 | 9.840 | 5.682 |
| code15_ua | 11.75 | 13.25 | 12.02 | 6.399 | 20.39 | 15.97 | 9.320 |
| span | 2.841 | 2.808 | 2.860 | 2.817 | 2.774 | 2.793 | 2.883 |
| step_max_pct | 7.629 | 7.599 | 7.651 | 7.606 | 7.597 | 7.582 | 7.681 |
| mismatch_max_pct | 0.603 | 0.746 | 0.619 | 0.361 | 1.300 | 0.691 | 0.705 |
| leak_na | 0.0044 | 0.147 | 0.011 | 0.0005 | 0.201 | 0.147 | 0.011 |
| CPU time | 18 s | 16 s | 20 s | 24 s | 16 s | 18 s | 20 s |

The commands were `signoff sim signoff/reimon.toml pump --corner CORNER` at the three corners and `signoff sim benches/crossings.toml pump --corner CORNER` at the crossings. The rows pump_step (at most 8 %), pump_match (at most 3 %) and pump_leak (at most 1 nA) are met at all seven. The span is 2.84 against the ideal 2.95, because the PMOS output mirror loses a little gain as its current rises.

## Hand runs

These decks were run by hand at the corner settings, with the bias block as the current source. All but the first were run on the quarter-scale replica and the 23-finger input diode, before the changes above.

- Replica start after enable: recorded under Bias and charge pump in Design failures.
- Net charge per 20 ns cycle with up and dn pulses of 300 ps (60 ps edges, 200 ohm) at vctrl = vdd/2 and code 8: +0.027 fC at typical, -0.034 fC at slow and +0.154 fC at fast, which equals a timing offset of 3, 4 and 18 ps.
- With the filter of the first cut (9 kOhm, 70 pF, 1.4 pF) on vctrl and both pulses at 300 ps at typical, the replica node, vbn and vbp stayed within 0.1, 3 and 5 mV over 0.8 us of pulses, with the extremes of vbn and vbp at switching edges.
- After a code change the UP current settles within about 40 ns, with one overshoot near 30 ns. Stepping the code every 30 ns and averaging the last 12 ns, as the loop bench does, reads up to 2 % low at the codes where trim1 turns on.

Not run: the pump with the real PFD and loop filter cells (the pfdcp bench), mismatch samples, the net charge per cycle on the half-scale replica, and the model bench with the 26-finger diode.

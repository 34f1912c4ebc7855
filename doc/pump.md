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

which is 33.4 uA·V / g at C1 = 140 pF and does not depend on N. The 16 codes must hold this current at every corner, band and ratio with 20 % to spare at both ends.

g was measured on the oscillator chain (bias, regulator, vco_core, outbuf, divider and prescaler) with vctrl from a source through 9 kOhm, every band at a few levels of the moved window (0.386 vdd to 0.70 vdd). The sweep of `benches/chain.py` was called by hand with the corner settings that signoff writes, at typical (levels at 0.386, 0.461, 0.539, 0.614 and 0.70 vdd, 50 ns a band, 22 minutes of CPU) and at fast (0.386, 0.442, 0.500 and 0.558 vdd, 40 ns a band, 16 minutes). g depends on vctrl and hardly on the band.

| vctrl (middle of the step) | g, typical (1/V) | vctrl | g, fast (1/V) |
|---|---|---|---|
| 0.508 V | 6.7 to 7.0 | 0.522 V | 6.2 to 6.5 |
| 0.600 V | 4.6 to 4.9 | 0.593 V | 4.6 to 4.9 |
| 0.693 V | 3.4 to 3.5 | 0.667 V | 3.6 to 3.8 |
| 0.790 V | 2.3 to 2.6 | | |

The wanted current is therefore set by where in the window the lock falls. If a lock could fall anywhere in the window, g would span 2.3 to 6.8 at typical alone, a factor of 3.0, and 16 codes at steps under 8 % (a span of at most 3.17) cannot hold that with 20 % at both ends, which needs 4.3. Band search takes for each ratio the band nearest the target at the middle tap, so the lock points below were taken that way from the same runs. At fast every ratio falls in band 0, and 300 MHz locks low in the window, where g is near 6.

| Corner | Lock points | g (1/V) | C1 | Wanted current | Code 0 | Code 15 | Low margin | High margin |
|---|---|---|---|---|---|---|---|---|
| typical | 0.617 to 0.663 V | 3.89 to 4.64 | 140 pF | 7.21 to 8.60 uA | 3.99 uA | 11.34 uA | 1.81 | 1.32 |
| fast | 0.543 to 0.696 V | 3.76 to 5.95 | 126 pF | 5.06 to 8.01 uA | 4.05 uA | 11.60 uA | 1.25 | 1.45 |
| slow | 0.636 V (600 MHz only) | 3.70 | 154 pF | 9.94 uA | 4.55 uA | 12.80 uA | | 1.29 |

The margins are the lowest wanted current over code 0 and code 15 over the highest wanted current. The slow row takes the gain that the loop bench measured at its 600 MHz lock point (2.22 GHz/V, band 7, T20 of the first window), where the lock lies highest in the window and g is lowest. The other ratios at slow were not measured, and their wanted current lies lower. The code currents are those of the pump bench below, at 0.54 vdd. Over the three corners the wanted current lies between 1.25 and 2.18 times code 0, a spread of 1.75, against a span of 2.81 to 2.86, so the codes hold it with at least 25 % at both ends. The input diode of 27 fingers puts the codes there. With 23 fingers, as first built, code 0 at fast lay above the wanted current at 300 MHz. Code 8 is now 6.9 uA at typical, and the typical wanted current falls on codes 9 to 11.

At the temperature crossings the bias current moves the codes far more than at the sign-off corners (code 0 is 2.19 uA at slow_cold and 7.10 uA at fast_hot_low, against 3.99 uA at typical), and the wanted current there was not measured, so the span is not shown to hold there.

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

Not run: the pump with the real PFD and loop filter cells (the pfdcp bench), mismatch samples, the net charge per cycle on the half-scale replica, and the oscillator's gain at slow for ratios other than 12 and at the crossings.

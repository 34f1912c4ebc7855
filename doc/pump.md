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

The pump takes ibias_cp through a PMOS diode of 27 unit fingers, which sets the scale of every code (see Trim span). A chain of four switched mirror stages multiplies that current by a fixed ratio for each trim bit, so the codes form a geometric progression without a decoder. Each stage has a base leg and a leg switched by its bit. The unit fingers of a stage are identical, so the ratio is set by finger counts alone.

| Bit | Stage | Ratio |
|---|---|---|
| trim3 | PMOS legs 9 + 7 | 16/9 = 1.778 |
| trim2 | cascoded NMOS legs 3 + 1 | 4/3 = 1.333 |
| trim1 | PMOS legs 13 + 2 | 15/13 = 1.154 |
| trim0 | cascoded NMOS legs 13 + 1 | 14/13 = 1.077 |

The ideal steps lie between 7.1 and 7.7 % and the ideal span is 2.95. The NMOS mirrors are cascoded, because the lv NMOS output conductance at low drain voltage made a plain mirror's gain change with its current and compressed the span. PMOS legs feed the cascoded NMOS diodes (about 0.6 V) through transmission gates, and NMOS legs feed the PMOS diodes through PMOS switches. The last stage ends in the PMOS diode vbp, which is the gate of the UP source.

### Output stage and up/down match

The UP source (eight fingers) mirrors vbp at twice the diode current. The DN sink is not mirrored from the chain. A replica branch at half scale, with a PMOS copy of the UP source, an NMOS copy of the DN sink and on-state copies of both steering switches, is held at vctrl by the replica amplifier. That amplifier (NMOS input pair, folded push-pull output) adds its output current to a diode-connected NMOS at vbn, which sets the gates of the replica and of the DN sink. The DN sink therefore carries the UP current at whatever drain voltage vctrl gives, so the match does not depend on the headroom at T0 and T31. A 0.5 pF cap_cmim (18 um square) on the replica node sets the dominant pole of that loop. The replica was first at a quarter scale with 1 pF, and its node then took about 450 ns to charge to vctrl after enable.

Current steering switches send each source either to vctrl or to the dump node. A unity-gain buffer (NMOS input, 16 uA tail) holds the dump node at vctrl, about 8 mV above it while both sources are idle. The pump draws about 60 uA from vdd at typical with code 8, besides the 5 uA of ibias_cp.

### Enable

With en low, the reference diodes, the amplifier tails and the bias input are switched off. The source of the UP PMOS is pulled to ground and the source of the DN NMOS to vdd, so both output devices are reverse biased. The switch drivers are NAND and NOR gates of each PFD signal with en, so a disabled pump keeps both vctrl switches open whatever the PFD does. The nor pull-ups are wide and the nand pull-downs narrow, so both vctrl switches turn on within 10 ps of each other at typical. The replica node is clamped to ground while disabled.

## Results of the pump bench

The bench runs one transient of 98 us with 96 slots of 1 us (16 codes, three window points, up then down). Each current is the charge through the vctrl source over the last 40 % of its slot divided by that time. Leakage comes from one .dc sweep of vctrl over the window with four disabled pumps, one for each up/down state. Each corner takes 30 to 40 s of CPU time.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| i_code00_ua | 4.674 | 5.315 | 4.767 |
| i_code08_ua | 8.115 | 9.158 | 8.317 |
| i_code15_ua | 13.23 | 14.87 | 13.58 |
| step_max_pct | 7.617 | 7.586 | 7.634 |
| span | 2.830 | 2.798 | 2.848 |
| mismatch_max_pct | 0.805 | 0.682 | 0.729 |
| leak_na | 0.0044 | 0.147 | 0.011 |

The commands were `signoff sim signoff/reimon.toml pump --corner typical` (and slow, fast). The rows pump_step (at most 8 %) and pump_match (at most 3 %) are met at all three corners. The span is 2.80 to 2.85 against the ideal 2.95, because the PMOS output mirror loses a little gain as its current rises.

## Hand runs

These decks were run by hand in /tmp/work/pump at the corner settings, with the bias block as the current source.

- Up/down match from a .dc sweep at the crossings, codes 0, 1, 7, 8 and 15: at most 0.29 % at slow and -40 C (2.5 to 7.2 uA) and 1.19 % at fast and 125 C (9.0 to 25.3 uA).
- Net charge per 20 ns cycle with up and dn pulses of 300 ps (60 ps edges, 200 ohm) at vctrl = vdd/2 and code 8: +0.027 fC at typical, -0.034 fC at slow and +0.154 fC at fast, which equals a timing offset of 3, 4 and 18 ps.
- With the filter of the first cut (9 kOhm, 70 pF, 1.4 pF) on vctrl and both pulses at 300 ps at typical, the replica node, vbn and vbp stayed within 0.1, 3 and 5 mV over 0.8 us of pulses, with the extremes of vbn and vbp at switching edges.
- After a code change the UP current settles within about 40 ns, with one overshoot near 30 ns. Stepping the code every 30 ns and averaging the last 12 ns, as the loop bench does, reads up to 2 % low at the codes where trim1 turns on.

Not run: the pump with the real PFD and loop filter cells (the pfdcp bench), mismatch samples, and the pump bench at the temperature crossings.

# Regulator

## Design

The regulator sets the ring supply vreg to 1.25 times the loop filter voltage vctrl. An error amplifier compares vctrl with vreg/1.25 from an rppd divider and drives the pass gate through a current mirror. The pass device and the vreg decoupling sit in vco_core, beside the ring they supply, and form the regulator's output stage.

| Port | Direction | Function |
|---|---|---|
| vctrl | in | reference, the loop filter node (a gate load, given as input_capacitance_max_pf in Results) |
| en | in | high enables the regulator |
| ibias | in | bias current sunk by the bias block (about 10 uA at typical) |
| vreg | in | sense input, the top of the feedback divider |
| gate | out | gate of the pass device in vco_core |
| vdd, vss | supply | |

### Error amplifier

The input pair is NMOS (800/1 um each) and runs in weak inversion, so it covers the whole control window, vctrl from T0 (0.4632 V) to T31 (0.800 V), at every corner. A PMOS pair runs out of headroom above about 0.6 V at 1.14 V. The tail (480/0.5 um, 60 times ibias) runs at a low current density and stays saturated at T0.

The pair drains fold into PMOS cascodes (64/0.5 um) fed by fold sources of 384/2 um at 36 times ibias. An NMOS mirror (8/1 um) turns the difference into the single-ended output amp, which is referred to vss. The mirror is short so that its pole stays well above the crossover. The tail and fold currents were raised from 40 and 24 times ibias for noise, and the fold sources were widened with their bias diode so that their vdsat stays near 0.26 V at ss and 125 C.

### Supply path through the input pair

The pair's drains are the fold nodes, and the pair's gate-drain overlap (about 0.3 pF) couples whatever the fold nodes carry onto vctrl, which sees about 2.5 kOhm at 10 MHz through the filter's R and C2. The regulator then passes that ripple to vreg at 1.25 times. The cascode gate pcas is therefore referred to vss: one ibias through about 18 kOhm of rppd (1/75 um), with 3 pF to vss. The fold nodes sit one cascode gate-source voltage above it, and the cascodes' wells are tied to their sources so that vdd does not reach them through body effect.

With the fold nodes still, the fold sources see the supply across them. Their gates hang from the ibias diode at vdd, so their current moves with vdd through their output conductance, their drain capacitance and the diode's tracking error. ibias sits 0.5 to 0.9 dB off vdd at 10 MHz, where the bias block's sink holds it, so 5 pF of cap_cmim from ibias to vdd carry the fold sources' and the tail mirror's gates with the supply. That capacitor was worth 0.8 ps of period jitter at 300 MHz at the slow corner (ripple bench, 20.3 ps without it). A 50 kOhm rppd between ibias and those gates added nothing measurable and stretched start-up to 1.5 us at slow and −40 C, so it was left out.

What remains on vctrl is 37 to 50 dB under the supply ripple at 10 MHz, against 25 dB with the fold nodes hung from vdd. Most of it is the fold nodes' own swing, part of it the loop's response to the ripple on vreg, and it grows at 125 C, where the fold sources run closer to their vdsat.

### Fold node level

The fold sources have little room. At 1.14 V and 125 C their vdsat is near 0.27 V, so the fold nodes must stay below about 0.85 V, while pcas rises with the bias current times the rppd, both of which are highest at the slow corner. The bias block gives 13.5 uA there (against 11.6 uA from the earlier bias block), and with 22 kOhm the fold nodes sat at 0.86 V. The fold sources were then at the edge of triode, their current followed vdd, and the fold node at the reference input carried 15 mV pp of the 60 mV pp supply ripple. vctrl took 0.97 mV pp of it and the period jitter at 300 MHz rose to 20.2 ps.

Hand-run copies of the ripple bench's 300 MHz deck at the slow corner (band 4, C1 plate at 0.6559 V, 684f563 netlists unless stated) separated the causes. The bias block's own ripple on ibias was worth only 0.3 ps, and the current level was worth 5 ps.

| Deck | Period jitter (ps pp) | Ring's own (ps pp) | vctrl (mV pp) | vreg (mV pp) | fref (mV pp) | fref mean (V) |
|---|---|---|---|---|---|---|
| as on 684f563 (pcas 90 um, 1 pF) | 20.23 | 19.78 | 0.97 | 2.19 | 15.3 | 0.856 |
| ibias from an ideal 13.55 uA sink | 19.92 | 19.53 | 0.95 | 2.16 | 15.2 | 0.856 |
| ibias from an ideal 13.1 uA sink | 18.26 | 17.71 | 0.81 | 1.98 | 12.6 | 0.843 |
| ibias from an ideal 11.6 uA sink | 15.05 | 14.60 | 0.53 | 1.67 | 7.7 | 0.795 |
| vctrl from a source | 9.06 | 8.55 | 0 | 1.05 | 15.3 | 0.856 |
| pcas 90 um, 3 pF | 19.07 | 18.49 | 0.84 | 2.05 | 13.5 | 0.856 |
| fold sources, bias diode and its mirrors at twice the width | 16.06 | 15.45 | 0.66 | 1.75 | 10.8 | 0.867 |
| pcas 80 um, 6 pF | 15.95 | 15.29 | 0.61 | 1.73 | 9.4 | 0.824 |
| pcas 75 um, 1 pF | 16.10 | 15.46 | 0.65 | 1.76 | 9.6 | 0.808 |
| pcas 70 um, 1 pF | 15.41 | 14.93 | 0.60 | 1.71 | 8.7 | 0.792 |
| pcas 60 um, 1 pF | 15.29 | 14.70 | 0.57 | 1.69 | 7.9 | 0.762 |
| pcas 75 um, 3 pF (kept) | 15.32 | 14.71 | 0.57 | 1.68 | 8.6 | 0.808 |

The resistor cannot go much shorter. At the slow corner and −40 C pcas falls to about 0.13 V, and the reference cascode must still stay above the mirror diode (0.57 V). At T31 the output side is already at the top of its range there. With 60 um the regulator bench at slow gave 1.76 % of ratio error at −40 C (T31), against 1.56 % with 90 um, so 75 um was kept and the capacitor took the rest. An NMOS diode (8/1 um) across the resistor held the fold nodes at 0.76 V at slow and 125 C and left the cold corners alone, but at fast and 125 C it left vreg 45 mV short at T31 in a hand-run operating point, so it was dropped. Widening the fold sources lowers their vdsat only slowly, because they run in moderate inversion.

With vctrl from a source the jitter falls to about 9 ps, so the ripple on vctrl is still about half of the jitter at slow.

### Pass gate driver and compensation

amp drives an NMOS sink (32/0.5 um) whose drain current flows through a PMOS diode at vdd. The diode (28.5/0.26 um) and the pass device (600/0.26 um in vco_core) form a 1:21 mirror, so the pass gate is a low-impedance node that follows vdd at 10 MHz, and the pass current follows the sink current.

A series rppd and cap_cmim (about 2.9 kOhm and 13.5 pF) from amp to vss form a lag-lead network with its zero near 4 MHz. Above the zero the amplifier has a flat gain, and the loop crosses over on the vreg node, which integrates above its own pole at 3 to 11 MHz. The sink has 1.5 kOhm of rppd in its source. This caps its transconductance at high load, where the pass device's gm would otherwise triple the crossover, and 1.5 pF across the resistor gives phase lead near the crossover. Over the lock window the crossover lies between 32 MHz (slow, 125 C) and 80 MHz (fast, −40 C).

### Feedback divider

Five rppd units of 20 kOhm set vreg = 1.25·vctrl and draw about 8 uA. 80 pF of cap_cmim across the top unit and 18.6 pF from fb to vss hold the same ratio at high frequency. The bottom capacitance is about 1.4 pF short of a quarter of the top one to allow for the input pair's gate capacitance on fb, which leaves the capacitive ratio within 0.5 % of the resistive one (the response from vctrl to vreg moves by at most 0.04 dB between 10 kHz and 300 kHz in hand-run ac analyses at typical and at both ends of slow and fast). Above the divider's corner near 100 kHz the resistors' noise on vreg falls with R·C², so the units were doubled from 10 kOhm and the capacitance with them. The earlier divider (10 kOhm units, 40 pF) put 5.1 nV/rtHz on vreg at 1 MHz, the larger part of the regulator's noise there. A divider of 100 kOhm units with a bottom capacitor of exactly a quarter once left the two ratios 2 % apart, a doublet that settled over 4 us and drifted the loop's settling run.

### Pass device and decoupling

The pass device is 600/0.26 um and vreg carries 240 pF of cap_cmim, both in vco_core. The loop has one integrator below the crossover, so its gain at 10 MHz is roughly the crossover frequency over 10 MHz, only 3 to 8. The supply rejection is then set by the pass device's output conductance against the sum of the decoupling's admittance, the ring's load conductance and the loop's transconductance at 10 MHz. It is lowest at T20, where the pass device has the least saturation margin (0.07 V at slow and 125 C, 0.14 V at slow and −40 C).

### Enable

With en low, ibias and the pass gate are pulled to vdd and the tail bias and amp to vss. The pass device, the pair and the sink then carry leakage only.

From a 50 ns ramp of vdd and en, vreg reaches 90 % of its value at T16 in 0.91 us at slow and −40 C with a 400 Ohm load (a hand-run transient), against 0.36 us before the fold sources were tripled in width and the bias line got its capacitor (0.52 us without the capacitor). The bias block's current charges that gate capacitance.

## Bench

benches/regulator.sp is a plain deck with the bias block, the regulator, vco_core and outbuf (clk_out loaded with 100 fF, the divider and prescaler inputs with 10 fF each, ibias_cp with the pump's input device). vctrl sits behind the loop filter's own elements, as in the ripple bench and the loop: the filter's R (rppd 2/34.45 um, 4.5 kOhm) to the C1 plate, which a source holds (C1 is 140 pF, an AC ground at 10 MHz), C2 (cap_cmim 43.15 um square) to vss and the filter's 30 fF of wire. The preset switches are left out. A drive source reaches vctrl through 1 mOhm for the operating points, the bandwidth and the noise, and through 1 TOhm for the rejection, where vctrl sees the filter alone. The taps are the fixed voltages of the string at nominal vref, T0 = 0.4632 V to T31 = 0.800 V in steps of 10.865 mV. The bench runs in four steps.

1. A transient of 165 ns forces vreg from a source to 0.6, 0.7, 0.8, 0.9 and 1.0 V on eight copies of vco_core, one per band, with their pass devices off. The ring current of each band at each level is the average source current over a whole number of ring periods. A level fails the run if the ring gives fewer than two periods in its window.
2. At T0, T6, T12, T16, T20, T26 and T31 (vreg 0.579 to 1.000 V) every band is applied as a load in turn and an operating point gives the set-ratio error and the power. The ring is parked (its nodes follow vreg, so it draws nothing) and a current source with a transconductance stands for its measured current, interpolated between the levels and extrapolated below 0.6 V.
3. At the lock window's T12, T16 and T20 (vreg 0.742, 0.797 and 0.851 V), for the lightest and the heaviest band, ac analyses give the loop gain, the closed-loop bandwidth from vctrl to vreg, the load on vctrl and the rejection from vdd to vreg at 10 MHz, and a noise analysis gives the output noise from 1 to 25 MHz. The loop gain comes from voltage and current injection at the sense input (Middlebrook's method), so the loop is never opened and the divider still loads vreg. The eight bands draw the same current within 1 %, so these two bound the load.
4. At T0 and T31, with band 7 as load, an operating point gives the tail's saturation margin (Vds minus the model's vdsat).

The noise run uses the sparse solver, because KLU breaks .noise. The noise is taken with vctrl from the source, so the filter resistor's own noise, which has its own term in the jitter budget, is not counted. The log gives each point, with the rejection from the source and the ripple on vctrl beside the judged rejection, and the ring currents. The bench prints these figures:

| Figure | Meaning |
|---|---|
| ratio_error_max_pct | largest deviation of vreg/vctrl from 1.25 over every band from T0 to T31 |
| input_margin_min_v | smaller tail saturation margin at T0 and T31 |
| phase_margin_min_deg | smallest phase margin at T12, T16 and T20 |
| bandwidth_min_mhz | smallest −3 dB frequency from vctrl to vreg |
| input_capacitance_max_pf | largest capacitance that the regulator puts on vctrl at 10 MHz, the loop closed |
| rejection_10mhz_min_db | smallest rejection from vdd to vreg at 10 MHz, vctrl behind the filter |
| noise_max_nv | largest output noise density from 1 to 25 MHz |
| power_mw | largest vdd power of the regulator and the bias block |

The regulator's rows run at both temperature ends (−40 C and 125 C) of every corner, 60 to 125 s a run, well inside the bench's 10 minutes.

## Results

The runs were `signoff sim -j 2 signoff/reimon.toml regulator --corner typical` (and slow, fast), each at −40 C and 125 C, and `signoff sim -j 2 benches/crossings.toml regulator --corner fast_hot_low`, on commit 9bb4541. With the rows' temperature ends the slow_cold crossing (ss, 1.14 V, −40 C) is the slow corner's −40 C run.

| Figure | Limit | typical −40 C | typical 125 C | slow −40 C | slow 125 C | fast −40 C | fast 125 C | fast_hot_low 125 C |
|---|---|---|---|---|---|---|---|---|
| ratio_error_max_pct | at most 2 | 1.38 | 1.32 | 1.57 | 1.41 | 1.42 | 1.19 | 2.42 |
| input_margin_min_v | at least 0 | 0.091 | 0.101 | 0.066 | 0.083 | 0.115 | 0.117 | 0.121 |
| phase_margin_min_deg | at least 55 | 71.2 | 64.7 | 79.3 | 71.0 | 60.5 | 57.3 | 59.8 |
| bandwidth_min_mhz | at least 30 | 110.0 | 95.5 | 53.2 | 61.2 | 144.6 | 127.4 | 116.1 |
| input_capacitance_max_pf |  | 1.57 | 1.90 | 1.54 | 1.84 | 1.63 | 1.99 | 2.06 |
| rejection_10mhz_min_db | at least 35 | 33.1 | 31.4 | 31.2 | 29.6 | 34.6 | 32.5 | 28.0 |
| noise_max_nv | at most 5 | 4.53 | 5.28 | 5.32 | 5.87 | 4.39 | 4.95 | 5.01 |
| power_mw | budget 0.5 | 1.05 | 1.59 | 0.82 | 1.25 | 1.34 | 2.03 | 1.76 |
| elapsed time | | 75 s | 69 s | 57 s | 58 s | 65 s | 58 s | 57 s |

The set ratio is worst at the window's ends, never inside the lock window, where every run holds it within 0.4 %. At −40 C the largest error lies at T31 (vreg 1.0 V), where the pass device reaches the edge of triode (saturation margin +0.06 to −0.04 V at the three corners) and the loop gain falls. At 125 C it lies at T0 (vreg 0.58 V, 1.2 to 1.4 %), where the ring draws under 1 mA. At fast_hot_low the pass device carries 5.1 to 6.1 mA at T31 with a margin of −0.06 to −0.12 V, which leaves vreg 2.4 to 2.6 % short at both temperature ends. That lies above the lock window, in the range margin, and it is the only run that misses 2 %.

The rejection is lowest at T20 in every run. The table below gives it at T12 and T20 with vctrl behind the filter and from the source, and the ripple that reaches vctrl.

| Run | T12 judged (dB) | T12 from the source (dB) | T20 judged (dB) | T20 from the source (dB) | vctrl (dB of vdd) |
|---|---|---|---|---|---|
| typical −40 C | 36.2 | 38.7 | 33.1 | 34.5 | −48.5 to −49.3 |
| typical 125 C | 33.6 | 38.3 | 31.4 | 35.5 | −41.2 to −42.7 |
| slow −40 C | 34.6 | 36.7 | 31.2 | 32.5 | −48.2 to −49.0 |
| slow 125 C | 32.0 | 36.8 | 29.6 | 33.3 | −40.0 to −41.0 |
| fast −40 C | 37.6 | 40.6 | 34.6 | 36.0 | −48.8 to −50.2 |
| fast 125 C | 34.7 | 39.8 | 32.5 | 37.2 | −41.4 to −43.3 |
| fast_hot_low 125 C | 32.0 | 37.7 | 28.0 | 32.3 | −37.3 to −40.0 |

The earlier netlist, with pcas hung from vdd, gave 22.7 dB at typical and T16 in a hand-run deck of the bench's own elements (39.4 dB from the source, vctrl at −25.1 dB of vdd).

The ripple bench (`signoff sim signoff/reimon.toml ripple --corner typical`, and slow) runs the chain with vctrl behind the filter's elements and the ring running, under 30 mV peak at 10 MHz on vdd. The typical run was made on commit 9bb4541 and the slow run on its netlist before the commit, which differs in comments only.

| Corner | Target | Band, tap | Frequency (MHz) | Period jitter at clk_out (ps pp) | Ring's own (ps pp) | vctrl ripple (mV pp) | vreg ripple (mV pp) | Rejection (dB) |
|---|---|---|---|---|---|---|---|---|
| typical | 300 MHz | 0, T14 | 300.3 | 15.3 | 11.0 | 0.27 | 1.04 | 35.2 |
| typical | 600 MHz | 5, T16 | 602.3 | 6.7 | 5.2 | 0.29 | 1.18 | 34.2 |
| slow | 300 MHz | 3, T16 | 301.1 | 19.5 | 14.9 | 0.57 | 1.60 | 31.5 |
| slow | 600 MHz | 7, T17 | 602.8 | 9.9 | 7.6 | 0.57 | 1.64 | 31.3 |

Before the change the review of the second landing (finding S1) measured 50.0 ps at typical and 49.3 ps at slow, with 3.3 mV pp on vctrl at typical and 300 MHz. The lag-lead resistor went from 46 to 43 um for phase margin at fast and 125 C (54.5 to 57.3 degrees), which cost about 1 ps at 300 MHz (13.8 and 18.9 ps at typical and slow with 46 um and the bias line filter, commit 4f6cbd0). At the fast corner the bench stopped before its ripple runs, because band search found band 0 short of 300 MHz between T1 and T3 (the band bank's span, not a regulator figure), so no fast figure exists. The bench's taps come from the loop filter of this revision.

The noise peaks at 1 MHz at the low end of the lock window. At slow and 125 C it is 5.9 nV/rtHz at T12, of which the fold sources give 2.5 and 2.2, the input pair 2.2 each, the divider 1.7 and the mirror 1.6 and 1.5 (a hand-run noise analysis of the bench's deck). At typical and 27 C it is 4.6 nV/rtHz at T16.

## Open points

The rejection row (35 dB) is missed in every run, by 0.4 dB (fast, −40 C) to 5.4 dB (slow, 125 C), and 7.0 dB at fast_hot_low. Two terms make it. The regulator's own rejection from an ideal vctrl is 32.3 to 37.2 dB at T20, where the loop gain at 10 MHz is lowest and the pass device is nearest triode (0.07 V of saturation margin at slow and 125 C, 0.05 V at fast_hot_low). The ripple left on vctrl (−37 to −50 dB of vdd) then costs 1.3 to 5 dB, most at 125 C. There the fold nodes swing most, from the fold sources running closer to their vdsat and from the loop's own response, and the pair's overlap and the tail carry that to vctrl. The frequency plan asks for at least 0.1 V of saturation margin at every lock point, which the pass device in vco_core does not give at slow and 125 C. An NMOS diode across the pcas resistor, which held the fold nodes 0.1 V lower at 125 C, moved vctrl's ripple by under 2 dB and raised the noise, and longer fold sources (3 um) moved it by under 1 dB, so neither was kept.

At fast_hot_low and T31 the driver runs out of range. amp stops at 0.85 V, the sink then carries 0.3 mA and holds the pass gate at 0.58 V, which leaves the pass device 0.12 V inside triode at 5.1 mA (a hand-run operating point of the bench's deck, 125 C). The range there needs a wider pass device or a larger gate swing.

The noise row (5 nV/rtHz) is missed at slow at both temperature ends (5.3 and 5.9) and at typical and 125 C (5.3), where the fold sources carry more current and the weak-inversion pair has less transconductance. fast_hot_low gives 5.01.

The power of the regulator and the bias block rose to 0.8 to 2.0 mW, against the 0.5 mW budget, with the tail at 60 and the fold sources at 36 times ibias. The 800/1 um input pair puts 1.5 to 2.1 pF on vctrl at 10 MHz.

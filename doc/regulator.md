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

The pair drains fold into PMOS cascodes (64/0.5 um) fed by fold sources of 384/2 um at 36 times ibias. An NMOS mirror (12/1 um) turns the difference into the single-ended output amp, which is referred to vss. The mirror is short so that its pole stays well above the crossover. Its width sets the floor of amp. At T0 at the fast corner and 125 C the sink must nearly turn off, and with 8/1 um the output device of the mirror went into triode at amp = 0.20 V, the pair's branch currents parted by 66 uA and vreg stood 2.1 to 2.3 % high (regulator bench, fast, 125 C). 12/1 um brought that to 1.56 %, with 55.8 degrees of phase margin there against 57.0 degrees. The tail and fold currents were raised from 40 and 24 times ibias for noise, and the fold sources were widened with their bias diode so that their vdsat stays near 0.26 V at ss and 125 C.

### Supply path through the input pair

The pair's drains are the fold nodes, and the pair's gate-drain overlap (about 0.3 pF) couples whatever the fold nodes carry onto vctrl, which sees about 2.5 kOhm at 10 MHz through the filter's R and C2. The regulator then passes that ripple to vreg at 1.25 times. The cascode gate pcas is therefore referred to vss: one ibias through about 18 kOhm of rppd (1/75 um), with 3 pF to vss. The fold nodes sit one cascode gate-source voltage above it, and the cascodes' wells are tied to their sources so that vdd does not reach them through body effect.

With the fold nodes still, the fold sources see the supply across them. Their gates hang from the ibias diode at vdd, so their current moves with vdd through their output conductance, their drain capacitance and the diode's tracking error. ibias sits 0.5 to 0.9 dB off vdd at 10 MHz, where the bias block's sink holds it, so 5 pF of cap_cmim from ibias to vdd carry the fold sources' and the tail mirror's gates with the supply. That capacitor was worth 0.8 ps of period jitter at 300 MHz at the slow corner (ripple bench, 20.3 ps without it). A 50 kOhm rppd between ibias and those gates added nothing measurable and stretched start-up to 1.5 us at slow and −40 C, so it was left out.

What remains on vctrl is 37 to 50 dB under the supply ripple at 10 MHz, against 25 dB with the fold nodes hung from vdd. Most of it is the fold nodes' own swing, part of it the loop's response to the ripple on vreg, and it grows at 125 C, where the fold sources run closer to their vdsat.

### Fold node level

The fold sources have little room. At 1.14 V and 125 C their vdsat is near 0.27 V, so the fold nodes must stay below about 0.85 V, while pcas rises with the bias current times the rppd, both of which are highest at the slow corner. The bias block gives 13.1 uA at slow against 11.6 uA from the earlier one (about 13.5 uA in the slow ripple deck at 125 C), and with 22 kOhm the fold nodes sat at 0.86 V. The fold sources were then at the edge of triode, their current followed vdd, and the fold node at the reference input carried 15 mV pp of the 60 mV pp supply ripple. vctrl took 0.97 mV pp of it and the period jitter at 300 MHz rose to 20.2 ps.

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

The resistor cannot go much shorter. At the slow corner and −40 C pcas falls to about 0.13 V, and the reference cascode must still stay above the mirror diode (0.57 V). At T31 the output side is already at the top of its range there. With 60 um the regulator bench at slow gave 1.76 % of ratio error at −40 C (T31), against 1.56 % with 90 um, so 75 um was kept and the capacitor took the rest. An NMOS diode (8/1 um) across the resistor held the fold nodes at 0.76 V at slow and 125 C and left the cold corners alone, but at fast and 125 C it left vreg 45 mV short at T31 in a hand-run operating point (245 Ohm load), so it was dropped. Widening the fold sources lowers their vdsat only slowly, because they run in moderate inversion.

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

From a 50 ns ramp of vdd and en, vreg reaches 90 % of its value at T16 in 0.91 us at slow and −40 C with a 400 Ohm load (a hand-run transient), against 0.36 us before the fold sources were tripled in width and the bias line got its capacitor (0.52 us without the capacitor). The bias block's current charges that gate capacitance. This was not run again after the pcas capacitor went from 1 to 3 pF and the mirror to 12/1 um.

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

The regulator's rows run at both temperature ends (−40 C and 125 C) of every corner, 60 to 125 s a run, well inside the bench's 13 minutes.

## Results

The runs were `signoff sim -j 2 signoff/reimon.toml regulator --corner typical` (and slow, fast), each at −40 C and 125 C, on commit 73a0f60. The bias block of that revision gives ibias 13.1 uA at slow, 10.1 uA at typical and 8.9 uA at fast, and the bench's window follows each run's vref (0.784 to 0.921 V). With the rows' temperature ends the slow_cold crossing (ss, 1.14 V, −40 C) is the slow corner's −40 C run. The crossings were not run on this revision.

| Figure | Limit | typical −40 C | typical 125 C | slow −40 C | slow 125 C | fast −40 C | fast 125 C |
|---|---|---|---|---|---|---|---|
| ratio_error_max_pct | at most 2 | 0.94 | 0.97 | 1.73 | 1.03 | 0.53 | 1.56 |
| input_margin_min_v | at least 0 | 0.094 | 0.097 | 0.099 | 0.103 | 0.087 | 0.090 |
| phase_margin_min_deg | at least 55 | 72.7 | 63.1 | 83.6 | 70.9 | 60.0 | 55.8 |
| bandwidth_min_mhz | at least 30 | 78.3 | 104.7 | 40.4 | 64.5 | 135.2 | 120.0 |
| input_capacitance_max_pf |  | 1.58 | 1.88 | 1.56 | 1.88 | 1.64 | 1.93 |
| rejection_10mhz_min_db | at least 35 | 32.1 | 32.1 | 26.0 | 25.2 | 36.4 | 35.1 |
| noise_max_nv | at most 5 | 5.33 | 5.11 | 6.38 | 5.46 | 4.23 | 4.94 |
| power_mw | budget 0.5 | 0.93 | 1.71 | 0.81 | 1.41 | 1.11 | 2.11 |

The same bench on the earlier netlists gave the figures below. The slow column of 684f563 gives the worse of its two temperature ends, and bd9664d has the shorter pcas resistor with the 8/1 um mirror.

| Figure | slow 684f563 | slow bd9664d −40 C / 125 C | typical bd9664d −40 C / 125 C | fast 684f563 −40 C / 125 C | fast bd9664d −40 C / 125 C |
|---|---|---|---|---|---|
| ratio_error_max_pct | 1.56 | 1.66 / 1.07 | 0.87 / 1.52 | 0.58 / 2.12 | 0.61 / 2.27 |
| phase_margin_min_deg | 71.5 | 83.3 / 71.3 | 72.5 / 64.2 | 59.7 / 56.2 | 59.8 / 57.0 |
| bandwidth_min_mhz | 42.9 | 39.7 / 60.5 | 76.7 / 101.2 | 137.8 / 114.4 | 134.9 / 112.2 |
| rejection_10mhz_min_db | 24.1 | 25.8 / 25.0 | 31.9 / 31.9 | 36.1 / 33.7 | 36.2 / 34.8 |
| noise_max_nv | 6.6 | 6.32 / 5.65 | 5.32 / 5.29 | 4.23 / 5.14 | 4.25 / 5.30 |

The set ratio is worst at the window's ends, never inside the lock window. At −40 C the largest error lies at T31, where the pass device is at the edge of triode and amp is at the top of its range, with the output cascode in triode. At slow and −40 C the shorter pcas resistor moved it from 1.56 to 1.66 % and the wider mirror to 1.73 %. At fast and 125 C it lies at T0 (vctrl 0.438 V on that run's vref), where the sink must nearly turn off, and the wider mirror brought it under the limit.

The rejection is lowest at T20 in every run, where the pass device has the least saturation margin. At typical the judged rejection is 34.5 to 36.1 dB at T12 and 32.1 dB at T20, with vctrl 43 to 50 dB under the supply ripple.

The ripple bench (`signoff sim signoff/reimon.toml ripple --corner slow`, and typical, fast) runs the chain with vctrl behind the filter's elements and the ring running, under 30 mV peak at 10 MHz on vdd. The 684f563 rows were run before the change.

| Commit | Corner | Target | Band, tap | Frequency (MHz) | Period jitter at clk_out (ps pp) | Ring's own (ps pp) | vctrl ripple (mV pp) | vreg ripple (mV pp) | Rejection (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 684f563 | slow | 300 MHz | 4, T14 | 300.7 | 20.23 | 19.78 | 0.97 | 2.19 | 28.8 |
| 684f563 | slow | 600 MHz | 7, T15 | 601.2 | 10.68 | 10.60 | 0.98 | 2.27 | 28.4 |
| bd9664d | slow | 300 MHz | 4, T14 | 300.7 | 15.04 | 14.74 | 0.57 | 1.68 | 31.1 |
| bd9664d | slow | 600 MHz | 7, T15 | 601.2 | 8.31 | 8.20 | 0.59 | 1.76 | 30.7 |
| bd9664d | typical | 300 MHz | 3, T14 | 300.8 | 12.03 | 11.48 | 0.24 | 1.00 | 35.6 |
| bd9664d | typical | 600 MHz | 6, T18 | 601.9 | 5.73 | 5.57 | 0.27 | 1.16 | 34.3 |
| bd9664d | fast | 300 MHz | 1, T16 | 300.5 | 11.11 | 10.27 | 0.19 | 0.80 | 37.5 |
| bd9664d | fast | 600 MHz | 6, T16 | 600.8 | 5.29 | 5.18 | 0.19 | 0.79 | 37.6 |
| 73a0f60 | slow | 300 MHz | 4, T14 | 300.8 | 14.36 | 14.02 | 0.52 | 1.61 | 31.4 |
| 73a0f60 | slow | 600 MHz | 7, T15 | 601.4 | 8.01 | 7.89 | 0.54 | 1.69 | 31.0 |
| 73a0f60 | typical | 300 MHz | 3, T14 | 300.8 | 11.61 | 11.09 | 0.22 | 0.97 | 35.9 |
| 73a0f60 | typical | 600 MHz | 6, T18 | 601.9 | 5.60 | 5.43 | 0.25 | 1.13 | 34.5 |
| 73a0f60 | fast | 300 MHz | 1, T16 | 300.4 | 10.44 | 10.01 | 0.18 | 0.78 | 37.7 |
| 73a0f60 | fast | 600 MHz | 6, T16 | 600.8 | 5.16 | 5.05 | 0.18 | 0.77 | 37.8 |

With vctrl held by a source the slow 300 MHz deck gives about 9 ps, so the ripple that still reaches vctrl makes up the other part of the jitter at slow (see Fold node level). An earlier regulator, with pcas hung from vdd, measured 50.0 ps at typical and 49.3 ps at slow in the review of the second landing (finding S1).

The noise peaks at 1 MHz. On the netlist of commit 9bb4541 at slow and 125 C it was 5.9 nV/rtHz at T12, of which the fold sources gave 2.5 and 2.2, the input pair 2.2 each, the divider 1.7 and the mirror 1.6 and 1.5 (a hand-run noise analysis of the bench's deck). That split was not measured again on 73a0f60.

## Open points

The rejection row (35 dB) is met at fast (36.4 and 35.1 dB) and missed at typical (32.1 dB) and at slow (26.0 and 25.2 dB) on 73a0f60. The slow runs judge T20 at vreg 0.92 V, where the bench's taps sit about 8 % above nominal with vref, and the pass device there has 0.05 V of saturation margin at −40 C (the bench's log). Two terms make the figure. The figures that follow in this paragraph come from commit 9bb4541. The regulator's own rejection from an ideal vctrl is 32.3 to 37.2 dB at T20, where the loop gain at 10 MHz is lowest and the pass device is nearest triode (0.07 V of saturation margin at slow and 125 C, 0.05 V at fast_hot_low). The ripple left on vctrl (−37 to −50 dB of vdd) then costs 1.3 to 5 dB, most at 125 C. There the fold nodes swing most, from the fold sources running closer to their vdsat and from the loop's own response, and the pair's overlap and the tail carry that to vctrl. The frequency plan asks for at least 0.1 V of saturation margin at every lock point, which the pass device in vco_core does not give at slow and 125 C. An NMOS diode across the pcas resistor, which held the fold nodes 0.1 V lower at 125 C, moved vctrl's ripple by under 2 dB and raised the noise, and longer fold sources (3 um) moved it by under 1 dB, so neither was kept.

At fast_hot_low and T31 the driver ran out of range on 9bb4541, and this was not run again. amp stops at 0.85 V, the sink then carries 0.3 mA and holds the pass gate at 0.58 V, which leaves the pass device 0.12 V inside triode at 5.1 mA (a hand-run operating point of the bench's deck, 125 C). The range there needs a wider pass device or a larger gate swing.

The noise row (5 nV/rtHz) is met at fast (4.23 and 4.94) and missed at typical (5.33 and 5.11) and at slow (6.38 and 5.46) on 73a0f60. At typical and −40 C the worst point is T20. The wider mirror lowered the noise at 125 C by 0.18 to 0.36 nV/rtHz and left it within 0.06 nV/rtHz at −40 C.

The power of the regulator and the bias block is 0.8 to 2.1 mW, against the 0.5 mW budget, with the tail at 60 and the fold sources at 36 times ibias. The 800/1 um input pair puts 1.5 to 2.1 pF on vctrl at 10 MHz.

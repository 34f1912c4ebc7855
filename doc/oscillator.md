# Oscillator

The oscillator is a three-stage inverter ring in `vco_core`, supplied from vreg, with a 3-bit band bank of cap_cmim on every ring node. The regulator holds vreg at 1.25 times vctrl, so the loop tunes the ring through its supply, and the band code picks one of eight overlapping tuning curves. `outbuf` turns ring0 into the full-swing clocks clk_out, clk_div and clk_mon.

## Ring and band bank

Each stage is an NMOS of 48/0.26 um and a PMOS of 128/0.26 um. Twice the minimum length keeps flicker noise down, and the PMOS is 2.7 times the NMOS so that each node spends close to half of its period above mid-swing. Every ring node carries a fixed 430 fF cap_cmim and a binary bank of 380, 760 and 1520 fF, each returned to vss through an NMOS switch of 18, 36 or 72 um. A local inverter turns each band bit into its switch gate, so a high bit opens the switch and removes its capacitance, and band 7 is the fastest. A weak PMOS (0.15/2 um) holds an open switch node near vdd, so the swing coupled through the capacitor never forward biases the switch junction.

| Band bit | Capacitance a node | cap_cmim (w x l) | Switch |
|---|---|---|---|
| band0 | 380 fF | 12.96 x 19.55 um | 18/0.13 um, 6 fingers |
| band1 | 760 fF | 18.33 x 27.64 um | 36/0.13 um, 12 fingers |
| band2 | 1520 fF | 25.92 x 39.09 um | 72/0.13 um, 24 fingers |
| fixed | 430 fF | 15.7 x 18.26 um | none |

At a given vreg the ring draws about the same current in every band, because a band changes the capacitance that the ring charges and not the current it can deliver. Band 0 runs at 0.31 to 0.36 of band 7 at T12 over the corners and temperature ends, and each band step is 10 to 32 %, larger towards band 7.

The bank is sized by two cases at the lock window's edges. Band 0 at T12 must count under 300 MHz at the fast corner at both temperature ends, and band 7 at T20 must count over 600 MHz at the slow corner at both ends. The ring's frequency at one tap spreads about 2.2 times between those corners, which the unit capacitance covers together with the two-to-one target span, while the fixed load sets the top step. With the first bank (252 fF unit, 370 fF fixed) band 0 counted 375 MHz at T12 at the fast corner and 125 C, so 300 and 350 MHz had no band in the window there. The band frequencies at T12 and T20 fit an effective load of a stage's own devices and wiring of 750 to 960 fF a node beside the cap_cmim, and that fit put both edge cases about 5 % inside. The unit grew by 51 % and the fixed load by 16 %. The switches grew with the unit so that every band keeps its series resistance against its capacitance, and the capacitors keep their widths and grow in height so that the layout keeps its stage pitch. No cap_cmim comes near the kit's 5625 um² (MIM.g).

## Control window

The taps of the loop filter's string hang from the bias block's supply-independent reference, so each tap is one vctrl at every supply. At nominal vref T0 is 0.4632 V, the taps up to T22 are 10.865 mV apart, and the nine above are a third of that, up to T31 at 0.7372 V. The lock window is T12 to T20. vref follows the process by about ±8 %, so the ring bench scales the nominal taps by its own run's vref (0.78 V at the fast process, 0.92 V at the slow one).

| Tap | vctrl | vreg (1.25 vctrl) |
|---|---|---|
| T0 | 0.4632 V | 0.579 V |
| T12 | 0.5936 V | 0.742 V |
| T16 | 0.6371 V | 0.796 V |
| T20 | 0.6805 V | 0.851 V |
| T31 | 0.7372 V | 0.922 V |

The figures of this section and of the band table below come from ring runs at the nominal taps (commit 885c41e). With each run's taps scaled by its own vref and the closer upper taps, the sign-off run of 74f4937 again found no target without a band in the window at any corner or temperature end, and the README gives its range figures. Every target from 300 to 600 MHz in 50 MHz steps lies between T12 and T20 of some band at every corner and at both temperature ends, so band search never falls back on a point outside the window. The top band reaches 600 MHz at the slow corner at or below T20, that is with vreg at most 0.85 V. At T0 band 0 counts 168 MHz at the fast corner and 125 C, far below the 270 MHz that leaves 10 % under the range limit, and every band still runs at the slow corner and −40 C (band 0 at 35 MHz). T31 lies at the regulator's top at 1.14 V at the slow process, where vref is highest.

## Output buffer

The ring swings between vss and vreg, and outbuf shifts it to vdd without letting vdd set its timing. An inverter on vreg (10/4.5 um) gives the complement of ring0. Two current-mirror halves then shift the level. In each half an NMOS on one phase pulls a diode-connected PMOS at vdd, whose mirror pulls the output up, and an NMOS on the other phase pulls the output down. Both edges of the shifted nodes are therefore driven by currents that the ring's own levels set. Each shifted node drives one inverter on vdd: clk_out from a 6/15 um inverter, and clk_div and clk_mon each from a 3/7.5 um inverter. Dummy gates on ring1 and ring2 give the three ring nodes the same load.

The first design compared ring0 with 0.42·vreg in two PMOS-input comparators whose tails were mirrored from a diode at vdd, and it averaged their edges in a cross-coupled latch before a two-stage driver. In a deck run by hand with vco_core and outbuf alone, vreg from a source and 30 mV peak at 10 MHz on vdd (typical, band 2, 294 MHz), its delay moved 16 ps pp, which added 3.7 ps pp of period jitter. Ideal tail currents in the same deck removed only a quarter of that. Most of it came from the latch and the driver chain, whose delay falls as vdd rises (about 0.15 ps per mV over three stages), so every vdd-side stage after the shifter was removed but the last one, whose input edge is current-driven and whose delay then moves little with vdd. One mirror branch always conducts, about 0.29 mA at typical and vreg 0.82 V (0.35 mW), against about 0.2 mA in the comparators' tails and bias. At about 600 MHz at typical (band 6, vreg 0.82 V, the same hand-run deck without ripple) outbuf draws 0.45 mA from vdd, 0.53 mW against the 1.0 mW that the power budget gives it.

The input inverter's switching point sits low. A 5/2.5 um inverter gave a duty cycle of 44.3 % at 600 MHz at the slow corner and −40 C in the ring bench, because its own delay at a vreg near 0.8 V adds only to the rising edge of clk_out. The wider inverter shortens that delay.

## Ring bench

`benches/ring.sp` is a plain deck with the bias, regulator, vco_core and outbuf, connected and loaded as in the macro, with the macro's wire loads between them. outbuf drives the input stages of the divider and the prescaler (their first inverters, with 3 fF each behind them) in place of those cells, whose counters draw on vdd and not on vreg, as in the counting runs of the other benches. The supply, en and the logic levels rise from zero over 50 ns, so every run begins with the start-up of the bias and the regulator. vctrl comes from the tap voltage through the filter's 9 kOhm, and the band bits come through 1 kOhm. The tap voltages are set once, in the deck's parameters tap_low, tap_step and tap_high at nominal vref, and every run scales them by its own vref, read once the bias has settled.

One transient runs through every point, and the `.control` block pauses it at the end of each window (`stop when` and `resume`), measures the window and sets the band bits and vctrl for the next point (`alter`). The ring is counted over two periods of clk_out at vdd/2, from the second to the fourth rising edge of the window, with the duty cycle, the mean vreg and the ring's own supply current over the same periods. Each window is sized from the frequency of the previous band, which is always slower, so the slow cases get long windows and the fast ones short windows. The points run in this order:

1. every band at T0, band 0 first, once vreg has settled after the start;
2. every band at T31, band 0 counted 120 ns after the step;
3. every band at T12, band 0 counted 150 ns after the step;
4. every band at T20, band 0 counted 120 ns after the step;
5. the 600 MHz and 300 MHz lock points, each from a pair of points 80 ns after each step.

The regulator brings vreg up a few hundred nanoseconds after the supply, and later at the slow corner and −40 C, so the first window opens only when vreg lies above vctrl and two successive 60 ns means of it agree within 1.5 mV. After a vctrl step vreg settles with a tail of about 60 ns, which sets the waits for band 0 in the later phases. The other bands follow 2 ns and half a period after their band change.

The lock band for each target is the band whose crossing, interpolated in log frequency between the four points of that band, lies nearest T16. The first point is taken at that crossing and the next one Newton step on, at least 10 mV and at most 40 mV away. While the target lies more than half a spacing outside the last pair, the point nearer the target is kept and a new one is placed with the slope of the pair. The figures at the target are interpolated between the last two points, and the gain is the slope between them.

A window without three rising edges and two falling edges of clk_out after its first rising edge ends the run with exit code 1 and a message, and so does a vreg that has not settled 2 us after the start, a band that is not faster than the one below it at T31, a target that no band crosses inside the control window, and a lock point not bracketed after five steps. No figure is printed as zero.

| Figure | Meaning |
|---|---|
| f_low_mhz | band 0 at T0 |
| f_high_mhz | band 7 at T31 |
| overlap_min_pct | smallest 100·(f(b, T31) − f(b+1, T0))/f(b+1, T0) |
| window_misses | targets of 300, 350, ..., 600 MHz for which no band has f(T12) ≤ target ≤ f(T20) |
| kvco_600_ghz_per_v | gain from vctrl at 600 MHz in the lock band |
| gain_600_per_v | the same divided by 600 MHz, d ln f/d vctrl |
| headroom_600_v | vdd − vreg at 600 MHz in the lock band |
| duty_600_pct | clk_out duty cycle at 600 MHz (50 ± 5 % budget) |
| ring_power_600_mw | vdd times the current into vco_core's supply pin at 600 MHz |
| vctrl_600_v, tap_600, band_600 | where the 600 MHz lock point lies |
| kvco_300_ghz_per_v, gain_300_per_v, headroom_300_v, duty_300_pct, vctrl_300_v, tap_300, band_300 | the same at 300 MHz |
| steps_per_cycle_min | fewest time steps in a counted period |

The time step is left to ngspice's truncation-error control with a 100 ps ceiling. The run's log gives, for each band, the frequency and vreg at T0 and T31 on one line and at T12 and T20 on the next, and a line for each target that no band holds in the window.

The first rising edge of a window was once reported 0.24 ns early, at the window's start, while clk_out lay at zero (fast corner, 125 C, band 5 at T20). The count then read 628 MHz where the waveform ran at 680 MHz, and the 600 MHz lock point that followed showed a gain of 10.4 per volt. Counting from the second rising edge removed it, and each window is 4.3 periods of its estimate long.

`benches/ring_taps.sp` counts every band at nine taps in the same way, on taps scaled by the run's own vref. `doc/plots/tuning.py` runs it by hand at the typical, slow and fast corners, each at its own process, supply and temperature with vco_core from its merged extraction, two runs side by side, and draws the curves below. On revision 2ff7c2c the runs took 357, 307 and 470 s of CPU at typical, slow and fast. Between T12 and T20 they counted band 0 at 192 to 278 MHz and band 7 at 576 to 820 MHz at typical, 169 to 232 and 529 to 717 MHz at slow (125 C, vref 0.916 V), and 218 to 326 and 622 to 911 MHz at fast (−40 C, vref 0.784 V).

![Tuning curves of every band at the typical, slow and fast corners](plots/tuning.png)

## Results

Every run is `signoff sim signoff/reimon.toml ring --corner NAME` on the schematic at revision 885c41e. The range rows and lock_window_targets are judged at −40 and 125 C at each corner's own process and supply, so one run of a corner makes both of its temperature ends.

| Corner | Temperature | f_low_mhz | f_high_mhz | overlap_min_pct | window_misses | steps_per_cycle_min |
|---|---|---|---|---|---|---|
| typical | −40 C | 68.8 | 1298 | 364 | 0 | 32.0 |
| typical | 125 C | 108.7 | 1059 | 149 | 0 | 27.0 |
| slow | −40 C | 35.4 | 1026 | 545 | 0 | 33.5 |
| slow | 125 C | 68.0 | 858 | 194 | 0 | 28.0 |
| fast | −40 C | 123.3 | 1608 | 256 | 0 | 31.0 |
| fast | 125 C | 167.6 | 1275 | 115 | 0 | 25.0 |

Every run meets range_low, range_high, band_overlap and lock_window_targets. The top band reaches 858 MHz at the slow corner and 125 C, clear of the 720 MHz that leaves room for the extraction loss. Each bench run at a corner takes about a minute for both ends.

Band frequencies at the lock window's edges, f(T12) to f(T20) in MHz, from the same runs:

| Band | typical −40 C | typical 125 C | slow −40 C | slow 125 C | fast −40 C | fast 125 C |
|---|---|---|---|---|---|---|
| 0 | 191 to 291 | 201 to 270 | 128 to 208 | 142 to 199 | 282 to 406 | 281 to 364 |
| 1 | 211 to 322 | 222 to 299 | 141 to 231 | 157 to 221 | 311 to 447 | 310 to 401 |
| 2 | 236 to 361 | 248 to 334 | 158 to 260 | 176 to 248 | 346 to 499 | 345 to 447 |
| 3 | 268 to 409 | 282 to 379 | 181 to 296 | 201 to 282 | 391 to 562 | 389 to 503 |
| 4 | 310 to 473 | 326 to 438 | 211 to 345 | 234 to 329 | 449 to 645 | 447 to 577 |
| 5 | 369 to 560 | 386 to 516 | 252 to 412 | 280 to 391 | 527 to 755 | 522 to 673 |
| 6 | 453 to 686 | 472 to 630 | 315 to 512 | 348 to 485 | 639 to 909 | 630 to 808 |
| 7 | 586 to 879 | 606 to 802 | 417 to 671 | 456 to 631 | 805 to 1138 | 787 to 1005 |

vreg read 0.742 to 0.744 V at T12 and 0.849 to 0.851 V at T20 in every band of every run, so the regulator held its ratio across the window. Every target lies at least 4.9 % inside a band's window (typical at 125 C, 600 MHz in band 6), and band 0 at T12 counts at most 282 MHz at the fast corner. Band 7 at T20 counts 631 MHz at the slow corner and 125 C, 5.2 % over 600 MHz. The gain d ln f/d vctrl across the window is 2.81 to 2.99 per volt at the fast corner and 125 C, the lowest of the six, where adjacent windows among the bands that hold targets overlap by at least 6.8 %. The one overlap under 5 % is band 6 and band 7 at typical and 125 C (3.9 %), which lies above 600 MHz.

The crossings were run at the same revision with `signoff sim benches/crossings.toml ring --corner NAME`. Their range and window rows again run at −40 and 125 C, so slow_cold repeats the slow corner's process and supply and gives the same figures as slow. fast_hot_low (ff, 1.14 V, passives bcs) is the case that the supply-independent taps bear on. There vreg read 0.849 V at T20 at 125 C, and every target again lies at least 5.2 % inside a band's window, with the duty cycle at 52.2 to 53.2 %.

| Crossing | Temperature | f_low_mhz | f_high_mhz | overlap_min_pct | window_misses | band 0 at T12 | band 7 at T20 |
|---|---|---|---|---|---|---|---|
| slow_cold | −40 C | 35.4 | 1026 | 545 | 0 | 128 | 671 |
| slow_cold | 125 C | 68.0 | 858 | 194 | 0 | 142 | 631 |
| fast_hot_low | −40 C | 123.6 | 1533 | 240 | 0 | 282 | 1138 |
| fast_hot_low | 125 C | 167.4 | 1182 | 99 | 0 | 281 | 1000 |

## Lock-point gain

Band search and the preset put the loop at these points, so their gain, headroom and duty cycle are the ones that the loop and the supply rejection see. Same runs as above.

| Corner | Temperature | band_600 | tap_600 | gain_600_per_v | headroom_600_v | duty_600_pct | ring_power_600_mw |
|---|---|---|---|---|---|---|---|
| typical | −40 C | 6 | 17.1 | 4.51 | 0.390 | 50.7 | 2.86 |
| typical | 125 C | 6 | 18.5 | 3.23 | 0.370 | 52.3 | 2.98 |
| slow | −40 C | 7 | 17.8 | 4.98 | 0.320 | 48.0 | 2.18 |
| slow | 125 C | 7 | 18.6 | 3.35 | 0.308 | 50.9 | 2.24 |
| fast | −40 C | 5 | 14.6 | 4.28 | 0.483 | 51.6 | 3.36 |
| fast | 125 C | 5 | 16.2 | 2.89 | 0.461 | 52.8 | 3.54 |

| Corner | Temperature | band_300 | tap_300 | gain_300_per_v | headroom_300_v | duty_300_pct |
|---|---|---|---|---|---|---|
| typical | −40 C | 2 | 16.2 | 4.82 | 0.401 | 51.3 |
| typical | 125 C | 2 | 16.9 | 3.33 | 0.392 | 51.9 |
| slow | −40 C | 5 | 14.5 | 6.14 | 0.365 | 48.9 |
| slow | 125 C | 4 | 17.6 | 3.73 | 0.321 | 51.0 |
| fast | −40 C | 0 | 13.3 | 4.65 | 0.502 | 51.9 |
| fast | 125 C | 0 | 13.9 | 3.10 | 0.492 | 52.1 |

Every lock point lies between T13.3 and T18.6. The gain is 2.9 to 5.0 per volt at 600 MHz and 3.1 to 6.1 per volt at 300 MHz, highest at the slow corner and −40 C. The duty cycle at clk_out stays between 48.0 and 52.8 %, and the ring draws 2.2 to 3.5 mW at 600 MHz. At the slow corner vdd − vreg at 600 MHz is 0.308 V. The bench does not print the pass device's saturation voltage, so the rule that this headroom exceed Vdsat by 0.1 V is not judged here.

## Supply ripple

`signoff sim signoff/reimon.toml ripple --corner NAME` at revision 885c41e runs the chain with 30 mV peak at 10 MHz on vdd and prints the period jitter at clk_out beside ring0's own (ring0 cut at half of vreg). outbuf's share is the difference. That revision's ripple bench took its taps from a loop filter whose string still divided vdd, and the sign-off run of 74f4937, on the string on vref, gives the corner document's figures.

| Corner | Point | band, tap | clk_out (ps pp) | ring0 (ps pp) | outbuf's share (ps) | vreg ripple (mV pp) |
|---|---|---|---|---|---|---|
| typical | 300 MHz | 2, T15 | 48.59 | 48.19 | 0.40 | 4.50 |
| typical | 600 MHz | 6, T16 | 23.19 | 23.13 | 0.06 | 4.57 |
| slow | 300 MHz | 5, T15 | 48.32 | 48.30 | 0.02 | 4.44 |
| slow | 600 MHz | 7, T20 | 22.91 | 22.86 | 0.05 | 4.94 |
| fast | 300 MHz | 0, T9 | 52.34 | 51.53 | 0.81 | 4.23 |
| fast | 600 MHz | 4, T14 | 22.15 | 22.03 | 0.12 | 4.46 |

With the comparator buffer (revision d017b6a, with the present bank) the same bench at typical gave 51.36 against 48.17 ps at 300 MHz (3.19 ps) and 23.88 against 22.83 ps at 600 MHz (1.05 ps). Period jitter itself still misses the specification's 20 ps, because vreg keeps 4.2 to 4.9 mV pp of the ripple (22 to 23 dB of rejection), which is the regulator's.

## Layout

vco_core is the one drawn block. `layout/vco_core.py` places the kit's PCells (library SG13_dev) and draws their wires, vias and pins, and `make gds` writes `build/gds/vco_core.gds`. From left to right the core holds the supply and gate pins, the pass device (four rows of 30 fingers beside the supply pin, their drains straight into the decoupling plate), the vreg decoupling and the ring with its band bank. The ring's supply current therefore comes from the pass device through the decoupling. The decoupling is 32 cap_cmim units of 100 x 50 um under one TopMetal1 plate (vreg) and one Metal5 plate (vss), because the kit allows at most 5625 um² in one MIM device (MIM.g). The three stages stand side by side, each ring node a full-width Metal4 bus with the same Metal5 drop to its bank, so every node sees the same wire. Each bank capacitor has its switch and pull-up directly beside it. The script's BANK table holds each capacitor's width and height and its switch, and `tests/test_vco_core.py` checks it against the schematic.

`signoff/vco_core.toml` judges the drawn core on its own. Its LVS compares the layout with `analog/vco_core.sp`, which holds no wire-load estimates since the extraction carries the wiring. The core bench (`benches/core.sp`) holds vreg at 1.0 V from a source through 0.5 Ohm with the pass device off, sets the top band, loads the ring with outbuf and its loads as in the macro, and counts eight periods of clk_out on Magic's netlist. `tests/faults/band_switch_open.patch` leaves the band switches' drain vias to their capacitors out, and LVS catches it.

Figures of `signoff run signoff/vco_core.toml` on revision a9d9095, whose circuits are those of 885c41e (the extracted core, Magic's netlist with capacitance only):

| Figure | Value |
|---|---|
| area | 226,640 um² |
| extracted capacitance (sum of the netlist's capacitors) | 1,302 fF |
| LVS | 54 devices and 22 nets match uniquely |

| core_top, f_top_mhz (at least 600) | typical | slow | fast |
|---|---|---|---|
| −40 C, extracted | 1272 | 1023 | 1575 |
| 125 C, extracted | 1053 | 859 | 1279 |

The extracted top band at 1.0 V runs 0.98 to 1.0 times the ring bench's band 7 at T31 (vreg 0.99 V, with the regulator and the wire-load estimates of that time), for example 859 against 858 MHz at the slow corner and 125 C.

## Extracted core in the macro

Every bench of `signoff/reimon.toml` that includes vco_core simulates its extraction. `make extracted` builds the GDS, runs `signoff extract signoff/vco_core.toml vco_core`, and merges the fingers of Magic's netlist with `layout/merge_fingers.py` into `build/extracted/vco_core_merged.spice`, which the configuration names as the cell's `extracted` netlist. signoff matches that netlist against the schematic before each run. Magic writes one transistor for each finger (525 against 31 in the schematic), which made the ring bench 5 to 17 times slower. The merge joins the fingers that share their model, nets, length and finger width into one single-finger kit device with m, sums their junction areas on the net that each sits on, keeps every extracted capacitor, and names each merged device after the schematic device on the same nets, so probes such as the regulator bench's headroom of `xpass` still reach it. In hand runs at typical, the netlist merged this way matched Magic's f_top_mhz within 0.002 % at both temperature ends. A merge into one device of ng fingers ran 9.6 % fast, because the kit's model gives a multi-finger device one finger's outer fringe capacitance (Design failures, section Layout of vco_core), so it is not used.

The table compares the three netlists in the ring bench at the typical corner. "Bare" is `analog/vco_core.sp` as it stands (`signoff sim signoff/reimon.toml ring --corner typical --schematic`), "estimated" is the schematic of revision 93f8591 with its wire-load estimates (36 fF on each ring node, 120 fF on vreg), and "extracted" is the merged extraction (`signoff sim signoff/reimon.toml ring --corner typical`). The bare and extracted runs are of revision 5a20a76. Frequencies are at T12 and T20 of the run's own taps, and the gain is the slope between them in MHz per volt of vreg.

| Band | T12, bare / estimated / extracted (MHz) | T20, bare / estimated / extracted (MHz) | Extracted over bare, T12 and T20 | Gain, bare / estimated / extracted (MHz/V) | Gain, extracted over bare |
|---|---|---|---|---|---|
| −40 C | | | | | |
| 0 | 195.0 / 193.1 / 191.0 | 294.7 / 291.9 / 289.0 | 0.979, 0.981 | 947 / 939 / 932 | 0.984 |
| 1 | 216.8 / 213.6 / 211.1 | 327.6 / 323.1 / 319.7 | 0.974, 0.976 | 1050 / 1036 / 1029 | 0.980 |
| 2 | 243.6 / 239.4 / 236.2 | 368.0 / 361.7 / 357.5 | 0.970, 0.971 | 1179 / 1158 / 1148 | 0.974 |
| 3 | 278.5 / 272.1 / 268.1 | 420.2 / 410.2 / 405.5 | 0.963, 0.965 | 1341 / 1307 / 1301 | 0.970 |
| 4 | 324.3 / 314.9 / 308.8 | 488.2 / 474.4 / 466.1 | 0.952, 0.955 | 1552 / 1510 / 1492 | 0.961 |
| 5 | 388.9 / 373.7 / 365.7 | 584.1 / 561.6 / 551.3 | 0.940, 0.944 | 1849 / 1780 / 1757 | 0.950 |
| 6 | 484.5 / 460.0 / 447.5 | 724.1 / 687.0 / 671.8 | 0.924, 0.928 | 2269 / 2150 / 2124 | 0.936 |
| 7 | 642.3 / 594.5 / 575.4 | 949.7 / 881.1 / 858.0 | 0.896, 0.903 | 2912 / 2714 / 2676 | 0.919 |
| 125 C | | | | | |
| 0 | 207.0 / 205.0 / 202.9 | 277.6 / 275.0 / 272.5 | 0.981, 0.981 | 653 / 647 / 642 | 0.984 |
| 1 | 229.8 / 226.7 / 224.5 | 308.2 / 304.0 / 301.2 | 0.977, 0.977 | 723 / 714 / 709 | 0.980 |
| 2 | 258.3 / 253.8 / 250.9 | 346.1 / 340.1 / 336.6 | 0.971, 0.973 | 811 / 797 / 792 | 0.977 |
| 3 | 294.6 / 287.9 / 284.5 | 394.6 / 385.4 / 381.4 | 0.966, 0.966 | 923 / 900 / 894 | 0.969 |
| 4 | 343.0 / 333.3 / 327.5 | 457.8 / 445.3 / 438.6 | 0.955, 0.958 | 1060 / 1035 / 1026 | 0.968 |
| 5 | 410.0 / 394.6 / 386.5 | 546.3 / 526.2 / 516.7 | 0.943, 0.946 | 1258 / 1214 / 1201 | 0.955 |
| 6 | 508.4 / 482.0 / 471.5 | 674.8 / 639.8 / 627.9 | 0.927, 0.931 | 1535 / 1455 / 1444 | 0.941 |
| 7 | 666.9 / 618.0 / 601.7 | 878.3 / 815.7 / 796.8 | 0.902, 0.907 | 1951 / 1823 / 1800 | 0.923 |

The extracted core runs at 0.90 to 0.98 of the bare schematic and 0.96 to 0.99 of the estimated one, far from the 0.45 to 0.8 that a ring without band capacitors can lose, because the bank's and the fixed load's cap_cmim dominate each node. The loss grows towards band 7, where the ring nodes' wiring (about 100 fF a node, against the 36 fF estimated) is the largest share of the load. The gain falls with the frequency, so the relative gain (gain over frequency) moves by at most 2 %, and the gain trim takes up the rest, since it sets the pump code from the counted gain. No band size, window or loop value was changed.

On the extracted core every target from 300 to 600 MHz in 50 MHz steps keeps a band between T12 and T20 at every corner and temperature end (lock_window_targets 0). The smallest distance of a target from its band's nearer window edge, taken over the best band for each target, is 4.1 % at the slow corner and 125 C (550 MHz), 4.5 % at typical and 125 C (600 MHz), and 8.2 % at fast and 125 C (600 MHz), read from the ring runs of the sign-off run of 8df8104 (extracted core). The range rows on the extracted core are range_low 41.3 to 159.0 MHz and range_high 828 to 1105 MHz over the three corners and both temperature ends (the same run), against 41.6 to 159.4 and 850 to 1125 MHz on the estimated schematic in the sign-off run of e40a81f. The README table gives the sign-off run's figures of every row on the extracted core.

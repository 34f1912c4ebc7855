# Oscillator

The oscillator is a three-stage inverter ring in `vco_core`, supplied from vreg, with a 3-bit band bank of cap_cmim on every ring node. The regulator holds vreg at 1.25 times vctrl, so the loop tunes the ring through its supply, and the band code picks one of eight overlapping tuning curves. `outbuf` turns ring0 into the full-swing clocks clk_out, clk_div and clk_mon.

## Ring and band bank

Each stage is an NMOS of 48/0.26 um and a PMOS of 128/0.26 um. Twice the minimum length keeps flicker noise down, and the PMOS is 2.7 times the NMOS so that each node spends close to half of its period above mid-swing. Every ring node carries a fixed 370 fF cap_cmim and a binary bank of 252, 504 and 1008 fF, each returned to vss through an NMOS switch of 12, 24 or 48 um. A local inverter turns each band bit into its switch gate, so a high bit opens the switch and removes its capacitance, and band 7 is the fastest. A weak PMOS (0.15/2 um) holds an open switch node near vdd, so the swing coupled through the capacitor never forward biases the switch junction.

| Band bit | Capacitance a node | Switch |
|---|---|---|
| band0 | 252 fF | 12/0.13 um |
| band1 | 504 fF | 24/0.13 um |
| band2 | 1008 fF | 48/0.13 um |
| fixed | 370 fF | none |

At a given vreg the ring draws about the same current in every band, because a band changes the capacitance that the ring charges and not the current it can deliver. Band 0 runs at 0.35 to 0.45 of band 7 over the corners and the control window, and each band step is 8 to 27 %, larger towards band 7.

## Control window

The 32 taps of the loop filter's string run from 0.386·vdd at T0 to 0.70·vdd at T31, and the control window is the same span of vctrl. The table of limits is in the block interfaces document (section Control window).

T0 is set by two cases. At the fast corner, 1.26 V and 125 C, band 0 at T0 must count at most 270 MHz, which leaves 10 % below the specification's 300 MHz. At the slow corner, 1.14 V and −40 C, every band at T0 must still oscillate. Since the taps divide vdd, T0 gives vreg 0.55 V at 1.14 V and 0.61 V at 1.26 V (the regulator holds vreg about 0.5 % above its 1.25 ratio there). With the first bank of 225, 450 and 900 fF, band 0 counted 274 MHz in the fast case, so the bank was scaled up by 12 %. That adds capacitance to every band but band 7, most of it to band 0, and leaves the window where the regulator, the pump and the loop model expect it. Below about vreg 0.45 V the ring crawls near the threshold voltage and stops at −40 C.

T31 is the regulator's top, vreg near 1.0 V at 1.14 V. The 600 MHz lock point lies at taps 13 to 17 in every run of the ring bench, in band 7 at the slow corner and in a low band at the fast corner, so the string is centred on it. Band search picks the band whose lock point lies nearest mid-window. The 300 MHz point can only go as low as band 0 allows, so at the fast corner and 125 C it lies near T4.

## Ring bench

`benches/ring.sp` is a plain deck with the bias, regulator, vco_core and outbuf, connected and loaded as in the macro, with the macro's wire loads between them. outbuf drives the input stages of the divider and the prescaler (their first inverters, with 3 fF each behind them) in place of those cells, whose counters draw on vdd and not on vreg, as in the counting runs of the other benches. The supply, en and the logic levels rise from zero over 50 ns, so every run begins with the start-up of the bias and the regulator. vctrl comes from the tap voltage through the filter's 9 kOhm, and the band bits come through 1 kOhm.

One transient runs through every point, and the `.control` block pauses it at the end of each window (`stop when` and `resume`), measures the window and sets the band bits and vctrl for the next point (`alter`). The ring is counted over two periods of clk_out at vdd/2, with the duty cycle, the mean vreg and the ring's own supply current over the same periods. Each window is sized from the frequency of the previous band, which is always slower, so the slow cases get long windows and the fast ones short windows. The points run in this order:

1. every band at T0, band 0 first, once vreg has settled after the start;
2. every band at T31, band 0 counted 120 ns after the step;
3. every band at mid-window (0.543·vdd), band 0 counted 150 ns after the step;
4. the 600 MHz and 300 MHz lock points, each from a pair of points 80 ns after each step.

The regulator brings vreg up a few hundred nanoseconds after the supply, and later at the slow corner and −40 C, so the first window opens only when vreg lies above vctrl and two successive 60 ns means of it agree within 1.5 mV. After a vctrl step vreg settles with a tail of about 60 ns, which sets the waits for band 0 in the later phases. Near T31 the regulator is short of headroom and vreg creeps up by a few millivolts more across the band sweep, so band 0 at T31 can read up to 5 % low. That only makes overlap_min_pct smaller, and band 7, counted last, is the most settled. The other bands follow 2 ns and half a period after their band change.

The lock band for each target is the band whose crossing, interpolated in log frequency between the three points of that band, lies nearest mid-window. The first point is taken at that crossing and the next one Newton step on, at least 10 mV and at most 40 mV away. While the target lies more than half a spacing outside the last pair, the point nearer the target is kept and a new one is placed with the slope of the pair. The figures at the target are interpolated between the last two points, and the gain is the slope between them.

A window without three rising edges and two falling edges of clk_out between them ends the run with exit code 1 and a message, and so does a vreg that has not settled 2 us after the start, a band that is not faster than the one below it at T31, a target that no band crosses inside the window, and a lock point not bracketed after five steps. No figure is printed as zero.

| Figure | Meaning |
|---|---|
| f_low_mhz | band 0 at T0 |
| f_high_mhz | band 7 at T31 |
| overlap_min_pct | smallest 100·(f(b, T31) − f(b+1, T0))/f(b+1, T0) |
| kvco_600_ghz_per_v | gain from vctrl at 600 MHz in the lock band |
| gain_600_per_v | the same divided by 600 MHz, d ln f/d vctrl |
| headroom_600_v | vdd − vreg at 600 MHz in the lock band |
| duty_600_pct | clk_out duty cycle at 600 MHz (50 ± 5 % budget) |
| ring_power_600_mw | vdd times the current into vco_core's supply pin at 600 MHz |
| vctrl_600_v, tap_600, band_600 | where the 600 MHz lock point lies |
| kvco_300_ghz_per_v, gain_300_per_v, headroom_300_v, duty_300_pct, vctrl_300_v, tap_300, band_300 | the same at 300 MHz |
| steps_per_cycle_min | fewest time steps in a counted period |

The time step is left to ngspice's truncation-error control with a 100 ps ceiling. Each line of the per-band table in the run's log gives the frequency and vreg at T0, mid-window and T31.

`benches/ring_taps.sp` counts every band at nine taps in the same way, and `doc/plots/tuning.py` runs it at the typical corner and 27 C and draws the tuning curves into `doc/tuning.png`.

## Results

Every run is `signoff sim -j 1 signoff/reimon.toml ring` on the schematic with the options given, at the revision that carries the frozen regulator and pump. The range rows are judged at −40 and 125 C at each corner's own process and supply, so `--corner typical` alone makes both typical runs.

| Corner | vdd | Temperature | f_low_mhz | f_high_mhz | overlap_min_pct | steps_per_cycle_min | Options of the run |
|---|---|---|---|---|---|---|---|
| typical | 1.2 V | -40 C | 93.5 | 1520 | 421 | 32.5 | `--corner typical` |
| typical | 1.2 V | 125 C | 145.3 | 1077 | 143 | 28.5 | `--corner typical` |
| slow | 1.14 V | -40 C | 33.7 | 1140 | 880 | 31.0 | `--corner slow --at temp=-40` |
| slow | 1.14 V | 125 C | 76.6 | 945 | 271 | 29.5 | `--corner slow --at temp=125` |
| fast | 1.26 V | -40 C | 199.0 | 1910 | 241 | 31.0 | `--corner fast --at temp=-40` |
| fast | 1.26 V | 125 C | 249.1 | 1155 | 73 | 27.0 | `--corner fast --at temp=125` |

Every run meets range_low, range_high and band_overlap. At the fast corner and 125 C band 0 counts 249 MHz at T0, 17 % under the range limit, and at the slow corner and −40 C every band runs at T0, band 0 at 34 MHz. The top band reaches 945 MHz at the slow corner and 125 C, clear of the 720 MHz that leaves room for the extraction loss.

The regulator falls short of its set ratio at T31 when hot. vreg at T31 with band 7 measured 0.989 V at the slow corner and −40 C (set value 0.998 V), 0.982 V at the slow corner and 125 C, 1.026 V at typical and −40 C and 0.945 V at typical and 125 C (1.05 V) and 0.875 V at the fast corner and 125 C (1.10 V). In the last case vreg stops at about 0.86 V from mid-window up, so band 7 counts 1124 MHz at mid-window and 1155 MHz at T31, and the upper half of the window adds almost no range.

## Lock-point gain

Band search and the preset put the loop at these points, so their gain, headroom and duty cycle are the ones that the loop and the supply rejection see.

| Corner | Temperature | band_600 | tap_600 | vctrl_600_v | kvco_600_ghz_per_v | gain_600_per_v | headroom_600_v | duty_600_pct | ring_power_600_mw |
|---|---|---|---|---|---|---|---|---|---|
| typical | -40 C | 5 | 15.3 | 0.649 | 2.70 | 4.50 | 0.389 | 50.0 | 2.86 |
| typical | 125 C | 5 | 16.5 | 0.664 | 1.92 | 3.21 | 0.370 | 48.7 | 2.96 |
| slow | -40 C | 7 | 17.0 | 0.637 | 3.12 | 5.21 | 0.345 | 53.0 | 1.89 |
| slow | 125 C | 7 | 17.0 | 0.636 | 2.39 | 3.98 | 0.344 | 50.9 | 1.91 |
| fast | -40 C | 1 | 15.7 | 0.687 | 2.49 | 4.14 | 0.402 | 48.7 | 4.77 |
| fast | 125 C | 3 | 13.3 | 0.656 | 2.87 | 4.78 | 0.438 | 47.9 | 3.77 |

| Corner | Temperature | band_300 | tap_300 | vctrl_300_v | kvco_300_ghz_per_v | gain_300_per_v | headroom_300_v | duty_300_pct |
|---|---|---|---|---|---|---|---|---|
| typical | -40 C | 0 | 13.1 | 0.623 | 1.63 | 5.42 | 0.422 | 48.3 |
| typical | 125 C | 0 | 13.1 | 0.622 | 0.99 | 3.30 | 0.422 | 47.1 |
| slow | -40 C | 4 | 14.7 | 0.610 | 1.90 | 6.35 | 0.377 | 49.8 |
| slow | 125 C | 3 | 16.1 | 0.626 | 1.24 | 4.13 | 0.357 | 48.5 |
| fast | -40 C | 0 | 5.1 | 0.552 | 1.81 | 6.02 | 0.571 | 48.0 |
| fast | 125 C | 0 | 3.9 | 0.536 | 0.89 | 2.96 | 0.594 | 45.9 |

The 600 MHz point lies at taps 13.3 to 17.0. Its gain is 1.9 to 3.1 GHz/V (3.2 to 5.2 per volt), highest at the slow corner and −40 C, where band 7 is needed. The 300 MHz point has 0.9 to 1.9 GHz/V. The duty cycle at clk_out stays between 45.9 and 53.0 %, inside the 50 ± 5 % budget, with the least margin at 300 MHz at the fast corner and 125 C.

At the slow corner vdd − vreg at 600 MHz is 0.344 V. The bench does not print the pass device's saturation voltage, so the rule that this headroom exceed Vdsat by 0.1 V is not judged here. vreg at that point is 0.80 V, below the 0.85 V that the frequency plan allows for the top band at the slow corner.

## Layout

vco_core is the one drawn block. `layout/vco_core.py` places the kit's PCells (library SG13_dev) and draws their wires, vias and pins, and `make gds` writes `build/gds/vco_core.gds`. From left to right the core holds the supply and gate pins, the pass device (four rows of 30 fingers beside the supply pin, their drains straight into the decoupling plate), the vreg decoupling and the ring with its band bank. The ring's supply current therefore comes from the pass device through the decoupling. The decoupling is 32 cap_cmim units of 100 x 50 um under one TopMetal1 plate (vreg) and one Metal5 plate (vss), because the kit allows at most 5625 um² in one MIM device (MIM.g). The three stages stand side by side, each ring node a full-width Metal4 bus with the same Metal5 drop to its bank, so every node sees the same wire. Each bank capacitor has its switch and pull-up directly beside it.

`signoff/vco_core.toml` judges the drawn core on its own. Its LVS compares the layout with `analog/vco_core.sp` less the wire-load estimates, which `make gds` writes to `build/lvs/vco_core.sp`, because the extraction carries its own. The core bench (`benches/core.sp`) holds vreg at 1.0 V from a source through 0.5 Ohm with the pass device off, sets the top band, loads the ring with outbuf and its loads as in the macro, and counts eight periods of clk_out. `tests/faults/band_switch_open.patch` leaves the band switches' drain vias to their capacitors out, and LVS catches it.

Figures of `signoff run signoff/vco_core.toml` on revision 671aab9, run by hand (the extracted core, Magic's netlist with capacitance only):

| Figure | Value |
|---|---|
| area | 226,637 um² |
| extracted wiring capacitance | 1,240 fF |
| LVS | 75 devices and 10 ports match |

| core_top, f_top_mhz (at least 600) | typical | slow | fast |
|---|---|---|---|
| −40 C, extracted | 1389 | 1123 | 1712 |
| 125 C, extracted | 1150 | 943 | 1392 |
| −40 C, schematic without wire loads | 1517 | 1235 | 1855 |
| 125 C, schematic without wire loads | 1253 | 1034 | 1505 |

The extracted core runs at 0.91 to 0.93 of its schematic without wire loads in the top band. Magic's netlist holds one transistor for each finger (525 against the schematic's 31), so the macro's benches still simulate the schematic with its wire-load estimates; the table of every band against its extraction is still to be recorded.

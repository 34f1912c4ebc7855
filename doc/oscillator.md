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

At a given vreg the ring draws about the same current in every band, because a band changes the capacitance that the ring charges and not the current it can deliver. Band 0 runs at 0.35 to 0.44 of band 7 over the corners and the control window, so each band step is 8 to 26 %.

## Control window

The 32 taps of the loop filter's string run from 0.386·vdd at T0 to 0.70·vdd at T31, and the control window is the same span of vctrl. The table of limits is in the block interfaces document (section Control window).

T0 is set by two cases. At the fast corner, 1.26 V and 125 C, band 0 at T0 must count at most 270 MHz, which leaves 10 % below the specification's 300 MHz. At the slow corner, 1.14 V and −40 C, every band at T0 must still oscillate. Since the taps divide vdd, T0 gives vreg 0.55 V at 1.14 V and 0.61 V at 1.26 V (the regulator sets vreg about 1.5 % above its 1.25 ratio there). With the first bank of 225, 450 and 900 fF, band 0 counted 274 MHz in the fast case, so the bank was scaled up by 12 %. That adds capacitance to every band but band 7, most of it to band 0, and leaves the window where the regulator, the pump and the loop model expect it. Below about vreg 0.45 V the ring crawls near the threshold voltage, and its relative gain reaches 4 per volt, which is no use for locking.

T31 is the regulator's top, vreg near 1.0 V at 1.14 V. The lock points of every ratio (300 to 600 MHz) fall well inside the window, and band search picks the band whose lock point lies nearest its middle. There the pass device keeps vdd − vreg above its saturation voltage with 0.1 V to spare at the slow corner.

## Ring bench

`benches/ring.sp` is a plain deck with the bias, regulator, vco_core, outbuf, divider and prescaler, connected and loaded as in the macro, with the macro's wire loads between them. The supply, en and the logic levels rise from zero over 50 ns, so every run begins with the start-up of the bias and the regulator. vctrl comes from the tap voltage through the filter's 9 kOhm, and the band bits and the ratio (12) come through 1 kOhm.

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

The time step is left to ngspice's truncation-error control with a 100 ps ceiling, which gives 28 to 50 steps a period. Each line of the per-band table in the run's log gives the frequency and vreg at T0, mid-window and T31.

## Results

RESULTS

## Lock-point gain

GAINS

## Tuning curves at typical

TAPS

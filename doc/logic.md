# Logic

The logic starts the macro, calibrates a band and pump code for every ratio, closes and reopens the loop on ratio changes, and reports lock. It is synthesisable SystemVerilog in `logic/`, clocked by the 50 MHz reference `clk_ref`. Only the monitor counter's edge counter runs on `mon_clk`, the ring clock divided by 8.

| Module | File | Function |
|---|---|---|
| reimon_logic | reimon_logic.sv | top level, reset release, register bus, detector reset |
| controller | controller.sv | sequencer, band search, gain trim, stored codes, tap tracking, self-test |
| lock_detect | lock_detect.sv | lock on phase, loss of lock on phase, a stalled count or a deviating count, deviation flag of each ratio |
| monitor | monitor.sv | ring/8 count over 256 reference cycles, deviation from 32N, stalled count |
| synchronizer | synchronizer.sv | two-flop synchronizer for `wide` and `above` |

## Ports of reimon_logic

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_ref | in | 1 | 50 MHz reference clock |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released on clk_ref |
| addr | in | 4 | register address |
| wdata | in | 16 | write data |
| we | in | 1 | write enable, sampled on the rising edge of clk_ref |
| rdata | out | 16 | read data of the address presented in the previous cycle |
| en_bias | out | 1 | bias enable |
| en_reg | out | 1 | regulator enable |
| en_cp | out | 1 | charge pump enable |
| trim | out | 4 | pump current code |
| tap_sel | out | 5 | tap T0 to T31 of the filter string |
| tap_en | out | 1 | tap string, preset buffer and comparator enable |
| preset | out | 1 | drives vctrl and the C1 plate from the selected tap |
| band | out | 3 | ring band, 7 fastest |
| ratio | out | 4 | divide ratio N |
| restart | out | 1 | holds the divider in its start state |
| rst | out | 1 | PFD reset, high holds both flip-flops, changed on the falling edge of clk_ref |
| above | in | 1 | comparator, C1 plate above the midpoint of the selected tap and the one above it, or above T31 when T31 is selected (asynchronous) |
| wide | in | 1 | lock-window cell, last up or down pulse longer than about 1 ns (asynchronous) |
| mon_clk | in | 1 | prescaler output, ring/8 |
| lock | out | 1 | loop locked, as in the status register, driven by a flip-flop |
| cal_error | out | 1 | sticky calibration error, as in the status register |

rst_n sets every output to a known value. After reset the macro is off, with restart and rst high.

## Registers

The bus is synchronous to clk_ref. A write takes effect at the rising edge where `we` is high. Read data is registered, so it appears one cycle after the address.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x0 | CONTROL | read/write | [0] enable, [1] calibrate, [2] clear_error, [3] skip_calibration, [4] self_test |
| 0x1 | RATIO | read/write | [3:0] divide ratio |
| 0x2 | STATUS | read | [0] lock, [1] cal_error, [2] deviation, [3] busy, [4] refused, [5] test_done, [6] outside |
| 0x3 | COUNT | read | [11:0] count of the last complete monitor window |
| 0x4 | VALID | read | bit N is set when ratio N (6 to 12) holds valid codes |
| 0x5 | EDGE_INDEX | read/write | [3:0] self-test result shown at EDGE_COUNT, 2·band + limit (limit 0 at T0, 1 at T31) |
| 0x6 to 0xC | CODES | read/write | at address N: [2:0] band, [7:3] tap, [11:8] trim, [15] valid (read only) |
| 0xD | EDGE_COUNT | read | [11:0] self-test count selected by EDGE_INDEX |
| 0xE | GAIN_INDEX | read/write | [3:0] ratio N whose gain count is shown at GAIN |
| 0xF | GAIN | read | [7:0] gain count d of ratio GAIN_INDEX, 0 for N outside 6 to 12 |

| Field | Meaning |
|---|---|
| enable | 1 runs the start-up sequence and keeps the macro running, 0 switches every block off at once and keeps the stored codes |
| calibrate | writing 1 while running opens the loop and calibrates every ratio again (reads 0) |
| clear_error | writing 1 clears cal_error and refused (reads 0) |
| skip_calibration | at start-up, close the loop on codes written over the bus instead of calibrating |
| self_test | writing 1 while running opens the loop and counts every band at both control limits (reads 0) |
| RATIO | a write requests ratio N, and a read returns the ratio driven to the divider |
| lock | 64 consecutive comparisons under the lock window with no deviating monitor window since |
| cal_error | a ratio failed calibration, or a write asked for a ratio without valid codes |
| deviation | the last monitor window of the running ratio counted more than 2 away from 32N |
| busy | start-up, calibration or loop closure in progress |
| refused | the last ratio or code write was refused, or a calibrate or self_test request came while the macro was not running |
| test_done | a self-test has finished since the last one started |
| outside | a ratio with valid codes has its stored tap outside the lock window T12 to T20 |
| gain count d | the count at T(t+2) less the count at T(t−2) in the ratio's last passing calibration, saturating at 255 |

A RATIO write is accepted while the macro is off if N lies in 6 to 12, and while it runs if ratio N also holds valid codes. Any other RATIO write, and a CODES write during start-up or calibration, is refused and sets `refused`. A refused write of a ratio whose codes are invalid also sets cal_error. A CODES write marks the ratio valid, makes the written tap the ratio's base tap with no tracking offset, and is used at the next loop closure of that ratio. It leaves the ratio's gain count as it was, which is 0 after reset.

## Start-up

| Step | Outputs | Duration (clk_ref cycles) |
|---|---|---|
| bias | en_bias | 64 |
| tap lead | en_reg, tap_en, tap_sel = T0 | 12 (the preset buffer needs tap_en 200 ns ahead of preset) |
| soft start | preset, tap_sel stepping T0 to T16 | 16 a tap, 272 in all |
| calibration | as below | about 16,600 |
| loop closure | as below | 176 |

The regulator therefore starts with its reference at the bottom of the string, and vctrl walks up in 12 mV steps, so the ring supply rises without an inrush step.

## Calibration

Every count in the calibration is one monitor window. The controller sets band and tap, holds the window in abort for 16 cycles while the preset settles, and takes the count at the end of the next window. A stopped mon_clk therefore returns a count of 0 and the calibration goes on.

### Band search

Each band is counted at T12, T16 and T20, which is 24 windows for all ratios. For a ratio N with target count 32N, the controller then visits every (band, tap) pair in turn, one a cycle, and predicts its count by linear interpolation between the two nearest measured taps of that band, extrapolating outside T12 to T20. The pairs pass through two register stages, the first picking the band's counts and the second forming the prediction, so the multiply has a reference period to itself and the search of one ratio takes about 260 cycles.

A pair whose prediction lies within half a tap step of the target is a candidate. Candidates in the lock window T12 to T20, where the pass device keeps its headroom, rank above those outside it. Within each rank the pair with the tap nearest T16 wins, and between equal distances the smaller error. When no pair qualifies, the pair with the smallest error over the whole string is taken.

A pair from the window is stored as predicted. Any other pair rests on an extrapolation, so it is counted at its own tap first. The controller then counts one tap at a time toward the target until the count crosses it, at the end of the string, or when the count stops moving toward the target (a count of 0 included), and keeps the counted tap nearer the target. A stored tap outside the window sets `outside` in STATUS and is not an error in itself.

The chosen band is then counted at the control limit on the target's side, T31 when the target lies above the band's count at T16 and T0 otherwise. A limit count short of the target, or a count of 0, fails the ratio.

### Gain trim

The filter is preset to two taps four steps apart around the chosen tap (T(t−2) and T(t+2), moved inside the string at its ends) and counted at each. The difference of the two counts is the ratio's gain count d, which tap tracking uses. A gain count under 1/32 of the target count fails the ratio. From the lower tap, with the preset off, the pump code set to 8 and the divider held in restart, the controller releases the PFD reset. The next reference edge sets up, and no feedback edge clears it. The controller switches the pump off (en_cp low) on the 48th edge after that one and sets the reset again half a cycle later, so the pump charges the filter for exactly 48 reference periods (CHARGE_CYCLES, 960 ns). en_cp returns high once the count after the charge is taken. The rise of the count over the lower tap's count is Icp·Kvco/(C1 + C2) at code 8, in counts.

The wanted rise is N·122/16 counts (RISE_PER_RATIO), the mean rise per unit of N that code 8 gives at the central lock points of the typical block data. The wanted current against code 8 is the wanted rise over the measured rise, and it is compared with the 15 geometric means of adjacent code currents (from the pump's stage ratios 14/13, 15/13, 4/3 and 16/9, in units of 1/1024). The code is the number of means that it exceeds. A wanted current more than half a step beyond code 0 or code 15 fails the ratio.

### Results

`signoff sim signoff/reimon.toml logic --corner typical` ran the 20 cases in 72 s of CPU time.

| Figure | Value |
|---|---|
| failed_tests | 0 |
| cal_error_missed | 0 |
| unknown_outputs | 0 |
| monitor_ratio_errors | 0 |
| flag_windows | 2 |

The calibration stored the most central pair of every ratio, with every preset within 2.3 % of its target and trim 8 at the typical plant, and trims 13 to 14 and 1 to 2 with the unit current at 0.68 and 1.57. Every trim charge lasted 960 ns as the plant's pump saw it. After a ratio change lock came 86 to 128 cycles after the write, and restart fell 22 cycles after it at every change. With the ring scaled so that band 7 reaches 600 MHz at T21.3, N = 12 was stored at band 7, T21 (1.25 % under its target) with outside set. A 3 ns phase kick gave six wide comparisons, and lock fell 3 cycles after the first and rose 67 after the last. After a 10 % drift of the ring at N = 9 the running tap moved two steps to the tap nearest the plate (T19 with the plate at T18.83, T15 with it at T14.51). In the typical plant d/N lies between 5.86 and 6.18 for every ratio, so with N = 9 running every weight rounds to 16 and the other ratios followed two steps as well. This plant therefore checks the rule's arithmetic but cannot tell a scaled shift from a common one. A 2 % error at N = 6 is flagged in the second window when it starts late in the first, since a part window then counts less than 3 away from 32N.

`make synth` reads the sources with yosys `read_slang`, runs a generic `synth`, and fails on any latch. It gives 10,670 generic cells with 1,006 flip-flops and no latch.

`make timing` maps the logic onto the kit's slow cells (1.08 V, 125 C) and runs OpenSTA with the SDC and a 5 % derate, without wires or buffer trees. The worst setup slack is 4.84 ns in the mon_clk domain (the counter's increment), 6.56 ns on the Gray bus against its 7.1 ns bound, and 6.61 ns for clk_ref. The worst hold slack is 0.28 ns. The recovery of the reset net is not checked there, because one flip-flop drives every reset pin until the flow buffers it.

## Not built

The OpenROAD flow of the logic is not part of this document, and the logic has not been through it.

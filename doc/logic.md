# Logic

The logic starts the macro, calibrates a band and pump code for every ratio, closes and reopens the loop on ratio changes, and reports lock. It is synthesisable SystemVerilog in `logic/`, clocked by the 50 MHz reference `clk_ref`. Only the monitor counter's edge counter runs on `mon_clk`, the ring clock divided by 8.

| Module | File | Function |
|---|---|---|
| reimon_logic | reimon_logic.sv | top level, reset release, register bus, detector reset |
| controller | controller.sv | sequencer, band search, gain trim, stored codes, tap tracking, self-test |
| lock_detect | lock_detect.sv | lock on phase, loss of lock on phase or count |
| monitor | monitor.sv | ring/8 count over 256 reference cycles, deviation from 32N |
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
| above | in | 1 | comparator, C1 plate above the selected tap (asynchronous) |
| wide | in | 1 | lock-window cell, last up or down pulse longer than about 1 ns (asynchronous) |
| mon_clk | in | 1 | prescaler output, ring/8 |
| lock | out | 1 | loop locked, as in the status register |
| cal_error | out | 1 | sticky calibration error, as in the status register |

rst_n sets every output to a known value. After reset the macro is off, with restart and rst high.

## Registers

The bus is synchronous to clk_ref. A write takes effect at the rising edge where `we` is high. Read data is registered, so it appears one cycle after the address.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x0 | CONTROL | read/write | [0] enable, [1] calibrate, [2] clear_error, [3] skip_calibration, [4] self_test |
| 0x1 | RATIO | read/write | [3:0] divide ratio |
| 0x2 | STATUS | read | [0] lock, [1] cal_error, [2] deviation, [3] busy, [4] refused, [5] test_done |
| 0x3 | COUNT | read | [11:0] count of the last complete monitor window |
| 0x4 | VALID | read | bit N is set when ratio N (6 to 12) holds valid codes |
| 0x5 | EDGE_INDEX | read/write | [3:0] self-test result shown at EDGE_COUNT, 2·band + limit (limit 0 at T0, 1 at T31) |
| 0x6 to 0xC | CODES | read/write | at address N: [2:0] band, [7:3] tap, [11:8] trim, [15] valid (read only) |
| 0xD | EDGE_COUNT | read | [11:0] self-test count selected by EDGE_INDEX |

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
| deviation | the last monitor window of the running loop counted more than 2 away from 32N |
| busy | start-up, calibration or loop closure in progress |
| refused | the last ratio or code write was refused, or a calibrate or self_test request came while the macro was not running |
| test_done | a self-test has finished since the last one started |

A RATIO write is accepted while the macro is off if N lies in 6 to 12, and while it runs if ratio N also holds valid codes. Any other RATIO write, and a CODES write during start-up or calibration, is refused and sets `refused`. A refused write of a ratio whose codes are invalid also sets cal_error. A CODES write marks the ratio valid and is used at the next loop closure of that ratio.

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

Each band is counted at T12, T16 and T20, which is 24 windows for all ratios. For a ratio N with target count 32N, the controller then visits every (band, tap) pair in turn, one a cycle, and predicts its count by linear interpolation between the two nearest measured taps of that band, extrapolating outside T12 to T20. A pair is a candidate when its tap lies in the lock window T12 to T20, where the pass device keeps its headroom, and its prediction lies within half a tap step of the target. Among the candidates the pair with the tap nearest T16 wins, and between equal distances the smaller error. When no pair qualifies, the pair with the smallest error over the whole string is taken, and the limit check decides.

The chosen band is then counted at the control limit on the target's side, T31 when the target lies above the band's count at T16 and T0 otherwise. A limit count short of the target, or a count of 0, fails the ratio.

### Gain trim

The filter is preset to two taps four steps apart around the chosen tap (T(t−2) and T(t+2), moved inside the string at its ends) and counted at each. A ring gain under 1/32 of the target count over those four taps fails the ratio. From the lower tap, with the preset off, the pump code set to 8 and the divider held in restart, the controller releases the PFD reset for 48 cycles. The first reference edge sets up, and no feedback edge clears it, so the pump charges the filter for 47.5 reference cycles. The rise of the count over the lower tap's count is Icp·Kvco/(C1 + C2) at code 8, in counts.

The wanted rise is N·119/16 counts, the rise that code 8 gives with the typical block data. The wanted current against code 8 is the wanted rise over the measured rise, and it is compared with the 15 geometric means of adjacent code currents (from the pump's stage ratios 14/13, 15/13, 4/3 and 16/9, in units of 1/1024). The code is the number of means that it exceeds. A wanted current more than half a step beyond code 0 or code 15 fails the ratio.

### Results and errors

A ratio that passes stores its band, tap and trim and is marked valid. A ratio that fails is marked invalid, sets the sticky cal_error, and keeps its previous codes. At the end the selected ratio is loaded and the loop closed, on its kept codes if it failed.

## Self-test

A self_test request while running opens the loop and counts each band preset at T0 and then at T31, band 0 first, one window each (16 windows, about 4,400 cycles). The counts are read through EDGE_INDEX and EDGE_COUNT, where a count of 32·N stands for N·50 MHz. They share the store of the band search, so they stay valid until the next calibration, which clears test_done. The loop then closes again on the running ratio. The trim codes of the last calibration are read from the CODES registers.

## Loop closure and ratio change

A ratio write while running, and the end of a calibration, run the same sequence.

1. The window is aborted, the loop opened (restart and rst high), the ratio's band, trim, tap and N loaded, and the filter preset for 16 cycles.
2. preset falls, and the loop stays open for 4 more cycles. The preset switch on vctrl leaves its channel charge on C2 (about 6 mV at the slow corner, which the loop bench's settling run showed as about 300 ps of extra phase error in the first comparisons), and in those cycles it spreads into C1 through R.
3. restart falls on a rising edge of clk_ref, and rst falls on the next falling edge. The divider's first feedback edge comes N ring cycles after its release, close to the next reference edge, so the PFD's first comparison pairs those two edges. A reset released with the restart still held would let the reference set up with no feedback edge to clear it, and the loop would start a cycle off.
4. The monitor window stays in abort for 160 cycles (3.2 us) after closure and then runs continuously, locked or not.

Since every write aborts the running window, a ratio change never shows as a deviation.

## Lock

`wide` and `above` pass through two-flop synchronizers. The lock detector counts consecutive cycles with `wide` low while the loop is closed, and any high cycle restarts the count. Lock is declared at 64 cycles and lost on the first high `wide`. Each monitor window of the running loop sets or clears the deviation flag, and lock is held off while the flag is set, so after a bad count lock can return only after a good window. Loop closure clears the flag.

## Tap tracking

While locked, the comparator is set one tap above and one tap below the running ratio's stored tap in turn, changing at the end of each monitor window. At the next window's end, a plate above the upper tap moves the stored tap up one step, and a plate below the lower tap moves it down. The same step is applied to the stored tap of every ratio, saturating at T0 and T31, so a temperature drift seen at one ratio corrects every preset. Comparing against the stored tap itself would toggle it every window whenever the plate lies between two taps, and drag every other ratio with it. The first window after lock only sets the comparator.

## Testbench

`python3 -m benches.logic` builds the logic with Icarus and runs the cocotb cases of `benches/logic_cases.py` against the plant of `model/plant.py`. The plant steps once a reference cycle. It integrates the pump into the series R and C1 with C2 exactly between detector events, runs the divider and the tri-state PFD as event models with rst, and gives mon_clk from each band's curve against vctrl, `above` from the plate and `wide` from the last pulse width. Its block data are in `tests/cases/plant_typical.toml` (R = 4.5 kOhm, C1 = 140 pF, C2 = 2.8 pF, 8.115 uA at code 8, bands 15 % apart from 282 MHz at mid string, about 2.6 GHz/V at 600 MHz).

| Case | Passes when |
|---|---|
| reset_unknowns | no output and no register read is x or z during and after reset |
| calibration | ratio and code writes refused while it runs, no error, every ratio valid, preset within 3 % of N·50 MHz, tap in T12 to T20, trim within 1 of the nearest code, then lock |
| ratio_changes | all 42 changes, each at a random point of a window (seed 20261221), relock, no deviation, every count within 1 of 32N, rst released half a cycle after restart at every closure, ratio 13 refused |
| frequency_error | a 2 % error of mon_clk (both signs, N = 6 and 12) is flagged within two windows and drops lock, and lock returns only after a good window |
| tap_tracking_slow, tap_tracking_fast | after the ring slows or speeds up by 10 % at N = 9, the running tap lies within 1.5 taps of the plate, every stored tap moved by the same step in the right direction, and ratio 11 presets within one tap of its nearest |
| self_test | every self-test count within 2 counts or 0.5 % of the plant's band edge, test_done set, and lock again at the running ratio |
| power_down | enable cleared while locked switches every block off and keeps the codes, and enable with skip_calibration relocks at the same ratio |
| beyond_band7_high, beyond_band0_low | with the ring scaled so that band 7 at T31 lies 3 % under 600 MHz (or band 0 at T0 3 % over 300 MHz), the recalibration raises the error, fails N = 12 (or 6) at the limit check, keeps its codes and refuses its write |
| mon_clk_dead, mon_clk_stops | with mon_clk absent, or stopping in the eleventh window of the recalibration, every ratio fails at the limit check and keeps its codes |
| unit_current_below_span, unit_current_above_span | with the pump's unit current scaled by 0.4 or 2.5, beyond the trim span, every ratio fails at the trim and keeps its codes |
| unit_current_low, unit_current_high | with the pump's unit current scaled by 0.68 or 1.57, no error and every trim within 1 of the nearest code (13 and 2) |

The failure cases start from good codes loaded over the bus, run at N = 8, change the plant and write `calibrate`. The bench reads which check failed each ratio from the controller's state. With the ring scaled down for band 7, N = 10 also fails, at the trim, because its lock point then lies near T31 where the ring's gain is too low for code 15. The bench prints the figures below and lists each failed case as a miss. A missing simulator, a crash or a missing results file fails the run.

| Figure | Meaning |
|---|---|
| failed_tests | cocotb cases that failed |
| cal_error_missed | failure cases that raised no calibration error or left a failing ratio valid |
| unknown_outputs | outputs found x or z after reset |
| monitor_ratio_errors | ratios with a count of the running loop more than 1 from 32N, or with none |
| flag_windows | windows, counted from the one in which the 2 % error starts, until the flag |

## Results

`signoff sim signoff/reimon.toml logic --corner typical` took 96 s of CPU time.

| Figure | Value |
|---|---|
| failed_tests | 0 |
| cal_error_missed | 0 |
| unknown_outputs | 0 |
| monitor_ratio_errors | 0 |
| flag_windows | 2 |

The calibration put every preset within 2.3 % of its target with trim 7 or 8 at the typical plant, and trims 13 to 14 and 1 to 2 with the unit current at 0.68 and 1.57. After a ratio change lock came 82 to 126 cycles after the write. A 2 % error at N = 6 is flagged in the second window when it starts late in the first, since a part window then counts less than 3 away from 32N.

`make synth` reads the sources with yosys `read_slang`, runs a generic `synth`, and fails on any latch. It gives 7,063 generic cells with 669 flip-flops and no latch.

## Not built

The OpenROAD flow of the logic is not part of this document, and the logic has not been through it.

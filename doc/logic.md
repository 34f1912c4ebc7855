# Logic

The logic starts the macro, calibrates a band and pump code for every ratio, closes and reopens the loop on ratio changes, and reports lock. It is synthesisable SystemVerilog in `logic/`, clocked by the 50 MHz reference `clk_ref`. Only the monitor counter's edge counter runs on `mon_clk`, the ring clock divided by 8.

| Module | File | Function |
|---|---|---|
| reimon_logic | reimon_logic.sv | top level, reset release, register bus, detector reset |
| controller | controller.sv | sequencer, band search, gain trim, stored codes, band edges, tap tracking, self-test |
| lock_detect | lock_detect.sv | lock on phase, loss of lock on phase, a stalled count or a deviating count, deviation flag of each ratio |
| monitor | monitor.sv | ring/8 count over 256 reference cycles, deviation from 32N, stalled count |
| weight_divider | weight_divider.sv | tracking weights of every ratio, one quotient bit a cycle |
| clock_gate | clock_gate.sv | the kit's integrated clock gate sg13g2_lgcp_1, instantiated by hand |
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
| 0x3 | COUNT | read | [11:0] count of the last complete monitor window, [15] count_valid |
| 0x4 | VALID | read | bit N is set when ratio N (6 to 12) holds valid codes |
| 0x5 | EDGE_INDEX | read/write | [3:0] self-test result shown at EDGE_COUNT, 2·band + limit (limit 0 at T0, 1 at T31) |
| 0x6 to 0xC | CODES | read/write | at address N: [2:0] band, [7:3] tap, [11:8] trim, [15] valid (read only) |
| 0xD | EDGE_COUNT | read | [9:0] band edge selected by EDGE_INDEX |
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
| busy | start-up, calibration, self-test or loop closure in progress, cleared on the edge that closes the loop |
| count_valid | COUNT holds a full window of the running ratio, counted after its loop closed |
| refused | the last ratio or code write was refused, or a calibrate or self_test request came while the macro was not running |
| test_done | a self-test has finished since the last one started |
| outside | a ratio with valid codes has its stored tap outside the lock window T12 to T20 |
| gain count d | the count at T(t+2) less the count at T(t−2) in the ratio's last passing calibration, saturating at 255 |

A RATIO write is accepted while the macro is off if N lies in 6 to 12, and while it runs if ratio N also holds valid codes. Any other RATIO write, a CODES write during start-up or calibration, and a CODES write of the running ratio while the loop is being closed or runs are refused and set `refused`. The running ratio's codes are refused because tracking would judge the running plate against the written tap and pass every step it then takes on to the other ratios. Its codes can be written after another ratio has been selected. A refused write of a ratio whose codes are invalid also sets cal_error. A CODES write marks the ratio valid, makes the written tap the ratio's base tap with no tracking offset, and is used at the next loop closure of that ratio. It leaves the ratio's gain count as it was, which is 0 after reset.

## Start-up

| Step | Outputs | Duration (clk_ref cycles) |
|---|---|---|
| bias | en_bias | 64 |
| tap lead | en_reg, tap_en, tap_sel = T0 | 12 (the preset buffer needs tap_en 200 ns ahead of preset) |
| soft start | preset, tap_sel stepping T0 to T16 | 16 a tap, 272 in all |
| calibration | as below | about 19,300 |
| loop closure | as below | 176 |

The regulator therefore starts with its reference at the bottom of the string, and vctrl walks up in 12 mV steps, so the ring supply rises without an inrush step.

## Calibration

Every count in the calibration is one monitor window. The controller sets band and tap, holds the window in abort for 16 cycles while the preset settles, and takes the count at the end of the next window. A stopped mon_clk therefore returns a count of 0 and the calibration goes on. The controller keeps counts as 10 bits, saturating at 1023. The ring's highest frequency, 1125 MHz, counts 720.

A calibration counts 68 windows when no pair needs a walk: 24 for the band scan, four for each ratio (limit, two gain taps and the charge) and 16 for the band edges.

### Band search

Each band is counted at T12, T16 and T20, band 0 first, which is 24 windows for all ratios. After a band's third count the controller sweeps that band for every ratio, one (ratio, tap) pair a cycle, 224 cycles in all, while the next band is being counted. Each tap's count is predicted by linear interpolation between the two nearest counted taps of the band, extrapolating outside T12 to T20. The prediction is kept in eighths of a count and built by adding the band's step per tap from T0 upward, so the sweep needs no multiplier, and it equals 8 times the T16 count at T16. The prediction and its error are registered once before the comparison with the ratio's best pair.

A pair whose prediction lies within half a tap step of the target 32N is a candidate. Candidates in the lock window T12 to T20, where the pass device keeps its headroom, rank above those outside it. Within each rank the pair with the tap nearest T16 wins, and between equal distances the smaller error. When no pair qualifies, the pair with the smallest error over the whole string is taken. Each ratio keeps only its best pair so far (rank, error, band, tap and the target's side of the band's T16 count), 27 bits, and no band's counts outlive the next band's scan. Every ratio sees the pairs in the same order as a search over all bands at once, band 0 first and T0 first, so the stored pair is the same.

A pair from the window is stored as predicted. Any other pair rests on an extrapolation, so it is counted at its own tap first. The controller then counts one tap at a time toward the target until the count crosses it, at the end of the string, or when the count stops moving toward the target (a count of 0 included), and keeps the counted tap nearer the target. A stored tap outside the window sets `outside` in STATUS and is not an error in itself.

The chosen band is then counted at the control limit on the target's side, T31 when the target lies above the band's count at T16 and T0 otherwise. A limit count short of the target, or a count of 0, fails the ratio.

### Gain trim

The filter is preset to two taps four steps apart around the chosen tap (T(t−2) and T(t+2), moved inside the string at its ends) and counted at each. The difference of the two counts is the ratio's gain count d, which tap tracking uses. A gain count under 1/32 of the target count fails the ratio. From the lower tap, with the preset off, the pump code set to 8 and the divider held in restart, the controller releases the PFD reset. The next reference edge sets up, and no feedback edge clears it. The controller switches the pump off (en_cp low) on the 48th edge after that one and sets the reset again half a cycle later, so the pump charges the filter for exactly 48 reference periods (CHARGE_CYCLES, 960 ns). en_cp returns high once the count after the charge is taken. The rise of the count over the lower tap's count is Icp·Kvco/(C1 + C2) at code 8, in counts.

The wanted rise is N·122/16 counts (RISE_PER_RATIO), the mean rise per unit of N that code 8 gives at the central lock points of the typical block data. The wanted current against code 8 is the wanted rise over the measured rise, and it is compared with the 15 geometric means of adjacent code currents (from the pump's stage ratios 14/13, 15/13, 4/3 and 16/9, in units of 1/1024). The code is the number of means that it exceeds. A wanted current more than half a step beyond code 0 or code 15 fails the ratio.

### Band edges

After the last ratio every band is counted at T0 and then at T31, band 0 first (16 windows), into the band-edge store, 16 counts of 10 bits at index 2·band + limit. The self-test counts the same 16 windows into the same store. The store is the only count kept after a calibration. The self-test must report every band at both control limits, and tracking's band moves need the step between neighbouring bands, which the two limits give at both ends of the string, so one store of 160 bits serves both. The store of every scan count that it replaces held 288 bits.

### Results and errors

A ratio that passes stores its band, tap, trim and gain count, clears its tracking offset and is marked valid. A ratio that fails is marked invalid, sets the sticky cal_error, and keeps its previous codes. At the end the selected ratio is loaded and the loop closed, on its kept codes if it failed.

## Self-test

A self_test request while running opens the loop and counts each band preset at T0 and then at T31, band 0 first, one window each (16 windows, about 4,400 cycles), into the band-edge store. The counts are read through EDGE_INDEX and EDGE_COUNT, where a count of 32·N stands for N·50 MHz. A calibration fills the same store, so the counts read after it are the calibration's until the next self-test, and a calibration clears test_done. The loop then closes again on the running ratio. The trim codes of the last calibration are read from the CODES registers. One band of the self-test has been run on transistors through the prescaler and the synthesised monitor (see the monitor document, Self-test on transistors).

## Loop closure and ratio change

A ratio write while running, and the end of a calibration, run the same sequence.

1. The window is aborted, the loop opened (restart and rst high), the ratio's band, trim, tap and N loaded, and the filter preset for 16 cycles.
2. preset falls, and the loop stays open for 4 more cycles. The preset switch on vctrl leaves its channel charge on C2 (about 6 mV at the slow corner, which the loop bench's settling run showed as about 300 ps of extra phase error in the first comparisons), and in those cycles it spreads into C1 through R.
3. restart falls on a rising edge of clk_ref, and rst falls on the next falling edge. The divider's first feedback edge comes N ring cycles after its release, close to the next reference edge, so the PFD's first comparison pairs those two edges. A reset released with the restart still held would let the reference set up with no feedback edge to clear it, and the loop would start a cycle off.
4. busy falls on the edge that closes the loop. The monitor window stays in abort until lock rises, and then runs continuously. If lock has not risen 256 cycles after closure (LOCK_WAIT_CYCLES), the window starts anyway, so that a loop that never locks still shows in the count and raises the deviation flag.
5. COUNT's valid bit falls with the write and rises at the end of the first complete window of the new ratio, so firmware never takes the old ratio's count for the new one's.

Since every write aborts the running window, a ratio change never shows as a deviation. From the write's clock edge to the edge on which restart falls is PRESET_CYCLES + FLOAT_CYCLES + 2 = 22 cycles, which `closure_cycles()` in `model/sequence.py` reads from the controller's parameters and the bench measures at every ratio change. lock falls on the edge after the write. A CODES write of the running ratio is refused from the write until the next ratio change, since tracking would otherwise judge the running plate against the written tap and pass each step on to the other ratios.

## Lock

`wide` and `above` pass through two-flop synchronizers. The lock detector counts consecutive cycles with `wide` low while the loop is closed, and any high cycle restarts the count. Lock is declared at 64 cycles and lost on the first high `wide`. A wide comparison on a reference edge therefore drops lock on the third edge after it, and the last wide comparison of a disturbance is followed by lock on the 67th edge. The lock output is a flip-flop.

The lock-window cell changes `wide` only when a comparison ends, so a comparison that never ends leaves it low. For a dead ring the monitor therefore also watches its synchronised Gray count, and when the count has not changed for three reference cycles it reports a stalled count, which restarts the lock count like a wide comparison. A ring at 300 MHz moves the count at least every other cycle, and any ring below about 133 MHz is reported as stalled. A ring that stops while locked drops lock within 6 cycles in the bench. A single lost feedback edge ends its comparison a reference period later, which reads as wide. A divider that stops for good while the ring runs is not seen this way: the pump then drives the ring to its limit, and lock falls when the monitor window counts it, at most one window (5.12 us) later.

Each ratio has its own deviation flag. A monitor window of the running loop sets or clears the flag of the ratio it counted, and lock is held off while the running ratio's flag is set. Loop closures, ratio writes and calibrations leave the flags alone, so after a bad count lock returns only after a good window of that ratio, whatever is written meanwhile. Reset clears every flag.

## Tap tracking

While locked, the comparator probes the half-step points either side of the running ratio's stored tap k, alternating once a monitor window. An up probe sets tap_sel = k and asks whether the plate lies above k + 1/2, and a down probe sets tap_sel = k − 1 and asks whether it lies above k − 1/2. At the end of the window an up probe with `above` high moves the stored tap to k + 1 (not beyond T31), and a down probe with `above` low moves it to k − 1 (not below T0), so the tap settles on the one nearest the plate. The first window after lock only sets the comparator.

Each ratio keeps a base tap and a signed offset in sixteenths of a tap, and its stored tap is the base plus floor((offset + 8)/16), held to T0 to T31. Calibration and CODES writes set the base and clear the offset. When a ratio's loop closes, its stored tap as it stands becomes its base and its offset is cleared, and its own moves then step the base.

Every other ratio j with valid codes follows each move s = ±1 of the running ratio r. Its offset changes by s·q_j, saturating at ±496, where

q_j = round(16·N_j·d_r / (N_r·d_j)), rounded half up, at most 63, and 16 when d_j = 0.

The weights are worked out by a serial divider (`weight_divider`) in the first 56 cycles after each loop closure, while the window is still held. `tests/test_logic_weights.py` checks its 4,445 weights from 635 sets of gain counts, corners and random ones, against the rounding rule. Since every tap of the lock window is one step (10.865 mV at nominal vref) and a count is 32N at its target, d/N is a ratio's relative gain per tap, and q_j converts a step of r into the taps that j needs for the same fractional drift. A ratio whose codes were written over the bus has d = 0 until it is calibrated. It then follows every step one for one, and while it runs the ratios with a gain count do not follow at all.

## Timing constraints

`logic/reimon_logic.sdc` constrains clk_ref at 20 ns and mon_clk at 7.1 ns. The ring bench's range_high at the fast corner and −40 C is 1125 MHz, and mon_clk is the ring divided by 8. The Gray count into the reference domain is bounded by a maximum delay of one mon_clk period rather than cut, so its bits always arrive within one count of each other. The bound ignores clock latency, since the two clocks have no phase relation for a clock tree to shift. Hold is not checked between the two clocks in either direction, so the flow adds no delay cells to the Gray bus. Paths from the reference domain into the counter (its reset) are false, as are `above`, `wide` and `rst_n`, which reach flip-flops through synchronizers only. The bus ports carry 5 ns of input and output delay and the macro controls 2 ns of output delay. The SDC also sets the 5 % derate, early and late, so that every tool that reads it times with the derate.

## Testbench

`python3 -m benches.logic` builds the logic with Icarus and runs the cocotb cases of `benches/logic_cases.py` against the plant of `model/plant.py`. The plant steps once a reference cycle. It integrates the pump into the series R and C1 with C2 exactly between detector events, runs the divider and the tri-state PFD as event models with rst, and gives mon_clk from each band's curve against vctrl, `above` from the plate against the midpoint of two taps and `wide` from the last pulse width. Since the plant has run the whole reference cycle by the falling edge, `wide` and `above` are driven then, half a cycle after the comparisons they report. Its block data are in `tests/cases/plant_typical.toml` (R = 4.5 kOhm, C1 = 140 pF, C2 = 2.8 pF, 8.115 uA at code 8, bands 15 % apart from 282 MHz at mid string, about 2.6 GHz/V at 600 MHz). The tracking cases use a variant whose relative gain falls 4 % a band, so band 0 has 1.23 times the gain of band 5, as the ring bench found between 300 and 600 MHz at the slow corner and −40 C (6.14 and 4.98 per volt). Its taps are the string's fixed voltages at nominal vref, T0 = 0.4632 V and 10.865 mV steps to T22, then 3.884 mV steps to T31 = 0.7372 V, and the ring's gain points lie at the vreg of T0, mid string and T31.

| Case | Passes when |
|---|---|
| reset_unknowns | no output and no register read is x or z during and after reset |
| calibration | ratio and code writes refused while it runs, no error, outside clear, every ratio valid at the most central pair within half a tap step of its target (band and tap equal), preset within 3 % of N·50 MHz, trim within 1 of the nearest code, every trim charge exactly CHARGE_CYCLES reference periods as the plant's pump sees it, then lock |
| ratio_changes | all 42 changes, each at a random point of a window (seed 20261221), lock low on the edge after the write and back within 400 cycles, no deviation, every count within 1 of 32N, rst released half a cycle after restart at every closure, write to restart release equal to `closure_cycles()` at every change, ratio 13 refused |
| frequency_error | a 2 % error of mon_clk (both signs, N = 6 and 12) is flagged within two windows and drops lock, and lock returns only after a good window |
| count_error_rewrite | at N = 9 a 2 % count error is flagged, N = 9 is written again with the error still there, lock stays low for the next three windows, and returns after a good window once the error is gone |
| dead_ring | the ring stops while locked at N = 10, and lock falls within 6 cycles |
| lost_feedback_edge | one feedback edge is lost while locked at N = 10, and lock falls within 5 cycles |
| phase_kick | a 3 ns delay of the feedback edges while locked at N = 8: lock falls within 3 cycles of the first wide comparison, rises exactly 67 cycles after the last one, and changes once each way |
| codes_write_running | at N = 8 a CODES write of N = 9 is stored, and a CODES write of N = 8 is refused with `refused` set, leaves N = 8's band and trim unchanged over six windows, and leaves no stored tap outside the lock window |
| status_after_write | after a write of N = 12 at N = 6, busy reads clear within 4 cycles of closure and before lock, the first window ends exactly 256 cycles after lock, and COUNT reads invalid until it ends and valid within 1 of 384 after |
| dead_loop_after_write | with the ring stopped, a write of N = 10 never locks, and still gives a valid count far from 320 and the deviation flag |
| tap_tracking_slow, tap_tracking_fast | on a plant whose relative gain falls 4 % a band, a calibration at N = 12, then the ring slowed by 10 % or sped up by 12 %: every gain count is stored, the running tap moves one way one step at a time and ends on the tap nearest the plate, every other ratio's tap equals the tracking rule worked out from the stored gain counts and the running ratio's moves, and ratio 11 presets within one tap of its nearest |
| self_test | every self-test count within 2 counts or 0.5 % of the plant's band edge, test_done set, and lock again at the running ratio |
| power_down | enable cleared while locked switches every block off and keeps the codes, and enable with skip_calibration relocks at the same ratio |
| beyond_band7_high, beyond_band0_low | with the ring scaled so that band 7 at T31 lies 3 % under 600 MHz (or band 0 at T0 3 % over 300 MHz), the recalibration raises the error, fails N = 12 (or 6) at the limit check, keeps its codes and refuses its write |
| mon_clk_dead, mon_clk_stops | with mon_clk absent, or stopping in the eleventh window of the recalibration, every ratio fails at the limit check and keeps its codes |
| unit_current_below_span, unit_current_above_span | with the pump's unit current scaled by 0.4 or 2.5, beyond the trim span, every ratio fails at the trim and keeps its codes |
| tap_outside_window | with the ring scaled so that band 7 reaches 600 MHz at T21.3, the recalibration stores N = 12 at band 7 on the tap nearest 600 MHz, sets outside, raises no error, and keeps every other ratio in the window |
| unit_current_low, unit_current_high | with the pump's unit current scaled by 0.68 or 1.57, no error and every trim within 1 of the nearest code (13 and 2) |

The failure cases start from good codes loaded over the bus, run at N = 8, change the plant and write `calibrate`. The bench reads which check failed each ratio from the controller's state. The bench prints the figures below and lists each failed case as a miss. A missing simulator, a crash or a missing results file fails the run.

| Figure | Meaning |
|---|---|
| failed_tests | cocotb cases that failed |
| cal_error_missed | failure cases that raised no calibration error or left a failing ratio valid |
| unknown_outputs | outputs found x or z after reset |
| monitor_ratio_errors | ratios with a count of the running loop more than 1 from 32N, or with none |
| flag_windows | windows, counted from the one in which the 2 % error starts, until the flag |

## Results

`signoff sim signoff/reimon.toml logic --corner typical` at 5e0b855 ran the 24 cases in 92 s of wall time (the earlier logic's 21 cases took 65 s on the same machine).

| Figure | Value |
|---|---|
| failed_tests | 0 |
| cal_error_missed | 0 |
| unknown_outputs | 0 |
| monitor_ratio_errors | 0 |
| flag_windows | 2 |

The calibration stored the most central pair of every ratio, the same pairs as the search over a store of every count, with every preset within 2.3 % of its target and trim 8 at the typical plant, and trims 13 to 14 and 1 to 2 with the unit current at 0.68 and 1.57. Every trim charge lasted 960 ns as the plant's pump saw it. After a ratio change lock came 86 to 128 cycles after the write, and restart fell 22 cycles after it at every change. After the write of N = 12 at N = 6, busy was clear at the first STATUS read after closure, 93 cycles before lock, and the first window counted 384. With the ring stopped, the write of N = 10 counted 0 and raised the flag. A CODES write of band 3, T12 to N = 8 running on band 2, T17 was refused and N = 8 stayed on band 2, T17. With the ring scaled so that band 7 reaches 600 MHz at T21.3, N = 12 was stored at band 7, T21 (1.25 % under its target) with outside set. A 3 ns phase kick gave six wide comparisons, and lock fell 3 cycles after the first and rose 67 after the last. A lost feedback edge gave three wide comparisons and dropped lock 4 cycles later, and a stopped ring dropped it after 6. On the tracking plant the gain counts ran from 36 at N = 6 to 58 at N = 12, so with N = 12 running the weights were 13 to 15. After the ring slowed by 10 % the running tap moved three steps to T20 with the plate at T19.85, and after it sped up by 12 % three steps to T14 with the plate at T14.04. N = 6 then followed two steps where a common shift would have given three, as the rule asks. The band edges at the typical plant ran from 85 (band 0, T0) to 727 (band 7, T31). A 2 % error at N = 6 is flagged in the second window when it starts late in the first, since a part window then counts less than 3 away from 32N.

Each planted logic fault, applied to a copy, fails the bench at b757162:

| Fault | Cases that fail |
|---|---|
| lock_cycles_48 | phase_kick |
| stall_threshold_4 | dead_ring |
| lock_ignores_wide | lost_feedback_edge, phase_kick |
| search_not_central | calibration, tap_outside_window, unit_current_low, unit_current_high |
| tap_tracking_own_ratio | tap_tracking_slow, tap_tracking_fast |

`make synth` reads the kit's Liberty as black boxes and the sources with yosys `read_slang`, runs a generic `synth`, and fails on any latch. At b757162 it gives 8,990 generic cells with 1,017 flip-flops, two sg13g2_lgcp_1 and no latch.

Mapped onto the kit's typical cells (yosys `synth`, `dfflibmap`, `abc` and `stat -liberty` on the 1.2 V, 25 C Liberty), the logic of b757162 takes 7,957 cells on 117,872 um² with 1,017 flip-flops, against 8,772 cells on 126,427 um² with 1,006 flip-flops for the store of every count (caca80e). The flip-flops are about level, because the best pair of each ratio (182 bits) and the band edges (160 bits) together outweigh the 288-bit store, and the area falls by 7 %. Most of the saving is in power rather than area: 657 of the flip-flops are clocked only while calibrating or working out weights.

`make timing` maps the logic onto the kit's slow cells (1.08 V, 125 C) and runs OpenSTA with the SDC and a 5 % derate, without wires or buffer trees. At b757162 the worst setup slack is 4.84 ns in the mon_clk domain (the counter's increment) and 6.56 ns on the Gray bus against its 7.1 ns bound. The worst hold slack is 0.28 ns. The recovery of the reset net is not checked there, because one flip-flop drives every reset pin until the flow buffers it.

## Clock gating

Most of the logic holds still while the loop runs, so each group of flip-flops that changes only on known edges takes clk_ref through its own sg13g2_lgcp_1. The cell's latch is transparent while the clock is low and holds the enable through the high phase, so the gated clock cannot glitch. Every enable is decoded from clk_ref registers and bus inputs and is true on every edge on which a flip-flop of its group would change. The resets are asynchronous and reach the gated flip-flops directly.

| Gate | Flip-flops | Group | Enabled |
|---|---|---|---|
| datapath_gate | 570 | calibration datapath, best pairs, band edges and gains | in S_SCAN, S_SELECT, S_RATIO, S_WALK, S_GAIN_HIGH, S_GAIN_LOW, S_RISE, S_TRIM, S_STORE, S_FAIL and S_TEST, while a sweep or judgement runs, at the end of a counted window, and on the edge that starts a calibration or self-test |
| divider_gate | 87 | weight divider | in S_FLOAT and until the weights are ready |
| store_gate | 161 | band, tap, trim and shift of the seven ratios, and their valid bits | on a CODES write, in S_STORE, S_FAIL and S_OPEN, and on a tracking move |
| sequencer_gate | 56 | sequencer state, timer, macro controls and status | always outside S_MEASURE_WAIT and S_RUN. In those two states only while the timer counts, at the end of a window, on a bus request or a disable, and in S_RUN when tap_sel must follow lock or a probe is disarmed |
| register_gate | 10 | enable, skip_calibration, edge and gain index | on every bus write |

Clocked every reference cycle are 110 flip-flops: the reset release, the synchronizers, the monitor's Gray synchronizer, stall counter and window, the lock detector, the read-data register and the detector's reset on the falling edge. The monitor's 23 mon_clk flip-flops run at the divided ring. The monitor keeps no gate, because its bench maps monitor.sv alone onto the kit's cells. These counts are those of `make timing` at ccbcaa7.

A new assignment in S_MEASURE_WAIT or S_RUN, or a new write of a stored code, needs its condition in sequencer_enable or store_enable, or the gated clock drops it.

`signoff sim signoff/reimon.toml flow --corner typical` on ccbcaa7, on 3 cores, met logic_power with the five gates (section Flow results). The logic bench passed all 24 cases on the same revision with the figures of the results above.


## OpenROAD flow

`flow/run.sh` takes the logic through the kit's stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2) in a run folder outside the sources, `build/flow` by default (`make flow`). It stops after the flow's final report, with the routed design, its netlist and its extracted parasitics, and writes no GDS. The sources are the Makefile's LOGIC_SOURCES, which the flow reads through its slang front end (SYNTH_HDL_FRONTEND = slang), the same read_slang that `make synth` uses. Each run starts from an empty folder, since the flow's own dependencies see neither the SDC nor its configuration.

| Setting | Value |
|---|---|
| corners | the kit's sg13g2_stdcell Liberty at slow (1.08 V, 125 C) and fast (1.32 V, −40 C), both repaired, and typical for synthesis |
| derate | 5 %, early and late, from the SDC, which every step reads |
| floorplan | 50 % of the core in cells, placement density 0.62 |
| clock tree | sg13g2_buf_1 and sg13g2_buf_2, clusters of at most 8 sinks, 100 um between buffers, no dummy loads |
| repair after the clock tree | the flow's own step skipped, and `flow/post_cts.tcl` reads the SDC again with the tree built, repairs setup and hold with a hold margin of 0.1 ns, and legalises |
| routing tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| global routing | layer adjustment 0.3 on Metal2 to Metal5 |
| fill cells | sg13g2_fill_1, _2, _4 and _8, no decap cells |
| do-not-use cells | the platform's list without sg13g2_lgcp_1, so that a clock gate instantiated in the RTL stays |
| seed | OR_SEED 20261221 |

Liberty's fanout limit of 8 binds the clock tree as it binds the data nets, which sets the cluster size. Hand runs of the clock-tree step on revision 7d50605, timed with placement parasitics at typical, gave 1.09 mW in the clock tree with sg13g2_buf_1 to sg13g2_buf_4 allowed (the tool chose sg13g2_buf_4 throughout) and dummy loads, and 0.75 mW with the two smallest buffers and no dummy loads, with the skew at 0.2 ns either way. The worst clock-pin slew rose from 90 to 149 ps at typical.

### Flow bench

`python3 -m benches.flow` runs the flow in `$SIGNOFF_DIR` (or `build/flow`), then reads the result. Timing loads both Liberty corners, the SDC with propagated clocks, and the parasitics that the flow extracted from the routed design. Violations are the detailed router's count from its final report, which must agree with the count in its log, plus the nets that `check_antennas` finds on the final design. The bench fails when the flow fails or a report, a figure or a summary line is missing.

Power is taken at the typical library on the routed netlist with its extracted parasitics, with clk_ref at 50 MHz and mon_clk at 75 MHz (600 MHz over 8). Its switching activity comes from a zero-delay simulation of the routed netlist in Icarus with the kit's cell models, driven by `tests/cases/power_tb.v`. The bench simulates a run-time copy of the models without their specify blocks and timing-check copies of the inputs, which a zero-delay run does not need. The logic bench reads the same models as they are, which Icarus also compiles, warning that it does not support their edge-sensitive paths. The testbench stands in for the macro. Its ring runs at 282 MHz times 1.15 a band at T16 and moves 4.5 % a tap, and with the loop closed it runs at N times 50 MHz with the C1 plate at that frequency's tap. The pump raises the plate by 0.11 of a tap a cycle at trim 8 during the gain trim's charge, `wide` is high for the first 20 cycles after each closure, and `above` tells whether the plate lies above the half-step over the selected tap. Each run writes the codes of N = 12, closes the loop without calibration, waits for lock and two more windows, and then records one of two modes. Apart from the calibrate write, the bus holds the STATUS address with no writes.

| Mode | Recorded stretch |
|---|---|
| running | 2048 reference cycles (eight monitor windows) locked at N = 12, with tap tracking |
| calibration | from a calibrate write to the end of busy, which must end with every ratio valid and no error |

power_mw is the larger of the two modes. A simulation without delays has no glitches, so combinational power is the functional part only. The clock nets take their activity from the clocks, and the antenna diodes' pins are the only ones without recorded activity. The figure with OpenSTA's default activity, without a simulation, is printed beside them for comparison.

| Figure | Meaning |
|---|---|
| setup_slack_ns, hold_slack_ns | worst slack of the slow and fast corners, 5 % derate, after routing with extracted parasitics |
| violations | detailed routing violations plus antenna violations after the flow |
| power_mw | the larger of power_running_mw and power_calibration_mw |
| power_running_mw, power_calibration_mw | total power in each mode, with its sequential, combinational and clock groups |
| power_default_activity_mw | total power with OpenSTA's default activity |
| cells, cell_area_um2 | instances and their area, without fill |
| flip_flops, clock_gates, clock_buffers, clock_loads, hold_cells | instances of each kind among the cells |
| gray_bus_paths, gray_bus_cells | endpoints of the Gray bus, and cells between its mon_clk and clk_ref registers |
| flow_minutes | wall time of the flow |

### Flow results

`signoff sim signoff/reimon.toml flow --corner typical` ran three times on the way to the row logic_power, each on 3 cores (NUM_CORES=3): on c679678 (the logic before clock gating), on 4bfff14 (the calibration's datapath and the weight divider gated) and on ccbcaa7 (all five gates). The last is the logic as it stands.

| Figure | c679678 | 4bfff14 | ccbcaa7 |
|---|---|---|---|
| power_mw (the larger mode) | 3.61 | 1.60 | 0.840 |
| power_running_mw | 3.51 | 1.37 | 0.606 |
| sequential, combinational, clock tree (running) | 2.75, 0.02, 0.74 | 1.05, 0.02, 0.31 | 0.438, 0.019, 0.149 |
| power_calibration_mw | 3.61 | 1.60 | 0.840 |
| sequential, combinational, clock tree (calibrating) | 2.83, 0.03, 0.74 | 1.23, 0.02, 0.35 | 0.624, 0.023, 0.193 |
| power_default_activity_mw | 5.04 | 3.09 | 2.16 |
| setup_slack_ns, slow / fast | 4.30 / 6.00 | 4.28 / 5.99 | 4.05 / 5.91 |
| hold_slack_ns, fast / slow | 0.097 / 0.237 | 0.103 / 0.251 | 0.100 / 0.235 |
| violations (routing, antennas) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) |
| cells | 11,119 | 10,038 | 10,376 |
| flip-flops, clock gates, clock-tree buffers, hold cells | 1,006, 0, 241, 4 | 1,017, 2, 222, 1 | 1,017, 5, 220, 0 |
| cell_area_um2, die | 151,459, 594 um square | 140,350, 572 um square | 142,628, 577 um square |
| gray_bus_paths, gray_bus_cells | 12, 0 | 12, 0 | 12, 0 |
| flow wall time | 17.0 min | 18.6 min | 16.1 min |

Every run meets setup_slack, hold_slack and route_violations, and the last meets logic_power. Without gating the clock pins of the 1,006 flip-flops took 2.75 mW with the calibration idle. The hold cells of the earlier runs (sg13g2_dlygate4sd3_1) lay in the clk_ref domain around the Gray count's synchroniser, and none on the Gray bus, where nothing stands between the mon_clk and clk_ref registers. At the slow corner the worst setup slack lies in the mon_clk domain, and the Gray bus keeps about 6.5 ns against its 7.1 ns bound.

The flow's time goes to detailed routing: 15.4 of the 18.6 minutes on 4bfff14, with 49 minutes of CPU for the whole bench, where the first three router passes each cover the whole die (4,198 violations after the first). The cell area is 7 % below the logic before the store change, not the third that was aimed at, because the best pairs of the seven ratios (182 bits) and the band edges (160 bits) outweigh the 288-bit store they replace, and the flip-flops are kept at about 1,000.

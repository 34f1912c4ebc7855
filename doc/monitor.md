# Monitor

The monitor counts the ring clock at any time, locked or not. The transistor prescaler divides clk_mon from the output buffer by 8, and its output mon_clk drives a synthesised counter in `logic/monitor.sv`. The counter counts mon_clk over windows of 256 reference cycles, so a correct ring at ratio N gives 32N, and it flags a count more than 2 away from 32N.

## Counter

| Port | Direction | Domain | Description |
|---|---|---|---|
| clk_ref | in | | 50 MHz reference clock |
| rst_n | in | async | low resets every register and holds every output low |
| mon_clk | in | | ring clock divided by 8, up to the ring's highest frequency over 8 (about 150 MHz) |
| ratio[3:0] | in | clk_ref | divide ratio N that the count is compared with |
| abort | in | clk_ref | high stops the current window, and a new one starts when it falls |
| count[11:0] | out | clk_ref | mon_clk rising edges in the last complete window |
| done | out | clk_ref | high for one cycle when count and deviation update |
| deviation | out | clk_ref | \|count − 32·ratio\| > 2 for the last window |

A 12-bit binary counter runs free on mon_clk, and a register beside it holds the Gray code of the counter's next value, so the Gray register changes one bit on each mon_clk edge. Two flip-flops on clk_ref synchronise the Gray word, and the second is decoded back to binary as the snapshot. An 8-bit timer on clk_ref marks a window boundary every 256 cycles. At each boundary the count is the snapshot less the snapshot of the previous boundary, modulo 4096, and done is asserted for one cycle with count and deviation. A sampled Gray word is either the value before an edge or the one after, so each boundary is exact to within one mon_clk edge, and the same delay of two reference cycles lies at both ends of a window.

Windows run back to back for as long as abort is low. While abort is high the timer holds at zero and the window's start snapshot follows the synchroniser, so the first window after abort falls is a whole 256 cycles. After reset the synchroniser still reads zero for two cycles, so the first window is held for three cycles in the same way and starts at the first reference edge after the release.

A stopped mon_clk freezes the Gray word, and the next window gives a count of 0 (or the few edges before the stop) with deviation set. Nothing waits on mon_clk, so the counter never hangs. The mon_clk registers take rst_n without a synchroniser on their own clock. The first increment after the release changes one bit of each register, so a release that misses its recovery time can only delay the count by one edge.

### Timing

The largest count is 768 at 150 MHz, well inside 12 bits. The Gray word crosses clock domains, so its twelve paths from the mon_clk registers to the first synchroniser stage must differ in delay by less than one mon_clk period (6.7 ns at 150 MHz). The flow must give them a maximum delay of that order instead of timing them as synchronous paths. mon_clk is constrained at 150 MHz, so that the counter still counts when the loop runs away.

### Synthesis

Yosys synthesises the counter with `read_slang` and `synth`, and maps it with `dfflibmap` and `abc` to the kit's sg13g2 standard cells. The typical library gives 81 `sg13g2_dfrbpq_1` flip-flops (23 of them on mon_clk) and about 220 logic cells, 6230 um² of cell area, with no latch.

### Counter tests

`tests/test_monitor_rtl.py` runs the self-checking bench `tests/cases/monitor_tb.sv` in Icarus, once on the source and once on the gate netlist with the kit's cell models. It checks that every output is 0 right after rst_n falls, that the first window after reset and the windows after it read 192 at 300 MHz and 384 at 600 MHz, that 386 passes at N = 12 while 387 and 381 are flagged, that a 150 MHz mon_clk reads 768, that no done comes while abort is high and the first window after it reads 192, and that a stopped mon_clk gives a flagged count and then 0 without hanging. Every ratio, and a 2 % error flagged within two windows, are judged on the logic bench (rows monitor_ratios and monitor_flag).

## Testbench

The monitor bench (`benches/monitor.py`, bench `monitor`) runs outbuf and the prescaler as transistors, loaded as in the macro, and co-simulates the synthesised counter in Icarus through ngspice's d_cosim. It runs one deck for each ratio.

At run time the bench synthesises `logic/monitor.sv` into `$SIGNOFF_DIR`, mapped to the corner's Liberty file (typ_1p20V_25C, slow_1p08V_125C or fast_1p32V_m40C), and compiles the gate netlist with the kit's cell Verilog models. The netlist is never committed.

| Node | Source |
|---|---|
| ring0, ring1, ring2 | vss to vreg at exactly 6 or 12 times 50 MHz, through 100 Ohm, with ring1 lagging ring0 by two thirds of a period and ring2 by one third |
| vreg | a source at the level the ring needs at that frequency, through 10 Ohm |
| vdd | the corner's supply, rising from zero over 20 ns with vreg |
| ref | 50 MHz, 80 ps edges, through 200 Ohm, with 5 fF for the counter's clock pin |
| rst_n, ratio[3:0], abort | logic levels through 1 kOhm; rst_n is released at 95 ns, abort stays low |

Each ring node follows vreg·(1 + tanh(4 sin ωt)/tanh 4)/2, which rises from 10 to 90 % in 0.12 of a period, about one stage delay of the ring. A smooth source sets no breakpoints, so the time step follows the circuit. The loads are 100 fF on clk_out, 8 fF of wire and 3 fF of the divider's input on clk_div, 8 fF of wire on clk_mon and 3 fF on each ring node, as in the macro. mon_clk carries the clock-pin capacitance of every flip-flop on mon_clk in the synthesised netlist, read from the Liberty file (63.7 fF at typical), and 10 fF of wire.

Analog nodes reach the counter through adc_bridge models that switch at vdd/2 with 1 ps delays and no undefined band, so a slow edge never reaches a flip-flop as x. The counter's outputs are written as VCD by `eprvcd`, and count and deviation are read when done falls. The first window after the release is used. Its mon_clk rising edges are also counted on the analog waveform between the reference edges that the two snapshots sampled, which tells a prescaler error from a counter error.

The transient uses trap with the largest step at a ring period over 25, and `xtrtol=7`. At the fast corner and -40 C Newton stalls at time points that move with the time grid, and ngspice stops with "timestep too small". Plain trap stops the 600 MHz deck there and runs the 300 MHz deck through, while xmu = 0.4 with 1e13 Ohm shunts (the ring bench's options) does the opposite. The fast 600 MHz deck therefore uses the ring bench's options and every other deck uses plain trap.

The vreg levels are constants of the bench, printed by its level search (`REIMON_MONITOR_LEVELS=1 signoff sim signoff/reimon.toml monitor --corner CORNER`). The search counts every band under the regulator at the middle tap T16, as the loop bench's band search does, takes the band nearest each target and moves vreg from its T16 value by ln(target/f)/3 V, where 3 per volt is the ring's relative gain that the loop bench also assumes. It prints only the levels, so signoff reports the row as not measured and the run exits 1. The search took 197 s of CPU at typical, 201 s at slow and 260 s at fast.

| Corner | Band at 300 MHz | vreg at 300 MHz (V) | Band at 600 MHz | vreg at 600 MHz (V) |
|---|---|---|---|---|
| typical | 0 (294.5 MHz at T16) | 0.7643 | 6 (579.9 MHz) | 0.7695 |
| slow | 4 (289.4 MHz) | 0.7344 | 7 (469.7 MHz) | 0.8036 |
| fast | 0 (485.9 MHz) | 0.6342 | 2 (575.8 MHz) | 0.8087 |

At fast even band 0 runs at 486 MHz at T16, so the 300 MHz level lies far below the middle tap and rests on the relative gain alone.

| Figure | Meaning |
|---|---|
| count_error | largest \|count − 32N\| over N = 6 and 12 (row monitor_count, at most 1) |
| count_300mhz, count_600mhz | the counter's count in each window |
| edges_300mhz, edges_600mhz | mon_clk rising edges in the same window on the analog waveform |

A run in which the counter finishes no window fails, and so does a synthesis, compilation or simulation that fails.

## Count-to-frequency script

`reimon/count.py` turns a count into the ring frequency, f = count · 8 · 50 MHz / 256, so one count is 1.5625 MHz. A count of zero is a stopped clock and raises `NoOscillation`, and a count that is not a whole number fails. `python3 -m reimon.count 384` prints `frequency_mhz = 600.0000`. The same module counts rising edges of a sampled waveform in a window, reads the counter's windows from a VCD file and gives the worst |count − 32N|, and the bench uses all three. `tests/test_count.py` checks them on waveforms and VCD files that the tests write.

## Results

Each corner was run with `signoff sim signoff/reimon.toml monitor --corner CORNER` (or `make monitor CORNER=CORNER`), one run at a time. The typical and slow runs used the blocks as merged with the frozen regulator and window. The fast run came just before that merge, from the same bench. Among the cells that signoff supplies to this bench the merge changed only regulator and vco_core, and the deck instantiates neither, so the fast deck, outbuf, prescaler and counter are the same after it. Runs before the merge gave the same counts at typical and slow.

| Corner | count_300mhz | edges_300mhz | count_600mhz | edges_600mhz | count_error | CPU, 300 and 600 MHz decks | Wall time |
|---|---|---|---|---|---|---|---|
| typical | 192 | 192 | 384 | 384 | 0 | 335 s, 472 s | 16 min |
| slow | 192 | 192 | 384 | 384 | 0 | 264 s, 411 s | 14 min |
| fast | 192 | 192 | 384 | 384 | 0 | 363 s, 547 s | 17 min |

Row monitor_count (at most 1 count) is met at every corner. In every window the counter's count equals the mon_clk edges on the analog waveform, so neither the prescaler nor the counter lost or gained an edge. The fast 600 MHz deck ran with xmu = 0.4 and shunts, as described under Testbench. Wall times include synthesis and the load of the other simulations on the machine.

The vreg levels come from the level search before the merge, which changed the regulator and the band bank. The search has not been run on the merged blocks, so the levels may no longer be exactly what the ring needs at 300 and 600 MHz. The ring nodes are driven at exactly 6 and 12 times 50 MHz in any case.


## Self-test on transistors

The logic's self-test counts every band at T0 and at T31 through this counter (see the logic document, Self-test). `make self-test` runs one band of it on transistors at the typical corner, through the monitor bench with REIMON_SELF_TEST=1. The normal bench is unchanged by it and `signoff run` never sets it. A whole self-test is 16 windows of 256 reference cycles, near 8 hours of CPU at the mean of the run below (28 minutes a window), so one band at both limits stands for it.

The deck is the macro's oscillator chain (bias, regulator, vco_core from its merged extraction, outbuf, divider and prescaler) with the macro's wire loads, its instances taken from `analog/pll.sp` as the loop bench's band search takes them. The band is fixed, the divider is held in restart and the pump is absent, as during the self-test. The C1 plate is held by a source at the tap, as the preset holds it, and vctrl follows through the filter's own resistor and C2. The taps are those of the filter's string on the bias block's vref, read by the band search's DC run of the string. mon_clk from the prescaler drives the synthesised counter through d_cosim with the clock-pin load and the bridges of the normal bench, and the reference is the normal bench's. The counter's ratio input is 12, which sets only its deviation flag.

Band 6 is used, because it is the loop bench's band for N = 12 at typical, so its T31 count is the one that the calibration's limit check judges at 600 MHz.

Each limit is one run, and the two run side by side with one ngspice each. The chain starts from a 50 ns supply ramp with uic, since the flip-flops of the divider, the prescaler and the counter leave the operating point without a single solution. vreg rises about 450 ns after the ramp begins, when the bias block starts. In a hand run of the same deck stopped at 1 us, vreg at T31 still crept by about 0.5 mV in each 50 ns at 1 us, so the counter is released at 1605 ns and its first window is used. The largest time step is that of the model's band sweep at the same tap (40 ps at T0, 18 ps at T31).

Each count is compared with the model's band edge, the frequency that the model's band sweep measures for that band and tap. The bench runs the sweep's T0 and T31 parts again, as the model bench runs them, before each limit's run in the same thread. The tolerance is one count (1.5625 MHz) plus 0.3 % of the model's frequency. One count is the counter's own resolution, because a window holds a whole number of mon_clk edges, and 0.3 % bounds the sweep's own error, whose counts moved by up to 0.27 % at T31 between a 40 and a 20 ps step. The count must also equal the mon_clk rising edges on the analog waveform in the same window, as in the normal bench. A difference beyond the tolerance, an unequal edge count or a vreg that still moves when the window opens ends the run with exit code 1 and a message.

| Figure | Meaning |
|---|---|
| tN_vctrl_v | the string's tap N (0 or 31) |
| tN_vreg_v, tN_vreg_drift_mv | mean vreg from the release to the window's done, and its change from the first to the last tenth of that span |
| tN_model_vreg_v | vreg in the model's sweep at the same tap |
| tN_count, tN_edges | the counter's count and the mon_clk rising edges in the window |
| tN_frequency_mhz | the count as a ring frequency |
| tN_model_mhz, tN_difference_mhz, tN_tolerance_mhz | the model's band edge, the count's frequency less it, and the tolerance |
| tN_cpu_s | CPU time of the chain's run |

No row reads these figures, so signoff reports monitor_count as not measured and `make self-test` ends with `Error 1` even when both limits agree. A failed run shows instead that the command of bench monitor exited with 1, with the reason.

### Result

The mode was run once at typical on commit 4283528 with `make self-test`, on a machine shared with other runs (load 11 to 18 on 8 cores). The two chain runs took 1014 s (T0) and 2392 s (T31) of CPU, and the model's sweep parts 55 and 52 s, 58.6 minutes in all and 45 minutes of wall time.

| Limit | vctrl (V) | vreg (V) | Count | mon_clk edges | Frequency (MHz) | Model (MHz) | Model's vreg (V) | Difference (MHz) | Tolerance (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| T0 | 0.46322 | 0.58184 | 124 | 124 | 193.75 | 193.84 | 0.58192 | −0.09 | 2.14 |
| T31 | 0.73721 | 0.91595 | 488 | 488 | 762.50 | 762.66 | 0.91660 | −0.16 | 3.85 |

Both counts lie within 0.11 counts of the model's band edges (124.06 and 488.10 counts), and each equals the mon_clk edges in its window, so the prescaler and the counter neither lost nor gained an edge. vreg moved by 0.14 mV (T0) and 0.04 mV (T31) from the first to the last tenth of the span. The logic bench's typed-in plant puts band 6 at 308 MHz at T0 and 988 MHz at T31, so its band edges serve the logic's tests only and are not a prediction of the chain.

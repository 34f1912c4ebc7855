# Lock window

The lock window tells the logic whether the phase detector's last comparison was wide. Lock is declared after 64 reference cycles with up and dn pulses shorter than about 1 ns, and a pulse that short cannot be seen by logic clocked at 50 MHz. The cell therefore judges each comparison itself and holds the answer on `wide` from the end of that comparison to the end of the next, so the logic samples a steady level.

## Ports

| Port | Direction | Description |
|---|---|---|
| up | input | PFD up output, shared with the pump |
| dn | input | PFD dn output, shared with the pump |
| wide | output | high when the last comparison's longer pulse exceeded the threshold |
| vdd, vss | supply | 1.2 V core supply |

The cell is placed in the macro beside the pump, on the detector's `up` and `dn`, and `wide` is a port of `pll`. The logic samples `wide` through two flip-flops on the reference clock and declares lock after 64 cycles with it low.

## Operation

A NOR of `up` and `dn` is low for the whole comparison, from the first rising output to the common reset, so its width is that of the longer pulse. An inverter drives that comparison signal through an rppd resistor (0.5/8 um) into a cap_cmim of 8 x 8 um. An inverter on the delayed node feeds a static master-slave flip-flop whose master is transparent while the comparison is active and closes when it ends. A comparison that lasts long enough for the delayed node to cross the inverter's threshold is therefore stored as wide, and the slave presents it until the next comparison ends. The flip-flop has no reset, so `wide` is undefined until the first comparison after power-up.

The threshold is about 0.72 ns at typical. The RC gives about half of it and the gate delays the rest, so it moves with the passives and with the process. The locked pulses are the detector's reset pulse (150 to 300 ps) plus a small phase error, and they read short at every corner.

## Threshold

The testbench (benches/lockwindow.sp) drives the detector from a reference and a feedback clock through 200 Ohm with 60 ps edges. The feedback period is 100 ps longer than the reference's, so the phase error walks from −1.3 ns to +1.3 ns in 100 ps steps and both `up` and `dn` carry the long pulse in turn. The pump (code 8, vctrl held at vdd/2) and the macro's wire loads load the detector, and `wide` carries 6 fF. For each comparison the longer pulse is measured at vdd/2 and `wide` is read 5 ns after the reference edge. The bench prints the shortest pulse judged wide and the longest judged short, so the threshold lies between them within the 100 ps step.

| Row | Figure | Limit |
|---|---|---|
| lock_window_short | lockwindow.shortest_wide_ns | at least 0.5 ns |
| lock_window_wide | lockwindow.longest_short_ns | at most 1.0 ns |

Results on the schematic, from `signoff sim signoff/reimon.toml lockwindow --corner CORNER` (26 comparisons each, about 60 s of CPU a corner):

| Corner | shortest_wide_ns | longest_short_ns |
|---|---|---|
| typical | 0.718 | 0.718 |
| slow | 0.994 | 0.897 |
| fast | 0.566 | 0.472 |

At typical an up pulse and a dn pulse of the same width (0.718 ns) were judged differently, which places the threshold there.

The same deck was run once at the crossings of the specification's ranges with `signoff sim benches/crossings.toml lockwindow --corner CORNER`:

| Crossing | Process, supply, temperature, passives | shortest_wide_ns | longest_short_ns |
|---|---|---|---|
| slow_cold | ss, 1.14 V, −40 C, wcs | 1.087 | 0.989 |
| fast_hot_low | ff, 1.14 V, 125 C, bcs | 0.599 | 0.501 |
| slow_passives_low | ss, 1.14 V, 125 C, bcs | 0.796 | 0.797 |
| fast_passives_high | ff, 1.26 V, −40 C, wcs | 0.668 | 0.666 |

Both rows hold at every crossing. The threshold is highest at slow_cold, above its value at slow, which differs from it only in temperature, so the gates of this cell are slower at −40 C than at 125 C at the ss process and 1.14 V.

The margins are thin at the two ends, so the threshold was located more finely there by hand. A copy of the deck with a feedback period of 10.01 ns, and its first feedback edge moved so that the walk crosses the threshold, stepped the phase error by 10 ps, and was run through `signoff sim` at each corner:

| Corner | Longest judged short (ns) | Shortest judged wide (ns) |
|---|---|---|
| slow_cold | 0.987 | 0.999 |
| fast_hot_low | 0.558 | 0.568 |
| fast | 0.505 | 0.518 |

The threshold therefore spans 0.505 to 0.999 ns over the corners and crossings, a ratio of about 1.96 against the window's 2.0. It is about 1 % inside the limit at slow_cold and 1 to 4 % inside it at fast, so the cell can't be recentred, and a narrower spread needs a delay that depends less on the gates. Mismatch was not run on this cell.

The deck's largest time step is 40 ps. On an earlier sizing of the cell, a 20 ps step gave pulse widths about 10 ps shorter at typical and the same judgements, at twice the CPU time.

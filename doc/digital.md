# PFD, divider and prescaler

The three cells are hand-drawn CMOS at minimum length (0.13 um) with no kit standard cells. Each net carries a wire-load estimate of 0.5 fF (0.1 fF inside a transistor stack, 1 to 3 fF on clocks and outputs).

## Phase-frequency detector

Each side is a flip-flop with its data input tied high, built from NOR latches. An arming latch is set while its clock input (ref or fb) is low and holds while the clock is high. A rising clock edge then sets the output latch, and `clear` resets both latches. The output latch is reset directly by `clear`, so that only one gate lies between the reset and q.

The reset is the NAND of the two q nodes through two inverters. A second NAND merges the external `rst` and gives `clear`. The loop from q rising to q falling is five gates, and it sets the width of the shorter output pulse (the time for which both pump switches are on). The detection NAND is split into two halves with their inputs swapped, so the two sides see the same stack position.

up is driven through an always-on transmission gate and one inverter, and upb through two inverters, so the complements switch within 15 ps of each other. dn and dnb are built the same way. While `rst` is high, `clear` is held high and both outputs stay low. The arming latch cannot set while its clock is high, so a clock that is already high when `rst` falls is ignored until its next rising edge.

## Divider

The divider is a synchronous 4-bit down counter of true single-phase clock (TSPC) flip-flops on a buffered copy of clk. It counts from N down to 1 and loads N again on the next clock edge. The load signal comes from its own flip-flop, which is set one cycle ahead when the count is 2 or while restart is high, so the count logic never waits for a terminal-count decode. The decrement and the load multiplexer are transmission gates driven by both polarities of each count bit.

The output flip-flop samples "count is 2 or 1", so fb is high for exactly two clock cycles and each of its edges follows a clk edge by a fixed delay. The restart input goes through the load flip-flop only, so every counter bit sees the same synchronized restart. The first clk edge that samples restart low loads N, and fb rises on the Nth clk edge after the release.

| Quantity | slow | typical | fast |
|---|---|---|---|
| clock edge to fb rising (ps) | 361 | 259 | 191 |

The TSPC output nodes hold their state dynamically while the clock is low. The divider and the prescaler were checked by hand at 300 MHz at the ff process with 125 C, where leakage is highest, and counted correctly.

## Prescaler

The prescaler is three TSPC toggle stages in ripple, each clocking the next through an inverter, and an output driver for the monitor counter's clock. Ripple delay does not matter because the counter only counts edges.

## Testbench

`benches/divider.py` runs two decks at each corner. In the first, a full-swing clock at the corner's speed target drives the divider and the prescaler through 200 ohm with 50 ps edges. The divider's fb drives a real PFD input, and mon_clk drives 10 fF for the monitor counter. The logic sources write each ratio from 6 to 12 in turn while restart is high, hold restart for 5 cycles and release it between two clock edges. The bench then counts three fb edges for each ratio. The second deck drives four PFDs with 50 MHz ref and fb edges offset by +2 ns, −2 ns, +5 ps and −5 ps (positive when fb is late). Every PFD output carries 5 fF for a pump switch gate. `rst` is held high over the first edge pair and released at 12 ns, while ref is still high.

| Speed target | slow | typical | fast |
|---|---|---|---|
| clock (GHz) | 1.1 | 1.4 | 1.8 |

| Figure | Meaning |
|---|---|
| count_errors | divider faults, summed over the ratios: a first fb edge not on the Nth clock edge after the release, an fb period other than N clock periods, an fb high time under 1.75 clock periods, a missing edge, or an fb edge while restart is held, plus prescaler periods other than 8 clock periods |
| reset_pulse_ps | the longest width of the shorter of up and dn, over all offsets and edges, at half the supply |
| deadzone_ok | 1 when a 5 ps offset gives an up and dn width difference of the right sign and at least 2.5 ps |
| pulse_swing_pct | the smallest swing of the shorter output and its complement, in percent of the supply |
| complement_skew_ps | the largest misalignment of up and upb, or dn and dnb, edges |
| rst_errors | output pulses while `rst` is high, plus missing pulse pairs after its release |

The count is judged at half the supply with 10 % hysteresis. A dead fb or mon_clk raises `NoOscillation` and fails the run.

## Results

`signoff sim signoff/reimon.toml divider --corner CORNER`:

| Figure | slow | typical | fast |
|---|---|---|---|
| count_errors | 0 | 0 | 0 |
| reset_pulse_ps | 293.7 | 209.9 | 150.4 |
| deadzone_ok | 1 | 1 | 1 |
| pulse_swing_pct | 100 | 100 | 100 |
| complement_skew_ps | 14.0 | 9.8 | 6.2 |
| rst_errors | 0 | 0 | 0 |

At ±5 ps the up and dn widths differ by 5.5 to 5.8 ps at every corner, with the right sign. The rows run only the corners themselves, not the temperature ends.

Hand runs outside the bench show the speed margin. With ratios 6 to 12 the divider counted correctly at 1.5 GHz at slow and 2.4 GHz at fast. The prescaler counted correctly at 2.2 GHz at slow. At 600 MHz at typical, with N = 12, the divider drew 88 uA (0.11 mW, including its PFD load) and the prescaler 29 uA (0.035 mW).

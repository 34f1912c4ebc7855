# Block interfaces

Every block is one `.subckt` in `analog/NAME.sp`, with ports in the order below and `vdd vss` last. Digital controls are 1.2 V CMOS levels from the logic, with bit 0 the least significant. Bias currents are sunk by the bias block's NMOS outputs, so each consumer takes its current through a PMOS diode tied to vdd.

| Cell | Ports |
|---|---|
| pfd | ref fb rst up upb dn dnb vdd vss |
| chargepump | up upb dn dnb trim0 trim1 trim2 trim3 en ibias vctrl vdd vss |
| loopfilter | vctrl tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 preset tap_en above vdd vss |
| bias | en ibias_cp ibias_reg vdd vss |
| regulator | vctrl en ibias vreg gate vdd vss |
| vco_core | gate vreg band0 band1 band2 ring0 ring1 ring2 vdd vss |
| outbuf | ring0 ring1 ring2 vreg clk_out clk_div clk_mon vdd vss |
| divider | clk ratio0 ratio1 ratio2 ratio3 restart fb vdd vss |
| prescaler | clk mon_clk vdd vss |

## Signals

| Signal | Meaning |
|---|---|
| rst | high holds both PFD flip-flops reset, so up and dn stay low |
| up, dn, upb, dnb | PFD outputs and their complements; up high charges vctrl |
| trim[3:0] | pump current code, 0 smallest, near-geometric steps |
| en | high enables the block; low leaves it drawing leakage only |
| ibias | bias current, sunk by the bias block |
| vctrl | loop filter voltage, the regulator's reference |
| tap_sel[4:0] | tap T0 to T31 of the filter string |
| tap_en | high powers the tap string, its buffer and the comparator |
| preset | high drives vctrl and the C1 plate from the selected tap |
| above | high when the C1 plate lies above the selected tap |
| vreg | regulated ring supply, sensed by the regulator |
| gate | gate of the pass device, driven by the regulator |
| band[2:0] | band code, 7 fastest |
| ring0, ring1, ring2 | ring nodes, swinging between vss and vreg |
| clk_out | full-swing clock for the tile, 100 fF outside the macro |
| clk_div, clk_mon | full-swing copies for the divider and the prescaler |
| ratio[3:0] | divide ratio N, 6 to 12 |
| restart | high holds the divider in its start state; fb's first rising edge comes N input cycles after its release |
| fb | divided clock to the PFD |
| mon_clk | ring clock divided by 8, for the monitor counter |

## Control window

The tap string divides vdd. Tap Tk lies at vdd·(0.386 + 0.314·k/31), so the 32 taps run from 0.386·vdd at T0 to 0.70·vdd at T31, 11.5 mV apart at 1.14 V and 12.8 mV at 1.26 V. The regulator sets vreg to 1.25·vctrl, which puts the ring supply between the limits below.

| Limit | Fraction of vdd | vctrl at 1.14 V | vreg at 1.14 V | vctrl at 1.26 V | vreg at 1.26 V |
|---|---|---|---|---|---|
| T0 | 0.386 | 0.440 V | 0.550 V | 0.486 V | 0.608 V |
| T31 | 0.70 | 0.798 V | 0.998 V | 0.882 V | 1.103 V |

T0 is set by the fast corner at 1.26 V and 125 C, where band 0 must stay at or below 270 MHz, and by the slow corner at 1.14 V and −40 C, where every band must still oscillate. T31 is the regulator's top at 1.14 V. The lock points of every ratio lie inside the window, and band search keeps them near its middle.

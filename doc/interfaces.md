# Block interfaces

Every block is one `.subckt` in `analog/NAME.sp`, with ports in the order below and `vdd vss` last. Digital controls are 1.2 V CMOS levels from the logic, with bit 0 the least significant. Bias currents are sunk by the bias block's NMOS outputs, so each consumer takes its current through a PMOS diode tied to vdd.

| Cell | Ports |
|---|---|
| pfd | ref fb rst up upb dn dnb vdd vss |
| chargepump | up upb dn dnb trim0 trim1 trim2 trim3 en ibias vctrl vdd vss |
| loopfilter | vctrl vref tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 preset tap_en above vdd vss |
| bias | en ibias_cp ibias_reg vref vdd vss |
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
| vref | the bias block's reference voltage, the top of the tap string |
| tap_sel[4:0] | tap T0 to T31 of the filter string |
| tap_en | high powers the tap string, its buffer and the comparator |
| preset | high drives vctrl and the C1 plate from the selected tap |
| above | high when the C1 plate lies above the midpoint of the selected tap and the one above it |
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

The tap string hangs from the bias block's reference vref (0.850 V at typical), so a tap is one voltage at every supply. Between T0 and T22 the taps are 10.865 mV apart at nominal vref, and above T22 a third of that. The upper taps serve only the limit count, and the closer spacing keeps T31 inside the regulator's reach at 1.14 V where vref runs high. The regulator sets vreg to 1.25·vctrl.

| Tap | vctrl at nominal vref | vreg |
|---|---|---|
| T0 | 0.4632 V | 0.579 V |
| T12 | 0.5936 V | 0.742 V |
| T16 | 0.6371 V | 0.796 V |
| T20 | 0.6805 V | 0.851 V |
| T22 | 0.7022 V | 0.878 V |
| T31 | 0.7372 V | 0.922 V |

vref, and so every tap, follows the process by about ±8 % and moves less than 2 % over temperature and 0.3 % over the supply range: the pump bench read 0.850, 0.910 and 0.782 V at typical, slow and fast, moving 0.18 to 0.22 % from 1.14 to 1.26 V, in the sign-off run of 74f4937 (schematic), and hand-run operating points of the bias block gave 0.28 to 1.8 % over −40 to 125 C (see the pump document, Bias). The benches that set vctrl at a tap therefore scale the nominal taps by their own run's vref, and the model and the loop bench read the taps from the string itself.

T0 is set by the fast corner at 125 C, where band 0 must stay at or below 270 MHz, and by the slow corner at −40 C, where every band must still oscillate. T31 lies at the regulator's top at 1.14 V at the slow process. The lock window is T12 to T20, and every target from 300 to 600 MHz has a lock point in it in some band at every corner and temperature end.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| top band at the high control limit | at least 600 | 828.1 | MHz | slow temp=125 | 828.1 | 1105 | met on the schematic |
| worst relock after any ratio change | at most 3 | 3.4 | us | slow | 1.9 | 3.4 | missed on the schematic |
| relock, stretch goal | at most 1.5 | 3.4 | us | slow | 1.9 | 3.4 | missed on the schematic (stretch) |
| supply power \| locked | at most 14 | 4.96 | mW | typical | 4.96 | 4.96 | met on the schematic |
| logic power of the routed netlist | at most 1 | 0.84 | mW | typical | 0.84 | 0.84 | met |
| current into vctrl with en low | at most 1 | 0.002764 | nA | typical | 0.002764 | 0.119 | met on the schematic |
| phase error over the last 20 reference cycles | at most 100 |  | ps |  |  |  | not measured |
| period jitter, peak to peak, supply ripple 30 mV at 10 MHz | at most 20 | 14.2 | ps | slow | 10.4 | 14.2 | met on the schematic |

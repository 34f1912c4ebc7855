"""First comparison after the loop closes, with the PFD's reset sequenced and with rst held low."""

import sys

import numpy as np

from benches import sources
from reimon import measure, spice

PERIOD = 20e-9
RESTART = 20e-9
RELEASE = 23e-9
EARLY = 0.4e-9


def pulse_widths(time, value, level, start, stop):
    """High times of the pulses that start between start and stop."""
    rising = measure.crossings(time, value, level, rising=True)
    falling = measure.crossings(time, value, level, rising=False)
    widths = []
    for edge in rising[(rising >= start) & (rising < stop)]:
        after = falling[falling > edge]
        if after.size == 0:
            raise measure.MeasurementError(f"pulse at {edge:.4g} s never ends")
        widths.append(after[0] - edge)
    return np.array(widths)


def net_up_charge_time(time, up, dn, level, start, stop):
    """Up pulse time less down pulse time of one comparison; a level held across start counts from start."""
    total = 0.0
    for sign, wave in ((1.0, up), (-1.0, dn)):
        high = wave > level
        if high[np.searchsorted(time, start)]:
            falling = measure.crossings(time, wave, level, rising=False)
            ends = falling[(falling > start) & (falling < stop)]
            total += sign * ((ends[0] if ends.size else stop) - start)
        total += sign * float(np.sum(pulse_widths(time, wave, level, start, stop)))
    return total


def main():
    corner = spice.corner()
    level = corner["vdd"] / 2
    stop = RESTART + 2 * PERIOD + 5e-9
    lines = ["vdd vdd 0 {vdd}",
             # reference edges at 0, 20, 40 ns; the divider's first edge 0.4 ns ahead of the 40 ns edge
             f"vref ref_drive 0 pulse(0 {{vdd}} 0 60p 60p {PERIOD / 2 - 60e-12:g} {PERIOD:g})",
             "rref ref_drive ref 200",
             f"vfb fb_drive 0 pulse(0 {{vdd}} {RESTART + PERIOD - EARLY:g} 60p 60p {2 / 0.6e9:g} {PERIOD:g})",
             "rfb fb_drive fb 200",
             *sources.scheduled("rst", [(0, 1), (RELEASE, 0)]),
             "rheld rst_low 0 1k",
             *sources.static("en", 1),
             *sources.static_code("trim", 8, 4),
             "xbias en ibias ibias_reg vref vdd 0 bias", "cvref vref 0 0.2p",
             "rreg ibias_reg vdd 50k",
             "xsequenced ref fb rst up upb dn dnb vdd 0 pfd",
             "xcp up upb dn dnb trim0 trim1 trim2 trim3 en ibias vctrl vdd 0 chargepump",
             "xunreset ref fb rst_low up0 upb0 dn0 dnb0 vdd 0 pfd",
             "xbias0 en ibias0 ibias_reg0 vref0 vdd 0 bias", "cvref0 vref0 0 0.2p",
             "rreg0 ibias_reg0 vdd 50k",
             "xcp0 up0 upb0 dn0 dnb0 trim0 trim1 trim2 trim3 en ibias0 vctrl0 vdd 0 chargepump",
             "vctrl vctrl 0 {vdd/2}",
             "vctrl0 vctrl0 0 {vdd/2}",
             ".options method=trap reltol=1e-3",
             f".tran 5p {stop:g} 0 10p"]
    signals = ["v(up)", "v(dn)", "v(up0)", "v(dn0)"]
    wave = spice.run("pfdstart", "\n".join(lines), signals, corner["dir"], corner["header"], corner["netlist"])
    time = wave["time"]
    window = (RESTART + PERIOD / 2, RESTART + PERIOD + 5e-9)
    sequenced = net_up_charge_time(time, wave["v(up)"], wave["v(dn)"], level, *window)
    unreset = net_up_charge_time(time, wave["v(up0)"], wave["v(dn0)"], level, RESTART + 1e-9, window[1])
    print(f"start_net_up_ps = {sequenced * 1e12:.6g}")
    print(f"start_sign_ok = {int(sequenced < 0)}")
    print(f"unreset_net_up_ps = {unreset * 1e12:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError) as error:
        print(f"pfdstart: {error}", file=sys.stderr)
        sys.exit(1)

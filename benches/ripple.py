"""Period jitter of the oscillator chain with 30 mV peak at 10 MHz on the supply, at 300 and 600 MHz.

The chain is the regulator, vco_core and outbuf with the bias, loaded by the
divider's and prescaler's input stages: the counters behind them draw on vdd,
where their current through the supply's 0.5 Ohm is small against the ripple.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import chain, search, sources
from reimon import measure, spice, tone

TARGETS = (300e6, 600e6)
RIPPLE_PEAK = 30e-3
RIPPLE_HZ = 10e6
SUPPLY_OHMS = 0.5
# largest step a ring period over 100: at 600 MHz and typical, run by hand, the period jitter read
# 23.81 ps against 23.76 ps at 200 steps, in 503 s of CPU against 854 s; at 300 MHz the sign-off
# run read 52.1 ps where a 200-step run had read 49.8 ps
STEPS = 100
# The ripple starts with the run, from the chain's operating point. Run by hand at 300 MHz and
# typical over 1 us, the jitter of each ripple period read 48.5 ps pp from 150 ns and 49.5 to
# 50.1 ps from 250 ns on, so the measured period starts at 250 ns.
SETTLE = 250e-9
RIPPLE_CYCLES = 1
# each point runs at the lock vctrl interpolated from counts at the taps either side of band
# search's tap, and a point whose measured frequency lies further than this from its target fails
LOCATE_COUNT = 30e-9
FREQUENCY_TOLERANCE = 0.02


def jitter_run(corner, folder, target, band, vctrl):
    """The chain at one band and plate voltage under supply ripple.

    Gives the period jitter at clk_out and of the ring itself (ring0 cut at
    half of vreg), the ripple on vctrl and vreg, and the rejection.
    """
    netlist = corner["netlist"].read_text()
    step = 1 / (STEPS * target)
    stop = SETTLE + RIPPLE_CYCLES / RIPPLE_HZ
    signals = ["v(clk_out)", "v(vdd)", "v(xchain.vreg)", "v(xchain.ring0)", "v(vctrl)"]
    body = "\n".join([
        *search.chain(dividers=False),
        "v_supply supply_dc 0 {vdd}",
        f"v_ripple supply supply_dc sin(0 {RIPPLE_PEAK:g} {RIPPLE_HZ:g})",
        f"r_supply supply vdd {SUPPLY_OHMS:g}",
        f"v_plate plate 0 {vctrl:.5f}",
        *search.filter_elements(netlist, "plate"),
        *sources.static_code("band", band, 3),
        ".save " + " ".join(signals),
        chain.kick("xchain."),
        ".options method=trap reltol=1e-3",
        f".tran {step:.4g} {stop:.6e} 0 {step:.4g}",
    ])
    name = f"ripple_{target / 1e6:.0f}"
    wave = spice.run(name, body, signals, folder, corner["header"], corner["netlist"])
    time = wave["time"]
    # clk_out swings to the rippled supply, so it is cut at half of it
    edges = measure.edges(time, wave["v(clk_out)"] - wave["v(vdd)"] / 2, 0.0, SETTLE, stop)
    periods = np.diff(edges)
    ring_periods = np.diff(measure.edges(time, wave["v(xchain.ring0)"] - wave["v(xchain.vreg)"] / 2, 0.0,
                                         SETTLE, stop))
    supply = tone.phasor(time, wave["v(vdd)"], RIPPLE_HZ, SETTLE, RIPPLE_CYCLES)
    vreg = tone.phasor(time, wave["v(xchain.vreg)"], RIPPLE_HZ, SETTLE, RIPPLE_CYCLES)
    control = tone.phasor(time, wave["v(vctrl)"], RIPPLE_HZ, SETTLE, RIPPLE_CYCLES)
    if abs(vreg) == 0:
        raise measure.MeasurementError("no ripple on vreg")
    inside = (time >= SETTLE) & (time <= stop)
    frequency = 1 / float(np.mean(periods))
    if abs(frequency / target - 1) > FREQUENCY_TOLERANCE:
        raise measure.MeasurementError(f"the {target / 1e6:.0f} MHz point runs at {frequency / 1e6:.1f} MHz, "
                                       f"more than {FREQUENCY_TOLERANCE:.0%} from its target")
    return {
        "frequency_mhz": frequency * 1e-6,
        "period_jitter_ps": tone.spread(periods) * 1e12,
        "ring_jitter_ps": tone.spread(ring_periods) * 1e12,
        "vdd_ripple_mv": 2 * abs(supply) * 1e3,
        "vctrl_ripple_mv": 2 * abs(control) * 1e3,
        "vreg_ripple_mv": 2 * abs(vreg) * 1e3,
        "rejection_db": 20 * math.log10(abs(supply) / abs(vreg)),
        "vreg_v": float(np.mean(wave["v(xchain.vreg)"][inside])),
    }


def main():
    corner = spice.corner()
    folder = corner["dir"]
    picked, levels = search.search(corner, folder, TARGETS)
    # the runs of each step go side by side, one ngspice each
    with ThreadPoolExecutor(max_workers=len(TARGETS)) as pool:
        runs = {target: pool.submit(search.locate, corner, folder, f"locate_{target / 1e6:.0f}", target,
                                    *picked[target], levels, LOCATE_COUNT) for target in TARGETS}
        points = {target: run.result() for target, run in runs.items()}
        runs = {target: pool.submit(jitter_run, corner, folder, target, points[target]["band"],
                                    points[target]["vctrl"]) for target in TARGETS}
        results = {target: run.result() for target, run in runs.items()}
    figures = {}
    for target in TARGETS:
        point = points[target]
        result = results[target]
        label = f"{target / 1e6:.0f}"
        figures[f"band_{label}"] = point["band"]
        figures[f"tap_{label}"] = point["tap"]
        figures[f"vctrl_{label}_v"] = point["vctrl"]
        figures[f"gain_{label}_per_v"] = point["kvco"] / target
        for name, value in result.items():
            stem, unit = name.rsplit("_", 1)
            figures[f"{stem}_{label}_{unit}"] = value
    figures["period_jitter_pp_ps"] = max(figures[f"period_jitter_{target / 1e6:.0f}_ps"] for target in TARGETS)
    figures["ring_jitter_pp_ps"] = max(figures[f"ring_jitter_{target / 1e6:.0f}_ps"] for target in TARGETS)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        sys.exit(1)

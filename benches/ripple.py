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


def jitter_run(corner, folder, target, band, vctrl):
    """The chain at one band and plate voltage under supply ripple; jitter, vreg ripple and rejection."""
    netlist = corner["netlist"].read_text()
    step = 1 / (STEPS * target)
    stop = SETTLE + RIPPLE_CYCLES / RIPPLE_HZ
    signals = ["v(clk_out)", "v(vdd)", "v(xchain.vreg)"]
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
    wave = spice.run(name, body, signals, folder, corner["header"], corner["netlist"], minutes=20)
    time = wave["time"]
    # clk_out swings to the rippled supply, so it is cut at half of it
    edges = measure.edges(time, wave["v(clk_out)"] - wave["v(vdd)"] / 2, 0.0, SETTLE, stop)
    periods = np.diff(edges)
    supply = tone.phasor(time, wave["v(vdd)"], RIPPLE_HZ, SETTLE, RIPPLE_CYCLES)
    vreg = tone.phasor(time, wave["v(xchain.vreg)"], RIPPLE_HZ, SETTLE, RIPPLE_CYCLES)
    if abs(vreg) == 0:
        raise measure.MeasurementError("no ripple on vreg")
    inside = (time >= SETTLE) & (time <= stop)
    return {
        "frequency_mhz": 1e-6 / float(np.mean(periods)),
        "period_jitter_ps": tone.spread(periods) * 1e12,
        "vdd_ripple_mv": 2 * abs(supply) * 1e3,
        "vreg_ripple_mv": 2 * abs(vreg) * 1e3,
        "rejection_db": 20 * math.log10(abs(supply) / abs(vreg)),
        "vreg_v": float(np.mean(wave["v(xchain.vreg)"][inside])),
    }


def main():
    corner = spice.corner()
    folder = corner["dir"]
    picked, levels = search.search(corner, folder, TARGETS)
    # the two runs go side by side, one ngspice each
    with ThreadPoolExecutor(max_workers=len(TARGETS)) as pool:
        runs = {target: pool.submit(jitter_run, corner, folder, target, picked[target][0],
                                    float(levels[picked[target][1]])) for target in TARGETS}
        results = {target: run.result() for target, run in runs.items()}
    figures = {}
    for target in TARGETS:
        band, tap = picked[target]
        result = results[target]
        label = f"{target / 1e6:.0f}"
        figures[f"band_{label}"] = band
        figures[f"tap_{label}"] = tap
        for name, value in result.items():
            stem, unit = name.rsplit("_", 1)
            figures[f"{stem}_{label}_{unit}"] = value
    figures["period_jitter_pp_ps"] = max(figures[f"period_jitter_{target / 1e6:.0f}_ps"] for target in TARGETS)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        sys.exit(1)

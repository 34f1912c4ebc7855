"""Every band at both control limits, from a supply ramp with en high."""

import sys

import numpy as np

from benches.chain import TAPS, sweep, tap_voltage
from reimon import measure, spice

RAMP = 1e-6
START = 1.3e-6
# the low limit can run the ring near 30 MHz, so it is counted over longer windows
BAND_TIME = (150e-9, 60e-9)
COUNT_TIME = (120e-9, 30e-9)
TARGET = 600e6


def main():
    corner = spice.corner()
    low, high = 0, TAPS - 1
    result = sweep(corner, corner["dir"], "ring", (low, high), RAMP, START, BAND_TIME, COUNT_TIME)
    for (band, tap), value in sorted(result.items()):
        print(f"band {band} tap {tap}: {value['frequency'] / 1e6:.1f} MHz, vreg {value['vreg']:.3f} V, "
              f"duty {value['duty']:.1f} %", file=sys.stderr)
    frequency = {key: value["frequency"] for key, value in result.items()}
    overlap = min(100 * (frequency[band, high] - frequency[band + 1, low]) / frequency[band + 1, low]
                  for band in range(7))
    duty = max(result.values(), key=lambda value: abs(value["duty"] - 50))["duty"]
    figures = {
        "f_low_mhz": frequency[0, low] / 1e6,
        "f_high_mhz": frequency[7, high] / 1e6,
        "overlap_min_pct": overlap,
        "duty_pct": duty,
    }

    # top band at the target, vreg interpolated between the limits
    top_low, top_high = result[7, low], result[7, high]
    if top_low["frequency"] <= TARGET <= top_high["frequency"]:
        share = (TARGET - top_low["frequency"]) / (top_high["frequency"] - top_low["frequency"])
        vreg = top_low["vreg"] + share * (top_high["vreg"] - top_low["vreg"])
        figures["headroom_600_v"] = corner["vdd"] - vreg
    span = tap_voltage(corner["vdd"], high) - tap_voltage(corner["vdd"], low)
    near = min(range(8), key=lambda band: abs(np.sqrt(frequency[band, low] * frequency[band, high]) - TARGET))
    figures["kvco_mean_ghz_per_v"] = (frequency[near, high] - frequency[near, low]) / span / 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)

"""Charge pump fed by the bias block: current per trim code, up/down match and leakage."""

import sys

import numpy as np

from benches import sources
from reimon import measure, spice

CODES = 16
POINTS = (0.30, 0.50, 0.70)
MIDDLE = 1

# code run: for every code, up then down at each window point
START = 2e-6
SLOT = 1e-6
SETTLE = 0.6
RAMP = 10e-9

# leakage run: a disabled pump in every up/down state, swept over the window
LEAK_STATES = ((0, 0), (1, 0), (0, 1), (1, 1))


def log(text):
    print(text, file=sys.stderr, flush=True)


def bench_body(controls, vctrl, analysis):
    return "\n".join([
        "vdd vdd 0 {vdd}",
        vctrl,
        *sources.static("en_bias", 1),
        *controls,
        "xbias en_bias ibias_cp ibias_reg vdd 0 bias",
        "xcp up upb dn dnb trim0 trim1 trim2 trim3 en ibias_cp vctrl vdd 0 chargepump",
        # regulator input stand-in: its pmos diode and wire
        "xregload ibias_reg ibias_reg vdd vdd sg13_lv_pmos w=4u l=2u ng=2",
        "cregload ibias_reg 0 10f",
        ".options method=trap reltol=1e-4",
        analysis,
    ])


def window_mean(time, value, start, stop):
    """Charge over the window divided by its length.

    Trap integration rings in the current of a source that holds a node, so
    single samples alternate about the mean; their integral does not.
    """
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def pwl(name, node, points):
    """A bench voltage source following [(time, value), ...] with RAMP transitions."""
    words = [f"0 {points[0][1]:.6f}"]
    value = points[0][1]
    for time, new in points[1:]:
        if new != value:
            words.append(f"{time:.6e} {value:.6f} {time + RAMP:.6e} {new:.6f}")
            value = new
    return f"{name} {node} 0 pwl({' '.join(words)})"


def code_run(corner):
    """UP and DN current for every code at T0, mid and T31, in one transient."""
    vdd = corner["vdd"]
    slots = []
    time = START
    for code in range(CODES):
        for point in range(len(POINTS)):
            for direction in ("up", "dn"):
                slots.append((time, code, point, direction))
                time += SLOT
    stop = time

    def schedule(select):
        return [(0, select(slots[0]))] + [(slot[0], select(slot)) for slot in slots]

    controls = (sources.static("en", 1)
                + sources.scheduled("up", schedule(lambda slot: int(slot[3] == "up")))
                + sources.scheduled("upb", schedule(lambda slot: int(slot[3] != "up")))
                + sources.scheduled("dn", schedule(lambda slot: int(slot[3] == "dn")))
                + sources.scheduled("dnb", schedule(lambda slot: int(slot[3] != "dn")))
                + sources.scheduled_code("trim", [(0, 0)] + [(slot[0], slot[1]) for slot in slots], 4))
    levels = [(0, POINTS[0] * vdd)] + [(slot[0], POINTS[slot[2]] * vdd) for slot in slots]
    body = bench_body(controls, pwl("vctrl", "vctrl", levels), f".tran 1n {stop:g} 0 20n")
    wave = spice.run("pump_codes", body, ["i(vctrl)"], corner["dir"], corner["header"], corner["netlist"])

    # current out of the pump enters the source's positive node
    current = {}
    for start, code, point, direction in slots:
        value = window_mean(wave["time"], wave["i(vctrl)"], start + SETTLE * SLOT, start + SLOT)
        current[code, point, direction] = value if direction == "up" else -value
    return current


def leak_run(corner):
    """Current into vctrl with en low over the window, one disabled pump for each up/down state."""
    vdd = corner["vdd"]
    low, high = POINTS[0] * vdd, POINTS[-1] * vdd
    lines = ["vdd vdd 0 {vdd}", f"vctrl vctrl 0 {low:.6f}", *sources.static("en", 0),
             *sources.static_code("trim", 15, 4)]
    signals = []
    for up, dn in LEAK_STATES:
        state = f"{up}{dn}"
        lines += [*sources.static(f"en_bias{state}", 1), *sources.static(f"up{state}", up),
                  *sources.static(f"upb{state}", 1 - up), *sources.static(f"dn{state}", dn),
                  *sources.static(f"dnb{state}", 1 - dn),
                  f"vsense{state} vctrl vctrl{state} 0",
                  f"xbias{state} en_bias{state} ibias_cp{state} ibias_reg{state} vdd 0 bias",
                  f"xcp{state} up{state} upb{state} dn{state} dnb{state} trim0 trim1 trim2 trim3 en "
                  f"ibias_cp{state} vctrl{state} vdd 0 chargepump",
                  f"xregload{state} ibias_reg{state} ibias_reg{state} vdd vdd sg13_lv_pmos w=4u l=2u ng=2"]
        signals.append(f"i(vsense{state})")
    lines += [".options reltol=1e-4", f".dc vctrl {low:.6f} {high + 1e-6:.6f} {(high - low) / 8:.6f}"]
    wave = spice.run("pump_leak", "\n".join(lines), signals, corner["dir"], corner["header"], corner["netlist"])
    worst = 0.0
    for (up, dn), signal in zip(LEAK_STATES, signals):
        state = measure.worst_abs(wave[signal])
        log(f"leak with up {up} dn {dn}: {state * 1e9:.3f} nA")
        worst = max(worst, state)
    return worst


def main():
    corner = spice.corner()
    current = code_run(corner)

    up = np.array([current[code, MIDDLE, "up"] for code in range(CODES)])
    if np.any(up <= 0):
        raise measure.MeasurementError("up current not into vctrl")
    steps = 100 * np.abs(up[1:] / up[:-1] - 1)
    mismatch = []
    for code in range(CODES):
        for point in range(len(POINTS)):
            source, sink = current[code, point, "up"], current[code, point, "dn"]
            if source <= 0 or sink <= 0:
                raise measure.MeasurementError(f"code {code} point {point}: a current has the wrong sign")
            mismatch.append(100 * abs(source - sink) / ((source + sink) / 2))
            log(f"code {code:2d} at {POINTS[point]:.2f} vdd: up {source * 1e6:.3f} uA, dn {sink * 1e6:.3f} uA")
    leak = leak_run(corner)

    figures = {f"i_code{code:02d}_ua": up[code] * 1e6 for code in range(CODES)}
    figures["step_max_pct"] = float(np.max(steps))
    figures["span"] = float(up[-1] / up[0])
    figures["mismatch_max_pct"] = max(mismatch)
    figures["leak_na"] = leak * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError) as error:
        log(f"pump: {error}")
        sys.exit(1)

"""Draws doc/plots/phase_noise.png, the output phase noise at 600 MHz split by source.

Reads the model bench's run folder of the typical corner, such as build/signoff/reimon/spec/model/typical
after `signoff run signoff/reimon.toml` or `make model`: the .noise spectra and kick runs that
model/jitter.py left there, and the loop of N = 12 from the bench's log (command.log). The model's
own functions then give each source's closed-loop term, and each term's integrated jitter must
agree with the figure the bench printed.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import jitter  # noqa: E402
from model.loop import Loop  # noqa: E402
from reimon import measure, spice  # noqa: E402

RATIO = 12
FREF = 50e6
NUMBER = r"([-+0-9.eE]+)"
# the bench prints each figure with six digits and logs the loop with three or four, which moved a
# term by 0.04 % at most in the run of 74c016c
AGREEMENT = 0.01


def one(log, pattern):
    """The single untagged log line of the corner's own blocks that matches."""
    found = [match for line in log if not line.startswith("[") and (match := re.match(pattern, line))]
    if len(found) != 1:
        raise SystemExit(f"command.log: {len(found)} lines match {pattern!r}")
    return [float(group) for group in found[0].groups()]


def read_loop(log):
    resistance, c1, c2 = one(log, rf"^filter: R {NUMBER} kOhm, C1 {NUMBER} pF, C2 {NUMBER} pF$")
    (delay,) = one(log, rf"^divider delay {NUMBER} ps over")
    kvco, up, down, pole = one(log, rf"^N {RATIO}: band \d T\d+ .*, gain {NUMBER} GHz/V, asked .*, code \d+ "
                                    rf"\({NUMBER} uA up, {NUMBER} uA down\), pole {NUMBER} MHz")
    (gain,) = one(log, rf"^regulator at jitter: .*, gain {NUMBER},")
    up_width, down_width = one(log, rf"^detector: up {NUMBER} ps, down {NUMBER} ps in lock$")
    (vreg,) = one(log, rf"^kicks: [0-9.]+ MHz at vreg {NUMBER} V;")
    loop = Loop(fref=FREF, ratio=RATIO, icp_up=up * 1e-6, icp_down=down * 1e-6, resistance=resistance * 1e3,
                c1=c1 * 1e-12, c2=c2 * 1e-12, kvco=kvco * 1e9, pole=pole * 1e6, delay=delay * 1e-12)
    return loop, gain, max(up_width, down_width) * 1e-12 * FREF, vreg


def read_figures(log):
    figures = {}
    for line in log:
        found = re.match(rf"^(jitter_\w+_ps) = {NUMBER}$", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    if "jitter_rms_ps" not in figures:
        raise SystemExit("command.log: no jitter figures, so the run was not at the jitter corner")
    return figures


def spectrum(folder, name):
    wave = spice.read_wrdata(folder / f"{name}.data", ["noise1.onoise_spectrum"])
    return wave["time"], wave["noise1.onoise_spectrum"] ** 2


def sensitivity(folder, vreg):
    """The ring's ISF from the kick run against its reference run, as model/jitter.py takes it."""
    signals = ["v(ring0)", "v(ring1)", "v(ring2)"]
    reference = spice.read_wrdata(folder / "kicks_reference.data", signals)
    kicked = spice.read_wrdata(folder / "kicks.data", signals)
    period = 1 / 600e6
    centres = np.array([jitter.KICK_START + (index * jitter.KICK_SPACING + index / jitter.KICKS) * period
                        for index in range(jitter.KICKS)]) + jitter.KICK_WIDTH / 2
    first = jitter.KICK_START - 8 / 600e6
    rising = measure.edges(reference["time"], reference["v(ring0)"], vreg / 2, first)
    moved = measure.edges(kicked["time"], kicked["v(ring0)"], vreg / 2, first)
    phases, steps, _ = jitter.sensitivity(rising, moved, centres, jitter.KICK_CHARGE, jitter.KICK_SETTLE)
    return phases, steps, len(signals)


def terms(folder, log):
    loop, regulator_gain, duty, vreg = read_loop(log)
    phases, steps, nodes = sensitivity(folder, vreg)
    ring_power = []
    for index in range(jitter.CYCLE_POINTS):
        frequency, power = spectrum(folder, f"ring_noise{index}")
        ring_power.append(power)
    cycle = (np.arange(jitter.CYCLE_POINTS) + 0.5) / jitter.CYCLE_POINTS
    ring = jitter.ring_phase_noise(frequency, np.array(ring_power), cycle, (phases, steps), nodes)
    _, filter_power = spectrum(folder, "filter_noise")
    _, pump_power = spectrum(folder, "pump_noise")
    _, regulator_power = spectrum(folder, "regulator_noise")
    grid = np.logspace(math.log10(jitter.BAND[0]), math.log10(jitter.BAND[1]), 400)

    def onto(values):
        return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(values, 1e-300))))

    result = jitter.output_terms(loop, grid, {
        "ring": ("ring", onto(ring)),
        "resistor": ("vctrl", onto(filter_power)),
        "pump": ("current", onto(pump_power * duty)),
        "regulator": ("vreg", onto(regulator_power), regulator_gain),
    })
    return grid, result, RATIO * FREF


def check(grid, result, carrier, figures):
    for name, values in result.items():
        found = jitter.integrated(grid, values, carrier) * 1e12
        printed = figures.get(f"jitter_{name}_ps")
        if printed is None or abs(found / printed - 1) > AGREEMENT:
            raise SystemExit(f"{name}: {found:.4g} ps here against {printed} ps printed by the bench")


def plot(grid, result, carrier, figures, title, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.8), dpi=90)
    for name, values in result.items():
        axes.semilogx(grid, 10 * np.log10(values / 2), linewidth=1,
                      label=f"{name}, {figures[f'jitter_{name}_ps']:.2f} ps")
    total = sum(result.values())
    axes.semilogx(grid, 10 * np.log10(total / 2), color="black", linewidth=1.4,
                  label=f"total, {figures['jitter_rms_ps']:.2f} ps rms")
    axes.set_xlabel("offset from 600 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_xlim(grid[0], grid[-1])
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, title="jitter, 10 kHz to 25 MHz", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(path)

    # a 64-colour palette keeps the file to a few tens of kB
    from PIL import Image
    Image.open(path).convert("RGB").quantize(64, dither=Image.Dither.NONE).save(path, optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="the model bench's run folder at the typical corner")
    parser.add_argument("--title", required=True, help="the run that made the folder, for the plot's title")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/phase_noise.png")
    arguments = parser.parse_args()
    log = (arguments.folder / "command.log").read_text().splitlines()
    figures = read_figures(log)
    grid, result, carrier = terms(arguments.folder, log)
    check(grid, result, carrier, figures)
    plot(grid, result, carrier, figures, arguments.title, arguments.out)


if __name__ == "__main__":
    main()

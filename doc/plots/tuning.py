"""Draws doc/plots/tuning.png, the tuning curve of every band at the typical, slow and fast corners.

Runs benches/ring_taps.sp by hand at each corner of the specification (models, supply and
temperature as signoff/reimon.limits.toml sets them), with vco_core from its merged extraction
(make extracted), in build/plots/tuning/CORNER, two runs side by side with one ngspice thread
each. With --logs it reads the ring_taps.log of earlier runs from FOLDER/CORNER instead.
"""

import argparse
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from reimon import spice  # noqa: E402

CORNERS = ["typical", "slow", "fast"]
CELLS = ["bias", "regulator", "vco_core", "outbuf", "divider", "prescaler"]
POINT = re.compile(r"^tap (\d+) band (\d): ([0-9.eE+-]+) MHz, vctrl ([0-9.eE+-]+) V, vreg ([0-9.eE+-]+) V", re.MULTILINE)
SCALE = re.compile(r"^taps on vref ([0-9.eE+-]+) V", re.MULTILINE)
RUNS_AT_ONCE = 2


def corner_settings(name):
    limits = tomllib.loads((ROOT / "signoff/reimon.limits.toml").read_text())
    found = [corner for corner in limits["corner"] if corner["name"] == name]
    if len(found) != 1:
        raise SystemExit(f"signoff/reimon.limits.toml has no single corner {name}")
    return found[0]


def header(corner):
    """Model sections as signoff's own header sets them for the corner."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / spice.KIT / "libs.tech/ngspice/models"
    process = corner["process"]
    sections = [
        ("cornerMOSlv.lib", f"mos_{process}"),
        ("cornerMOShv.lib", f"mos_{process}"),
        ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
        ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
        ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"),
        ("cornerDIO.lib", f"dio_{process}"),
    ]
    lines = [f".lib {models / name} {section}" for name, section in sections]
    lines.append(f".include {models / 'sg13g2_bondpad.lib'}")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return lines


def run_deck(name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    title, body = (ROOT / "benches/ring_taps.sp").read_text().split("\n", 1)
    extracted = ROOT / "build/extracted/vco_core_merged.spice"
    if not extracted.exists():
        raise SystemExit(f"{extracted} is missing: run make extracted")
    deck = [title] + header(corner_settings(name))
    deck += [f".include {extracted if cell == 'vco_core' else ROOT / 'analog' / f'{cell}.sp'}" for cell in CELLS]
    deck.append(body)
    (folder / "ring_taps.sp").write_text("\n".join(deck))
    output, code, cpu = spice.ngspice(folder / "ring_taps.sp")
    log = folder / "ring_taps.log"
    log.write_text(output)
    if code != 0:
        raise SystemExit(f"ngspice exit {code}, see {log}")
    print(f"{name}: {cpu:.0f} s of CPU", flush=True)
    return log


def read_points(log):
    text = log.read_text()
    points = [(int(tap), int(band), float(mhz)) for tap, band, mhz, _, _ in POINT.findall(text)]
    if len(points) != 72 or not SCALE.search(text):
        raise SystemExit(f"{log}: {len(points)} of 72 points")
    return points


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, panels = pyplot.subplots(1, len(curves), figsize=(9, 3.4), dpi=90, sharey=True)
    for axes, (name, points) in zip(panels, curves.items()):
        corner = corner_settings(name)
        for band in range(8):
            curve = sorted((tap, mhz) for tap, number, mhz in points if number == band)
            axes.plot([tap for tap, _ in curve], [mhz for _, mhz in curve], marker=".", label=f"band {band}")
        axes.axhspan(300, 600, color="0.9", zorder=0)
        axes.axvspan(12, 20, color="0.95", zorder=0)
        axes.set_yscale("log")
        axes.set_xlabel("tap")
        axes.set_xlim(0, 31)
        axes.set_title(f"{name}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C", fontsize=8)
        axes.grid(True, which="both", linewidth=0.3)
    panels[0].set_ylabel("clk_out (MHz)")
    panels[0].legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)

    # a 64-colour palette keeps the file to a few tens of kB
    from PIL import Image
    Image.open(path).convert("RGB").quantize(64, dither=Image.Dither.NONE).save(path, optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--logs", type=Path, help="folder holding CORNER/ring_taps.log of earlier runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/tuning.png")
    arguments = parser.parse_args()

    if arguments.logs:
        logs = {name: arguments.logs / name / "ring_taps.log" for name in CORNERS}
    else:
        folder = ROOT / "build/plots/tuning"
        with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
            logs = dict(zip(CORNERS, pool.map(lambda name: run_deck(name, folder / name), CORNERS)))
    plot({name: read_points(log) for name, log in logs.items()}, arguments.out)


if __name__ == "__main__":
    main()

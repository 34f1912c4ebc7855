"""Generates doc/tuning.png, the tuning curve of every band at the typical corner.

Runs benches/ring_taps.sp by hand on the kit's typical models at 1.2 V and 27 C, with vco_core
from its merged extraction (make extracted), or reads the log of an earlier run given with --log.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from reimon import spice  # noqa: E402

CELLS = ["bias", "regulator", "vco_core", "outbuf", "divider", "prescaler"]
MODELS = [("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")]
POINT = re.compile(r"^tap (\d+) band (\d): ([0-9.eE+-]+) MHz, vctrl ([0-9.eE+-]+) V, vreg ([0-9.eE+-]+) V", re.MULTILINE)


def run_deck(folder):
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / spice.KIT / "libs.tech/ngspice/models"
    title, body = (ROOT / "benches/ring_taps.sp").read_text().split("\n", 1)
    deck = [title]
    deck += [f".lib {models / name} {section}" for name, section in MODELS]
    deck += [".temp 27", ".param vdd=1.2"]
    extracted = ROOT / "build/extracted/vco_core_merged.spice"
    if not extracted.exists():
        raise SystemExit(f"{extracted} is missing: run make extracted")
    deck += [f".include {extracted if cell == 'vco_core' else ROOT / 'analog' / f'{cell}.sp'}" for cell in CELLS]
    deck.append(body)
    (folder / "ring_taps.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "ring_taps.sp"], cwd=folder, capture_output=True, text=True)
    log = folder / "ring_taps.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ngspice exit {result.returncode}, see {log}")
    return log


def read_points(log):
    points = [(int(tap), int(band), float(mhz)) for tap, band, mhz, _, _ in POINT.findall(log.read_text())]
    if len(points) != 72:
        raise SystemExit(f"{log}: {len(points)} of 72 points")
    return points


def plot(points, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=100)
    for band in range(8):
        curve = sorted((tap, mhz) for tap, number, mhz in points if number == band)
        axes.plot([tap for tap, _ in curve], [mhz for _, mhz in curve], marker=".", label=f"band {band}")
    axes.axhspan(300, 600, color="0.9", zorder=0)
    axes.set_yscale("log")
    axes.set_xlabel("tap")
    axes.set_ylabel("clk_out (MHz)")
    axes.set_xlim(0, 31)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--log", type=Path, help="log of an earlier ring_taps run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/tuning.png")
    arguments = parser.parse_args()
    log = arguments.log or run_deck(ROOT / "build/plots/tuning")
    plot(read_points(log), arguments.out)


if __name__ == "__main__":
    main()

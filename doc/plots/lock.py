"""Draws doc/plots/lock.png, the lock transient of the loop bench's settling run.

Reads settling.data from a loop bench run folder, such as build/signoff/reimon/spec/loop/typical
after `signoff run signoff/reimon.toml` or `make loop`, and draws the phase error at each
reference edge and vctrl with the C1 plate against time from the loop's closure.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from reimon import measure, spice  # noqa: E402


def supply(folder):
    found = re.findall(r"^\.param vdd=([0-9.]+)", (folder / "header.spice").read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"{folder / 'header.spice'}: no single .param vdd")
    return float(found[0])


def read(folder):
    data = folder / "settling.data"
    if not data.exists():
        raise SystemExit(f"{data} is missing")
    names = data.read_text().split("\n", 1)[0].split()
    return spice.read_wrdata(data, names[1:])


def plot(wave, vdd, title, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    release = loop.reference_edge(loop.CLOSE + loop.HOLD_BEFORE) - loop.HOLD_BEFORE
    ref_edges, fb_edges = measure.paired_edges(wave["time"], wave["v(ref)"], wave["v(fb)"], vdd / 2, release)
    if ref_edges.size < loop.HELD + 1:
        raise SystemExit("fewer paired edges than the hold window")
    since = (ref_edges - release) * 1e6
    errors = (fb_edges - ref_edges) * 1e12
    time = (wave["time"] - release) * 1e6
    after = time >= -0.05

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 4.2), dpi=90, sharex=True)
    upper.plot(since, errors, marker=".", markersize=3, linewidth=0.8)
    upper.axhspan(-loop.LOCK_PS, loop.LOCK_PS, color="0.9", zorder=0)
    upper.set_ylabel("fb − ref (ps)")
    upper.grid(True, linewidth=0.3)
    upper.set_title(title, fontsize=8)
    lower.plot(time[after], wave["v(xpll.vctrl)"][after], linewidth=0.8, label="vctrl")
    lower.plot(time[after], wave["v(xpll.xlf.plate)"][after], linewidth=0.8, label="C1 plate")
    lower.set_ylabel("V")
    lower.set_xlabel("time from loop closure (us)")
    lower.legend(fontsize=7)
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)

    # a 64-colour palette keeps the file to a few tens of kB
    from PIL import Image
    Image.open(path).convert("RGB").quantize(64, dither=Image.Dither.NONE).save(path, optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="the loop bench's run folder of one corner")
    parser.add_argument("--title", required=True, help="the run that made the folder, for the plot's title")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/lock.png")
    arguments = parser.parse_args()
    plot(read(arguments.folder), supply(arguments.folder), arguments.title, arguments.out)


if __name__ == "__main__":
    main()

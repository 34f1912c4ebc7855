"""Monitor counts: edges of a sampled clock, the counter's windows, and the ring frequency they give."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from reimon import measure

REFERENCE_HZ = 50e6
WINDOW_CYCLES = 256
PRESCALE = 8
WIDTH = 12


def expected(ratio):
    """Count of a correct ring at ratio N over one window, 32N at the defaults."""
    if int(ratio) != ratio or ratio < 1:
        raise measure.MeasurementError(f"ratio {ratio!r} is not a positive integer")
    return int(ratio) * WINDOW_CYCLES // PRESCALE


def frequency(count, reference=REFERENCE_HZ, window=WINDOW_CYCLES, prescale=PRESCALE):
    """Ring frequency in Hz from a window count.

    A count of zero is a stopped clock, which has no frequency.
    """
    try:
        value = float(count)
    except (TypeError, ValueError) as error:
        raise measure.MeasurementError(f"count {count!r} is not a number") from error
    if not np.isfinite(value) or value != int(value) or value < 0:
        raise measure.MeasurementError(f"count {count!r} is not a whole number")
    if value == 0:
        raise measure.NoOscillation("a count of zero is a stopped clock")
    if not reference > 0 or not window > 0 or not prescale > 0:
        raise measure.MeasurementError("reference, window and prescale must be positive")
    return value * prescale * reference / window


def count_error(counts):
    """Largest |count - 32N| over {N: count}."""
    if not counts:
        raise measure.MeasurementError("no counts")
    return max(abs(int(count) - expected(ratio)) for ratio, count in counts.items())


def rising_edges(time, value, level, start, stop, hysteresis=0.0):
    """Rising crossings of level in the half-open span (start, stop]."""
    if not start < stop:
        raise measure.MeasurementError(f"empty span {start:g} s to {stop:g} s")
    time = np.asarray(time, dtype=float)
    if time.size < 2 or start < time[0] or stop > time[-1]:
        raise measure.MeasurementError(f"span {start:g} s to {stop:g} s lies outside the waveform")
    found = measure.crossings(time, value, level, True, hysteresis)
    return int(np.count_nonzero((found > start) & (found <= stop)))


def read_vcd(path):
    """Changes of each one-bit signal of a VCD file, as {name: [(time_s, bit), ...]}."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasurementError(f"no VCD file {path}")
    text = path.read_text()
    header, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise measure.MeasurementError(f"{path}: no $enddefinitions")
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not scale:
        raise measure.MeasurementError(f"{path}: no timescale")
    unit = int(scale.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale.group(2)]
    names = {}
    for match in re.finditer(r"\$var\s+\S+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", header):
        if match.group(1) != "1":
            raise measure.MeasurementError(f"{path}: {match.group(3)} is not one bit wide")
        names[match.group(2)] = match.group(3)
    if not names:
        raise measure.MeasurementError(f"{path}: no signals")
    changes = {name: [] for name in names.values()}
    now = None
    for word in body.split():
        if word in ("$end", "$dumpvars"):
            continue
        if word.startswith("#"):
            try:
                stamp = int(word[1:])
            except ValueError as error:
                raise measure.MeasurementError(f"{path}: unparsed time {word}") from error
            if now is not None and stamp * unit < now:
                raise measure.MeasurementError(f"{path}: time runs backwards at {word}")
            now = stamp * unit
        elif word[0] in "01xXzZ" and word[1:] in names:
            changes[names[word[1:]]].append((0.0 if now is None else now, word[0].lower()))
        else:
            raise measure.MeasurementError(f"{path}: unparsed word {word!r}")
    return changes


def state_at(changes, moment):
    """Value of a signal just after every change up to and including moment."""
    value = None
    for when, bit in changes:
        if when > moment:
            break
        value = bit
    return value


def windows(changes, done="done", count="count", deviation="deviation", width=WIDTH):
    """Count and deviation at every done pulse, read when done falls.

    Bits are named count11 ... count0. An unknown or missing bit fails.
    """
    for name in [done, deviation] + [f"{count}{bit}" for bit in range(width)]:
        if name not in changes:
            raise measure.MeasurementError(f"signal {name} is missing")
    falls = [when for (when, bit), (_, before) in zip(changes[done][1:], changes[done]) if before == "1" and bit == "0"]
    result = []
    for when in falls:
        bits = [state_at(changes[f"{count}{bit}"], when) for bit in range(width - 1, -1, -1)]
        flag = state_at(changes[deviation], when)
        if any(bit not in ("0", "1") for bit in bits + [flag]):
            raise measure.MeasurementError(f"unknown output at {when:g} s")
        result.append({"time": when, "count": int("".join(bits), 2), "deviation": int(flag)})
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring frequency from a monitor count.")
    parser.add_argument("count", help="count over one window")
    parser.add_argument("--reference", type=float, default=REFERENCE_HZ, help="reference frequency in Hz")
    arguments = parser.parse_args(argv)
    try:
        print(f"frequency_mhz = {frequency(arguments.count, arguments.reference) / 1e6:.4f}")
    except measure.MeasurementError as error:
        print(f"count: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Run ngspice decks for the command benches under signoff's corner settings."""

import os
import re
import subprocess
import sys
import tempfile
import threading
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
KIT = "ihp-sg13g2"


def corner():
    """Corner settings that signoff passes to a command bench."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
    }


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).exists():
            raise SimulationError(f"missing model library {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    # runs that share a folder start side by side, so the file is replaced whole, never rewritten in place
    path = Path(folder) / ".spiceinit"
    partial = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)


ERROR = re.compile(r"^\s*(error|fatal)|no such vector|could not find|timestep too small|simulation interrupted"
                   r"|unknown subckt|unable to find definition|iteration limit reached", re.IGNORECASE | re.MULTILINE)


def run(name, body, signals, folder, header=None, netlist=None, before=(), after=()):
    """Run one transient deck and return its saved signals as arrays.

    body holds instances, sources and the .tran line; signals are ngspice
    vector expressions written with wrdata after the run. before and after
    are further control lines around run and wrdata. The run ends at its
    own stop time, and signoff's minutes bound the bench's wall time.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    data = folder / f"{name}.data"
    if data.exists():
        data.unlink()
    includes = []
    if header:
        includes.append(f".include {header}")
    if netlist:
        includes.append(f".include {netlist}")
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        *before,
        "run",
        f"wrdata {data} " + " ".join(signals),
        *after,
        ".endc",
    ]
    deck = [f"{name}"] + includes + [body.strip()] + control + [".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    checked(name, path)
    return read_wrdata(data, signals)


def checked(name, path):
    """Run a deck, keep its output beside it as NAME.log, and fail on an exit code or an error line.

    Returns the run's CPU seconds.
    """
    output, code, cpu = ngspice(path)
    log = path.with_name(f"{name}.log")
    log.write_text(output)
    if code != 0:
        raise SimulationError(f"{name}: ngspice exit {code}, see {log}")
    found = ERROR.search(output)
    if found:
        raise SimulationError(f"{name}: ngspice said '{found.group(0).strip()}', see {log}")
    print(f"{path.parent.name}/{name}: {cpu:.0f} s of CPU", file=sys.stderr, flush=True)
    return cpu


# A bench runs at most this many ngspice processes at once, however many of its runs could go side by
# side. signoff already keeps eight benches going on the eight cores, and with every thread of the
# model's sweeps running (up to 18 processes in one bench) a sweep run took 74 to 80 s of CPU where
# it takes 56 s alone.
RUNS_AT_ONCE = 4
_runs = threading.BoundedSemaphore(RUNS_AT_ONCE)


def limit_runs(count):
    """Fewer ngspice processes at once for a bench that must leave cores to others; set before any run."""
    global _runs
    _runs = threading.BoundedSemaphore(min(count, RUNS_AT_ONCE))


def ngspice(path):
    """Run one deck in batch mode in its folder: its output, exit code and CPU seconds.

    The run's own CPU time comes from wait4, since runs go side by side in threads.
    """
    with _runs, tempfile.TemporaryFile(mode="w+") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=output,
                                   stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        # wait4 reaped the child, so the Popen object is told its code
        process.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        text = output.read()
    return text, process.returncode, usage.ru_utime + usage.ru_stime


def read_wrdata(path, signals):
    """Read a wrdata file with one time column and a column for each signal."""
    count = len(signals)
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path}: no samples")
    names = lines[0].split()
    if len(names) != count + 1:
        raise SimulationError(f"{path}: {len(names)} columns, expected {count + 1}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unparsed line ({error})") from error
    if table.ndim != 2 or table.shape[1] != count + 1 or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: garbled table")
    if np.any(np.diff(table[:, 0]) < 0):
        raise SimulationError(f"{path}: time runs backwards")
    # breakpoints repeat a time point; keep the later sample
    keep = np.append(np.diff(table[:, 0]) > 0, True)
    table = table[keep]
    return {"time": table[:, 0], **{signal: table[:, index + 1] for index, signal in enumerate(signals)}}

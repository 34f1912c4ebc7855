"""The synthesised logic in an ngspice deck through d_cosim: synthesis, bridges, bus writes and its recorded events."""

import re
import subprocess
from pathlib import Path

from benches import monitor, sources
from model import sequence
from reimon import count, measure, spice

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "logic" / "controller.sv"
TOP = "reimon_logic"

# register map
ADDR_CONTROL = 0x0
ADDR_RATIO = 0x1
ADDR_STATUS = 0x2
ENABLE = 1 << 0
SKIP_CALIBRATION = 1 << 3

# the macro's inputs that the logic drives in a loop deck
DRIVEN = ("en_bias", "en_reg", "en_cp", "trim0", "trim1", "trim2", "trim3", "tap_sel0", "tap_sel1", "tap_sel2",
          "tap_sel3", "tap_sel4", "tap_en", "preset", "restart", "rst")
# the bench's own sources into the logic
BUS = ("addr", "wdata", "we")
RESET = "rst_n"

# The kit's cell models carry zero delays, so the outputs change exactly on the clock edges; the
# smallest delay d_cosim takes stands for them.
LOGIC_DELAY = 1e-12
OUTPUT_EDGE = sources.EDGE
OUTPUT_RESISTANCE = "1k"
QUEUE = 256

def code_word(band, tap, trim):
    """CODES register value: band in [2:0], tap in [7:3], trim in [11:8]."""
    if not (0 <= band < 8 and 0 <= tap < 32 and 0 <= trim < 16):
        raise measure.MeasurementError(f"band {band}, tap {tap}, trim {trim} do not fit the CODES register")
    return band | tap << 3 | trim << 8


def source_files():
    """The logic's sources, as the Makefile lists them."""
    try:
        result = subprocess.run(["make", "--no-print-directory", "-s", "-C", str(ROOT), "logic-sources"],
                                capture_output=True, text=True)
    except OSError as error:
        raise spice.SimulationError(f"make: {error}") from error
    names = result.stdout.split()
    if result.returncode != 0 or not names:
        raise spice.SimulationError("make logic-sources listed no sources")
    paths = [ROOT / name for name in names]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise spice.SimulationError("missing logic sources: " + ", ".join(missing))
    return paths


def ports(text, module=TOP):
    """Input and output bits of a Verilog netlist's module, in declaration order, vectors from the top bit down."""
    found = re.search(rf"\bmodule\s+{module}\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise spice.SimulationError(f"no module {module} in the netlist")
    order = [name.strip() for name in found.group(1).split(",")]
    widths = {}
    for direction, high, low, name in re.findall(r"^\s*(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;",
                                                 found.group(2), re.M):
        if direction == "inout":
            raise spice.SimulationError(f"{module} has an inout port {name}")
        widths[name] = (direction, None if not high else (int(high), int(low)))
    inputs, outputs = [], []
    for name in order:
        if name not in widths:
            raise spice.SimulationError(f"port {name} of {module} has no direction")
        direction, span = widths[name]
        if span is None:
            bits = [name]
        else:
            high, low = span
            step = -1 if high >= low else 1
            bits = [f"{name}{index}" for index in range(high, low + step, step)]
        (inputs if direction == "input" else outputs).extend(bits)
    return inputs, outputs


def synthesise(folder, process):
    """reimon_logic mapped onto the kit's cells, flattened and without latches, and compiled for Icarus."""
    folder = Path(folder)
    liberty, models = monitor.kit_cells(process)
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / f"{TOP}_netlist.raw"
    script = folder / "logic_synth.ys"
    read = "read_slang " + " ".join(str(path) for path in source_files()) + f" --top {TOP}"
    script.write_text(monitor.mapping_script(liberty, read, TOP, raw))
    monitor.run_tool(["yosys", "-q", "-l", "logic_synth.log", "-s", script.name], folder, "logic_yosys")
    # Icarus needs a timescale on the top module for d_cosim
    netlist = folder / f"{TOP}_netlist.v"
    netlist.write_text("`timescale 1ns / 1ps\n" + raw.read_text())
    compiled = folder / f"{TOP}.vvp"
    monitor.run_tool(["iverilog", "-g2012", "-s", TOP, "-o", compiled.name, netlist.name, *map(str, models)],
                     folder, "logic_iverilog")
    if not compiled.exists():
        raise spice.SimulationError(f"iverilog wrote no {compiled.name}")
    inputs, outputs = ports(netlist.read_text())
    return {"compiled": compiled, "inputs": inputs, "outputs": outputs}


def bus(writes, period, edge, width=16):
    """The bench's bus sources for [(clock edge, address, data), ...], one write a reference cycle.

    Each write is set up a quarter period before its clock edge, clear of
    the falling edge on which the register clock gate opens, and dropped
    three quarters after it. The bus then rests on the STATUS address with
    we low.
    """
    schedule = [(0.0, ADDR_STATUS, 0, 0)]
    for index, (number, address, data) in enumerate(writes):
        if index and number <= writes[index - 1][0]:
            raise measure.MeasurementError("bus writes must go to rising edges one after another")
        schedule.append((edge(number) - period / 4, address, data, 1))
        if index + 1 == len(writes) or writes[index + 1][0] != number + 1:
            schedule.append((edge(number) + 3 * period / 4, ADDR_STATUS, 0, 0))
    lines = sources.scheduled_code("addr", [(time, address) for time, address, _, _ in schedule], 4)
    lines += sources.scheduled_code("wdata", [(time, data) for time, _, data, _ in schedule], width)
    lines += sources.scheduled("we", [(time, write) for time, _, _, write in schedule])
    return lines


def deck_lines(build, vdd, reference, mon_clk, reset_release, prefix="l_"):
    """Bridges and the co-simulated logic, with the reset source.

    Inputs switch at mid-supply. Outputs that the macro takes drive it
    through OUTPUT_RESISTANCE with OUTPUT_EDGE edges, and the rest end on
    digital nodes only.
    """
    analog_inputs = {"clk_ref": reference, "mon_clk": mon_clk}
    inputs, outputs = build["inputs"], build["outputs"]
    missing = sorted(set(DRIVEN) - set(outputs))
    if missing:
        raise spice.SimulationError(f"{TOP} has no output " + ", ".join(missing))
    half = vdd / 2
    lines = [
        *sources.scheduled(RESET, [(0, 0), (reset_release, 1)]),
        f".model logic_in adc_bridge in_low={half:.4f} in_high={half:.4f} rise_delay=1e-12 fall_delay=1e-12",
        f".model logic_out dac_bridge out_low=0 out_high={vdd:.4f} out_undef={half:.4f} input_load=1e-15 "
        f"t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g}",
        f"a_logic_in [{' '.join(analog_inputs.get(bit, bit) for bit in inputs)}] "
        f"[{' '.join(prefix + bit for bit in inputs)}] logic_in",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{build['compiled'].name}\"] delay={LOGIC_DELAY:g} "
        f"queue_size={QUEUE}",
        f"a_logic [{' '.join(prefix + bit for bit in inputs)}] [{' '.join(prefix + 'q_' + bit for bit in outputs)}] logic",
    ]
    for bit in DRIVEN:
        lines += [f"a_out_{bit} [{prefix}q_{bit}] [{bit}_logic] logic_out",
                  f"r_out_{bit} {bit}_logic {bit} {OUTPUT_RESISTANCE}"]
    return lines


def recorded(build, prefix="l_"):
    """Digital nodes of the logic's outputs, for eprvcd."""
    return [prefix + "q_" + bit for bit in build["outputs"]]


def events(changes, prefix="l_"):
    """The logic's output changes by port bit name, from read_vcd's result."""
    head = prefix + "q_"
    return {name[len(head):]: values for name, values in changes.items() if name.startswith(head)}


def rises(changes, name):
    return [when for (when, bit), (_, before) in zip(changes[name][1:], changes[name]) if before != "1" and bit == "1"]


def falls(changes, name):
    return [when for (when, bit), (_, before) in zip(changes[name][1:], changes[name]) if before != "0" and bit == "0"]


def word(changes, name, width, moment):
    """Value of a bus output just after moment, or None when a bit is unknown."""
    bits = [count.state_at(changes[f"{name}{index}"], moment) for index in range(width - 1, -1, -1)]
    if any(bit not in ("0", "1") for bit in bits):
        return None
    return int("".join(bits), 2)


def closure(changes, period):
    """What the logic did at the loop's closure, from its output changes.

    The restart edge is the last fall of restart, rst's release the last fall
    of rst after it, and lock the first rise after the release; lock is None
    when it never rose.
    """
    for name in ("restart", "rst", "lock", "cal_error"):
        if name not in changes or not changes[name]:
            raise measure.MeasurementError(f"the logic's {name} was not recorded")
    restart = falls(changes, "restart")
    if not restart:
        raise measure.MeasurementError("the logic never released the divider's restart")
    released = [when for when in falls(changes, "rst") if when >= restart[-1]]
    if not released:
        raise measure.MeasurementError("the logic never released rst after the divider's restart")
    lock = [when for when in rises(changes, "lock") if when > released[0]]
    result = {
        "restart": restart[-1],
        "release": released[0],
        "lock": lock[0] if lock else None,
        "lock_losses": len([when for when in falls(changes, "lock") if lock and when > lock[0]]),
        "band": word(changes, "band", 3, restart[-1]),
        "ratio": word(changes, "ratio", 4, restart[-1]),
        "tap": word(changes, "tap_sel", 5, restart[-1]),
        "trim": word(changes, "trim", 4, restart[-1]),
        "cal_error": count.state_at(changes["cal_error"], released[0]),
    }
    if lock:
        result["lock_cycles"] = int(round((lock[0] - restart[-1]) / period))
    return result


def startup_cycles(path=CONTROLLER):
    """Reference edges from the write that enables the macro without calibration to the edge on which restart falls.

    The sequencer takes the enable one edge after the write, and each of its
    timed states lasts its count and one edge more: bias, tap lead, the soft
    start's steps from T0 to the middle tap, then the closure.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise spice.SimulationError(f"cannot read the controller source: {error}") from error
    value = {name: sequence.parameter(text, name, path)
             for name in ("BIAS_CYCLES", "TAP_LEAD_CYCLES", "SOFT_STEP_CYCLES", "MID_TAP")}
    return (1 + value["BIAS_CYCLES"] + 1 + value["TAP_LEAD_CYCLES"] + 1
            + (value["MID_TAP"] + 1) * (value["SOFT_STEP_CYCLES"] + 1) + sequence.closure_cycles(path))

"""Prescaler and output buffer on transistors with the synthesised monitor counter co-simulated in Icarus."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import chain, sources
from reimon import count, measure, spice

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "logic" / "monitor.sv"
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C", "ff": "fast_1p32V_m40C"}

REFERENCE_PERIOD = 1 / count.REFERENCE_HZ
RATIOS = (6, 12)

# vreg that the ring needs at each frequency, printed by the level search
LEVELS = {
    "typical": {6: 0.7643, 12: 0.7695},
    "slow": {6: 0.7344, 12: 0.8036},
    "fast": {6: 0.6342, 12: 0.8087},
}

# level search, as in the loop bench
MIDDLE_TAP = 16
RELATIVE_GAIN = 3.0
LEVEL_BAND = 30e-9
LEVEL_COUNT = 20e-9

# about the on-resistance of the ring's inverters at these vreg levels
RING_SOURCE = 100
VREG_SOURCE = 10
REFERENCE_SOURCE = 200
# Largest time step of a ring period over 25. Half that step moved the mon_clk edges by
# under 40 ps and cost a fifth more CPU.
STEPS = 25
REFERENCE_EDGE = 80e-12
RAMP = 20e-9
RELEASE = 95e-9
# three cycles of settling after the release, then the window and its done pulse
WINDOWS_END = RELEASE + (3 + count.WINDOW_CYCLES + 3) * REFERENCE_PERIOD

# Newton stalls at the fast corner and -40 C at time points that move with the time grid. With
# plain trap the 600 MHz deck stops at 1.90 us, and with the ring bench's options the 300 MHz
# deck stops at 439 ns, so each deck keeps the options that run it through.
OPTIONS = "method=trap"
STALLING = {("fast", 12): "method=trap xmu=0.4 rshunt=1e13"}

# loads outside the cells
CLK_OUT_LOAD = "100f"
CLK_DIV_LOAD = "3f"
MON_CLK_WIRE = 10e-15
REFERENCE_PIN = "5f"

OUTPUTS = ["count" + str(bit) for bit in range(count.WIDTH - 1, -1, -1)] + ["done", "deviation"]


def log(text):
    print(text, file=sys.stderr)


def kit_cells(process):
    """The kit's Liberty file for a process and its Verilog cell models, failing on any that is missing."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELLS
    if process not in LIBERTY:
        raise spice.SimulationError(f"no standard-cell library for process {process!r}")
    liberty = kit / "lib" / f"sg13g2_stdcell_{LIBERTY[process]}.lib"
    models = [kit / "verilog" / "sg13g2_stdcell.v", kit / "verilog" / "sg13g2_udp.v"]
    for path in [liberty, *models]:
        if not path.exists():
            raise spice.SimulationError(f"missing {path}")
    return liberty, models


def mapping_script(liberty, read, top, output):
    """Yosys script that maps a design onto the kit's cells, flattened and failing on any latch."""
    return "\n".join([
        f"read_liberty -lib {liberty}",
        read,
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "check -assert",
        "select -assert-none t:$_DLATCH* t:$dlatch t:sg13g2_dl*",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr -noexpr {output}",
    ]) + "\n"


def synthesise(folder, process):
    """monitor.sv mapped to the kit's standard cells and compiled for Icarus."""
    liberty, models = kit_cells(process)
    if not SOURCE.exists():
        raise spice.SimulationError(f"missing {SOURCE}")
    netlist = folder / "monitor_netlist.v"
    script = folder / "monitor_synth.ys"
    script.write_text(mapping_script(liberty, f"read_slang {SOURCE}", "monitor", netlist.with_suffix(".raw")))
    run_tool(["yosys", "-q", "-l", "monitor_synth.log", "-s", script.name], folder, "yosys")
    # Icarus needs a timescale on the top module for d_cosim
    netlist.write_text("`timescale 1ns / 1ps\n" + netlist.with_suffix(".raw").read_text())
    compiled = folder / "monitor.vvp"
    run_tool(["iverilog", "-g2012", "-s", "monitor", "-o", compiled.name, netlist.name, *map(str, models)],
             folder, "iverilog")
    if not compiled.exists():
        raise spice.SimulationError("iverilog wrote no monitor.vvp")
    return netlist, compiled, liberty


def run_tool(command, folder, name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise spice.SimulationError(f"{name}: {error}") from error
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"{name}: exit {result.returncode}, see {folder / name}.log")


def clock_load(netlist, liberty):
    """Clock pin capacitance of the flops on mon_clk, from the Liberty file."""
    pins = re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\((?:(?!\);).)*?\.CLK\(mon_clk\)", netlist.read_text(),
                      re.MULTILINE | re.DOTALL)
    if not pins:
        raise spice.SimulationError("no flop on mon_clk in the synthesised netlist")
    text = liberty.read_text()
    total = 0.0
    for cell in pins:
        block = re.search(r"cell\s*\(\s*\"?" + cell + r"\"?\s*\)(.*?)\bcell\s*\(", text, re.DOTALL)
        pin = block and re.search(r"pin\s*\(\s*\"?CLK\"?\s*\)\s*\{[^}]*?\bcapacitance\s*:\s*([0-9.eE+-]+)",
                                  block.group(1), re.DOTALL)
        if not pin:
            raise spice.SimulationError(f"no CLK capacitance for {cell} in {liberty.name}")
        # the kit's Liberty files give capacitance in pF
        total += float(pin.group(1)) * 1e-12
    return len(pins), total


def ring_drive(name, frequency, delay):
    """One ring node between vss and vreg with a ring's rounded edges, through the source impedance.

    tanh(4 sin) rises from 10 to 90 % in 0.12 of a period, about a stage delay.
    A smooth source sets no breakpoints, so the time step follows the circuit.
    """
    phase = f"2 * pi * {frequency:.9e} * (time - {delay:.9e})"
    return [f"b_{name} {name}_drive 0 v = v(vreg_drive) * 0.5 * (1 + tanh(4 * sin({phase})) / tanh(4))",
            f"r_{name} {name}_drive {name} {RING_SOURCE}"]


def counter(corner, compiled):
    """The co-simulated counter and its input bridges.

    The bridges switch at mid-supply with no band, so a slow edge never
    reaches the flops as x.
    """
    return [
        f".model logic_in adc_bridge in_low={corner['vdd'] / 2:.4f} in_high={corner['vdd'] / 2:.4f} "
        "rise_delay=1e-12 fall_delay=1e-12",
        "a_inputs [ref rst_n mon_clk ratio3 ratio2 ratio1 ratio0 abort] "
        "[d_ref d_rst_n d_mon_clk d_ratio3 d_ratio2 d_ratio1 d_ratio0 d_abort] logic_in",
        f".model counter d_cosim simulation=\"ivlng\" sim_args=[\"{compiled.name}\"]",
        "a_counter [d_ref d_rst_n d_mon_clk d_ratio3 d_ratio2 d_ratio1 d_ratio0 d_abort] "
        "[" + " ".join(OUTPUTS) + "] counter",
    ]


def deck(corner, ratio, vreg, compiled, mon_clk_load):
    frequency = ratio * count.REFERENCE_HZ
    period = 1 / frequency
    start = RAMP + 2e-9
    high = REFERENCE_PERIOD / 2 - REFERENCE_EDGE
    reference_delay = 10e-9
    lines = [
        f"vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})",
        f"v_vreg vreg_drive 0 pwl(0 0 {RAMP:g} {vreg:.4f})",
        f"r_vreg vreg_drive vreg {VREG_SOURCE}",

        "* ring nodes, ring1 lagging ring0 by two thirds of a period and ring2 by one third",
        *ring_drive("ring0", frequency, start),
        *ring_drive("ring1", frequency, start + 2 * period / 3),
        *ring_drive("ring2", frequency, start + period / 3),

        "* reference and the logic's own inputs",
        f"v_ref ref_drive 0 pulse(0 {{vdd}} {reference_delay:g} {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} "
        f"{high:.6e} {REFERENCE_PERIOD:.6e})",
        f"r_ref ref_drive ref {REFERENCE_SOURCE}",
        f"c_ref ref 0 {REFERENCE_PIN}",
        *sources.scheduled("rst_n", [(0, 0), (RELEASE, 1)]),
        *sources.static_code("ratio", ratio, 4),
        *sources.static("abort", 0),

        "* cells under test",
        "xbuf ring0 ring1 ring2 vreg clk_out clk_div clk_mon vdd 0 outbuf",
        "xpre clk_mon mon_clk vdd 0 prescaler",

        "* loads, with the wires between the blocks as in the macro",
        f"c_clk_out clk_out 0 {CLK_OUT_LOAD}",
        f"c_clk_div clk_div 0 {CLK_DIV_LOAD}",
        "cw_clk_div clk_div 0 8f",
        "cw_clk_mon clk_mon 0 8f",
        "cw_ring0 ring0 0 3f",
        "cw_ring1 ring1 0 3f",
        "cw_ring2 ring2 0 3f",
        "cw_vreg vreg 0 10f",
        f"c_mon_clk mon_clk 0 {mon_clk_load:.4g}",

        "* counter",
        *counter(corner, compiled),

        ".save v(mon_clk) v(ref)",
        f".options {STALLING.get((corner['name'], ratio), OPTIONS)}",
        f".tran {period / STEPS:.4g} {WINDOWS_END:.6e} 0 {period / STEPS:.4g} uic",
    ]
    return "\n".join(lines)


def simulate(name, body, folder, corner, signals=("v(mon_clk)", "v(ref)")):
    """One transient with the counter's outputs written as VCD and the signals as samples, and its CPU seconds."""
    spice.write_spiceinit(folder)
    data, vcd = folder / f"{name}.data", folder / f"{name}.vcd"
    for path in (data, vcd):
        if path.exists():
            path.unlink()
    signals = list(signals)
    # ngspice drops trtol to 1 once there is an XSPICE device, which doubles the time points
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "set xtrtol=7", "run",
               f"wrdata {data} " + " ".join(signals), f"eprvcd {' '.join(OUTPUTS)} > {vcd}", ".endc"]
    text = [name, f".include {corner['header']}", f".include {corner['netlist']}", body, *control, ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    cpu = spice.checked(name, path)
    return spice.read_wrdata(data, signals), count.windows(count.read_vcd(vcd)), cpu


def judge(corner, ratio, waves, windows):
    """The first window's count, and the mon_clk edges that the window spanned."""
    if not windows:
        raise measure.MeasurementError(f"ratio {ratio}: the counter finished no window")
    first = windows[0]
    vdd = corner["vdd"]
    time = waves["time"]
    references = measure.crossings(time, waves["v(ref)"], vdd / 2, True, 0.1 * vdd)
    # done falls one cycle after the boundary edge, and the snapshots trail that edge by two
    last = int(np.argmin(np.abs(references - (first["time"] - REFERENCE_PERIOD))))
    if last < count.WINDOW_CYCLES + 2:
        raise measure.MeasurementError(f"ratio {ratio}: done came before a whole window of reference edges")
    stop, start = references[last - 2], references[last - 2 - count.WINDOW_CYCLES]
    edges = count.rising_edges(time, waves["v(mon_clk)"], vdd / 2, start, stop, 0.1 * vdd)
    log(f"ratio {ratio}: count {first['count']}, deviation {first['deviation']}, "
        f"mon_clk rising edges {edges} from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return first["count"], edges


def level_search(corner):
    """vreg for each ratio, as the loop bench's band search would place it.

    Every band is counted under the regulator at the middle tap, the band
    nearest the target is taken, and vreg is moved by the ring's relative gain.
    """
    result = chain.sweep(corner, corner["dir"], "levels", (MIDDLE_TAP,), LEVEL_BAND, LEVEL_COUNT)
    for (band, _), value in sorted(result.items()):
        log(f"band {band} at T{MIDDLE_TAP}: {value['frequency'] / 1e6:.1f} MHz, vreg {value['vreg']:.4f} V")
    for ratio in RATIOS:
        target = ratio * count.REFERENCE_HZ
        band = min(range(8), key=lambda number: abs(np.log(result[number, MIDDLE_TAP]["frequency"] / target)))
        found = result[band, MIDDLE_TAP]
        vreg = found["vreg"] + np.log(target / found["frequency"]) / RELATIVE_GAIN
        print(f"vreg_n{ratio} = {vreg:.4f}")
        log(f"ratio {ratio}: band {band}, vreg {vreg:.4f} V")
    return 0


def main():
    corner = spice.corner()
    folder = corner["dir"]
    if os.environ.get("REIMON_MONITOR_LEVELS") == "1":
        try:
            return level_search(corner)
        except (spice.SimulationError, measure.MeasurementError) as error:
            log(f"monitor: {error}")
            return 1
    if os.environ.get("REIMON_SELF_TEST") == "1":
        # imported here, since the self-test module reads this one's synthesis and judge
        from benches import self_test
        try:
            return self_test.run(corner)
        except (spice.SimulationError, measure.MeasurementError) as error:
            log(f"self-test: {error}")
            return 1
    levels = LEVELS.get(corner["name"])
    if levels is None:
        log(f"no vreg levels for corner {corner['name']}")
        return 1
    try:
        netlist, compiled, liberty = synthesise(folder, corner["process"])
        flops, pins = clock_load(netlist, liberty)
        log(f"counter: {flops} flops on mon_clk, {pins * 1e15:.1f} fF of clock pins")
        # the two ratios' runs go side by side, one ngspice each
        with ThreadPoolExecutor(max_workers=len(RATIOS)) as pool:
            runs = {ratio: pool.submit(simulate, f"monitor_n{ratio}",
                                       deck(corner, ratio, levels[ratio], compiled, pins + MON_CLK_WIRE), folder, corner)
                    for ratio in RATIOS}
            finished = {ratio: run.result() for ratio, run in runs.items()}
        counts, edges = {}, {}
        for ratio in RATIOS:
            counts[ratio], edges[ratio] = judge(corner, ratio, *finished[ratio][:2])
        worst = count.count_error(counts)
    except (spice.SimulationError, measure.MeasurementError) as error:
        log(f"monitor: {error}")
        return 1

    print(f"count_error = {worst}")
    for ratio in RATIOS:
        target = ratio * count.REFERENCE_HZ / 1e6
        print(f"count_{target:.0f}mhz = {counts[ratio]}")
        print(f"edges_{target:.0f}mhz = {edges[ratio]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

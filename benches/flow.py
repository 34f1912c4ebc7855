import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("ihp-sg13g2") / "reimon_logic" / "base"
SDC = ROOT / "logic" / "reimon_logic.sdc"
TESTBENCH = ROOT / "tests" / "cases" / "power_tb.v"
MODES = ("running", "calibration")
CORNERS = ("slow", "fast")
CELL_FIGURES = ("cells", "flip_flops", "clock_gates", "clock_buffers", "clock_loads", "hold_cells",
                "antenna_diodes", "cell_area_um2", "die_width_um", "die_height_um",
                "gray_bus_paths", "gray_bus_cells")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Total")


class BenchError(Exception):
    pass


def run(command, log, env=None, cwd=None):
    with open(log, "w") as stream:
        result = subprocess.run([str(part) for part in command], stdout=stream, stderr=subprocess.STDOUT,
                                env=env, cwd=cwd)
    if result.returncode != 0:
        raise BenchError(f"{Path(str(command[0])).name} failed with exit code {result.returncode} (log {log})")
    return Path(log).read_text()


def read_figure(text, name, source):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{source}: {name} {'missing' if not found else 'printed more than once'}")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{source}: {name} = {found[0]} is not a number")


def route_violations(flow):
    report = flow / "reports" / DESIGN / "5_route_drc.rpt"
    log = flow / "logs" / DESIGN / "5_2_route.log"
    for path in (report, log):
        if not path.exists():
            raise BenchError(f"no {path.name} from the flow")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.M))
    counted = re.findall(r"Number of violations = (\d+)\.", log.read_text())
    if not counted:
        raise BenchError("the detailed route log gives no violation count")
    if int(counted[-1]) != listed:
        raise BenchError(f"the detailed route log counts {counted[-1]} violations and its report lists {listed}")
    return listed


def cell_models(folder):
    # A zero-delay run needs no timing checks, so the simulation reads a copy of the kit's models
    # without their specify blocks, and the inputs' timing-check copies (delayed_*) become the inputs.
    source = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    text = (source / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)
    text = re.sub(r"^\s*wire\s+delayed_[^;]*;\s*$", "", text, flags=re.M)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    if "delayed_" in text or "specify" in text:
        raise BenchError("the kit's cell models did not lose their timing checks")
    models = folder / "sg13g2_stdcell.v"
    models.write_text(text)
    return [models, source / "sg13g2_udp.v"]


def simulate(results, folder):
    program = folder / "power_tb.vvp"
    run(["iverilog", "-g2012", "-s", "power_tb", "-o", program, TESTBENCH, results / "6_final.v",
         *cell_models(folder)], folder / "iverilog.log")
    vcds = {}
    for mode in MODES:
        vcd = folder / f"{mode}.vcd"
        text = run(["vvp", "-n", program, f"+mode={mode}", f"+vcd={vcd}"], folder / f"{mode}.log")
        lines = [line for line in text.splitlines() if line.startswith("power_tb:")]
        if "power_tb: done" not in lines or not vcd.exists():
            raise BenchError(f"the {mode} simulation did not finish: {'; '.join(lines)}")
        for line in lines[:-1]:
            print(f"{mode}: {line}")
        vcds[mode] = vcd
    return vcds


def power(results, folder, name, vcd=None):
    env = dict(os.environ, REIMON_RESULTS=str(results))
    if vcd is not None:
        env.update(REIMON_VCD=str(vcd), REIMON_VCD_SCOPE="power_tb/dut")
    text = run(["openroad", "-no_init", "-exit", ROOT / "flow" / "power.tcl"], folder / f"power_{name}.log", env=env)
    groups = {}
    for group in POWER_GROUPS:
        found = re.findall(rf"^{group}\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M)
        if len(found) != 1:
            raise BenchError(f"report_power for {name} has no single {group} row")
        groups[group.lower()] = float(found[0]) * 1e3
    if vcd is not None:
        found = re.findall(r"^unannotated\s+(\d+)$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"no activity annotation summary for {name}")
        groups["unannotated_pins"] = int(found[0])
        vcd.unlink()
    return groups


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    flow = work.resolve()
    power_folder = flow / "power"

    # flow
    flow.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    run([ROOT / "flow" / "run.sh", flow], flow / "flow.log", cwd=ROOT)
    flow_minutes = (time.monotonic() - start) / 60
    results = flow / "results" / DESIGN
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        if not (results / name).exists():
            raise BenchError(f"the flow left no {name}")

    # timing, antennas and cells
    env = dict(os.environ, REIMON_RESULTS=str(results), REIMON_SDC=str(SDC))
    report = run(["openroad", "-no_init", "-exit", ROOT / "flow" / "report.tcl"], flow / "report.log", env=env)
    slack = {f"{check}_{corner}": read_figure(report, f"{check}_slack_{corner}_ns", "report.tcl")
             for check in ("setup", "hold") for corner in CORNERS}
    cells = {name: read_figure(report, name, "report.tcl") for name in CELL_FIGURES}
    antennas = int(read_figure(report, "antenna_violations", "report.tcl"))
    drc = route_violations(flow)
    for line in report.splitlines():
        if line.startswith("hold cell drives"):
            print(line)

    # power
    power_folder.mkdir(exist_ok=True)
    vcds = simulate(results, power_folder)
    powers = {mode: power(results, power_folder, mode, vcds[mode]) for mode in MODES}
    default = power(results, power_folder, "default")

    print(f"setup_slack_ns = {min(slack['setup_slow'], slack['setup_fast']):.4f}")
    print(f"hold_slack_ns = {min(slack['hold_slow'], slack['hold_fast']):.4f}")
    print(f"violations = {drc + antennas}")
    print(f"power_mw = {max(powers[mode]['total'] for mode in MODES):.4f}")
    for mode in MODES:
        for group in ("total", "sequential", "combinational", "clock"):
            suffix = "" if group == "total" else f"_{group}"
            print(f"power_{mode}{suffix}_mw = {powers[mode][group]:.4f}")
        print(f"power_{mode}_unannotated_pins = {powers[mode]['unannotated_pins']}")
    print(f"power_default_activity_mw = {default['total']:.4f}")
    for name, value in slack.items():
        check, corner = name.split("_")
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"route_drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    for name in CELL_FIGURES:
        value = cells[name]
        if name.endswith("_um2"):
            print(f"{name} = {value:.1f}")
        elif name.endswith("_um"):
            print(f"{name} = {value:.2f}")
        else:
            print(f"{name} = {int(value)}")
    print(f"flow_minutes = {flow_minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)

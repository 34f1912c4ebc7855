import json
import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["synchronizer.sv", "lock_detect.sv", "monitor.sv", "weight_divider.sv", "clock_gate.sv", "controller.sv",
           "reimon_logic.sv"]
# the kit's models of its standard cells, for the clock gates
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
CELL_MODELS = [CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]
CAL_CASES = ["beyond_band7_high", "beyond_band0_low", "mon_clk_dead", "mon_clk_stops",
             "unit_current_below_span", "unit_current_above_span"]
# figure, and its value when the case that sets it did not finish
FIGURES = {
    "unknown_outputs": 14,
    "monitor_ratio_errors": 7,
    "flag_windows": 6,
}


class BenchError(Exception):
    pass


def read_results(xml_path):
    """Test names and outcomes from cocotb's JUnit file."""
    if not xml_path.exists():
        raise BenchError(f"no results from the simulation ({xml_path})")
    outcomes = {}
    for case in ElementTree.parse(xml_path).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcomes[case.get("name")] = not failed
    if not outcomes:
        raise BenchError("the simulation ran no test")
    return outcomes


def figures(outcomes, results):
    values = {"failed_tests": sum(1 for passed in outcomes.values() if not passed)}
    cases = results.get("cal_cases", {})
    values["cal_error_missed"] = sum(int(cases.get(name, 1)) for name in CAL_CASES)
    for name, missing in FIGURES.items():
        values[name] = results.get(name, missing)
    return values


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for model in CELL_MODELS:
        if not model.exists():
            raise BenchError(f"no cell model {model}")
    from cocotb_tools.runner import get_runner

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    results_path = work / "logic_results.json"
    xml_path = work / "results.xml"
    for stale in (results_path, xml_path):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "logic" / name for name in SOURCES] + CELL_MODELS, hdl_toplevel="reimon_logic",
                 build_dir=work / "sim", build_args=["-g2012"], timescale=("1ns", "1ps"), always=True)
    runner.test(hdl_toplevel="reimon_logic", test_module="benches.logic_cases", build_dir=work / "sim",
                test_dir=work, results_xml=str(xml_path), timescale=("1ns", "1ps"),
                extra_env={"PYTHONPATH": str(ROOT), "LOGIC_RESULTS": str(results_path)})

    outcomes = read_results(xml_path)
    results = json.loads(results_path.read_text()) if results_path.exists() else {}
    for name, passed in outcomes.items():
        if not passed:
            print(f"miss: {name}")
    for name, value in figures(outcomes, results).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)

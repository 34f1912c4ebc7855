import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "logic" / "monitor.sv"
BENCH = ROOT / "tests" / "cases" / "monitor_tb.sv"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def simulate(folder, sources):
    compiled = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "monitor_tb", "-o", str(compiled), str(BENCH), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    return result.stdout


def judged(output):
    lines = output.splitlines()
    assert "PASS" in lines, output
    assert not any(line.startswith("FAIL") for line in lines), output
    assert sum(line.startswith("ok ") for line in lines) == 10, output


def test_counter_source(tmp_path):
    judged(simulate(tmp_path, [SOURCE]))


def test_synthesised_counter(tmp_path):
    netlist = tmp_path / "monitor.v"
    script = "; ".join([
        f"read_liberty -lib {LIBERTY}",
        f"read_slang {SOURCE}",
        "synth -top monitor -flatten",
        f"dfflibmap -liberty {LIBERTY}",
        f"abc -liberty {LIBERTY}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "check -assert",
        "select -assert-none t:$_DLATCH* t:$dlatch t:sg13g2_dl*",
        f"write_verilog -noattr -noexpr {netlist}",
    ])
    subprocess.run(["yosys", "-q", "-p", script], check=True, capture_output=True, text=True)
    timed = tmp_path / "monitor_timed.v"
    timed.write_text("`timescale 1ns / 1ps\n" + netlist.read_text())
    models = [CELLS / "verilog" / "sg13g2_stdcell.v", CELLS / "verilog" / "sg13g2_udp.v"]
    judged(simulate(tmp_path, [timed, *models]))

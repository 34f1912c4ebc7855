import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "logic" / "weight_divider.sv"
BENCH = ROOT / "tests" / "cases" / "weight_tb.sv"


def test_weights_follow_the_rounding_rule(tmp_path):
    compiled = tmp_path / "weights.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "weight_tb", "-o", str(compiled), str(BENCH), str(SOURCE)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    assert "PASS" in lines, result.stdout
    assert not any(line.startswith("FAIL") for line in lines), result.stdout
    assert "checked 4445 weights" in lines, result.stdout

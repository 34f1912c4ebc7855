import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches" / "pump.sp"
CELLS = Path(__file__).parent / "cases" / "pump_standin.spice"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run(tmp_path, source, sink, cells=CELLS):
    body = DECK.read_text().splitlines()[1:]
    header = [f"* pump deck with stand-in cells", ".param vdd=1.2", f".param source={source} sink={sink}", ".temp 27"]
    cell_lines = cells.read_text().splitlines() if cells else []
    path = tmp_path / "pump.sp"
    path.write_text("\n".join(header + cell_lines + body) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


def test_known_currents(tmp_path):
    result, figures = run(tmp_path, "2u", "1.96u")
    assert result.returncode == 0
    assert figures["code0_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["code15_ua"] == pytest.approx(2.0 * 1.05 ** 15, rel=1e-3)
    assert figures["dn_ua_code15"] == pytest.approx(1.96 * 1.05 ** 15, rel=1e-3)
    assert figures["step_max_pct"] == pytest.approx(5.0, rel=1e-3)
    assert figures["mismatch_max_pct"] == pytest.approx(200 * 0.04 / 3.96, rel=1e-3)
    # the last sweep point, T0 plus 25 steps, is the highest vctrl at or below T31 plus half a step
    assert figures["leak_na"] == pytest.approx(0.4632 + 25 * 0.010865, rel=1e-3)
    assert figures["vref_v"] == pytest.approx(0.85, rel=1e-3)
    assert figures["vref_supply_pct"] == pytest.approx(100 * 0.0012 / 0.85, rel=1e-3)


def test_mismatch_either_way(tmp_path):
    _, low = run(tmp_path, "2u", "1.96u")
    _, high = run(tmp_path, "1.96u", "2u")
    assert low["mismatch_max_pct"] == pytest.approx(high["mismatch_max_pct"], rel=1e-6)


def test_down_current_of_the_wrong_sign_fails(tmp_path):
    result, figures = run(tmp_path, "2u", "-2u")
    assert result.returncode != 0
    assert "step_max_pct" not in figures


def test_missing_cell_fails(tmp_path):
    result, figures = run(tmp_path, "2u", "2u", cells=None)
    assert result.returncode != 0 or "step_max_pct" not in figures

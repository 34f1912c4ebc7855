import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "regulator.sp"
CASE = ROOT / "tests" / "cases" / "loop_injection.sp"


def bench_loop_lines():
    text = BENCH.read_text()
    lines = [line.strip() for line in text.splitlines()
             if re.match(r"\s*let (current_ratio|loop) = ", line)]
    assert len(lines) == 2, "the bench's injection formula was not found"
    return lines


def run_case(tmp_path, lines):
    deck = CASE.read_text().replace("LOOP_LINES", "\n".join(lines))
    path = tmp_path / "case.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def test_injection_matches_the_opened_loop(tmp_path):
    figures = run_case(tmp_path, bench_loop_lines())
    # 10 x 100 / (100 + 50), less 0.02 % from the output pole at 100 kHz
    assert figures["low_frequency_gain"] == pytest.approx(20 / 3, rel=1e-3)
    assert figures["largest_relative_error"] < 1e-4


def test_swapped_current_sign_is_caught(tmp_path):
    lines = [line.replace("(i(vinject) + 1)", "(i(vinject) - 1)") for line in bench_loop_lines()]
    figures = run_case(tmp_path, lines)
    assert figures["largest_relative_error"] > 0.1


def test_missing_formula_fails(tmp_path):
    with pytest.raises(KeyError):
        run_case(tmp_path, ["let unrelated = 1"])["largest_relative_error"]

import itertools
import random

import pytest

from benches.logic import CAL_CASES, BenchError, figures, read_results
from benches.logic_cases import central_codes, euler_route, ideal_trim
from model.plant import Plant

JUNIT = """<testsuites><testsuite name="all">
<testcase name="reset_unknowns"/>
<testcase name="calibration"><failure message="N=6 invalid"/></testcase>
<testcase name="ratio_changes"/>
</testsuite></testsuites>"""


def test_results_count_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(JUNIT)
    outcomes = read_results(path)
    assert outcomes == {"reset_unknowns": True, "calibration": False, "ratio_changes": True}
    complete = {"cal_cases": {name: 0 for name in CAL_CASES}, "unknown_outputs": 0,
                "monitor_ratio_errors": 0, "flag_windows": 2}
    values = figures(outcomes, complete)
    assert values == {"failed_tests": 1, "cal_error_missed": 0, "unknown_outputs": 0,
                      "monitor_ratio_errors": 0, "flag_windows": 2}


def test_missing_figures_are_worst(tmp_path):
    values = figures({"calibration": True}, {"cal_cases": {CAL_CASES[0]: 1, CAL_CASES[1]: 0}})
    assert values["cal_error_missed"] == len(CAL_CASES) - 1
    assert values["monitor_ratio_errors"] == 7
    assert values["flag_windows"] > 2
    assert values["unknown_outputs"] > 0


def test_missing_or_empty_results(tmp_path):
    with pytest.raises(BenchError):
        read_results(tmp_path / "results.xml")
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite/></testsuites>")
    with pytest.raises(BenchError):
        read_results(empty)
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase")
    with pytest.raises(Exception):
        read_results(garbled)


def test_route_covers_every_change_once():
    route = euler_route(6, random.Random(3))
    pairs = list(zip(route, route[1:]))
    assert len(pairs) == 42
    assert sorted(pairs) == sorted(p for p in itertools.product(range(6, 13), repeat=2) if p[0] != p[1])


def test_reference_codes():
    plant = Plant()
    codes = central_codes(plant)
    for n, code in codes.items():
        assert 12 <= code["tap"] <= 20
        hz = plant.ring_hz(code["band"], plant.tap_voltage(code["tap"]))
        assert hz == pytest.approx(n * 50e6, rel=0.028)
    assert ideal_trim(plant) == 8
    assert ideal_trim(Plant(unit_scale=0.68)) == 13
    assert ideal_trim(Plant(unit_scale=1.57)) == 2

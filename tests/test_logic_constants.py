import math
import re
from pathlib import Path

import pytest

from benches.logic_cases import central_codes
from model.plant import Plant

CONTROLLER = Path(__file__).resolve().parent.parent / "logic" / "controller.sv"
WINDOW_S = 256 * 20e-9


def trim_bounds(text):
    start = text.index("function automatic logic [10:0] trim_bound")
    body = text[start:text.index("endfunction", start)]
    values = [int(v) for v in re.findall(r"trim_bound = 11'd(\d+);", body)]
    assert len(values) == 17
    return values


def parameter(text, name):
    return int(re.search(rf"parameter int {name} = (\d+)", text).group(1))


def test_trim_bounds_follow_the_pump():
    plant = Plant()
    currents = [plant.pump_amps(k) / plant.pump_amps(8) for k in range(16)]
    means = [math.sqrt(a * b) for a, b in zip(currents, currents[1:])]
    expected = ([currents[0] * math.sqrt(currents[0] / currents[1])] + means
                + [currents[15] * math.sqrt(currents[15] / currents[14])])
    assert trim_bounds(CONTROLLER.read_text()) == [round(1024 * v) for v in expected]


def test_rise_target_holds_code_8():
    # the count rise of the gain trim's charge at code 8, per unit of N, in sixteenths
    text = CONTROLLER.read_text()
    cycles = parameter(text, "CHARGE_CYCLES")
    plant = Plant()
    volts = plant.pump_amps(8) * cycles * 20e-9 / (plant.c1 + plant.c2)
    rises = []
    for n, code in central_codes(plant).items():
        low = plant.tap_voltage(code["tap"] - 2)
        rise = (plant.ring_hz(code["band"], low + volts) - plant.ring_hz(code["band"], low)) / 8 * WINDOW_S
        rises.append(16 * rise / n)
    assert parameter(text, "RISE_PER_RATIO") == pytest.approx(sum(rises) / len(rises), abs=1.0)

import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MIM_LIMIT_UM2 = 5625


def number(text):
    return float(text.rstrip("u"))


def capacitors():
    """cap_cmim instances of vco_core as name: (plus, minus, width, length) in um."""
    found = {}
    for line in (ROOT / "analog/vco_core.sp").read_text().splitlines():
        words = line.split()
        if len(words) > 3 and words[3] == "cap_cmim":
            values = dict(word.split("=") for word in words[4:])
            found[words[0]] = (words[1], words[2], number(values["w"]), number(values["l"]))
    return found


def switches():
    """Band switch width and fingers of each bank capacitor's bottom plate net."""
    found = {}
    for line in (ROOT / "analog/vco_core.sp").read_text().splitlines():
        words = line.split()
        if words and re.fullmatch(r"xs\d\d", words[0]):
            values = dict(word.split("=") for word in words[6:])
            found[words[1]] = (number(values["w"]), int(values["ng"]))
    return found


def layout_bank():
    """The BANK table of the layout script, read without KLayout."""
    tree = ast.parse((ROOT / "layout/vco_core.py").read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", "") == "BANK" for target in node.targets):
            return ast.literal_eval(node.value)
    raise AssertionError("no BANK table in the layout script")


def test_every_mim_fits_the_kit_limit():
    for name, (_, _, width, length) in capacitors().items():
        assert width * length <= MIM_LIMIT_UM2, name


def test_bank_is_binary_and_equal_on_every_node():
    caps = capacitors()
    for node in range(3):
        areas = [caps[f"xc{node}{bit}"][2] * caps[f"xc{node}{bit}"][3] for bit in range(3)]
        assert areas[1] == pytest.approx(2 * areas[0], rel=0.01)
        assert areas[2] == pytest.approx(4 * areas[0], rel=0.01)
        assert caps[f"xc{node}0"][2:] == caps["xc00"][2:]
        assert caps[f"xcf{node}"][2:] == caps["xcf0"][2:]


def test_layout_draws_the_schematic_bank():
    caps = capacitors()
    widths = switches()
    bank = {name: rest for name, *rest in layout_bank()}
    assert tuple(bank["fixed"][:2]) == caps["xcf0"][2:]
    for bit in range(3):
        size, height, width, fingers = bank[f"band{bit}"]
        assert (size, height) == caps[f"xc0{bit}"][2:]
        assert (width, fingers) == widths[f"sw0{bit}"]

from pathlib import Path

import pytest

from benches import macro
from reimon.measure import MeasurementError

CELLS = (Path(__file__).parent / "cases/cells.spice").read_text()


def test_continuations_and_comments():
    _, body = macro.subckt(CELLS, "loopfilter")
    assert "xc1_2 plate vss cap_cmim w=30.55u l=30.55u" in body
    assert "xr1 vctrl plate vss rppd w=2u l=69.4u b=0" in body


def test_missing_subckt():
    with pytest.raises(MeasurementError):
        macro.subckt(CELLS, "missing_cell")


def test_nodes_of_each_kind():
    assert macro.nodes("xpass vreg gate vdd vdd sg13_lv_pmos w=4u") == ["vreg", "gate", "vdd", "vdd"]
    assert macro.nodes("xdec0 vreg vss cap_cmim w=100u l=100u") == ["vreg", "vss"]
    assert macro.nodes("cw_vreg vreg vss 120f") == ["vreg", "vss"]
    with pytest.raises(MeasurementError):
        macro.nodes("bsource out vss v=1")


def test_supply_stage_keeps_only_gate_and_vreg_devices():
    text = macro.supply_stage(CELLS)
    lines = text.splitlines()
    assert lines[0] == ".subckt vco_supply gate vreg vdd vss"
    assert lines[-1] == ".ends vco_supply"
    assert [line.split()[0] for line in lines[1:-1]] == ["xpass", "xdec0", "cw_vreg"]


def test_supply_stage_needs_a_pass_device():
    without = CELLS.replace("xpass vreg gate vdd vdd", "xpass vreg ring0 vdd vdd")
    with pytest.raises(MeasurementError):
        macro.supply_stage(without)


def test_filter_capacitors_on_plate_and_vctrl():
    assert macro.filter_capacitors(CELLS) == ["xc1_1", "xc1_2", "xc2"]


def test_grounded_capacitors():
    assert macro.grounded_capacitors(CELLS, "chargepump") == [("rep", "xcrep")]


def test_nets_must_exist():
    assert macro.nets(CELLS, "loopfilter", ("drive", "plate")) == ["drive", "plate"]
    with pytest.raises(MeasurementError):
        macro.nets(CELLS, "loopfilter", ("drive", "sense"))


def test_variant_refuses_a_missing_instance():
    with pytest.raises(MeasurementError):
        macro.variant("pll_test", drop=("xnothere",))


def test_variant_replaces_and_drops():
    text = macro.variant("pll_test", drop=("xpre",), replace={"xcp": "xcp_new a b"}, add=("v_probe a b 0",))
    lines = text.splitlines()
    assert lines[0].startswith(".subckt pll_test ref rst")
    assert "xcp_new a b" in lines and "v_probe a b 0" in lines
    assert not any(line.startswith("xpre ") for line in lines)
    assert lines[-1] == ".ends pll_test"

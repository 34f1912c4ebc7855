import pytest

from layout import merge_fingers

EXTRACTED = """* vco_core, extracted by Magic
.subckt cell a b vdd vss
X0 a b vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.26u pre_layout=0
X1 vss b a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X2 a b vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 a vss cap_cmim l=10u w=10u
C0 a vss 1.5e-15
.ends
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if "sg13_lv" in line}


def parameters(words):
    return {key: merge_fingers.value(text) for key, text in (word.split("=") for word in words[6:])}


def test_fingers_become_m_copies_with_each_net_keeping_its_junctions():
    merged = devices(merge_fingers.merge(EXTRACTED))
    assert sorted(merged) == ["X0", "X2"]
    nmos = merged["X0"]
    assert nmos[1:6] == ["a", "b", "vss", "vss", "sg13_lv_nmos"]
    values = parameters(nmos)
    assert values["m"] == 2 and values["ng"] == 1 and values["w"] == pytest.approx(2e-6)
    # a carries 0.38p from each finger, vss 0.68p and 0.38p
    assert values["ad"] * 2 == pytest.approx(0.76e-12)
    assert values["as"] * 2 == pytest.approx(1.06e-12)
    assert values["ps"] * 2 == pytest.approx(7.06e-6)


def test_fingered_form_sums_width_and_junctions():
    values = parameters(devices(merge_fingers.merge(EXTRACTED, fingered=True))["X0"])
    assert values["ng"] == 2 and values["w"] == pytest.approx(4e-6)
    assert values["ad"] == pytest.approx(0.76e-12)
    assert values["as"] == pytest.approx(1.06e-12)


def test_other_lines_are_kept():
    text = merge_fingers.merge(EXTRACTED)
    assert "X3 a vss cap_cmim l=10u w=10u" in text
    assert "C0 a vss 1.5e-15" in text
    assert text.rstrip().endswith(".ends")


def test_a_multiplied_device_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(EXTRACTED.replace("pre_layout=0\nX1", "m=2 pre_layout=0\nX1"))


SCHEMATIC = """.subckt cell a b vdd vss
xn a b vss vss sg13_lv_nmos w=4u l=0.26u ng=2
xp vdd b a vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends cell
"""


def test_merged_devices_take_the_schematic_names():
    merged = devices(merge_fingers.merge(EXTRACTED, names=merge_fingers.schematic_names(SCHEMATIC)))
    assert sorted(merged) == ["xn", "xp"]
    assert merged["xn"][1:6] == ["a", "b", "vss", "vss", "sg13_lv_nmos"]
    # drain and source as the schematic has them
    assert merged["xp"][1:6] == ["vdd", "b", "a", "vdd", "sg13_lv_pmos"]
    values = parameters(merged["xp"])
    assert values["ad"] == pytest.approx(0.38e-12) and values["as"] == pytest.approx(0.38e-12)


def test_a_device_missing_from_the_schematic_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(EXTRACTED, names=merge_fingers.schematic_names(SCHEMATIC.replace("l=0.13u", "l=0.26u")))


def test_two_schematic_devices_on_the_same_nets_are_refused():
    with pytest.raises(ValueError):
        merge_fingers.schematic_names(SCHEMATIC + "xq vss b a vss sg13_lv_nmos w=2u l=0.26u ng=1\n")

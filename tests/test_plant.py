import math

import pytest

from model.plant import Controls, Plant, load


def running(plant, **changes):
    values = dict(en_bias=1, en_reg=1, en_cp=1, trim=8, tap_sel=16, tap_en=1, preset=0, band=5,
                  ratio=12, restart=1, rst=1)
    values.update(changes)
    return Controls(**values)


def preset(plant, tap, band=5, cycles=20):
    for _ in range(cycles):
        plant.step(running(plant, tap_sel=tap, band=band, preset=1), 1)


def test_tap_string_ends():
    plant = Plant()
    assert plant.tap_voltage(0) == pytest.approx(0.4632, abs=1e-4)
    assert plant.tap_voltage(22) == pytest.approx(0.7022, abs=1e-4)
    assert plant.tap_voltage(31) == pytest.approx(0.7372, abs=1e-4)
    assert plant.tap_voltage(16) - plant.tap_voltage(15) == pytest.approx(0.010865, abs=1e-6)
    assert plant.tap_voltage(23) - plant.tap_voltage(22) == pytest.approx(0.003884, abs=1e-6)
    assert plant.tap_position(plant.tap_voltage(17.25)) == pytest.approx(17.25)


def test_taps_do_not_follow_vdd():
    data = load()
    data["vdd"] = 1.08
    low = Plant(data)
    assert [low.tap_voltage(k) for k in range(32)] == [Plant().tap_voltage(k) for k in range(32)]


def test_pump_codes_geometric():
    plant = Plant()
    amps = [plant.pump_amps(k) for k in range(16)]
    assert amps[8] == pytest.approx(8.115e-6)
    assert amps[15] / amps[0] == pytest.approx(2.95, rel=0.01)
    steps = [b / a for a, b in zip(amps, amps[1:])]
    assert min(steps) > 1.06 and max(steps) < 1.08
    assert Plant(unit_scale=0.68).pump_amps(8) == pytest.approx(0.68 * 8.115e-6)


def test_ring_gain_at_600_mhz():
    plant = Plant()
    low, high = plant.tap_voltage(0), plant.tap_voltage(31)
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if plant.ring_hz(5, middle) < 600e6 else (low, middle)
    gain = (plant.ring_hz(5, low + 1e-3) - plant.ring_hz(5, low - 1e-3)) / 2e-3
    assert gain == pytest.approx(2.64e9, rel=0.05)


def test_bands_step_up():
    plant = Plant()
    mid = plant.tap_voltage(15.5)
    assert plant.ring_hz(0, mid) == pytest.approx(282e6, rel=1e-3)
    assert plant.ring_hz(7, mid) / plant.ring_hz(6, mid) == pytest.approx(1.15)
    assert plant.ring_hz(3, plant.tap_voltage(20)) > plant.ring_hz(3, plant.tap_voltage(12))


def test_band_gain_falls_per_band():
    plant = Plant(band_gain=0.96)
    mid = plant.tap_voltage(15.5)
    assert plant.ring_hz(5, mid) == pytest.approx(Plant().ring_hz(5, mid))
    gains = [math.log(plant.ring_hz(b, mid + 1e-3) / plant.ring_hz(b, mid - 1e-3)) for b in (0, 5)]
    assert gains[1] / gains[0] == pytest.approx(0.96 ** 5, rel=1e-3)


def test_preset_settles_both_nodes():
    plant = Plant()
    preset(plant, 31, cycles=15)
    assert plant.plate == pytest.approx(plant.tap_voltage(31), abs=5e-3)
    assert plant.vctrl == pytest.approx(plant.tap_voltage(31), abs=5e-3)


def test_open_loop_charge():
    plant = Plant()
    preset(plant, 10)
    start = plant.plate
    # reset released at the falling edge, so the pump runs from the next reference edge
    plant.step(running(plant, tap_sel=10), 0)
    for _ in range(39):
        plant.step(running(plant, tap_sel=10), 0)
    plant.step(running(plant, tap_sel=10), 1)
    for _ in range(5):
        plant.step(running(plant, tap_sel=10), 1)
    charge_time = 39.5 * 20e-9
    rise = plant.pump_amps(8) * charge_time / (plant.c1 + plant.c2)
    assert plant.plate - start == pytest.approx(rise, rel=0.005)
    assert plant.vctrl == pytest.approx(plant.plate, abs=1e-5)
    assert plant.wide == 1


def close_loop(plant, band, tap, ratio, cycles):
    preset(plant, tap, band=band)
    plant.step(running(plant, tap_sel=tap, band=band, ratio=ratio, restart=0), 0)
    for _ in range(cycles):
        plant.widths.clear()
        plant.step(running(plant, tap_sel=tap, band=band, ratio=ratio, restart=0), 0)


@pytest.mark.parametrize("tap, sign", [(15, 1), (18, -1)])
def test_first_comparison_sign(tap, sign):
    plant = Plant()
    hz = plant.ring_hz(5, plant.tap_voltage(tap))
    close_loop(plant, 5, tap, 12, 0)
    start = plant.vctrl
    plant.step(running(plant, tap_sel=tap, band=5, ratio=12, restart=0), 0)
    # a slow ring gives a late feedback edge, an up pulse and a rising vctrl
    assert math.copysign(1, 600e6 - hz) == sign
    assert math.copysign(1, plant.vctrl - start) == sign
    assert plant.widths[0] == pytest.approx(abs(12 / hz - 20e-9), rel=0.05)


def test_loop_settles():
    plant = Plant()
    close_loop(plant, 5, 17, 12, 300)
    assert plant.ring_hz(5, plant.vctrl) == pytest.approx(600e6, rel=1e-4)
    assert plant.wide == 0
    assert max(plant.widths) < 20e-12


def test_lost_feedback_edge_widens_a_comparison():
    plant = Plant()
    close_loop(plant, 5, 17, 12, 300)
    plant.drop_feedback_edge()
    plant.widths.clear()
    for _ in range(3):
        plant.step(running(plant, tap_sel=17, band=5, ratio=12, restart=0), 0)
    assert max(plant.widths) > 15e-9


def test_wide_threshold():
    plant = Plant()
    plant.pulse_start = 0.0
    plant.now = 0.0
    plant._end_pulse(1.5e-9)
    assert plant.wide == 1
    plant._end_pulse(0.5e-9)
    assert plant.wide == 0


def test_monitor_clock_and_comparator():
    plant = Plant()
    assert plant.mon_hz() == 0.0
    preset(plant, 16)
    assert plant.mon_hz() == pytest.approx(plant.ring_hz(5, plant.vctrl) / 8)
    plant.mon_dead = True
    assert plant.mon_hz() == 0.0


@pytest.mark.parametrize("offset, probes", [(0.3, {15: 1, 16: 0}), (-0.3, {15: 1, 16: 0}),
                                            (0.7, {16: 1, 17: 0}), (-0.7, {14: 1, 15: 0})])
def test_comparator_at_midpoints(offset, probes):
    # tap_sel = s compares the plate with the midpoint of Ts and Ts+1
    plant = Plant()
    preset(plant, 16, cycles=40)
    plant.plate = plant.tap_voltage(16 + offset)
    for tap, above in probes.items():
        plant.controls = running(plant, tap_sel=tap)
        assert plant.above() == above
    plant.controls = running(plant, tap_sel=15, tap_en=0)
    assert plant.above() == 0
    plant.plate = plant.tap_voltage(31) - 1e-3
    plant.controls = running(plant, tap_sel=31)
    assert plant.above() == 0


def test_trim_charge_time():
    plant = Plant()
    preset(plant, 10)
    plant.step(running(plant, tap_sel=10), 0)
    for _ in range(48):
        plant.step(running(plant, tap_sel=10), 0)
    plant.step(running(plant, tap_sel=10, en_cp=0), 1)
    assert plant.sourced == pytest.approx(48 * 20e-9, abs=1e-15)


def test_phase_kick_widens_the_next_comparison():
    plant = Plant()
    close_loop(plant, 5, 17, 12, 300)
    plant.delay_feedback(3e-9)
    plant.widths.clear()
    for _ in range(2):
        plant.step(running(plant, tap_sel=17, band=5, ratio=12, restart=0), 0)
    assert max(plant.widths) == pytest.approx(3e-9, rel=0.1)


def test_missing_or_garbled_data(tmp_path):
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "none.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text('vdd = 1.2\nref_hz = 50e6\n[taps]\nt0 = 0.4632\n')
    with pytest.raises(KeyError):
        Plant(load(broken))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("vdd = = 1.2\n")
    with pytest.raises(Exception):
        load(garbled)

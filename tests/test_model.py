import math

import control
import numpy as np
import pytest

from benches import chain
from model import agreement, blocks, calibration, jitter, sequence
from model.loop import Curve, Loop, ModelError, bandwidth_peaking, relock, responses, second_order
from model.plant import Plant

ICP = 8e-6
C1 = 70e-12
KVCO = 2.6e9
RATIO = 12


def natural(icp=ICP, c1=C1, kvco=KVCO, ratio=RATIO):
    return math.sqrt(icp * kvco / (ratio * c1)) / (2 * math.pi)


def continuous_loop(resistance, icp=ICP):
    # a fast reference, no C2, no pole and no delay leave the linear second-order loop
    return Loop(fref=20e9, ratio=RATIO, icp_up=icp, icp_down=icp, resistance=resistance, c1=C1, c2=0.0,
                kvco=KVCO)


def sampled_loop(**changes):
    values = dict(fref=50e6, ratio=RATIO, icp_up=ICP, icp_down=ICP, resistance=9e3, c1=C1, c2=C1 / 50,
                  kvco=KVCO, pole=30e6, delay=150e-12)
    values.update(changes)
    return Loop(**values)


def line_curve(lock=0.6, frequency=600e6, relative=4.0):
    vctrl = np.array([lock - 0.15, lock, lock + 0.15])
    return Curve(vctrl, frequency * np.exp(relative * (vctrl - lock)))


@pytest.mark.parametrize("resistance", [5e3, 9e3, 16e3])
def test_second_order_matches_closed_form(resistance):
    fn = natural()
    zeta = resistance * C1 * 2 * math.pi * fn / 2
    expected_bandwidth, expected_peaking = second_order(fn, zeta)
    bandwidth, peaking = bandwidth_peaking(continuous_loop(resistance))
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.01)
    assert peaking == pytest.approx(expected_peaking, abs=0.02)


def test_closed_form_values():
    # zeta = 1/sqrt(2): bandwidth 2.06 fn, and the peak power gain is the golden ratio (2.09 dB)
    bandwidth, peaking = second_order(1e6, 1 / math.sqrt(2))
    assert bandwidth == pytest.approx(2.058e6, rel=1e-3)
    assert peaking == pytest.approx(10 * math.log10((1 + math.sqrt(5)) / 2), abs=1e-3)


def test_bandwidth_follows_pump_current():
    single, _ = bandwidth_peaking(continuous_loop(9e3))
    double, _ = bandwidth_peaking(continuous_loop(9e3, icp=2 * ICP))
    assert double / single == pytest.approx(second_order(natural(2 * ICP), 9e3 * C1 * math.pi * natural(2 * ICP))[0]
                                            / second_order(natural(), 9e3 * C1 * math.pi * natural())[0], rel=0.01)
    assert double > 1.3 * single


def test_pole_and_delay_raise_peaking():
    _, plain = bandwidth_peaking(sampled_loop(pole=None, delay=0.0))
    _, lagging = bandwidth_peaking(sampled_loop(pole=10e6, delay=1e-9))
    assert lagging > plain + 0.1


@pytest.mark.parametrize("change", [dict(icp_up=float("nan")), dict(c1=0.0), dict(kvco=-1.0),
                                    dict(delay=25e-9), dict(pole=0.0), dict(c2=float("nan"))])
def test_garbled_loop_fails(change):
    with pytest.raises(ModelError):
        bandwidth_peaking(sampled_loop(**change))


@pytest.mark.parametrize("step", [2e-9, -2e-9])
def test_step_response_starts_with_its_sign_and_settles(step):
    curve = line_curve()
    loop = sampled_loop(kvco=curve.gain(0.6), curve=curve)
    lock = curve.inverse(600e6)
    result = relock(loop, curve, (lock, lock, lock), initial_error=step, preset_time=0.3e-6, hold=100)
    errors = np.array([error for _, error in result["errors"]])
    assert errors[0] == pytest.approx(step, rel=0.02, abs=0)
    assert np.all(np.abs(errors[-100:]) < 100e-12)
    assert abs(errors[-1]) < 20e-12
    assert 0.3e-6 < result["relock"] < 0.3e-6 + 3e-6
    paired = result["fb"] - result["ref"]
    assert paired[0] == pytest.approx(step, rel=0.02, abs=0)


def test_ring_follows_vctrl_without_a_pole():
    curve = line_curve()
    start = curve.inverse(600e6) - 0.01
    plain = relock(sampled_loop(kvco=curve.gain(0.6), pole=None), curve, (start, start), hold=60)
    fast = relock(sampled_loop(kvco=curve.gain(0.6), pole=1e12), curve, (start, start, start), hold=60)
    count = min(len(plain["errors"]), len(fast["errors"]))
    first = np.array([error for _, error in plain["errors"][:count]])
    second = np.array([error for _, error in fast["errors"][:count]])
    assert np.max(np.abs(first - second)) < 1e-12


def test_frequency_error_relocks_later_when_larger():
    curve = line_curve()
    loop = sampled_loop(kvco=curve.gain(0.6), curve=curve)
    lock = curve.inverse(600e6)
    times = []
    for offset in (0.005, 0.02):
        start = lock - offset
        times.append(relock(loop, curve, (start, start, start))["relock"])
    assert times[1] > times[0]
    # a preset below the lock point runs slow, so the feedback arrives late
    result = relock(loop, curve, (lock - 0.02,) * 3)
    assert result["errors"][0][1] > 0


def test_curve_rejects_garbled_points():
    with pytest.raises(ModelError):
        Curve([0.5, 0.6, 0.7], [600e6, 500e6, 700e6])
    with pytest.raises(ModelError):
        Curve([0.5], [600e6])
    with pytest.raises(ModelError):
        Curve([0.5, 0.6], [600e6, float("nan")])
    curve = line_curve()
    assert curve.inverse(float(curve(0.63))) == pytest.approx(0.63, abs=1e-9)
    assert curve.inverse(float(curve(0.8))) == pytest.approx(0.8, abs=1e-9)
    assert curve.scalar(0.8) == pytest.approx(float(curve(0.8)), rel=1e-9)
    assert curve.gain(0.6) == pytest.approx(4.0 * 600e6, rel=1e-3)


def test_filter_fit_recovers_values():
    frequency = np.logspace(4, 8, 81)
    omega = 2 * math.pi * frequency
    r, c1, c2 = 4.5e3, 140e-12, 2.8e-12
    admittance = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)
    fitted = blocks.fit_filter(frequency, admittance)
    assert fitted == pytest.approx((r, c1, c2), rel=1e-3, abs=0)


def test_filter_fit_fails_on_garbled_data():
    frequency = np.logspace(4, 8, 81)
    with pytest.raises(blocks.measure.MeasurementError):
        blocks.fit_filter(frequency[:3], 1j * frequency[:3])
    admittance = 1j * 2 * math.pi * frequency * 70e-12
    admittance[10] = np.nan
    with pytest.raises(blocks.measure.MeasurementError):
        blocks.fit_filter(frequency, admittance)
    # a bare capacitor has no series resistor
    with pytest.raises(blocks.measure.MeasurementError):
        blocks.fit_filter(frequency, 1j * 2 * math.pi * frequency * 70e-12)


def test_pole_fit():
    frequency = np.logspace(5, 8.5, 71)
    response = 1.25 / (1 + 1j * frequency / 30e6)
    gain, corner, pole = blocks.fit_pole(frequency, response)
    assert gain == pytest.approx(1.25, rel=1e-3)
    assert pole == pytest.approx(30e6, rel=1e-3)
    assert corner == pytest.approx(30e6, rel=0.05)
    with pytest.raises(blocks.measure.MeasurementError):
        blocks.fit_pole(frequency, np.full(frequency.size, np.nan))
    with pytest.raises(blocks.measure.MeasurementError):
        # a lead instead of a lag
        blocks.fit_pole(frequency, 1.25 * (1 + 1j * frequency / 30e6))
    with pytest.raises(blocks.measure.MeasurementError):
        # a lead of 35 degrees at 10 MHz from a zero below the pole
        blocks.fit_pole(frequency, 1.25 * (1 + 1j * frequency / 10e6) / (1 + 1j * frequency / 100e6))
    # a doublet's few degrees of lead near 1 MHz pass, and move the fitted pole by under a factor of 2
    doublet = (1 + 1j * frequency / 0.9e6) / (1 + 1j * frequency / 1e6)
    gain, corner, pole = blocks.fit_pole(frequency, 1.25 / (1 + 1j * frequency / 30e6) * doublet)
    assert 15e6 < pole < 60e6


def measured_blocks(scale=1.0):
    vdd = 1.2
    taps = np.array(blocks.SWEEP_TAPS)
    vctrl = np.array([chain.tap_voltage(vdd, tap) for tap in taps])
    table = {}
    for band in range(8):
        frequency = 280e6 * 1.12 ** band * np.exp(2.5 * (vctrl - vctrl[0]))
        table[band] = {"vctrl": vctrl, "frequency": frequency, "vreg": 1.25 * vctrl,
                       "current": 1e-3 * (1 + band * 0.1) * vctrl}
    codes = 4e-6 * 1.07 ** np.arange(16) * scale
    up = np.repeat(codes[:, None], 3, axis=1)
    return {"vdd": vdd, "temp": 27.0, "taps": np.array([chain.tap_voltage(vdd, tap) for tap in range(32)]),
            "filter": {"resistance": 9e3, "c1": 70e-12, "c2": 1.4e-12},
            "pump": {"vctrl": np.array([0.36, 0.6, 0.84]), "up": up, "down": up.copy()}, "delay": 150e-12,
            "bands": table}


def plant_blocks(unit_scale=1.0, order=None):
    """The logic bench's typical plant as measured blocks, its curves sampled at every tap."""
    plant = Plant(unit_scale=unit_scale)
    vctrl = np.array([plant.tap_voltage(tap) for tap in range(32)])
    table = {band: {"vctrl": vctrl, "frequency": np.array([plant.ring_hz(band, v) for v in vctrl]),
                    "vreg": 1.25 * vctrl, "current": 1e-3 * vctrl} for band in range(8)}
    # order maps a code on the trim pins to the code the pump's stages see
    order = order or (lambda code: code)
    currents = np.array([plant.pump_amps(order(code)) for code in range(16)])
    up = np.repeat(currents[:, None], 2, axis=1)
    return {"vdd": plant.vdd, "temp": 27.0, "taps": vctrl, "delay": 150e-12, "bands": table,
            "filter": {"resistance": plant.r, "c1": plant.c1, "c2": plant.c2},
            "pump": {"vctrl": np.array([0.0, plant.vdd]), "up": up, "down": up.copy()}}


def reversed_bits(code):
    return int(f"{code:04b}"[::-1], 2)


def test_controller_constants_are_read():
    assert calibration.LOGIC["TRIAL_CODE"] == 8
    assert calibration.SCAN_TAPS == (12, 16, 20)
    assert calibration.LOGIC["bounds"][0] == 555 and calibration.LOGIC["bounds"][-1] == 1760


def test_garbled_controller_source_fails(tmp_path):
    with pytest.raises(ModelError):
        calibration.controller_constants(tmp_path / "controller.sv")
    text = calibration.CONTROLLER.read_text()
    garbled = tmp_path / "garbled.sv"
    garbled.write_text(text.replace("5'd7:  trim_bound = 11'd920;", "5'd7:  trim_bound = 11'd9;"))
    with pytest.raises(ModelError):
        calibration.controller_constants(garbled)
    garbled.write_text(text.replace("parameter int TRIAL_CODE = 8", "parameter int TRIAL = 8"))
    with pytest.raises(ModelError):
        calibration.controller_constants(garbled)


def test_search_prefers_the_tap_nearest_mid_string():
    # band 1 meets 32 * 8 = 256 counts at T16 exactly, band 0 at T20 and band 2 at T12
    counts = [[216, 236, 256], [236, 256, 276], [256, 276, 296]] + [[400, 420, 440]] * 5
    assert calibration.search(counts, 256) == (1, 16)
    # no pair within half a tap step inside the lock window: the smallest error over the string
    assert calibration.search([[100, 104, 108]] * 8, 256)[1] == 31


@pytest.mark.parametrize("unit_scale, codes", [(1.0, {7, 8}), (0.68, {13, 14}), (1.57, {1, 2})])
def test_calibration_matches_the_logic_bench(unit_scale, codes):
    # the logic bench's trims on its typical plant, where a count's window phase can move a code by one
    stored, faults = calibration.calibrate(plant_blocks(unit_scale))
    assert not faults
    assert all(min(codes) - 1 <= setting["trim"] <= max(codes) + 1 for setting in stored.values())
    data = plant_blocks(unit_scale)
    for ratio, setting in stored.items():
        found = float(calibration.curves(data)[setting["band"]](data["taps"][setting["tap"]]))
        assert abs(found / (calibration.FREF * ratio) - 1) < 0.03
        assert 12 <= setting["tap"] <= 20


def test_reversed_trim_bits_give_a_wrong_current():
    right, _ = calibration.calibrate(plant_blocks())
    wrong, faults = calibration.calibrate(plant_blocks(order=reversed_bits))
    assert len(wrong) >= 5
    assert all("span" in text for text in faults.values())
    plant = Plant()
    for ratio in wrong:
        asked = right[ratio]["asked"]
        assert abs(math.log(plant.pump_amps(right[ratio]["trim"]) / asked)) < 0.05
        # the trial code runs at 14/13 of code 0 instead of 16/9, so a larger code is asked for
        assert wrong[ratio]["trim"] > right[ratio]["trim"]
        assert plant.pump_amps(reversed_bits(wrong[ratio]["trim"])) / asked > 1.4


@pytest.mark.parametrize("unit_scale", [0.4, 2.5])
def test_current_beyond_the_span_fails_every_ratio(unit_scale):
    stored, faults = calibration.calibrate(plant_blocks(unit_scale))
    assert not stored
    assert all("span" in text for text in faults.values())


def test_slow_ring_fails_the_limit_check():
    # band 7 at T31 scaled to 3 % under 600 MHz, as in the logic bench's failure case
    data = plant_blocks()
    scale = 0.97 * 600e6 / data["bands"][7]["frequency"][-1]
    for band in data["bands"].values():
        band["frequency"] = band["frequency"] * scale
    stored, faults = calibration.calibrate(data)
    assert "limit" in faults[12]
    assert 6 in stored


def test_charge_holds_its_charge():
    data = measured_blocks()
    current = data["pump"]["up"][8, 0]
    duration = calibration.LOGIC["CHARGE_CYCLES"] / calibration.FREF
    expected = 0.6 + current * duration / (70e-12 + 1.4e-12)
    assert calibration.charge(data, 0.6, 8, duration) == pytest.approx(expected, rel=1e-3)


def test_garbled_pump_data_fails():
    vctrl = np.linspace(0.4, 0.9, 5)
    good = np.full((16, 5), 5e-6)
    blocks.check_pump(vctrl, good, good)
    with pytest.raises(blocks.measure.MeasurementError):
        blocks.check_pump(vctrl, good[:15], good[:15])
    bad = good.copy()
    bad[3, 2] = np.nan
    with pytest.raises(blocks.measure.MeasurementError):
        blocks.check_pump(vctrl, bad, good)
    bad[3, 2] = -1e-6
    with pytest.raises(blocks.measure.MeasurementError):
        blocks.check_pump(vctrl, good, bad)


def test_agreement_error():
    measured = np.array([2e-9, 1.5e-9, 1e-9, 0.5e-9])
    assert agreement.error_pct(measured, measured * 1.0) == 0
    assert agreement.error_pct(measured, measured + np.array([0, 0.1e-9, -0.3e-9, 0])) == pytest.approx(15)
    assert agreement.error_pct(-measured, -measured + np.array([0, 0.4e-9, 0, 0])) == pytest.approx(20)
    with pytest.raises(ModelError):
        agreement.error_pct(measured, measured[:2])
    with pytest.raises(ModelError):
        agreement.error_pct(np.array([2e-9, np.nan]), measured)


def test_missing_settling_waveform_fails(tmp_path):
    with pytest.raises(ModelError):
        agreement.settling_run(tmp_path / "settling.data", 0.6)



def test_kick_sensitivity_recovers_steps_and_sign():
    period = 1e-9
    # the reference run drifts, and the kick run drifts with it
    reference = np.cumsum(np.full(200, period) * (1 + 1e-3 * np.linspace(0, 1, 200)))
    kicks = 10.3e-9 + np.arange(20) * 8e-9 + np.arange(20) / 20 * period
    steps = 1e13 * np.sin(2 * np.pi * np.arange(20) / 20) + 3e12
    charge = 20e-15
    kicked = reference.copy()
    for kick, step in zip(kicks, steps):
        # an advance of the phase brings later edges earlier
        kicked = kicked - (reference > kick) * step * charge / (2 * np.pi) * period
    phases, found, found_period = jitter.sensitivity(reference, kicked, kicks, charge, 1.5)
    assert found_period == pytest.approx(period, rel=2e-3, abs=0)
    assert found == pytest.approx(steps, rel=5e-3, abs=1e10)
    assert np.all((phases >= 0) & (phases < 1))


def test_kick_sensitivity_fails_without_edges():
    edges = np.arange(10) * 1e-9
    with pytest.raises(ModelError):
        jitter.sensitivity(edges, edges, np.array([3e-9, 6e-9]), 20e-15, 1.5)
    with pytest.raises(ModelError):
        jitter.sensitivity(edges, edges[:5], np.array([3e-9, 6e-9]), 20e-15, 1.5)


def test_integrated_jitter_closed_form():
    frequency = np.logspace(3, 10, 71)
    level = 1e-2
    phase_noise = level / frequency ** 2
    expected = math.sqrt(level * (1 / jitter.BAND[0] - 1 / jitter.BAND[1])) / (2 * math.pi * 600e6)
    assert jitter.integrated(frequency, phase_noise, 600e6) == pytest.approx(expected, rel=0.005, abs=0)
    with pytest.raises(ModelError):
        jitter.integrated(frequency[frequency < 1e6], phase_noise[frequency < 1e6], 600e6)
    with pytest.raises(ModelError):
        jitter.integrated(frequency, np.full(frequency.size, np.nan), 600e6)


def test_ring_phase_noise_counts_flicker_by_the_isf_mean():
    frequency = np.logspace(3, 10, 71)
    cycle = (np.arange(8) + 0.5) / 8
    white = np.full((8, frequency.size), 1e-24)
    flat = jitter.ring_phase_noise(frequency, white, cycle, (cycle, np.full(8, 2e13)), 1)
    assert flat == pytest.approx(4e26 * 1e-24 / (2 * np.pi * frequency) ** 2, rel=1e-9, abs=0)
    # flicker on an ISF of zero mean reaches the phase only through its white part
    flicker = white + 1e-18 / frequency
    isf = (cycle, 2e13 * np.sin(2 * np.pi * cycle))
    odd = jitter.ring_phase_noise(frequency, flicker, cycle, isf, 1)
    # the white level is read at 1 GHz, where the flicker adds 0.1 %
    assert odd == pytest.approx(jitter.ring_phase_noise(frequency, white, cycle, isf, 1), rel=2e-3, abs=0)
    even = jitter.ring_phase_noise(frequency, flicker, cycle, (cycle, np.full(8, 2e13)), 1)
    assert even[0] > 100 * flat[0]
    three = jitter.ring_phase_noise(frequency, white, cycle, (cycle, np.full(8, 2e13)), 3)
    assert three == pytest.approx(3 * flat, rel=1e-9, abs=0)


def test_vco_noise_is_suppressed_inside_the_loop():
    loop = sampled_loop()
    frequency = np.logspace(4, math.log10(25e6), 50)
    terms = jitter.output_terms(loop, frequency, {"ring": ("ring", np.ones(frequency.size)),
                                                  "resistor": ("vctrl", np.ones(frequency.size))})
    assert terms["ring"][0] < 1e-3
    assert terms["ring"][-1] == pytest.approx(1, rel=0.25)
    with pytest.raises(ModelError):
        jitter.output_terms(loop, frequency, {"x": ("other", np.ones(frequency.size))})


def test_failed_ratio_keeps_the_reset_codes():
    stored, faults = calibration.calibrate(plant_blocks(2.5))
    codes = calibration.kept(stored, faults)
    assert list(codes) == list(calibration.RATIOS)
    assert all((setting["band"], setting["tap"], setting["trim"]) == (4, 16, 8) for setting in codes.values())


def test_trim_spare_measures_both_edges():
    bounds = [100 + 12.5 * step for step in range(17)]
    low, high = calibration.trim_spare(200 * 40, 40, bounds)
    assert low == pytest.approx(1.0)
    assert high == pytest.approx(0.5)
    low, high = calibration.trim_spare(50 * 40, 40, bounds)
    assert low == pytest.approx(-0.5)
    assert high == pytest.approx(5.0)


def test_trim_spare_without_rise_is_outside():
    low, high = calibration.trim_spare(8000, 0, [100 + step for step in range(17)])
    assert low == math.inf and high == -math.inf


def exponential_blocks(up=9e-6, down=7e-6, relative=3.0):
    """Measured blocks with one exponential band, flat pump currents and a plain filter."""
    data = measured_blocks()
    for band in data["bands"].values():
        band["frequency"] = 600e6 * np.exp(relative * (band["vctrl"] - 0.6))
    data["pump"]["up"] = np.full((16, 3), up)
    data["pump"]["down"] = np.full((16, 3), down)
    return data


def test_locked_loop_takes_the_blocks_at_the_lock_point():
    data = exponential_blocks()
    setting = {"band": 3, "tap": 16, "trim": 5}
    loop, lock = calibration.locked_loop(data, RATIO, setting, 30e6)
    assert lock == pytest.approx(0.6, abs=1e-9)
    assert (loop.icp_up, loop.icp_down) == pytest.approx((9e-6, 7e-6), rel=1e-6, abs=0)
    assert (loop.resistance, loop.c1, loop.c2) == pytest.approx((9e3, 70e-12, 1.4e-12), rel=1e-6, abs=0)
    assert loop.kvco == pytest.approx(3.0 * 600e6, rel=1e-4)
    omega = math.sqrt(8e-6 * 3.0 * 600e6 / (RATIO * 70e-12))
    assert math.sqrt((loop.icp_up + loop.icp_down) / 2 * loop.kvco / (loop.ratio * loop.c1)) == pytest.approx(omega)
    assert loop.resistance * loop.c1 * omega / 2 == pytest.approx(9e3 * 70e-12 * omega / 2)


@pytest.mark.parametrize("resistance", [3e3, 9e3])
def test_open_loop_gain_matches_closed_form(resistance):
    # L(s) = Icp Kvco (1 + s R C1) / (s^2 N C1) for the continuous loop
    loop = continuous_loop(resistance)
    frequencies = np.logspace(4, 7.5, 36)
    gain, _ = responses(loop, frequencies)
    s = 2j * math.pi * frequencies
    expected = ICP * KVCO * (1 + s * resistance * C1) / (s ** 2 * RATIO * C1)
    assert np.max(np.abs(gain / expected - 1)) < 0.01
    # the loop crosses unity gain near 2 zeta omega_n for a large zeta
    omega = 2 * math.pi * natural()
    crossing = frequencies[np.argmin(np.abs(np.abs(gain) - 1))] * 2 * math.pi
    zeta = resistance * C1 * omega / 2
    if zeta > 1.5:
        assert crossing == pytest.approx(2 * zeta * omega, rel=0.15)


def second_order_integrals(loop):
    """Integrals over all frequency (Hz) of w^2/|D|^2 and 1/|D|^2, D = wn^2 - w^2 + 2j zeta wn w."""
    omega = math.sqrt(loop.icp_up * loop.kvco / (loop.ratio * loop.c1))
    zeta = loop.resistance * loop.c1 * omega / 2
    return omega, zeta, 1 / (8 * zeta * omega), 1 / (8 * zeta * omega ** 3)


@pytest.mark.parametrize("kind", ["ring", "vctrl", "current", "vreg"])
def test_jitter_transfer_of_a_white_source(kind):
    loop = continuous_loop(9e3)
    omega, zeta, square, flat = second_order_integrals(loop)
    frequency = np.logspace(0, 11, 4000)
    level = 1e-16
    if kind == "ring":
        # white frequency noise: phase noise level/f^2, high-passed by the loop
        power = level / frequency ** 2
        expected = level * (2 * math.pi) ** 2 * square
        terms = jitter.output_terms(loop, frequency, {"x": ("ring", power)})
    elif kind == "vctrl":
        power = np.full(frequency.size, level)
        expected = level * (2 * math.pi * KVCO) ** 2 * square
        terms = jitter.output_terms(loop, frequency, {"x": ("vctrl", power)})
    elif kind == "current":
        power = np.full(frequency.size, level * 1e-12)
        expected = level * 1e-12 * (2 * math.pi * KVCO / C1) ** 2 * (flat + (9e3 * C1) ** 2 * square)
        terms = jitter.output_terms(loop, frequency, {"x": ("current", power)})
    else:
        power = np.full(frequency.size, level)
        expected = level * (2 * math.pi * KVCO / 1.25) ** 2 * square
        terms = jitter.output_terms(loop, frequency, {"x": ("vreg", power, 1.25)})
    assert np.trapezoid(terms["x"], frequency) == pytest.approx(expected, rel=0.02, abs=0)


def step_settling(loop, step, lock_ps=100.0):
    """Last time the second-order loop's phase error from a step of step seconds lies at lock_ps or more."""
    omega = math.sqrt((loop.icp_up + loop.icp_down) / 2 * loop.kvco / (loop.ratio * loop.c1))
    zeta = loop.resistance * loop.c1 * omega / 2
    times = np.linspace(0, 10e-6, 200001)
    _, error = control.step_response(control.tf([1, 0, 0], [1, 2 * zeta * omega, omega ** 2]), times)
    outside = np.nonzero(np.abs(step * error) >= lock_ps * 1e-12)[0]
    return float(times[outside[-1]])


@pytest.mark.parametrize("step", [2e-9, -2e-9])
def test_relock_follows_the_pump_current(step):
    # a slow loop (fn near 0.1 MHz) keeps the proportional kick to a few percent, so it stays linear
    curve = line_curve()
    lock = curve.inverse(600e6)
    times = []
    for icp in (0.15e-6, 0.3e-6):
        loop = sampled_loop(kvco=curve.gain(lock), icp_up=icp, icp_down=icp, resistance=45e3, c2=C1 / 1000,
                            pole=None, delay=0.0, curve=curve)
        result = relock(loop, curve, (lock, lock), initial_error=step, hold=60)
        # the detector first compares one reference period after closure
        assert result["relock"] == pytest.approx(step_settling(loop, step) + 20e-9, abs=40e-9)
        times.append(result["relock"])
    assert times[1] < 0.7 * times[0]


def test_relock_reports_the_last_entry_under_the_limit():
    # a light damping lets the error cross through 100 ps and come back out
    curve = line_curve()
    lock = curve.inverse(600e6)
    loop = sampled_loop(kvco=curve.gain(lock), resistance=1.5e3, c2=C1 / 1000, pole=None, delay=0.0, curve=curve)
    result = relock(loop, curve, (lock, lock), initial_error=2e-9, preset_time=0.44e-6, hold=20)
    times = np.array([when for when, _ in result["errors"]])
    errors = np.abs([error for _, error in result["errors"]])
    bad = errors >= 100e-12
    last_bad = times[bad][-1]
    dip = np.nonzero(~bad & (times < last_bad))[0]
    assert dip.size and np.count_nonzero(bad[dip[0]:]) > 0
    assert result["relock"] == pytest.approx(0.44e-6 + times[times > last_bad][0])
    assert np.all(errors[times > last_bad] < 100e-12)


def test_restart_delays_the_first_feedback_edge():
    curve = line_curve()
    lock = curve.inverse(600e6)
    loop = sampled_loop(kvco=curve.gain(lock), curve=curve, delay=0.0)
    prompt = relock(loop, curve, (lock,) * 3)
    late = relock(loop, curve, (lock,) * 3, restart=1 / 600e6)
    assert late["errors"][0][1] - prompt["errors"][0][1] == pytest.approx(1 / 600e6, rel=0.02, abs=0)
    with pytest.raises(ModelError):
        relock(loop, curve, (lock,) * 3, restart=25e-9)


def test_trim_charge_lasts_exactly_the_charge_cycles():
    data = exponential_blocks(up=6e-6, down=6e-6)
    setting = calibration.calibrate_ratio(data, RATIO)
    low = 0 if setting["tap"] < 2 else setting["tap"] - 2
    expected = data["taps"][low] + 6e-6 * calibration.LOGIC["CHARGE_CYCLES"] / calibration.FREF / (70e-12 + 1.4e-12)
    assert setting["charged"] == pytest.approx(expected, abs=1e-5)


def test_weight_is_the_ratio_of_gains_per_tap():
    # d_r / N_r against d_j / N_j, in sixteenths, rounded half up and saturating
    assert calibration.weight(12, 80, 6, 40) == 16
    assert calibration.weight(6, 40, 12, 120) == 24
    assert calibration.weight(9, 60, 6, 45) == 18
    assert calibration.weight(12, 10, 6, 200) == 63
    assert calibration.weight(8, 0, 6, 40) == 16
    assert calibration.weight(12, 90, 6, 0) == 0
    # 16 * 7 * 5 / (6 * 32) = 2.917, and 16 * 6 * 3 / (8 * 36) = 1.0
    assert calibration.weight(7, 32, 6, 5) == 3
    assert calibration.weight(6, 36, 8, 3) == 1


def tracking_blocks(plate_tap, offset):
    """Blocks whose N = 6 band locks offset volts above plate_tap, and a stored ratio set for it."""
    data = measured_blocks()
    taps = data["taps"]
    lock = taps[plate_tap] + offset
    for band in data["bands"].values():
        band["frequency"] = 300e6 * np.exp(3.0 * (band["vctrl"] - lock))
    stored = {6: {"band": 0, "tap": 16, "trim": 8, "difference": 40},
              9: {"band": 0, "tap": 14, "trim": 8, "difference": 45},
              12: {"band": 0, "tap": 20, "trim": 8, "difference": 120},
              11: {"band": 0, "tap": 16, "trim": 8, "difference": 0, "kept": True}}
    return data, stored


def test_tracking_leaves_the_nearest_tap_and_scales_the_others():
    data, stored = tracking_blocks(19, 0.0)
    (placed,) = calibration.tracked_taps(data, stored, 6)
    # three moves up: N = 9 follows 16 * 9 * 40 / (6 * 45) = 21.3 -> 21 sixteenths a move, 63 in all
    # N = 12 follows 16 * 12 * 40 / (6 * 120) = 10.7 -> 11, 33 in all
    assert placed == {6: 19, 9: 14 + (63 + 8) // 16, 12: 20 + (33 + 8) // 16, 11: 16}
    data, stored = tracking_blocks(13, 0.0)
    (placed,) = calibration.tracked_taps(data, stored, 6)
    # three moves down: -63 and -33 sixteenths round to -4 and -2 taps
    assert placed == {6: 13, 9: 10, 12: 18, 11: 16}


def test_tracking_near_a_half_step_may_leave_either_tap():
    step = float(measured_blocks()["taps"][20] - measured_blocks()["taps"][19])
    data, stored = tracking_blocks(19, step / 2 - calibration.COMPARATOR_OFFSET_V / 2)
    assert [placed[6] for placed in calibration.tracked_taps(data, stored, 6)] == [19, 20]
    data, stored = tracking_blocks(19, step / 2 - calibration.COMPARATOR_OFFSET_V - 0.2e-3)
    assert [placed[6] for placed in calibration.tracked_taps(data, stored, 6)] == [19]
    data, stored = tracking_blocks(19, -step / 2 + calibration.COMPARATOR_OFFSET_V / 2)
    assert [placed[6] for placed in calibration.tracked_taps(data, stored, 6)] == [18, 19]


def test_closure_follows_the_controller(tmp_path):
    text = calibration.CONTROLLER.read_text()
    preset = calibration.LOGIC["PRESET_CYCLES"]
    longer = tmp_path / "controller.sv"
    longer.write_text(text.replace(f"parameter int PRESET_CYCLES = {preset}", f"parameter int PRESET_CYCLES = {preset + 5}"))
    assert sequence.closure_cycles(longer) == sequence.closure_cycles() + 5
    with pytest.raises(ModelError):
        sequence.closure_cycles(tmp_path / "missing.sv")


@pytest.mark.parametrize("output, expected", [
    ("Warning: source stepping failed\nNote: Transient op finished successfully\nerror_mv = 1.78872\n", 1.78872e-3),
    ("error_mv = 1.2\nError: measure  end_error  find(AT) : out of interval\n", None),
    (" meas tran sample find error at=3e-07 failed!\nerror_mv = 0\n", None),
    ("settle_ns = 198\n", None),
    ("error_mv = nan\n", None),
])
def test_preset_residual_reads_the_deck(tmp_path, monkeypatch, output, expected):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    corner = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "dir": tmp_path}
    monkeypatch.setattr(blocks.spice, "write_spiceinit", lambda folder: None)
    monkeypatch.setattr(blocks.spice, "ngspice", lambda path: (output, 0, 1.0))
    if expected is None:
        with pytest.raises(blocks.measure.MeasurementError):
            blocks.preset_residual(corner)
    else:
        assert blocks.preset_residual(corner) == pytest.approx(expected, rel=1e-9, abs=0)
    deck = (tmp_path / "preset.sp").read_text()
    assert "tran 0.5n 2805n" in deck and "while index lt 3" in deck and "above_ok" not in deck
    assert "settle_ns" not in deck and "last_in" not in deck and "error_mv = max" in deck


def test_supply_end_moves_only_the_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.temp 27\n.param vdd=1.2\n")
    other = blocks.at_supply({"header": header, "dir": tmp_path, "vdd": 1.2, "temp": 27.0}, 1.14)
    assert other["vdd"] == 1.14 and other["temp"] == 27.0
    assert other["header"].read_text() == "* typical\n.temp 27\n.param vdd=1.14\n"
    header.write_text("* typical\n.temp 27\n")
    with pytest.raises(blocks.measure.MeasurementError):
        blocks.at_supply({"header": header, "dir": tmp_path, "vdd": 1.2, "temp": 27.0}, 1.14)

import numpy as np
import pytest

from reimon.measure import (MeasurementError, NoOscillation, average_power, correction_signs, crossings, edges,
                            frequency, paired_edges, period_errors, periods, phase_errors, window_charges, worst_abs)

VDD = 1.2
MID = 0.6
PS = 1e-12
NS = 1e-9


def square(time, rises, falls, low=0.0, high=VDD, edge=100 * PS):
    """Trapezoid wave whose ramps are centred on the given rise and fall times."""
    corners = []
    for rise in rises:
        corners += [(rise - edge / 2, low), (rise + edge / 2, high)]
    for fall in falls:
        corners += [(fall - edge / 2, high), (fall + edge / 2, low)]
    corners.sort()
    return np.interp(time, [point[0] for point in corners], [point[1] for point in corners])


def clock(first, period, high, count):
    rises = first + period * np.arange(count)
    return rises, rises + high


def grid(stop, step):
    return np.arange(0.0, stop + step / 2, step)


def raises_exactly(kind, function, *args, **kwargs):
    with pytest.raises(kind) as caught:
        function(*args, **kwargs)
    assert caught.type is kind


# sine and square references

def test_sine_crossings_rising_and_falling():
    f = 437e6
    offset = 0.3
    time = grid(20 / f, 1 / (50 * f))
    value = MID + 0.5 * np.sin(2 * np.pi * f * time - offset)
    first = offset / (2 * np.pi * f)
    rising = crossings(time, value, MID)
    falling = crossings(time, value, MID, rising=False)
    assert rising == pytest.approx(first + np.arange(20) / f, abs=0.1 * PS)
    assert falling == pytest.approx(first + (np.arange(20) + 0.5) / f, abs=0.1 * PS)


def test_unequal_high_and_low_times():
    rises, falls = clock(3 * NS, 20 * NS, 6 * NS, 6)
    time = grid(125 * NS, 10 * PS)
    value = square(time, rises, falls)
    rising = crossings(time, value, MID)
    falling = crossings(time, value, MID, rising=False)
    assert rising == pytest.approx(rises, abs=0.01 * PS)
    assert falling == pytest.approx(falls, abs=0.01 * PS)
    assert falling - rising == pytest.approx(np.full(6, 6 * NS), abs=0.01 * PS)
    assert rising[1:] - falling[:-1] == pytest.approx(np.full(5, 14 * NS), abs=0.01 * PS)


def test_level_off_centre_moves_rising_and_falling_apart():
    # a quarter-swing level meets a 100 ps ramp 25 ps before the rise midpoint and 25 ps after the fall midpoint
    rises, falls = clock(1 * NS, 2 * NS, 1 * NS, 4)
    time = grid(9 * NS, 5 * PS)
    value = square(time, rises, falls)
    assert crossings(time, value, 0.3) == pytest.approx(rises - 25 * PS, abs=0.01 * PS)
    assert crossings(time, value, 0.3, rising=False) == pytest.approx(falls + 25 * PS, abs=0.01 * PS)


def test_signal_starting_high_or_on_the_level_gives_no_edge_at_zero():
    time = grid(10 * NS, 10 * PS)
    starts_high = square(time, [3 * NS, 7 * NS], [1 * NS, 5 * NS])
    assert crossings(time, starts_high, MID) == pytest.approx([3 * NS, 7 * NS], abs=0.01 * PS)
    on_level = MID + 0.5 * np.sin(2 * np.pi * 250e6 * time)
    assert crossings(time, on_level, MID) == pytest.approx([4 * NS, 8 * NS], abs=0.1 * PS)


# ringing near the threshold

def ringing(time, rises, falls, dip):
    """Edges that stop at 20 mV past mid-swing, fall back to dip and then carry on."""
    times, values = [], []
    for rise in rises:
        times += [rise, rise + 40 * PS, rise + 60 * PS, rise + 100 * PS]
        values += [0.0, MID + 0.02, dip, VDD]
    for fall in falls:
        times += [fall, fall + 40 * PS, fall + 60 * PS, fall + 100 * PS]
        values += [VDD, MID - 0.02, VDD - dip, 0.0]
    order = np.argsort(times)
    return np.interp(time, np.array(times)[order], np.array(values)[order])


RING_RISES, RING_FALLS = clock(1 * NS, 2 * NS, 1 * NS, 5)
RING_TIME = grid(11 * NS, 2 * PS)
FIRST = 40 * PS * MID / (MID + 0.02)


def second_crossing(dip):
    return 60 * PS + 40 * PS * (MID - dip) / (VDD - dip)


def test_ringing_without_hysteresis_counts_every_crossing():
    # the bounce of a falling edge crosses mid-swing upwards 50 ps after the fall starts
    value = ringing(RING_TIME, RING_RISES, RING_FALLS, 0.58)
    expected = np.sort(np.concatenate([RING_RISES + FIRST, RING_RISES + second_crossing(0.58), RING_FALLS + 50 * PS]))
    assert crossings(RING_TIME, value, MID) == pytest.approx(expected, abs=0.01 * PS)
    assert crossings(RING_TIME, value, MID, rising=False).size == 15


def test_hysteresis_keeps_the_first_crossing_only():
    value = ringing(RING_TIME, RING_RISES, RING_FALLS, 0.58)
    rising = crossings(RING_TIME, value, MID, hysteresis=0.05)
    falling = crossings(RING_TIME, value, MID, rising=False, hysteresis=0.05)
    assert rising == pytest.approx(RING_RISES + FIRST, abs=0.01 * PS)
    assert falling == pytest.approx(RING_FALLS + FIRST, abs=0.01 * PS)


def test_ringing_deeper_than_hysteresis_still_counts():
    value = ringing(RING_TIME, RING_RISES, RING_FALLS, 0.50)
    assert crossings(RING_TIME, value, MID, hysteresis=0.05).size == 10
    assert crossings(RING_TIME, value, MID, hysteresis=0.15) == pytest.approx(RING_RISES + FIRST, abs=0.01 * PS)


def test_frequency_through_ringing_needs_hysteresis():
    value = ringing(RING_TIME, RING_RISES, RING_FALLS, 0.58)
    assert frequency(RING_TIME, value, MID, hysteresis=0.05) == pytest.approx(500e6, rel=1e-9)
    assert frequency(RING_TIME, value, MID) > 1.5 * 500e6


# edges, frequency and periods

def test_edges_window_and_minimum():
    rises, falls = clock(1 * NS, 2 * NS, 1 * NS, 8)
    time = grid(17 * NS, 10 * PS)
    value = square(time, rises, falls)
    assert edges(time, value, MID, start=4 * NS, stop=12 * NS) == pytest.approx(rises[2:6], abs=0.01 * PS)
    assert edges(time, value, MID, rising=False) == pytest.approx(falls, abs=0.01 * PS)
    raises_exactly(NoOscillation, edges, time, value, MID, start=10 * NS, stop=14 * NS)
    assert edges(time, value, MID, start=10 * NS, stop=14 * NS, minimum=2).size == 2


def test_frequency_of_sine():
    f = 437e6
    time = grid(30 / f, 1 / (50 * f))
    value = MID + 0.5 * np.sin(2 * np.pi * f * time - 1.0)
    assert frequency(time, value, MID) == pytest.approx(f, rel=1e-6)


def test_frequency_of_unequal_square():
    rises, falls = clock(3 * NS, 20 * NS, 6 * NS, 6)
    time = grid(125 * NS, 10 * PS)
    assert frequency(time, square(time, rises, falls), MID) == pytest.approx(50e6, rel=1e-9)


def test_frequency_window_picks_its_own_segment():
    # phase-continuous step from 300 MHz to 500 MHz at 20 ns
    step = 20 * NS
    time = grid(40 * NS, 20 * PS)
    phase = 2 * np.pi * np.where(time < step, 300e6 * time, 300e6 * step + 500e6 * (time - step))
    value = MID + 0.5 * np.sin(phase - 1.0)
    assert frequency(time, value, MID, stop=step) == pytest.approx(300e6, rel=1e-6)
    assert frequency(time, value, MID, start=step) == pytest.approx(500e6, rel=1e-6)


def test_periods_keep_their_order():
    lengths = np.array([2, 3, 2, 3, 2, 3]) * NS
    rises = 1 * NS + np.concatenate([[0.0], np.cumsum(lengths)])
    time = grid(17 * NS, 10 * PS)
    value = square(time, rises, rises + 1 * NS)
    assert periods(time, value, MID) == pytest.approx(lengths, abs=0.01 * PS)
    assert periods(time, value, MID, start=2 * NS) == pytest.approx(lengths[1:], abs=0.01 * PS)


# phase errors

REF_RISES, REF_FALLS = clock(5 * NS, 20 * NS, 10 * NS, 8)
PHASE_TIME = grid(165 * NS, 10 * PS)
REFERENCE = square(PHASE_TIME, REF_RISES, REF_FALLS)


def feedback(errors, keep=None):
    # a shorter high time than the reference, so a falling edge used by mistake shows
    rises = REF_RISES + errors
    falls = rises + 5 * NS
    if keep is not None:
        rises, falls = rises[keep], falls[keep]
    return square(PHASE_TIME, rises, falls)


@pytest.mark.parametrize("delay", [300 * PS, -250 * PS, 12 * NS])
def test_phase_error_sign_follows_feedback(delay):
    # nearest-edge pairing would read 12 ns late as 8 ns early
    errors = phase_errors(PHASE_TIME, REFERENCE, feedback(np.full(8, delay)), MID, start=0.0)
    assert errors == pytest.approx(np.full(8, delay), abs=0.01 * PS)


def test_phase_errors_edge_by_edge():
    wanted = np.array([100, -200, 50, 0, -300, 400, -50, 150]) * PS
    errors = phase_errors(PHASE_TIME, REFERENCE, feedback(wanted), MID, 0.0)
    assert errors == pytest.approx(wanted, abs=0.01 * PS)
    windowed = phase_errors(PHASE_TIME, REFERENCE, feedback(wanted), MID, start=40 * NS, stop=110 * NS)
    assert windowed == pytest.approx(wanted[2:6], abs=0.01 * PS)


def test_paired_edges_are_the_edges_phase_errors_subtracts():
    value = feedback(np.full(8, 12 * NS))
    ref_edges, fb_edges = paired_edges(PHASE_TIME, REFERENCE, value, MID, start=0.0, stop=150 * NS)
    # the eighth feedback edge, at 157 ns, lies after stop
    assert ref_edges == pytest.approx(REF_RISES[:7], abs=0.01 * PS)
    assert fb_edges == pytest.approx(REF_RISES[:7] + 12 * NS, abs=0.01 * PS)
    errors = phase_errors(PHASE_TIME, REFERENCE, value, MID, start=0.0, stop=150 * NS)
    assert errors == pytest.approx(fb_edges - ref_edges, abs=0.01 * PS)


def test_phase_errors_pass_hysteresis_on():
    # the feedback bounces deeper than the reference, so without hysteresis the extra crossings pair unevenly
    reference = ringing(RING_TIME, RING_RISES, RING_FALLS, 0.58)
    late = ringing(RING_TIME, RING_RISES + 300 * PS, RING_FALLS + 300 * PS, 0.50)
    errors = phase_errors(RING_TIME, reference, late, MID, start=0.0, hysteresis=0.15)
    assert errors == pytest.approx(np.full(5, 300 * PS), abs=0.01 * PS)
    assert np.ptp(phase_errors(RING_TIME, reference, late, MID, start=0.0)) > 1 * PS


@pytest.mark.parametrize("delay, release", [(-250 * PS, 4.9 * NS), (300 * PS, 5.1 * NS)])
def test_release_between_feedback_and_reference_edge(delay, release):
    # the edge that came before the release is not seen, so each pair spans most of a period
    errors = phase_errors(PHASE_TIME, REFERENCE, feedback(np.full(8, delay)), MID, start=release)
    expected = 20 * NS + delay if delay < 0 else delay - 20 * NS
    assert errors == pytest.approx(np.full(7, expected), abs=0.01 * PS)


@pytest.mark.parametrize("missing", [0, 3, 7])
def test_missing_feedback_edge_slips_a_whole_period(missing):
    keep = np.arange(8) != missing
    value = feedback(np.full(8, 300 * PS), keep)
    errors = phase_errors(PHASE_TIME, REFERENCE, value, MID, start=0.0)
    expected = 300 * PS + np.where(np.arange(7) >= missing, 20 * NS, 0.0)
    assert errors == pytest.approx(expected, abs=0.01 * PS)
    # a slip between two pairs is one feedback period twice as long
    slips = 1 if 0 < missing < 7 else 0
    assert period_errors(*paired_edges(PHASE_TIME, REFERENCE, value, MID, start=0.0)) == slips


def test_phase_errors_need_edges():
    flat = np.zeros_like(PHASE_TIME)
    raises_exactly(NoOscillation, phase_errors, PHASE_TIME, REFERENCE, flat, MID, 0.0)
    raises_exactly(NoOscillation, phase_errors, PHASE_TIME, flat, REFERENCE, MID, 0.0)
    raises_exactly(NoOscillation, phase_errors, PHASE_TIME, REFERENCE, REFERENCE, MID, start=140 * NS)
    single = feedback(np.zeros(8), keep=[0, 1])
    raises_exactly(NoOscillation, paired_edges, PHASE_TIME, REFERENCE, single, MID, start=10 * NS)
    raises_exactly(MeasurementError, phase_errors, PHASE_TIME, REFERENCE, REFERENCE[:-1], MID, 0.0)
    broken = REFERENCE.copy()
    broken[100] = np.nan
    raises_exactly(MeasurementError, phase_errors, PHASE_TIME, REFERENCE, broken, MID, 0.0)


@pytest.mark.parametrize("start, stop", [(None, None), (np.nan, None), ("late", None), ([0.0, 1.0], None),
                                         (0.0, np.nan)])
def test_phase_errors_need_a_release_time(start, stop):
    raises_exactly(MeasurementError, phase_errors, PHASE_TIME, REFERENCE, REFERENCE, MID, start, stop)
    raises_exactly(MeasurementError, paired_edges, PHASE_TIME, REFERENCE, REFERENCE, MID, start, stop)
    with pytest.raises(TypeError):
        phase_errors(PHASE_TIME, REFERENCE, REFERENCE, MID)


# period errors

PAIRED = 5 * NS + 20 * NS * np.arange(8)


def stretched(cycle, fraction):
    # lengthens one period and moves every later edge with it
    return PAIRED + 300 * PS + np.where(np.arange(8) > cycle, fraction * 20 * NS, 0.0)


@pytest.mark.parametrize("fraction, count", [(0.015, 1), (-0.015, 1), (0.005, 0), (-0.005, 0)])
@pytest.mark.parametrize("cycle", [0, 3, 6])
def test_period_errors_count_one_odd_period(cycle, fraction, count):
    assert period_errors(PAIRED, stretched(cycle, fraction)) == count
    assert period_errors(stretched(cycle, fraction), PAIRED) == count


def test_period_errors_tolerance():
    fb_edges = stretched(3, 0.015)
    assert period_errors(PAIRED, fb_edges, tolerance=0.02) == 0
    assert period_errors(PAIRED, fb_edges, tolerance=0.01) == 1
    assert period_errors(PAIRED, fb_edges, tolerance=0.014) == 1
    assert period_errors(PAIRED, fb_edges, tolerance=0.016) == 0


def test_period_errors_compare_cycle_by_cycle():
    # a reference alternating 20 ns and 21 ns, followed exactly, then one edge moved late
    ref_edges = 5 * NS + np.concatenate([[0.0], np.cumsum(np.tile([20, 21], 4) * NS)])
    assert period_errors(ref_edges, ref_edges - 250 * PS) == 0
    moved = ref_edges.copy()
    moved[4] += 300 * PS
    assert period_errors(ref_edges, moved) == 2
    assert period_errors(ref_edges, np.concatenate([[0.0], np.cumsum(np.full(8, 20.5 * NS))]) + 5 * NS) == 8


@pytest.mark.parametrize("ref_edges, fb_edges", [
    (PAIRED, PAIRED[:-1]), (PAIRED[:-1], PAIRED), (PAIRED[:1], PAIRED[:1]), ([], []),
    (PAIRED, PAIRED[::-1]), (PAIRED[::-1], PAIRED), (PAIRED, np.where(np.arange(8) == 4, PAIRED[3], PAIRED)),
    (PAIRED, np.where(np.arange(8) == 4, np.nan, PAIRED)), (np.where(np.arange(8) == 0, -np.inf, PAIRED), PAIRED),
    (np.stack([PAIRED, PAIRED]), np.stack([PAIRED, PAIRED])), (PAIRED, ["late"] * 8)])
def test_period_errors_refuse_bad_edges(ref_edges, fb_edges):
    raises_exactly(MeasurementError, period_errors, ref_edges, fb_edges)


@pytest.mark.parametrize("tolerance", [-0.01, np.nan, np.inf, [0.01, 0.02], "tight"])
def test_period_errors_refuse_bad_tolerance(tolerance):
    raises_exactly(MeasurementError, period_errors, PAIRED, PAIRED, tolerance)


# window charges

CHARGE_TIME = grid(10 * NS, 10 * PS)
# 8 uA for 500 ps from 2 ns, and -8 uA for 500 ps from 6 ns
PULSES = (square(CHARGE_TIME, [2 * NS], [2.5 * NS], high=8e-6, edge=20 * PS)
          - square(CHARGE_TIME, [6 * NS], [6.5 * NS], high=8e-6, edge=20 * PS))
FC = 1e-15


def test_window_charges_of_rectangular_pulses():
    centres = [2.25 * NS, 6.25 * NS, 4.25 * NS, 2.25 * NS, 2.5 * NS, 6.0 * NS]
    half_widths = [1 * NS, 1 * NS, 1 * NS, 125 * PS, 100 * PS, 100 * PS]
    expected = [4 * FC, -4 * FC, 0.0, 2 * FC, 0.8 * FC, -0.8 * FC]
    for centre, half_width, charge in zip(centres, half_widths, expected):
        assert window_charges(CHARGE_TIME, PULSES, [centre], half_width) == pytest.approx([charge], abs=1e-6 * FC)


def test_window_charges_keep_their_order():
    charges = window_charges(CHARGE_TIME, PULSES, [6.25 * NS, 2.25 * NS, 4.25 * NS], 500 * PS)
    assert charges == pytest.approx([-4 * FC, 4 * FC, 0.0], abs=1e-6 * FC)
    # windows edging onto a pulse, ends between samples
    charges = window_charges(CHARGE_TIME, PULSES, [1.705 * NS, 6.885 * NS], 0.5 * NS)
    assert charges == pytest.approx([8e-6 * 205 * PS, -8e-6 * 115 * PS], abs=1e-6 * FC)


@pytest.mark.parametrize("centres, half_width", [
    ([0.5 * NS], 1 * NS), ([9.5 * NS], 1 * NS), ([2 * NS, 9.5 * NS], 1 * NS), ([2 * NS], 0.0), ([2 * NS], -1 * NS),
    ([2 * NS], np.nan), ([2 * NS], np.inf), ([2 * NS], [1 * NS, 2 * NS]), ([2.005 * NS], 3 * PS),
    ([CHARGE_TIME[200]], 3 * PS), ([np.nan], 1 * NS),
    ([], 1 * NS), (2 * NS, 1 * NS), ([[2 * NS]], 1 * NS), (["x"], 1 * NS)])
def test_window_charges_refuse_bad_windows(centres, half_width):
    raises_exactly(MeasurementError, window_charges, CHARGE_TIME, PULSES, centres, half_width)


def test_window_charges_refuse_bad_waveforms():
    holed = PULSES.copy()
    holed[210] = np.nan
    raises_exactly(MeasurementError, window_charges, CHARGE_TIME, holed, [5 * NS], 1 * NS)
    raises_exactly(MeasurementError, window_charges, CHARGE_TIME, PULSES[:-1], [5 * NS], 1 * NS)
    raises_exactly(MeasurementError, window_charges, CHARGE_TIME[::-1], PULSES, [5 * NS], 1 * NS)


# correction signs

@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4, 5, 6], [6, 5, 4, 3, 2, 1, 0], [3, 0, 6, 1, 5, 2, 4]])
def test_correction_signs_count_judged_and_wrong(order):
    # late and pushed up, early and pushed down, late and pushed down, early with no charge,
    # then below, at and just above the threshold
    errors = np.array([300, -200, 150, -120, 40, -50, 60]) * PS
    charges = np.array([2, -1, -3, 0, -1, 1, 1]) * FC
    assert correction_signs(errors[order], charges[order], 50 * PS) == (5, 2)
    assert correction_signs(errors[order], -charges[order], 50 * PS) == (5, 4)
    assert correction_signs(errors[order], charges[order], 200 * PS) == (1, 0)
    assert correction_signs(errors[order], charges[order], 0.0) == (7, 4)


@pytest.mark.parametrize("errors, charges, threshold", [
    ([1 * PS, 2 * PS], [1 * FC], 0.0), ([1 * PS], [1 * FC, 2 * FC], 0.0), ([], [], 0.0),
    ([np.nan, 1 * PS], [1 * FC, 1 * FC], 0.0), ([1 * PS, 1 * PS], [1 * FC, np.inf], 0.0),
    ([1 * PS], [1 * FC], np.nan), ([1 * PS], [1 * FC], -1 * PS), ([[1 * PS]], [[1 * FC]], 0.0),
    (["late"], [1 * FC], 0.0)])
def test_correction_signs_refuse_bad_input(errors, charges, threshold):
    raises_exactly(MeasurementError, correction_signs, errors, charges, threshold)


# worst magnitude

@pytest.mark.parametrize("values", [[0.1, -0.3, 0.2], [-0.3, 0.1, 0.2], [0.1, 0.2, -0.3], [0.3, -0.1, 0.2],
                                    [-0.1, 0.2, 0.3], [-0.2, -0.3], [-0.3, 0.3]])
def test_worst_abs_finds_the_largest_magnitude(values):
    assert worst_abs(values) == pytest.approx(0.3, abs=1e-15)
    assert worst_abs(np.array(values) * PS) == pytest.approx(0.3 * PS, abs=1e-27)


@pytest.mark.parametrize("values", [[], [0.1, np.nan], [np.inf, 0.1], ["x", 0.1]])
def test_worst_abs_refuses_bad_values(values):
    raises_exactly(MeasurementError, worst_abs, values)


# average power

POWER_TIME = np.linspace(0.0, 100 * NS, 1001)


@pytest.mark.parametrize("voltage", [VDD, np.full(1001, VDD)])
def test_average_power_of_a_delivering_supply(voltage):
    current = np.full(1001, -1e-3)
    assert average_power(POWER_TIME, current, voltage, 10 * NS, 90 * NS) == pytest.approx(1.2e-3, rel=1e-12)


def test_average_power_of_an_absorbing_supply_is_negative():
    current = np.full(1001, 2e-3)
    assert average_power(POWER_TIME, current, VDD, 10 * NS, 90 * NS) == pytest.approx(-2.4e-3, rel=1e-12)


def test_average_power_window_between_samples():
    current = -1e-3 * (1 + POWER_TIME / (100 * NS))
    mean = 1e-3 * (1 + (12.34 + 56.78) / 2 / 100)
    assert average_power(POWER_TIME, current, VDD, 12.34 * NS, 56.78 * NS) == pytest.approx(VDD * mean, rel=1e-12)


def test_average_power_multiplies_before_averaging():
    ripple = np.sin(2 * np.pi * POWER_TIME / (10 * NS))
    current = -1e-3 * (1 + 0.5 * ripple)
    voltage = VDD * (1 + 0.5 * ripple)
    assert average_power(POWER_TIME, current, voltage, 20 * NS, 80 * NS) == pytest.approx(1.35e-3, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(-1 * NS, 50 * NS), (10 * NS, 101 * NS), (50 * NS, 50 * NS),
                                         (60 * NS, 40 * NS), (50.02 * NS, 50.08 * NS), (np.nan, 50 * NS)])
def test_average_power_refuses_bad_windows(start, stop):
    raises_exactly(MeasurementError, average_power, POWER_TIME, np.full(1001, -1e-3), VDD, start, stop)


def test_average_power_refuses_bad_waveforms():
    current = np.full(1001, -1e-3)
    holed = current.copy()
    holed[500] = np.nan
    raises_exactly(MeasurementError, average_power, POWER_TIME, holed, VDD, 10 * NS, 90 * NS)
    raises_exactly(MeasurementError, average_power, POWER_TIME, current[:-1], VDD, 10 * NS, 90 * NS)
    sagging = np.full(1001, VDD)
    sagging[500] = np.nan
    raises_exactly(MeasurementError, average_power, POWER_TIME, current, sagging, 10 * NS, 90 * NS)
    raises_exactly(MeasurementError, average_power, POWER_TIME, current, np.full(1000, VDD), 10 * NS, 90 * NS)
    raises_exactly(MeasurementError, average_power, POWER_TIME, current, np.nan, 10 * NS, 90 * NS)


# flat, short and garbled waveforms

def test_flat_or_stuck_signals_are_no_oscillation():
    time = grid(20 * NS, 10 * PS)
    stuck_low = 0.2 + 0.1 * np.sin(2 * np.pi * 500e6 * time)
    for value in [np.zeros_like(time), np.full_like(time, VDD), stuck_low]:
        raises_exactly(NoOscillation, edges, time, value, MID)
        raises_exactly(NoOscillation, frequency, time, value, MID)
        raises_exactly(NoOscillation, periods, time, value, MID)


def test_too_few_edges_are_no_oscillation():
    time = grid(10 * NS, 10 * PS)
    value = square(time, [2 * NS, 6 * NS], [4 * NS])
    raises_exactly(NoOscillation, frequency, time, value, MID)
    raises_exactly(NoOscillation, periods, time, value, MID)


def garbled_waveforms():
    time = grid(10 * NS, 10 * PS)
    value = MID + 0.5 * np.sin(2 * np.pi * 500e6 * time)
    holed = value.copy()
    holed[300] = np.nan
    infinite = value.copy()
    infinite[0] = np.inf
    backwards = time.copy()
    backwards[[400, 401]] = backwards[[401, 400]]
    repeated = time.copy()
    repeated[401] = repeated[400]
    late = time.copy()
    late[-1] = np.nan
    return {
        "one sample": (time[:1], value[:1]),
        "empty": ([], []),
        "short signal": (time, value[:-1]),
        "nan sample": (time, holed),
        "inf sample": (time, infinite),
        "time backwards": (backwards, value),
        "time repeated": (repeated, value),
        "nan time": (late, value),
        "two-dimensional": (np.stack([time, time]), np.stack([value, value])),
        "text": (time, np.full(time.shape, "high")),
    }


@pytest.mark.parametrize("name", list(garbled_waveforms()))
def test_garbled_waveforms_are_refused(name):
    time, value = garbled_waveforms()[name]
    for function in [crossings, edges, frequency, periods]:
        raises_exactly(MeasurementError, function, time, value, MID)
    raises_exactly(MeasurementError, phase_errors, time, value, value, MID, 0.0)
    raises_exactly(MeasurementError, paired_edges, time, value, value, MID, 0.0)
    raises_exactly(MeasurementError, window_charges, time, value, [5 * NS], 1 * NS)
    raises_exactly(MeasurementError, average_power, time, value, VDD, 1 * NS, 9 * NS)

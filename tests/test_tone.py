import numpy as np
import pytest

from reimon import tone
from reimon.measure import MeasurementError

FREQUENCY = 10e6


def wave(amplitude=0.03, phase=0.0, drift=0.0, offset=0.6, stop=400e-9, points=40001):
    time = np.linspace(0, stop, points)
    return time, offset + amplitude * np.cos(2 * np.pi * FREQUENCY * time + phase) + drift * time


def test_peak_amplitude_and_phase():
    time, value = wave(0.03, 0.5)
    result = tone.phasor(time, value, FREQUENCY, 100e-9)
    assert abs(result) == pytest.approx(0.03, rel=1e-4)
    assert np.angle(result) == pytest.approx(0.5 + 2 * np.pi * FREQUENCY * 100e-9 - 2 * np.pi, abs=1e-3)


def test_other_tones_and_offset_are_rejected():
    time, value = wave(0.01)
    value = value + 0.05 * np.sin(2 * np.pi * 2 * FREQUENCY * time) + 0.02 * np.cos(2 * np.pi * 60e6 * time)
    assert abs(tone.phasor(time, value, FREQUENCY, 0, 3)) == pytest.approx(0.01, rel=1e-3)


def test_drift_taken_off_only_with_detrend():
    time, value = wave(0.001, drift=2e5)
    assert abs(tone.phasor(time, value, FREQUENCY, 50e-9, 2, detrend=True)) == pytest.approx(0.001, rel=1e-3)
    assert abs(tone.phasor(time, value, FREQUENCY, 50e-9, 2)) > 0.005


def test_unequal_sampling():
    time = np.unique(np.concatenate((np.linspace(0, 300e-9, 3001), np.linspace(120.05e-9, 130.05e-9, 777))))
    value = 0.02 * np.sin(2 * np.pi * FREQUENCY * time)
    assert abs(tone.phasor(time, value, FREQUENCY, 100e-9, 2)) == pytest.approx(0.02, rel=1e-4)


def test_refused_windows_and_inputs():
    time, value = wave()
    with pytest.raises(MeasurementError):
        tone.phasor(time, value, FREQUENCY, 350e-9)
    with pytest.raises(MeasurementError):
        tone.phasor(time, value, FREQUENCY, 0, 1.5)
    with pytest.raises(MeasurementError):
        tone.phasor(time, value, -FREQUENCY, 0)
    with pytest.raises(MeasurementError):
        tone.phasor(time, value, FREQUENCY, 0, 1, detrend=True)
    with pytest.raises(MeasurementError):
        tone.phasor(time[::2000], value[::2000], FREQUENCY, 0)
    garbled = value.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasurementError):
        tone.phasor(time, garbled, FREQUENCY, 0)
    with pytest.raises(MeasurementError):
        tone.phasor(time, value[:-1], FREQUENCY, 0)


def test_spread_in_any_order():
    assert tone.spread([1.0, 3.5, 2.0]) == pytest.approx(2.5)
    assert tone.spread([3.5, 1.0, 2.0]) == pytest.approx(2.5)
    assert tone.spread([2.0, 1.0, 3.5]) == pytest.approx(2.5)
    with pytest.raises(MeasurementError):
        tone.spread([1.0])
    with pytest.raises(MeasurementError):
        tone.spread([1.0, np.inf])
    with pytest.raises(MeasurementError):
        tone.spread(["a", "b"])

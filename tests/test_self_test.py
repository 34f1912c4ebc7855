import pytest

from benches import self_test
from reimon.measure import MeasurementError, NoOscillation

MHZ = 1e6


def test_a_count_within_one_step_of_the_model():
    figures = self_test.compare(384, 599.0 * MHZ)
    assert figures["frequency"] == pytest.approx(600.0 * MHZ)
    assert figures["difference"] == pytest.approx(1.0 * MHZ)
    assert figures["tolerance"] == pytest.approx(1.5625 * MHZ + 0.003 * 599.0 * MHZ)
    assert figures["within"]


def test_a_count_beyond_the_tolerance():
    figures = self_test.compare(384, 590.0 * MHZ)
    assert figures["difference"] == pytest.approx(10.0 * MHZ)
    assert not figures["within"]


def test_a_stopped_clock_or_no_model_figure_fails():
    with pytest.raises(NoOscillation):
        self_test.compare(0, 300.0 * MHZ)
    with pytest.raises(MeasurementError):
        self_test.compare(192, 0.0)


@pytest.mark.parametrize("tap", self_test.LIMITS)
def test_the_limits_run_at_the_model_sweep_settings(tap):
    dwell, length, step = self_test.sweep_settings(tap)
    assert 0 < length < dwell
    assert 0 < step <= 40e-12


def test_the_window_lies_inside_the_run():
    assert self_test.STOP - self_test.RELEASE > 256 / 50e6

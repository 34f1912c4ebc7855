import numpy as np
import pytest

from benches.chain import TAP_STEP
from model import agreement
from model.loop import Curve, Loop, ModelError, relock

# the loop bench's typical lock at 600 MHz
LOCK = 0.658
TARGET = 600e6
KVCO = 2.3e9
ICP = 8.8e-6
RESISTANCE = 4.5e3
C1 = 140e-12
C2 = 2.8e-12
POLE = 36e6
DELAY = 0.3e-9
STEP = 2e-9
WINDOW = 2.6e-6
LIMIT = 20


def curve(kvco=KVCO):
    vctrl = np.linspace(LOCK - 0.1, LOCK + 0.1, 9)
    return Curve(vctrl, TARGET * np.exp(kvco / TARGET * (vctrl - LOCK)))


def loop(icp=ICP, resistance=RESISTANCE, c1=C1, kvco=KVCO):
    band = curve(kvco)
    return Loop(fref=50e6, ratio=12, icp_up=icp, icp_down=icp, resistance=resistance, c1=c1, c2=C2,
                kvco=band.gain(LOCK), pole=POLE, delay=DELAY, curve=band), band


def response(model, start, window=WINDOW):
    pll, band = model
    result = relock(pll, band, (start,) * 3, window=window, hold=10 ** 6, initial_error=STEP)
    return result["fb"] - result["ref"]


def figures(model):
    """model_error_pct, peak_error_pct and the frequency step's shape error of model against the unchanged loop."""
    # the model runs two reference periods longer, as the bench's does, so it has every comparison of the reference
    longer = WINDOW + 2 / 50e6
    phase_step = agreement.error_pct(response(loop(), LOCK), response(model, LOCK, longer))
    reference = response(loop(), LOCK + TAP_STEP)
    stepped = response(model, LOCK + TAP_STEP, longer)
    return phase_step, agreement.peak_error_pct(reference, stepped), agreement.shape_error_pct(reference, stepped)


def test_peak_error():
    measured = np.array([2e-9, -1e-9, -5e-9, -3e-9])
    assert agreement.peak(measured) == -5e-9
    assert agreement.peak_error_pct(measured, measured + np.array([0, 0, 1e-9, 0])) == pytest.approx(20)
    assert agreement.peak_error_pct(measured, np.array([2e-9, 6e-9, -1e-9, 0, -9e-9])) == pytest.approx(220)
    with pytest.raises(ModelError):
        agreement.peak_error_pct(measured, measured[:3])
    with pytest.raises(ModelError):
        agreement.peak_error_pct(np.zeros(4), measured)
    with pytest.raises(ModelError):
        agreement.peak_error_pct(measured, np.array([2e-9, np.nan, 0, 0]))


def test_one_tap_is_a_frequency_step_of_about_five_percent():
    band = curve()
    assert band(LOCK + TAP_STEP) / TARGET - 1 == pytest.approx(0.05, abs=0.01)


def test_reference_responses():
    phase_step = response(loop(), LOCK)
    frequency_step = response(loop(), LOCK + TAP_STEP)
    assert phase_step[0] == pytest.approx(STEP, abs=5e-12)
    assert abs(phase_step[-1]) < 100e-12
    assert abs(agreement.peak(frequency_step)) > 2 * STEP


def test_unchanged_loop_passes_every_row():
    assert max(figures(loop())) < 1e-6


NOMINAL = {"icp": ICP, "c1": C1, "resistance": RESISTANCE, "kvco": KVCO}
# C1 moves neither figure past its limit: a factor of two in it gave model_error_pct 6.8 % (doubled)
# and 11.0 % (halved), and peak_error_pct 6.2 % and 7.0 %
C1_MISS = pytest.mark.xfail(strict=True, reason="a factor of two in C1 stays under both limits")
CHANGES = [pytest.param(name, factor, marks=C1_MISS if name == "c1" else (), id=f"{name}-{factor:g}")
           for name in NOMINAL for factor in (2.0, 0.5)]


@pytest.mark.parametrize("name, factor", CHANGES)
def test_factor_of_two_fails_one_row(name, factor):
    phase_step, frequency_step, _ = figures(loop(**{name: factor * NOMINAL[name]}))
    assert max(phase_step, frequency_step) > LIMIT


@pytest.mark.parametrize("name, factor", [(name, factor) for name in NOMINAL for factor in (2.0, 0.5)])
def test_factor_of_two_fails_a_row_with_the_step_shape(name, factor):
    assert max(figures(loop(**{name: factor * NOMINAL[name]}))) > LIMIT

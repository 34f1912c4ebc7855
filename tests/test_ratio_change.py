import numpy as np

from benches import ratio_change
from benches.loop import HELD, PERIOD


def square(edges, stop, step=10e-12, width=2e-9):
    time = np.arange(0, stop, step)
    level = np.zeros_like(time)
    for edge in edges:
        level[(time >= edge) & (time < edge + width)] = 1.0
    return time, level


def test_relock_counted_from_the_write_to_the_last_entry():
    write = 10e-9
    release = 100e-9
    ref = release + PERIOD / 2 + PERIOD * np.arange(40)
    errors = np.full(40, 20e-12)
    errors[:5] = [2e-9, 800e-12, 300e-12, -150e-12, 90e-12]
    # one error back out after a dip, so the count starts after it
    errors[6] = 120e-12
    time, reference = square(ref, ref[-1] + PERIOD)
    _, feedback = square(ref + errors, ref[-1] + PERIOD)
    found, moments, relocked = ratio_change.relock_figures(time, reference, feedback, 0.5, release, write)
    assert found.size == 40
    assert np.allclose(found, errors, atol=2e-11)
    assert abs(relocked - (moments[7] - write)) < 1e-15
    assert abs(moments[7] - (ref[7] + errors[7])) < 2e-11


def test_no_relock_without_the_held_comparisons():
    release = 0.0
    ref = PERIOD / 2 + PERIOD * np.arange(HELD + 3)
    errors = np.full(ref.size, 20e-12)
    errors[4] = 500e-12
    time, reference = square(ref, ref[-1] + PERIOD)
    _, feedback = square(ref + errors, ref[-1] + PERIOD)
    *_, relocked = ratio_change.relock_figures(time, reference, feedback, 0.5, release, 0.0)
    assert relocked is None


def test_pair_needs_a_band_change_and_takes_the_widest_step_on_a_tie():
    stored = {6: {"band": 2}, 8: {"band": 5}, 9: {"band": 5}, 11: {"band": 6}}
    relocks = {(old, new): {"time": 2.48e-6 if new == 11 else 2.0e-6} for old in stored for new in stored if old != new}
    relocks[8, 9] = {"time": 3e-6}
    assert ratio_change.choose_pair(stored, relocks) == (6, 11)

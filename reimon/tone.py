"""Single-frequency content and spread of measured waveforms."""

import numpy as np

from reimon.measure import MeasurementError, _checked, _numeric


def phasor(time, value, frequency, start, cycles=1, detrend=False):
    """Complex amplitude of the tone at frequency over a whole number of its cycles from start.

    The magnitude is the tone's peak amplitude. With detrend, a steady drift
    is taken off first: its slope is the change of the mean from the first
    cycle to the last, which a periodic signal does not move.
    """
    time, value = _checked(time, value)
    frequency, start = float(_numeric(frequency)), float(_numeric(start))
    if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(start)):
        raise MeasurementError("need a positive frequency and a finite start")
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError("need a whole number of cycles")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.4g} s to {stop:.4g} s outside the waveform")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 8 * cycles:
        raise MeasurementError("fewer than eight samples a cycle in the window")
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    if detrend:
        if cycles < 2:
            raise MeasurementError("a drift needs at least two cycles to be taken off")
        period = 1 / frequency
        first = _mean(grid, samples, start, start + period)
        last = _mean(grid, samples, stop - period, stop)
        samples = samples - (last - first) / (stop - start - period) * (grid - start)
    rotation = np.exp(-2j * np.pi * frequency * (grid - start))
    return 2 * np.trapezoid(samples * rotation, grid) / (stop - start)


def _mean(grid, samples, start, stop):
    inside = (grid > start) & (grid < stop)
    points = np.concatenate(([start], grid[inside], [stop]))
    return np.trapezoid(np.interp(points, grid, samples), points) / (stop - start)


def spread(values):
    """Largest less smallest value."""
    values = _numeric(values)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("need at least two finite values")
    return float(values.max() - values.min())

"""Edges, frequency, phase error and power from simulated waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


class NoOscillation(MeasurementError):
    pass


def _numeric(value):
    try:
        return np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"not a numeric array ({error})") from error


def _checked(time, *values):
    time = _numeric(time)
    arrays = [_numeric(value) for value in values]
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("need a time vector of at least two samples")
    for array in arrays:
        if array.shape != time.shape:
            raise MeasurementError("signal and time differ in length")
        if not np.all(np.isfinite(array)):
            raise MeasurementError("signal holds nan or inf")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return (time, *arrays)


def crossings(time, value, level, rising=True, hysteresis=0.0):
    """Times at which value crosses level, linearly interpolated.

    A crossing counts only once the signal has been beyond level by
    hysteresis on the other side, so ringing near the level is not an edge.
    """
    time, value = _checked(time, value)
    sign = 1.0 if rising else -1.0
    above = sign * (value - level)
    armed = above[0] < -hysteresis
    found = []
    for index in range(1, time.size):
        if not armed:
            armed = above[index] < -hysteresis
            continue
        if above[index - 1] < 0 <= above[index]:
            fraction = -above[index - 1] / (above[index] - above[index - 1])
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = above[index] < -hysteresis
    return np.array(found)


def edges(time, value, level, start=None, stop=None, rising=True, hysteresis=0.0, minimum=3):
    """Crossings between start and stop; fewer than minimum means no oscillation."""
    found = crossings(time, value, level, rising, hysteresis)
    if start is not None:
        found = found[found >= start]
    if stop is not None:
        found = found[found <= stop]
    if found.size < minimum:
        raise NoOscillation(f"{found.size} edges through {level:g} where {minimum} are needed")
    return found


def frequency(time, value, level, start=None, stop=None, hysteresis=0.0):
    """Mean frequency over the whole rising-edge periods between start and stop."""
    found = edges(time, value, level, start, stop, True, hysteresis)
    return (found.size - 1) / (found[-1] - found[0])


def periods(time, value, level, start=None, stop=None, hysteresis=0.0):
    return np.diff(edges(time, value, level, start, stop, True, hysteresis))


def phase_errors(time, reference, feedback, level, start=None, stop=None, hysteresis=0.0):
    """Feedback edge time less reference edge time, for each reference rising edge.

    Positive means the feedback edge is late. Each reference edge is paired
    with the nearest feedback edge; a pair further apart than half the mean
    reference period means a missing or slipped edge and is refused.
    """
    ref_edges = edges(time, reference, level, start, stop, True, hysteresis, minimum=2)
    fb_edges = edges(time, feedback, level, None, None, True, hysteresis, minimum=1)
    half = 0.5 * np.mean(np.diff(ref_edges))
    nearest = np.searchsorted(fb_edges, ref_edges)
    errors = []
    for ref_time, index in zip(ref_edges, nearest):
        candidates = fb_edges[max(index - 1, 0):index + 1]
        error = candidates[np.argmin(np.abs(candidates - ref_time))] - ref_time
        if abs(error) >= half:
            raise MeasurementError(f"no feedback edge within half a period of {ref_time:.4g} s")
        errors.append(error)
    return np.array(errors)


def worst_abs(values):
    """Largest magnitude, with its sign dropped."""
    values = _numeric(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no values to take the worst of")
    return float(np.max(np.abs(values)))


def average_power(time, current, voltage, start, stop):
    """Mean power delivered by a supply between start and stop.

    current is ngspice's branch current of the supply source, which is
    negative while the source delivers power.
    """
    voltage = _numeric(voltage)
    if voltage.ndim == 0:
        voltage = np.full(np.shape(time), voltage)
    time, current, voltage = _checked(time, current, voltage)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError("power window outside the waveform")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("power window holds fewer than two samples")
    grid = np.concatenate(([start], time[inside], [stop]))
    power = -np.interp(grid, time, current * voltage)
    return float(np.trapezoid(power, grid) / (stop - start))

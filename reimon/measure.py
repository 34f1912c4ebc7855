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


def _moment(value, name):
    value = _numeric(value)
    if value.ndim != 0 or not np.isfinite(value):
        raise MeasurementError(f"{name} is not a finite time")
    return float(value)


def paired_edges(time, reference, feedback, level, start, stop=None, hysteresis=0.0):
    """Rising reference and feedback edges between start and stop, paired by count.

    start is where the phase detector's reset is released. From there the
    detector pairs its k-th reference edge with its k-th feedback edge however
    far apart they lie, and so does this; the longer list is cut to the
    shorter. A missing or extra edge shifts every later pair by a period.
    """
    start = _moment(start, "start")
    if stop is not None:
        stop = _moment(stop, "stop")
    ref_edges = edges(time, reference, level, start, stop, True, hysteresis, minimum=2)
    fb_edges = edges(time, feedback, level, start, stop, True, hysteresis, minimum=2)
    count = min(ref_edges.size, fb_edges.size)
    return ref_edges[:count], fb_edges[:count]


def phase_errors(time, reference, feedback, level, start, stop=None, hysteresis=0.0):
    """Feedback edge time less reference edge time for each pair of paired_edges.

    Positive means the feedback edge is late.
    """
    ref_edges, fb_edges = paired_edges(time, reference, feedback, level, start, stop, hysteresis)
    return fb_edges - ref_edges


def period_errors(ref_edges, fb_edges, tolerance=0.01):
    """Cycles whose feedback period differs from the reference period by more than tolerance of it."""
    ref_edges, fb_edges = _numeric(ref_edges), _numeric(fb_edges)
    if ref_edges.ndim != 1 or ref_edges.shape != fb_edges.shape or ref_edges.size < 2:
        raise MeasurementError("need two equal lists of at least two paired edges")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(fb_edges))):
        raise MeasurementError("edges hold nan or inf")
    ref_periods, fb_periods = np.diff(ref_edges), np.diff(fb_edges)
    if np.any(ref_periods <= 0) or np.any(fb_periods <= 0):
        raise MeasurementError("edges are not strictly increasing")
    tolerance = _numeric(tolerance)
    if tolerance.ndim != 0 or not tolerance >= 0 or not np.isfinite(tolerance):
        raise MeasurementError("tolerance is not a finite non-negative number")
    return int(np.count_nonzero(np.abs(fb_periods - ref_periods) > tolerance * ref_periods))


def _integral(time, value, start, stop):
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.4g} s to {stop:.4g} s outside the waveform")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"window {start:.4g} s to {stop:.4g} s holds fewer than two samples")
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid))


def window_charges(time, current, centres, half_width):
    """Integral of current over half_width either side of each centre."""
    time, current = _checked(time, current)
    centres = _numeric(centres)
    if centres.ndim != 1 or centres.size == 0 or not np.all(np.isfinite(centres)):
        raise MeasurementError("need a list of finite window centres")
    half_width = _numeric(half_width)
    if half_width.ndim != 0 or not half_width > 0 or not np.isfinite(half_width):
        raise MeasurementError("half width is not a finite positive time")
    return np.array([_integral(time, current, centre - half_width, centre + half_width) for centre in centres])


def correction_signs(errors, charges, threshold):
    """Cycles with a phase error beyond threshold, and those among them whose charge does not oppose it.

    A late feedback edge, a positive error, needs positive charge into the
    control node. A judged cycle with no net charge counts as wrong.
    """
    errors, charges = _numeric(errors), _numeric(charges)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size == 0:
        raise MeasurementError("need equal lists of errors and charges")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasurementError("errors or charges hold nan or inf")
    threshold = _numeric(threshold)
    if threshold.ndim != 0 or not threshold >= 0 or not np.isfinite(threshold):
        raise MeasurementError("threshold is not a finite non-negative number")
    judged = np.abs(errors) > threshold
    wrong = judged & (errors * charges <= 0)
    return int(np.count_nonzero(judged)), int(np.count_nonzero(wrong))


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
    return -_integral(time, current * voltage, start, stop) / (stop - start)

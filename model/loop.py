"""Sampled charge-pump loop: closed-loop response and the relock transient."""

import bisect
import math
from dataclasses import dataclass

import control
import numpy as np
from scipy import linalg

from reimon.measure import MeasurementError


class ModelError(MeasurementError):
    pass


@dataclass
class Loop:
    """One locked ratio: fref and N, pump currents, filter, ring gain or curve, pole and divider delay.

    kvco is in Hz/V from vctrl to the output. pole is the regulator-and-ring
    pole in Hz (None for none). curve, when given, is (vctrl, frequency)
    arrays for the relock transient.
    """
    fref: float
    ratio: int
    icp_up: float
    icp_down: float
    resistance: float
    c1: float
    c2: float
    kvco: float
    pole: float | None = None
    delay: float = 0.0
    curve: tuple | None = None

    def check(self):
        values = [self.fref, self.ratio, self.icp_up, self.icp_down, self.resistance, self.c1, self.kvco]
        if not all(np.isfinite(values)) or min(values) <= 0:
            raise ModelError(f"loop parameters not positive and finite: {self}")
        if not np.isfinite(self.c2) or self.c2 < 0:
            raise ModelError(f"C2 of {self.c2} F")
        if self.pole is not None and not (np.isfinite(self.pole) and self.pole > 0):
            raise ModelError(f"regulator pole of {self.pole} Hz")
        if not 0 <= self.delay < 1 / self.fref:
            raise ModelError(f"divider delay of {self.delay} s outside one reference period")


def forward(loop):
    """Charge into vctrl (C) to feedback phase (rad), continuous."""
    s = control.tf("s")
    total = loop.c1 + loop.c2
    series = loop.resistance * loop.c1 * loop.c2 / total
    path = (1 + s * loop.resistance * loop.c1) / (s * total * (1 + s * series))
    if loop.pole is not None:
        path = path / (1 + s / (2 * math.pi * loop.pole))
    return path * 2 * math.pi * loop.kvco / (loop.ratio * s)


def responses(loop, frequencies):
    """Open-loop gain of the sampled loop and the reference-to-output transfer, both on a grid in Hz.

    The pump's charge Icp*te lands once a reference period, and the detector
    sees the ring's phase through the divider delay d, so the loop gain is
    L(z) = Icp/(2 pi fref) * C exp(A(T - d)) (zI - exp(AT))^-1 B. The output,
    referred to the reference, is Icp/(2 pi) G(jw) / (1 + L).
    """
    loop.check()
    period = 1 / loop.fref
    icp = (loop.icp_up + loop.icp_down) / 2
    plant = control.ss(forward(loop))
    a, b, c = np.asarray(plant.A), np.asarray(plant.B), np.asarray(plant.C)
    transition = linalg.expm(a * period)
    readout = c @ linalg.expm(a * (period - loop.delay))
    identity = np.eye(a.shape[0])
    omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
    gain = np.empty(omega.size, dtype=complex)
    for index, w in enumerate(omega):
        z = np.exp(1j * w * period)
        gain[index] = (readout @ np.linalg.solve(z * identity - transition, b))[0, 0]
    gain *= icp * period / (2 * math.pi)
    continuous = np.array([complex(plant(1j * w)) for w in omega])
    output = icp / (2 * math.pi) * continuous / (1 + gain)
    return gain, output


def bandwidth_peaking(loop, low=1e3, points=2000):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of the reference-to-output transfer."""
    frequencies = np.logspace(math.log10(low), math.log10(0.45 * loop.fref), points)
    _, output = responses(loop, frequencies)
    level = 20 * np.log10(np.abs(output))
    base = level[0]
    if abs(base) > 0.1:
        raise ModelError(f"closed-loop gain of {base:.2f} dB at {low:g} Hz, where the loop should track")
    top = int(np.argmax(level))
    below = np.nonzero(level[top:] < base - 3.0103)[0]
    if below.size == 0:
        raise ModelError("closed-loop response does not fall 3 dB below fref/2")
    index = top + below[0]
    x0, x1 = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
    y0, y1 = level[index - 1] - base + 3.0103, level[index] - base + 3.0103
    bandwidth = 10 ** (x0 + (x1 - x0) * y0 / (y0 - y1))
    return bandwidth, float(level[top] - base)


def second_order(fn, zeta):
    """Closed-form -3 dB bandwidth (Hz) and peaking (dB) of the continuous type-2 loop."""
    a = 1 + 2 * zeta ** 2
    bandwidth = fn * math.sqrt(a + math.sqrt(a * a + 1))
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
    return bandwidth, 10 * math.log10(peak)


class Curve:
    """Ring frequency against vctrl, interpolated on log frequency."""

    def __init__(self, vctrl, frequency):
        vctrl = np.asarray(vctrl, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
        order = np.argsort(vctrl)
        self.vctrl, self.frequency = vctrl[order], frequency[order]
        if self.vctrl.size < 2 or not np.all(np.isfinite(self.frequency)) or np.any(self.frequency <= 0):
            raise ModelError("band curve needs two or more points with positive frequency")
        if np.any(np.diff(self.vctrl) <= 0) or np.any(np.diff(self.frequency) <= 0):
            raise ModelError("band frequency does not rise with vctrl")
        self.log = np.log(self.frequency)
        self.points, self.logs = self.vctrl.tolist(), self.log.tolist()

    def __call__(self, vctrl):
        # beyond the measured points the end segments' slopes carry on
        v = np.asarray(vctrl, dtype=float)
        inside = np.interp(v, self.vctrl, self.log)
        low_slope = (self.log[1] - self.log[0]) / (self.vctrl[1] - self.vctrl[0])
        high_slope = (self.log[-1] - self.log[-2]) / (self.vctrl[-1] - self.vctrl[-2])
        inside = np.where(v < self.vctrl[0], self.log[0] + low_slope * (v - self.vctrl[0]), inside)
        inside = np.where(v > self.vctrl[-1], self.log[-1] + high_slope * (v - self.vctrl[-1]), inside)
        return np.exp(inside)

    def inverse(self, frequency):
        if not frequency > 0:
            raise ModelError(f"no vctrl for {frequency} Hz")
        target = math.log(frequency)
        if target < self.log[0]:
            slope = (self.log[1] - self.log[0]) / (self.vctrl[1] - self.vctrl[0])
            return float(self.vctrl[0] + (target - self.log[0]) / slope)
        if target > self.log[-1]:
            slope = (self.log[-1] - self.log[-2]) / (self.vctrl[-1] - self.vctrl[-2])
            return float(self.vctrl[-1] + (target - self.log[-1]) / slope)
        return float(np.interp(target, self.log, self.vctrl))

    def scalar(self, vctrl):
        index = min(max(bisect.bisect_right(self.points, vctrl), 1), len(self.points) - 1)
        v0, v1 = self.points[index - 1], self.points[index]
        y0, y1 = self.logs[index - 1], self.logs[index]
        return math.exp(y0 + (y1 - y0) * (vctrl - v0) / (v1 - v0))

    def gain(self, vctrl):
        step = 1e-3
        return float((self(vctrl + step) - self(vctrl - step)) / (2 * step))


def relock(loop, curve, start, preset_time=0.0, lock_ps=100.0, hold=20, window=20e-6, steps=100,
           initial_error=None, begin=0.0, restart=0.0):
    """Transient from the loop's closure after a preset.

    start is (vctrl, plate, vf) at closure, where vf is the regulator-and-ring
    state referred to vctrl. The divider restarts restart seconds after the
    reference edge at closure, so the first feedback edge comes that, N ring
    cycles and the divider delay later, or initial_error after the first
    reference edge when given. With begin the run starts that long after
    closure, from start.
    Returns the detector's errors as (time, error) pairs, the edges paired by
    count, and the relock time after closure plus preset_time (None when the
    error never stays under lock_ps for hold comparisons inside window).
    """
    loop.check()
    if loop.c2 <= 0:
        raise ModelError("the transient needs C2 above zero")
    period = 1 / loop.fref
    h = period / steps
    r, c1, c2 = loop.resistance, loop.c1, loop.c2
    wp = 2 * math.pi * loop.pole if loop.pole is not None else None
    size = 3 if wp else 2
    a = np.zeros((size, size))
    a[0, 0], a[0, 1] = -1 / (r * c2), 1 / (r * c2)
    a[1, 0], a[1, 1] = 1 / (r * c1), -1 / (r * c1)
    if wp:
        a[2, 0], a[2, 2] = wp, -wp
    b = np.zeros(size)
    b[0] = 1 / c2
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size], augmented[:size, size] = a * h, b * h
    exact = linalg.expm(augmented)
    transition = exact[:size, :size].tolist()
    drive = exact[:size, size].tolist()

    state = [float(start[0]), float(start[1])] + ([float(start[2])] if wp else [])
    # the ring follows the pole's output, or vctrl itself without a pole
    tuned = 2 if wp else 0
    phase = -curve.scalar(state[tuned]) * restart
    if initial_error is not None:
        # set the phase so the first crossing falls at T + initial_error - d
        phase = loop.ratio - curve.scalar(state[tuned]) * (period + initial_error - loop.delay - begin)
    frequency = curve.scalar(state[tuned])
    ratio = loop.ratio
    up, down = loop.icp_up, loop.icp_down

    detector = 0
    last_ref = last_fb = None
    ref_edges, fb_edges, errors = [], [], []
    pending = []
    next_count = 1
    next_ref = period
    bad_time = 0.0
    good = 0
    if not 0 <= begin < period:
        raise ModelError(f"start {begin} s after closure is not inside the first reference period")
    if not 0 <= restart < period:
        raise ModelError(f"divider restart {restart} s after closure is not inside the first reference period")
    time = begin
    limit = int(round((window - begin) / h))

    def event(kind, when):
        nonlocal detector, last_ref, last_fb, bad_time, good
        if kind == "ref":
            ref_edges.append(when)
            last_ref = when
            if detector == -1:
                error = last_fb - when
                detector = 0
            elif detector == 1:
                error = period
                detector = 1
            else:
                detector = 1
                return
        else:
            fb_edges.append(when)
            last_fb = when
            if detector == 1:
                error = when - last_ref
                detector = 0
            elif detector == -1:
                error = -period
            else:
                detector = -1
                return
        errors.append((when, error))
        if abs(error) >= lock_ps * 1e-12:
            bad_time, good = when, 0
        else:
            good += 1

    def charge(events, start_time, stop_time, level):
        """Pump charge over a step from the detector level and the events inside it."""
        total, mark = 0.0, start_time
        for when, kind in events:
            total += current(level) * (when - mark)
            mark = when
            level = transition_level(level, kind)
        return total + current(level) * (stop_time - mark)

    def current(level):
        return up if level == 1 else (-down if level == -1 else 0.0)

    def transition_level(level, kind):
        if kind == "ref":
            return 0 if level == -1 else 1
        return 0 if level == 1 else -1

    for _ in range(limit):
        stop = time + h
        events = []
        while next_ref < stop:
            events.append((next_ref, "ref"))
            next_ref += period
        events += [item for item in pending if item[0] < stop]
        pending = [item for item in pending if item[0] >= stop]
        events.sort()
        for attempt in range(2):
            q = charge(events, time, stop, detector)
            i = q / h
            new = [sum(transition[row][col] * state[col] for col in range(size)) + drive[row] * i
                   for row in range(size)]
            new_frequency = curve.scalar(new[tuned])
            advance = 0.5 * h * (frequency + new_frequency)
            crossed = phase + advance >= ratio * next_count
            if not crossed or attempt:
                break
            share = (ratio * next_count - phase) / advance
            arrival = time + share * h + loop.delay
            next_count += 1
            if arrival < stop:
                events.append((arrival, "fb"))
                events.sort()
            else:
                pending.append((arrival, "fb"))
                break
        for when, kind in events:
            event(kind, when)
        state, frequency, phase, time = new, new_frequency, phase + advance, stop
        if good >= hold and errors and time > bad_time + hold * period:
            break

    settled = None
    if good >= hold:
        first_good = next(when for when, error in errors if when > bad_time) if bad_time else errors[0][0]
        settled = preset_time + first_good
    count = min(len(ref_edges), len(fb_edges))
    return {"errors": errors, "ref": np.array(ref_edges[:count]), "fb": np.array(fb_edges[:count]),
            "relock": settled}

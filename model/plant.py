import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
TYPICAL = CASES / "plant_typical.toml"

SUBSTEPS = 20


def load(path=TYPICAL):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


@dataclass
class Controls:
    en_bias: int = 0
    en_reg: int = 0
    en_cp: int = 0
    trim: int = 0
    tap_sel: int = 0
    tap_en: int = 0
    preset: int = 0
    band: int = 0
    ratio: int = 6
    restart: int = 1
    rst: int = 1


class Plant:
    """Reference-cycle model of the macro around the logic.

    The ring follows vctrl through each band's tuning curve, the pump and the
    series RC filter with its ripple capacitor are integrated exactly between
    detector events, and the divider and tri-state detector are event models.
    """

    def __init__(self, data=None, ring_scale=1.0, unit_scale=1.0, band_gain=1.0):
        data = data if data is not None else load()
        self.vdd = data["vdd"]
        self.period = 1.0 / data["ref_hz"]
        taps = data["taps"]
        self.tap_count = taps["count"]
        steps = [taps["step"] if k < taps["knee"] else taps["upper_step"] for k in range(self.tap_count - 1)]
        self.taps = taps["t0"] + np.concatenate(([0.0], np.cumsum(steps)))
        flt = data["filter"]
        self.r, self.c1, self.c2 = flt["r"], flt["c1"], flt["c2"]
        self.preset_tau = flt["preset_tau"]
        pump = data["pump"]
        self.code8 = pump["code8"]
        self.bit_ratios = pump["bit_ratios"]
        ring = data["ring"]
        self.vreg_ratio = ring["vreg_ratio"]
        self.band0_mid = ring["band0_mid_hz"]
        self.band_step = ring["band_step"]
        self.wide_threshold = data["detector"]["wide_s"]
        self.ring_scale = ring_scale
        # relative gain of each band against the one below it, for plants whose gain falls with the band
        self.band_gain = band_gain
        self.unit_scale = unit_scale
        self.mon_scale = 1.0
        self.mon_dead = False

        # log-frequency shape against vctrl, zero at the middle of the string
        points = np.array(ring["gain_vreg"]) / self.vreg_ratio
        gains = np.array(ring["gain_per_volt"])
        self._grid = np.linspace(0.0, self.vdd, 2401)
        slope = np.interp(self._grid, points, gains)
        shape = np.concatenate(([0.0], np.cumsum(0.5 * (slope[1:] + slope[:-1]) * np.diff(self._grid))))
        self._shape = shape - np.interp(self.tap_voltage((self.tap_count - 1) / 2), self._grid, shape)

        self.c_sum = self.c1 + self.c2
        self.tau2 = self.r * self.c1 * self.c2 / self.c_sum
        self.reset()

    def reset(self):
        self.sourced = 0.0
        self.plate = 0.0
        self.vctrl = 0.0
        self.phase = 0.0
        self.next_edge = 0.0
        self.dividing = False
        self.up = self.dn = False
        self.pulse_start = 0.0
        self.rst_state = 1
        self.wide = 0
        self.widths = []
        self.powered = False
        self.controls = Controls()
        self.now = 0.0

    # block curves
    def tap_voltage(self, tap):
        return float(np.interp(tap, np.arange(self.tap_count), self.taps))

    def tap_position(self, volts):
        """Fractional tap of a voltage on the string."""
        return float(np.interp(volts, self.taps, np.arange(self.tap_count)))

    def ring_hz(self, band, vctrl):
        mid = self.band0_mid * self.band_step ** band
        shape = float(np.interp(vctrl, self._grid, self._shape))
        return self.ring_scale * mid * math.exp(self.band_gain ** band * shape)

    def pump_amps(self, code):
        amps = self.code8 / self.bit_ratios[3]
        for bit, ratio in enumerate(self.bit_ratios):
            if code >> bit & 1:
                amps *= ratio
        return amps * self.unit_scale

    # outputs to the logic
    def mon_hz(self):
        if self.mon_dead or not self.powered:
            return 0.0
        return self.ring_hz(self.controls.band, self.vctrl) / 8 * self.mon_scale

    def above(self):
        # the comparator judges the plate against the midpoint of tap_sel and the tap above it
        c = self.controls
        top = min(c.tap_sel + 1, self.tap_count - 1)
        threshold = (self.tap_voltage(c.tap_sel) + self.tap_voltage(top)) / 2
        return int(bool(c.tap_en) and self.plate > threshold)

    def drop_feedback_edge(self):
        """Lose the divider's next edge."""
        self.next_edge += float(max(self.controls.ratio, 1))

    def delay_feedback(self, seconds):
        """Move the divider's next edges later, as a phase kick."""
        hz = self.ring_hz(self.controls.band, self.vctrl)
        self.phase -= hz * seconds

    # filter: constant pump current for a time h, exact
    def _filter(self, h, amps):
        if h <= 0:
            return
        if amps > 0:
            self.sourced += h
        charge = self.c1 * self.plate + self.c2 * self.vctrl + amps * h
        difference = self.vctrl - self.plate
        steady = amps * self.tau2 / self.c2
        difference = steady + (difference - steady) * math.exp(-h / self.tau2)
        self.plate = (charge - self.c2 * difference) / self.c_sum
        self.vctrl = self.plate + difference

    def _end_pulse(self, t):
        t += self.now
        width = t - self.pulse_start
        self.widths.append(width)
        self.wide = int(width > self.wide_threshold)
        self.up = self.dn = False

    def _ref_edge(self, t):
        if self.dn:
            self._end_pulse(t)
        elif not self.up:
            self.up = True
            self.pulse_start = self.now + t

    def _fb_edge(self, t):
        if self.up:
            self._end_pulse(t)
        elif not self.dn:
            self.dn = True
            self.pulse_start = self.now + t

    def _current(self, amps):
        return amps * (int(self.up) - int(self.dn))

    def step(self, c, rst_late):
        """Advance one reference cycle from a rising edge.

        c holds the logic's outputs after that edge; rst_late is the detector
        reset from the falling edge, which governs the second half cycle.
        """
        self.controls = c
        period = self.period
        half = period / 2
        rst_early = self.rst_state
        self.powered = bool(c.en_bias and c.en_reg)
        amps = self.pump_amps(c.trim) if (c.en_cp and c.en_bias) else 0.0

        if c.preset and c.tap_en:
            target = self.tap_voltage(c.tap_sel)
            keep = math.exp(-period / self.preset_tau)
            self.plate = target + (self.plate - target) * keep
            self.vctrl = target + (self.vctrl - target) * keep
            amps = 0.0

        if c.restart or not self.powered:
            self.dividing = False
            self.phase = 0.0
        elif not self.dividing:
            self.dividing = True
            self.phase = 0.0
            self.next_edge = float(max(c.ratio, 1))

        if not rst_early:
            self._ref_edge(0.0)

        if not self.dividing:
            self._filter(half, self._current(amps) if not rst_early else 0.0)
            if rst_late and (self.up or self.dn):
                self._end_pulse(half)
            self._filter(half, self._current(amps) if not rst_late else 0.0)
            self.rst_state = rst_late
            self.now += period
            return

        ratio = float(max(c.ratio, 1))
        dt = period / SUBSTEPS
        for s in range(SUBSTEPS):
            start = s * dt
            rst = rst_early if s < SUBSTEPS // 2 else rst_late
            if s == SUBSTEPS // 2 and rst_late and (self.up or self.dn):
                self._end_pulse(start)
            hz = self.ring_hz(c.band, self.vctrl) if self.powered else 0.0
            need = self.next_edge - self.phase
            if hz > 0 and hz * dt >= need:
                t_edge = need / hz
                self._filter(t_edge, self._current(amps) if not rst else 0.0)
                self.phase = self.next_edge
                self.next_edge += ratio
                if not rst:
                    self._fb_edge(start + t_edge)
                self._filter(dt - t_edge, self._current(amps) if not rst else 0.0)
                self.phase += hz * (dt - t_edge)
            else:
                self._filter(dt, self._current(amps) if not rst else 0.0)
                self.phase += hz * dt
        self.rst_state = rst_late
        self.now += period

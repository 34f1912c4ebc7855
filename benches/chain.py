"""The oscillator chain (bias, regulator, vco_core and outbuf, with the loads of its next stages) under a vctrl source."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import sources
from reimon import measure, spice

TAPS = 32
# nominal taps in volts on the bias block's vref, the same at every supply: equal steps from T0 up
# to T22, and a third of a step above it
TAP_LOW = 0.4632
TAP_STEP = 0.010865
TOP_TAP = 22
TOP_STEP = 0.003884

# Every counting run starts the chain from its DC operating point with the supply and the logic
# levels up, so the bias and the regulator begin at their working point instead of taking the bias
# block's 1 us start-up from a supply ramp. The operating point holds ring0 low (kick), so the ring
# starts at once; vreg then recovers from the ring's load step within about 100 ns (the model's band
# sweep at typical, run by hand: band 0 at T0 gave 110.73 MHz from 100 to 200 ns and 110.67 MHz
# from 200 ns on). Windows begin at START, and
# started() fails a run whose vreg still moves just before it.
START = 150e-9
# The divider is held in restart through the operating point, where its flip-flops have no single DC
# solution (ripple at 600 MHz, typical: the operating point failed with restart low and converged with
# it high), and is released RESTART into the run.
RESTART = 2e-9
# Largest time step of a counting run. The chain's runs are bound by it: the model's band sweep at
# typical, run by hand, accepted 59,751 time points over 1.19 us at 20 ps, and 93 % of its CPU
# went to loading the device models. At 40 ps its counts moved by under 0.013 % at T0 (110 to
# 290 MHz) and by up to 0.1 % at T12 (280 to 700 MHz) and 0.27 % at T31 (1.4 GHz).
STEP = 20e-12
STARTED_SPAN = 40e-9
STARTED_MV = 5


def input_stages(ground="0"):
    """The divider's and prescaler's input stages, each with 3 fF behind it, as the buffer's loads in place of the counters."""
    return (
        f"xdivin_n div_in clk_div {ground} {ground} sg13_lv_nmos w=0.75u l=0.13u ng=1",
        "xdivin_p div_in clk_div vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1",
        f"cdivin div_in {ground} 3f",
        f"xprein_n pre_in clk_mon {ground} {ground} sg13_lv_nmos w=0.5u l=0.13u ng=1",
        "xprein_p pre_in clk_mon vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
        f"cprein pre_in {ground} 3f",
    )


# The ring and its buffer for counting runs, with the divider's and prescaler's input stages as
# the buffer's loads: the counters behind them draw on vdd, not vreg, and their flip-flops have no
# single DC solution for the operating point (a copy of the ring deck started from its operating
# point, typical at 125 C, failed it with the divider in and converged with these stages in its place).
COUNTING = (
    "xvco gate vreg band0 band1 band2 ring0 ring1 ring2 vdd 0 vco_core",
    "xbuf ring0 ring1 ring2 vreg clk_out clk_div clk_mon vdd 0 outbuf",
    "cload clk_out 0 100f",
    *input_stages(),
)
# flip-flop outputs of the divider and the prescaler, held low in the operating point of a run
# that keeps them (with them held, the same ring deck converged)
DIVIDER_STATE = ("xdiv.bit0_q", "xdiv.bit1_q", "xdiv.bit2_q", "xdiv.bit3_q", "xdiv.loadf_q", "xdiv.outf_q",
                 "xpre.by2", "xpre.by4", "xpre.by8")


def tap_voltage(vdd, tap):
    """Nominal voltage of a tap; vdd is kept for the callers and has no effect."""
    return TAP_LOW + TAP_STEP * min(tap, TOP_TAP) + TOP_STEP * max(tap - TOP_TAP, 0)


def restart():
    """The restart level: high through the operating point, low from RESTART on."""
    return sources.scheduled("restart", [(0, 1), (RESTART, 0)])


def kick(path="", dividers=False):
    """The .ic line that holds ring0 low in the operating point, with the instance path to the ring's nets.

    With dividers, the divider's and prescaler's flip-flop outputs are held low too.
    """
    nodes = ["ring0"] + (list(DIVIDER_STATE) if dividers else [])
    return ".ic " + " ".join(f"v({path}{node})=0" for node in nodes)


def started(time, vreg, first):
    """Fails unless vreg's mean moves less than STARTED_MV between the two halves of the span before first."""
    halves = []
    for begin in (first - STARTED_SPAN, first - STARTED_SPAN / 2):
        inside = (time >= begin) & (time <= begin + STARTED_SPAN / 2)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasurementError(f"no samples of vreg between {begin * 1e9:.0f} and "
                                           f"{(begin + STARTED_SPAN / 2) * 1e9:.0f} ns")
        halves.append(float(np.mean(vreg[inside])))
    drift = abs(halves[1] - halves[0]) * 1e3
    if not drift < STARTED_MV:
        raise measure.MeasurementError(f"vreg still moves by {drift:.1f} mV in the {STARTED_SPAN * 1e9:.0f} ns "
                                       f"before {first * 1e9:.0f} ns, so the chain had not started")
    return drift


def sweep(corner, folder, name, taps, band_time, count_time, parts=1, step=STEP, levels=None):
    """Frequency, vreg and duty cycle at clk_out for every band at each tap.

    The chain starts from its operating point (START), with en high, and
    vctrl comes from a source through the filter's 9 kOhm. band_time,
    count_time and step (the largest time step) are in seconds, or a list
    with one for each tap. The ring runs with the counting loads (COUNTING).
    The taps are split into parts of about equal time points, each one
    transient at the smallest step of its taps, run side by side. levels,
    where given, holds the voltage of every tap of the string (by number);
    otherwise each tap runs at its nominal voltage.
    """
    dwells = per_tap(band_time, taps)
    counts = per_tap(count_time, taps)
    steps = per_tap(step, taps)
    groups = split([dwell / size for dwell, size in zip(dwells, steps)], parts)

    def part(number, group):
        return sweep_run(corner, folder, name if len(groups) == 1 else f"{name}{number}",
                         [taps[index] for index in group], [dwells[index] for index in group],
                         [counts[index] for index in group], min(steps[index] for index in group), levels)

    if len(groups) == 1:
        return part(0, groups[0])
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        runs = [pool.submit(part, number, group) for number, group in enumerate(groups)]
        result = {}
        for run in runs:
            result.update(run.result())
    return result


def per_tap(value, taps):
    """A list with one value for each tap, from one value or a list of them."""
    values = list(value) if isinstance(value, (list, tuple)) else [value] * len(taps)
    if len(values) != len(taps):
        raise measure.MeasurementError(f"{len(values)} values for {len(taps)} taps")
    return values


def split(lengths, parts):
    """Consecutive groups of indices into lengths, at most parts of them, of about equal sum."""
    total = sum(lengths)
    groups, current, done = [], [], 0.0
    for index, length in enumerate(lengths):
        if current and done + length / 2 > total * (len(groups) + 1) / parts:
            groups.append(current)
            current = []
        current.append(index)
        done += length
    groups.append(current)
    return groups


def sweep_run(corner, folder, name, taps, dwells, counts, step=STEP, levels=None):
    """One transient of the sweep over the given taps, with each tap's band time and count time."""
    schedule_band, vctrl_points, windows = [(0, 0)], [], []
    time = START
    for number, tap in enumerate(taps):
        level = tap_voltage(corner["vdd"], tap) if levels is None else float(levels[tap])
        dwell = dwells[number]
        count = counts[number]
        vctrl_points.append(f"{time + 1e-9:.6e} {level:.4f}" if number else f"0 {level:.4f}")
        for band in range(8):
            schedule_band.append((time, band))
            windows.append((band, tap, time + dwell - count, time + dwell))
            time += dwell
        vctrl_points.append(f"{time:.6e} {level:.4f}")
    controls = sources.static("en", 1) + sources.scheduled_code("band", schedule_band, 3)
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        f"vctrl_drive vctrl_drive 0 pwl({' '.join(vctrl_points)})",
        "rfilter vctrl_drive vctrl 9k",
        *controls,
        "xbias en ibias_cp ibias_reg vref vdd 0 bias",
        "cvref vref 0 0.2p",
        "rpump ibias_cp vdd 50k",
        "xreg vctrl en ibias_reg vreg gate vdd 0 regulator",
        *COUNTING,
        ".save v(clk_out) v(vreg) i(vdd)",
        kick(),
        ".options method=trap reltol=1e-3",
        # a nanosecond past the last window, which ngspice's own rounding of the stop time could cut
        f".tran {step:.4g} {time + 1e-9:.10g} 0 {step:.4g}",
    ])
    wave = spice.run(name, body, ["v(clk_out)", "v(vreg)", "i(vdd)"], folder, corner["header"], corner["netlist"])
    started(wave["time"], wave["v(vreg)"], START)
    level = corner["vdd"] / 2
    result = {}
    for band, tap, first, last in windows:
        frequency = measure.frequency(wave["time"], wave["v(clk_out)"], level, first, last)
        rising = measure.edges(wave["time"], wave["v(clk_out)"], level, first, last, rising=True)
        falling = measure.edges(wave["time"], wave["v(clk_out)"], level, rising[0], last, rising=False)
        count = min(rising.size - 1, falling.size)
        duty = float(np.mean((falling[:count] - rising[:count]) * frequency)) * 100
        inside = (wave["time"] >= first) & (wave["time"] <= last)
        result[band, tap] = {
            "frequency": frequency,
            "vreg": float(np.mean(wave["v(vreg)"][inside])),
            "duty": duty,
            "power": measure.average_power(wave["time"], wave["i(vdd)"], corner["vdd"], first, last),
        }
    return result

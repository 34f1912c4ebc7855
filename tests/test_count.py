import numpy as np
import pytest

from reimon import count
from reimon.measure import MeasurementError, NoOscillation

VDD = 1.2
NS = 1e-9
WINDOW = 256 * 20 * NS


def square(time, rises, falls, edge=0.2 * NS):
    """Trapezoid clock whose ramps are centred on the given times, starting low."""
    corners = [(time[0], 0.0)]
    for rise in rises:
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD)]
    for fall in falls:
        corners += [(fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    corners.sort()
    return np.interp(time, [point[0] for point in corners], [point[1] for point in corners])


def clock(frequency, first, stop, duty=0.5):
    rises = np.arange(first, stop, 1 / frequency)
    return rises, rises + duty / frequency


def sampled(rises, falls, stop, step=0.05 * NS):
    time = np.arange(0.0, stop, step)
    return time, square(time, rises, falls)


# count to frequency

def test_expected_counts():
    assert count.expected(6) == 192
    assert count.expected(12) == 384
    for ratio in (0, -6, 6.5):
        with pytest.raises(MeasurementError):
            count.expected(ratio)


def test_frequency_of_exact_counts():
    assert count.frequency(192) == pytest.approx(300e6, rel=1e-12)
    assert count.frequency(384) == pytest.approx(600e6, rel=1e-12)
    assert count.frequency("384") == pytest.approx(600e6, rel=1e-12)


def test_one_count_is_one_ring_step():
    step = count.frequency(193) - count.frequency(192)
    assert step == pytest.approx(1.5625e6, rel=1e-12)


def test_other_reference():
    assert count.frequency(192, reference=25e6) == pytest.approx(150e6, rel=1e-12)


def test_zero_count_is_no_oscillation():
    with pytest.raises(NoOscillation):
        count.frequency(0)


@pytest.mark.parametrize("value", [-1, 191.5, float("nan"), float("inf"), "abc", None, ""])
def test_garbled_count_fails(value):
    with pytest.raises(MeasurementError):
        count.frequency(value)


def test_count_error_takes_the_worst_in_both_orders():
    assert count.count_error({6: 191, 12: 387}) == 3
    assert count.count_error({12: 387, 6: 191}) == 3
    assert count.count_error({6: 195, 12: 383}) == 3
    assert count.count_error({12: 383, 6: 195}) == 3
    assert count.count_error({6: 192, 12: 384}) == 0
    with pytest.raises(MeasurementError):
        count.count_error({})


# edges of a sampled clock

@pytest.mark.parametrize("ratio", [6, 12])
def test_window_of_a_correct_clock(ratio):
    frequency = ratio * 50e6 / 8
    rises, falls = clock(frequency, 3.1 * NS, 5.3e-6)
    time, value = sampled(rises, falls, 5.3e-6)
    start = 10 * NS
    assert count.rising_edges(time, value, VDD / 2, start, start + WINDOW, 0.1 * VDD) == 32 * ratio


def test_window_boundaries():
    period = 8 * NS
    rises, falls = clock(1 / period, 4 * NS, 200 * NS)
    time, value = sampled(rises, falls, 200 * NS, 0.01 * NS)
    # rises at 4, 12, 20 ... ns
    assert count.rising_edges(time, value, VDD / 2, 20.1 * NS, 100.1 * NS) == 10
    assert count.rising_edges(time, value, VDD / 2, 19.9 * NS, 100.1 * NS) == 11
    assert count.rising_edges(time, value, VDD / 2, 20.1 * NS, 99.9 * NS) == 9


def test_falling_edges_are_not_counted():
    # high for 1 ns of 10 ns: a span from just after one rise to just before the next
    # holds the falling edge of each pulse but no rise of its own
    rises = np.array([5.0, 15.0, 25.0, 35.0]) * NS
    time, value = sampled(rises, rises + 1 * NS, 50 * NS, 0.01 * NS)
    assert count.rising_edges(time, value, VDD / 2, 5.5 * NS, 34.5 * NS) == 2
    assert count.rising_edges(time, value, VDD / 2, 5.5 * NS, 36.5 * NS) == 3


def test_ringing_near_the_level_counts_once():
    frequency = 75e6
    time = np.arange(0.0, 400 * NS, 0.02 * NS)
    value = VDD / 2 + 0.5 * VDD * np.sin(2 * np.pi * frequency * time)
    value += 0.03 * np.sin(2 * np.pi * 7e9 * time)
    # rising through the level at k / 75 MHz, k = 4 to 26
    expected = 23
    assert count.rising_edges(time, value, VDD / 2, 50 * NS, 350 * NS, 0.1 * VDD) == expected
    assert count.rising_edges(time, value, VDD / 2, 50 * NS, 350 * NS, 0.0) > expected


def test_stopped_clock_counts_zero_edges():
    time = np.arange(0.0, 100 * NS, 0.1 * NS)
    assert count.rising_edges(time, np.full(time.size, VDD), VDD / 2, 10 * NS, 90 * NS) == 0


def test_garbled_waveforms_fail():
    time = np.arange(0.0, 100 * NS, 0.1 * NS)
    value = square(time, [20 * NS], [40 * NS])
    broken = value.copy()
    broken[300] = np.nan
    with pytest.raises(MeasurementError):
        count.rising_edges(time, broken, VDD / 2, 10 * NS, 90 * NS)
    with pytest.raises(MeasurementError):
        count.rising_edges(time[::-1], value, VDD / 2, 10 * NS, 90 * NS)
    with pytest.raises(MeasurementError):
        count.rising_edges(time, value[:-1], VDD / 2, 10 * NS, 90 * NS)
    with pytest.raises(MeasurementError):
        count.rising_edges(time, value, VDD / 2, 10 * NS, 200 * NS)
    with pytest.raises(MeasurementError):
        count.rising_edges(time, value, VDD / 2, 50 * NS, 50 * NS)


# the counter's outputs in a VCD file

NAMES = ["done", "deviation"] + [f"count{bit}" for bit in range(11, -1, -1)]


def write_vcd(path, events, names=NAMES, timescale="1 fs"):
    """events: [(time in timescale units, {name: bit})] in the form of ngspice's eprvcd."""
    codes = {name: chr(33 + index) for index, name in enumerate(names)}
    lines = ["$date test $end", "$version ngspice 45 $end", f"$timescale {timescale} $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in names]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{codes[name]}" for name in names] + ["$end"]
    for time, changes in events:
        lines.append(f"#{time}")
        lines += [f"{bit}{codes[name]}" for name, bit in changes.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def result(value, flag):
    changes = {f"count{bit}": (value >> bit) & 1 for bit in range(12)}
    changes.update(done=1, deviation=flag)
    return changes


def test_windows_read_at_done(tmp_path):
    path = write_vcd(tmp_path / "windows.vcd", [
        (5_230_000_000, result(195, 1)), (5_250_000_000, {"done": 0}),
        (10_350_000_000, result(384, 0)), (10_370_000_000, {"done": 0}),
        (12_000_000_000, {"count0": 1}),
    ])
    found = count.windows(count.read_vcd(path))
    assert [window["count"] for window in found] == [195, 384]
    assert [window["deviation"] for window in found] == [1, 0]
    assert found[0]["time"] == pytest.approx(5.25e-6, abs=1e-15)
    assert found[1]["time"] == pytest.approx(10.37e-6, abs=1e-15)


def test_high_bit_and_timescale(tmp_path):
    path = write_vcd(tmp_path / "ps.vcd", [(5_000_000, result(2048 + 1, 1)), (5_020_000, {"done": 0})],
                     timescale="1 ps")
    found = count.windows(count.read_vcd(path))
    assert found[0]["count"] == 2049
    assert found[0]["time"] == pytest.approx(5.02e-6, abs=1e-15)


def test_no_done_pulse_gives_no_window(tmp_path):
    path = write_vcd(tmp_path / "quiet.vcd", [(1_000, {"count3": 1})])
    assert count.windows(count.read_vcd(path)) == []


def test_unknown_count_bit_fails(tmp_path):
    changes = result(192, 0)
    changes["count4"] = "x"
    path = write_vcd(tmp_path / "unknown.vcd", [(1_000, changes), (2_000, {"done": 0})])
    with pytest.raises(MeasurementError):
        count.windows(count.read_vcd(path))


def test_missing_signal_fails(tmp_path):
    path = write_vcd(tmp_path / "short.vcd", [(1_000, {"done": 1}), (2_000, {"done": 0})],
                     names=[name for name in NAMES if name != "count7"])
    with pytest.raises(MeasurementError):
        count.windows(count.read_vcd(path))


def test_missing_or_garbled_vcd_fails(tmp_path):
    with pytest.raises(MeasurementError):
        count.read_vcd(tmp_path / "absent.vcd")
    good = write_vcd(tmp_path / "good.vcd", [(1_000, result(192, 0)), (2_000, {"done": 0})]).read_text()
    cases = {
        "truncated.vcd": good[: good.index("$enddefinitions")],
        "no_scale.vcd": good.replace("$timescale 1 fs $end", ""),
        "word.vcd": good.replace("#2000", "#2000\nhello"),
        "time.vcd": good.replace("#2000", "#20x0"),
        "backwards.vcd": good.replace("#2000", "#500"),
        "empty.vcd": "",
    }
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(MeasurementError):
            count.read_vcd(tmp_path / name)


# command line

def test_command_line(capsys):
    assert count.main(["384"]) == 0
    assert capsys.readouterr().out.strip() == "frequency_mhz = 600.0000"
    assert count.main(["192", "--reference", "25e6"]) == 0
    assert capsys.readouterr().out.strip() == "frequency_mhz = 150.0000"
    assert count.main(["0"]) == 1
    assert count.main(["twelve"]) == 1
    assert capsys.readouterr().out == ""

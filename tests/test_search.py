import math
from pathlib import Path

import numpy as np
import pytest

from benches import chain, pfdcp, search
from reimon.measure import MeasurementError

TAPS = (8, 23)
WINDOW = (8, 23)


def band_counts(low):
    """Eight bands, each three times faster across the window, 12 % apart."""
    return [(low * 1.12 ** band, 3 * low * 1.12 ** band) for band in range(8)]


def test_most_central_band_is_kept():
    frequencies = band_counts(200e6)
    band, tap, exact = search.choose(frequencies, TAPS, 600e6, WINDOW)
    centres = [8 + 15 * math.log(600e6 / low) / math.log(3) for low, _ in frequencies]
    best = min(range(8), key=lambda number: abs(centres[number] - 15.5) if 8 <= round(centres[number]) <= 23 else 99)
    assert band == best
    assert exact == pytest.approx(centres[best])
    assert tap == round(centres[best])


def test_target_between_the_counts():
    frequencies = [(100e6, 400e6)] * 8
    _, tap, exact = search.choose(frequencies, TAPS, 200e6, WINDOW)
    assert exact == pytest.approx(15.5)


def test_band_without_count_is_skipped():
    frequencies = band_counts(200e6)
    band, _, _ = search.choose(frequencies, TAPS, 600e6, WINDOW)
    frequencies[band] = (None, frequencies[band][1])
    other, _, _ = search.choose(frequencies, TAPS, 600e6, WINDOW)
    assert other != band


def test_target_below_the_window_takes_the_string():
    frequencies = [(400e6 * 1.12 ** band, 1200e6 * 1.12 ** band) for band in range(8)]
    band, tap, exact = search.choose(frequencies, TAPS, 300e6, WINDOW)
    exacts = [8 + 15 * math.log(300e6 / low) / math.log(3) for low, _ in frequencies]
    inside = [number for number in range(8) if 0 <= round(exacts[number]) <= 31]
    expected = min(inside, key=lambda number: abs(exacts[number] - round(exacts[number])))
    assert band == expected
    assert 0 <= tap < WINDOW[0]
    assert exact == pytest.approx(exacts[expected])


def test_unreachable_target_and_falling_band():
    with pytest.raises(MeasurementError):
        search.choose(band_counts(200e6), TAPS, 5e9, WINDOW)
    with pytest.raises(MeasurementError):
        search.choose([(400e6, 300e6)] * 8, TAPS, 350e6, WINDOW)
    with pytest.raises(MeasurementError):
        search.choose(band_counts(200e6), (23, 8), 600e6, WINDOW)


def test_spur_formula():
    # 2.5 GHz/V and 40 uV at 50 MHz: 20 log10(1e-3)
    assert pfdcp.spur_dbc(2.5e9, 40e-6, 50e6) == pytest.approx(-60.0)
    assert pfdcp.spur_dbc(5e9, 40e-6, 50e6) == pytest.approx(-60.0 + 20 * math.log10(2))
    with pytest.raises(MeasurementError):
        pfdcp.spur_dbc(2.5e9, 0.0, 50e6)


def test_balance_finds_zero_charge_in_either_order():
    offsets = (-30e-12, 0.0, 30e-12)
    # 8 uA of slope; zero charge 12 ps late; the tone moves linearly with the offset
    blocks = [(offset, 8e-6 * (offset - 12e-12), complex(10e-6 + offset * 1e5, -2e-6)) for offset in offsets]
    for order in (blocks, blocks[::-1]):
        static, value = pfdcp.balance(order)
        assert static == pytest.approx(12e-12)
        assert value.real == pytest.approx(10e-6 + 12e-12 * 1e5)
        assert value.imag == pytest.approx(-2e-6)


def test_balance_refuses_a_reversed_pump():
    blocks = [(offset, -8e-6 * offset, 1e-6 + 0j) for offset in (-30e-12, 0.0, 30e-12)]
    with pytest.raises(MeasurementError):
        pfdcp.balance(blocks)


def test_filter_elements_on_vctrl_with_the_plate_on_a_source():
    cells = (Path(__file__).parent / "cases/cells.spice").read_text()
    assert search.filter_elements(cells, "plate_source") == [
        "xr1 vctrl plate_source 0 rppd w=2u l=69.4u b=0",
        "xc2 vctrl 0 cap_cmim w=30.55u l=30.55u",
    ]
    with pytest.raises(MeasurementError):
        search.filter_elements(cells.replace("xr1 vctrl plate", "xr1 vctrl other"), "plate_source")


def test_chain_keeps_the_oscillator_and_drops_the_loop():
    lines = "\n".join(search.chain(dividers=True, ratio=6)).splitlines()
    names = {line.split()[0] for line in lines}
    assert {"xbias", "xreg", "xvco", "xbuf", "xdiv", "xpre", "xchain"} <= names
    assert not names & {"xpfd", "xlw", "xcp", "xlf"}
    counting = "\n".join(search.chain(dividers=False)).splitlines()
    header = counting[0].split()
    assert header[:2] == [".subckt", "chain"] and "fb" not in header and "mon_clk" not in header
    assert not {line.split()[0] for line in counting} & {"xdiv", "xpre", "cw_fb"}


def test_started_passes_a_settled_supply_and_fails_a_late_one():
    time = np.linspace(0, 400e-9, 4001)
    settled = 0.8 * (1 - np.exp(-np.clip(time - 100e-9, 0, None) / 20e-9))
    assert chain.started(time, settled, 350e-9) < 1
    late = 0.8 * (1 - np.exp(-np.clip(time - 260e-9, 0, None) / 20e-9))
    with pytest.raises(MeasurementError):
        chain.started(time, late, 350e-9)
    falling = 0.8 + 0.5 * np.exp(-np.clip(time - 260e-9, 0, None) / 20e-9)
    with pytest.raises(MeasurementError):
        chain.started(time, falling, 350e-9)
    with pytest.raises(MeasurementError):
        chain.started(time[:100], settled[:100], 350e-9)


def test_crossing_interpolates_between_counts():
    counted = [(280e6, 0.70, 1e-3), (310e6, 0.74, 2e-3), (340e6, 0.78, 3e-3)]
    point = search.crossing(300e6, [0.60, 0.61, 0.62], counted)
    assert point["vctrl"] == pytest.approx(0.60 + 0.01 * 20 / 30)
    assert point["kvco"] == pytest.approx(30e6 / 0.01)
    assert point["vreg"] == pytest.approx(0.70 + 0.04 * 20 / 30)
    assert point["current"] == pytest.approx(1e-3 + 1e-3 * 20 / 30)
    upper = search.crossing(330e6, [0.60, 0.61, 0.62], counted)
    assert upper["vctrl"] == pytest.approx(0.61 + 0.01 * 20 / 30)


def test_crossing_refuses_a_target_outside_or_a_falling_count():
    counted = [(280e6, 0.70, 1e-3), (310e6, 0.74, 2e-3), (340e6, 0.78, 3e-3)]
    assert search.crossing(350e6, [0.60, 0.61, 0.62], counted) is None
    assert search.crossing(270e6, [0.60, 0.61, 0.62], counted) is None
    assert search.crossing(300e6, [0.60, 0.61, 0.62], counted[::-1]) is None

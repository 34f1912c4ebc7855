from pathlib import Path

import numpy as np
import pytest

from benches import monitor
from reimon.measure import MeasurementError

VDD = 1.2
NS = 1e-9
CORNER = {"vdd": VDD}


def square(time, period, first, edge=0.1 * NS):
    """A clock starting low whose rising edges are centred on first + k period."""
    phase = (time - first + edge / 2) % period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    value = VDD * (rising - falling)
    value[time < first - edge / 2] = 0.0
    return value


def waves(mon_period, stop=5.4e-6, step=0.02 * NS):
    time = np.arange(0.0, stop, step)
    return {"time": time, "v(ref)": square(time, 20 * NS, 10 * NS), "v(mon_clk)": square(time, mon_period, 3.3 * NS)}


def done_after(boundary_index):
    """A window whose done falls one reference cycle after edge boundary_index."""
    return [{"time": 10 * NS + (boundary_index + 1) * 20 * NS + 60e-12, "count": 192, "deviation": 0}]


@pytest.mark.parametrize("ratio", [6, 12])
def test_edges_in_the_first_window(ratio):
    mon_period = 8 / (ratio * 50e6)
    # release between reference edges 4 and 5: the window spans edges 5 to 261 and ends at edge 263
    count, edges = monitor.judge(CORNER, ratio, waves(mon_period), done_after(263))
    assert count == 192
    assert edges == 32 * ratio


def test_a_slow_clock_shows():
    mon_period = 8 / (6 * 50e6) * 192 / 190
    rises = 3.3 * NS + mon_period * np.arange(400)
    expected = np.count_nonzero((rises > 110 * NS) & (rises <= 5230 * NS))
    assert expected in (189, 190)
    _, edges = monitor.judge(CORNER, 6, waves(mon_period), done_after(263))
    assert edges == expected


def test_no_window_fails():
    with pytest.raises(MeasurementError):
        monitor.judge(CORNER, 6, waves(8 / 300e6), [])


def test_window_before_enough_reference_edges_fails():
    with pytest.raises(MeasurementError):
        monitor.judge(CORNER, 6, waves(8 / 300e6), done_after(200))


NETLIST = """
module monitor(clk_ref, mon_clk);
  sg13g2_dfrbpq_1 _1_ (
    .CLK(mon_clk),
    .D(a),
    .Q(b),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_2 _2_ (
    .CLK(mon_clk),
    .D(b),
    .Q(c),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 _3_ (
    .CLK(clk_ref),
    .D(c),
    .Q(d),
    .RESET_B(rst_n)
  );
  sg13g2_inv_1 _4_ (
    .A(mon_clk),
    .Y(e)
  );
endmodule
"""

LIBERTY = """
library (test) {
  cell ("sg13g2_dfrbpq_1") {
    pin ("CLK") {
      capacitance : 0.0025;
    }
  }
  cell ("sg13g2_dfrbpq_2") {
    pin ("CLK") {
      capacitance : 0.004;
    }
  }
  cell ("sg13g2_inv_1") {
    pin ("A") {
      capacitance : 0.003;
    }
  }
}
"""


def test_clock_load_of_the_flops_on_mon_clk(tmp_path):
    netlist, liberty = tmp_path / "netlist.v", tmp_path / "cells.lib"
    netlist.write_text(NETLIST)
    liberty.write_text(LIBERTY)
    flops, capacitance = monitor.clock_load(netlist, liberty)
    assert flops == 2
    assert capacitance == pytest.approx(6.5e-15, rel=1e-9)


def test_clock_load_needs_a_flop_and_its_pin(tmp_path):
    netlist, liberty = tmp_path / "netlist.v", tmp_path / "cells.lib"
    netlist.write_text(NETLIST.replace(".CLK(mon_clk)", ".CLK(other)"))
    liberty.write_text(LIBERTY)
    with pytest.raises(monitor.spice.SimulationError):
        monitor.clock_load(netlist, liberty)
    netlist.write_text(NETLIST)
    liberty.write_text(LIBERTY.replace('cell ("sg13g2_dfrbpq_2")', 'cell ("sg13g2_other")'))
    with pytest.raises(monitor.spice.SimulationError):
        monitor.clock_load(netlist, liberty)


def test_synthesis_for_the_bench(tmp_path):
    netlist, compiled, liberty = monitor.synthesise(tmp_path, "tt")
    assert compiled.exists()
    assert "`timescale" in netlist.read_text().splitlines()[0]
    flops, capacitance = monitor.clock_load(netlist, liberty)
    # twelve binary and eleven Gray registers, the Gray top bit being the binary one
    assert flops == 23
    assert 40e-15 < capacitance < 100e-15


def test_synthesis_needs_the_kit(tmp_path, monkeypatch):
    with pytest.raises(monitor.spice.SimulationError):
        monitor.synthesise(tmp_path, "nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(monitor.spice.SimulationError):
        monitor.synthesise(tmp_path, "tt")



def test_options_of_the_stalling_deck_only():
    decks = {(name, ratio): monitor.deck({"vdd": VDD, "name": name}, ratio, 0.77, Path("monitor.vvp"), 70e-15)
             for name in ("typical", "slow", "fast") for ratio in monitor.RATIOS}
    options = {key: [line for line in text.splitlines() if line.startswith(".options")] for key, text in decks.items()}
    assert options.pop(("fast", 12)) == [".options method=trap xmu=0.4 rshunt=1e13"]
    assert all(lines == [".options method=trap"] for lines in options.values())
    plain = decks["typical", 12].splitlines()
    damped = decks["fast", 12].splitlines()
    assert [(a, b) for a, b in zip(plain, damped) if a != b] == [(".options method=trap",
                                                                  ".options method=trap xmu=0.4 rshunt=1e13")]

import numpy as np
import pytest

from benches import logic_cosim, loop
from model import sequence
from reimon import count, spice
from reimon.measure import MeasurementError

NS = 1e-9
PERIOD = 20 * NS

NETLIST = """
module other(a, b);
  input a;
  output b;
endmodule
module reimon_logic(clk_ref, addr, rdata, lock);
  input clk_ref;
  wire clk_ref;
  input [3:0] addr;
  wire [3:0] addr;
  output [1:0] rdata;
  output lock;
  sg13g2_inv_1 _1_ (.A(clk_ref), .Y(lock));
endmodule
"""


def vcd(changes, scale="1ps"):
    """A VCD of one-bit signals from {name: [(time_ps, bit), ...]}."""
    codes = {name: chr(33 + index) for index, name in enumerate(changes)}
    lines = [f"$timescale {scale} $end", "$scope module logic $end"]
    lines += [f"$var wire 1 {code} {name} $end" for name, code in codes.items()]
    lines += ["$upscope $end", "$enddefinitions $end"]
    moments = sorted({when for values in changes.values() for when, _ in values})
    for moment in moments:
        lines.append(f"#{moment}")
        lines += [f"{bit}{codes[name]}" for name, values in changes.items() for when, bit in values if when == moment]
    return "\n".join(lines) + "\n"


def outputs(lock_rise=None, band=6, tap=18, lock_drop=None):
    """The logic's output changes around one closure, in ps, named as eprvcd names them."""
    restart, release = 7_930_040, 7_940_040
    values = {
        "restart": [(0, "1"), (restart, "0")],
        "rst": [(0, "1"), (release, "0")],
        "lock": [(0, "0")] + ([(lock_rise, "1")] if lock_rise else []) + ([(lock_drop, "0")] if lock_drop else []),
        "cal_error": [(0, "0")],
    }
    for name, width, value in (("band", 3, band), ("ratio", 4, 12), ("tap_sel", 5, tap), ("trim", 4, 7)):
        for index in range(width):
            bit = str((value >> index) & 1)
            values[f"{name}{index}"] = [(0, "0"), (7_510_040, bit)]
    return {"l_q_" + name: changes for name, changes in values.items()}


def read(tmp_path, changes):
    path = tmp_path / "settling.vcd"
    path.write_text(vcd(changes))
    return logic_cosim.events(count.read_vcd(path))


def test_code_word_packs_the_codes_register():
    assert logic_cosim.code_word(6, 18, 7) == 6 | 18 << 3 | 7 << 8
    assert logic_cosim.code_word(7, 31, 15) == 0xFFF
    for band, tap, trim in ((8, 0, 0), (0, 32, 0), (0, 0, 16), (-1, 0, 0)):
        with pytest.raises(MeasurementError):
            logic_cosim.code_word(band, tap, trim)


def test_ports_in_declaration_order_top_bit_first():
    inputs, outputs = logic_cosim.ports(NETLIST)
    assert inputs == ["clk_ref", "addr3", "addr2", "addr1", "addr0"]
    assert outputs == ["rdata1", "rdata0", "lock"]


def test_ports_fail_on_a_missing_module_or_an_inout():
    with pytest.raises(spice.SimulationError):
        logic_cosim.ports(NETLIST, "controller")
    with pytest.raises(spice.SimulationError):
        logic_cosim.ports("module reimon_logic(a);\n  inout a;\nendmodule\n")


def test_startup_is_bias_lead_soft_start_and_closure():
    # 1 + 65 + 13 + 17 taps of 17 edges + 22 at the controller's parameters
    assert logic_cosim.startup_cycles() == 390
    assert logic_cosim.startup_cycles() - sequence.closure_cycles() == 368


def test_bus_sets_up_each_write_a_quarter_period_ahead():
    lines = logic_cosim.bus([(5, 0xC, 0x39E), (6, 0x1, 12)], PERIOD, loop.edge_time)
    we = next(line for line in lines if line.startswith("v_we "))
    assert "9.504000e-08 0" in we and "1.350400e-07 {vdd}" in we
    with pytest.raises(MeasurementError):
        logic_cosim.bus([(6, 0x1, 12), (5, 0xC, 0)], PERIOD, loop.edge_time)


def test_closure_reads_release_lock_and_codes(tmp_path):
    changes = read(tmp_path, outputs(lock_rise=9_490_040))
    done = logic_cosim.closure(changes, PERIOD)
    assert done["restart"] == pytest.approx(7930.04 * NS)
    assert done["release"] == pytest.approx(7940.04 * NS)
    assert done["lock"] == pytest.approx(9490.04 * NS)
    assert done["lock_cycles"] == 78
    assert (done["band"], done["ratio"], done["tap"], done["trim"]) == (6, 12, 18, 7)
    assert done["cal_error"] == "0"
    assert done["lock_losses"] == 0


def test_closure_counts_a_lost_lock_and_reports_no_lock(tmp_path):
    lost = logic_cosim.closure(read(tmp_path, outputs(lock_rise=9_490_040, lock_drop=9_600_040)), PERIOD)
    assert lost["lock_losses"] == 1
    never = logic_cosim.closure(read(tmp_path, outputs()), PERIOD)
    assert never["lock"] is None and "lock_cycles" not in never


def test_closure_fails_without_a_release(tmp_path):
    changes = outputs(lock_rise=9_490_040)
    changes["l_q_rst"] = [(0, "1")]
    with pytest.raises(MeasurementError):
        logic_cosim.closure(read(tmp_path, changes), PERIOD)


def test_logic_figures_check_the_written_codes(tmp_path):
    preset = {"band": 6, "trim": 7}
    enabled = loop.edge_time(7)
    changes = read(tmp_path, outputs(lock_rise=9_490_040))
    figures = loop.logic_figures(changes, preset, 18, enabled, 7940.04 * NS)
    assert figures["logic_lock_us"] == pytest.approx(1.55)
    assert figures["logic_lock_cycles"] == 78
    assert figures["logic_write_lock_us"] == pytest.approx(9.35)
    assert figures["logic_start_cycles"] == 390
    with pytest.raises(MeasurementError):
        loop.logic_figures(changes, preset, 17, enabled, 7940.04 * NS)
    with pytest.raises(MeasurementError):
        loop.logic_figures(changes, preset, 18, enabled, 7900 * NS)
    with pytest.raises(MeasurementError):
        loop.logic_figures(read(tmp_path, outputs()), preset, 18, enabled, 7940.04 * NS)


def test_release_is_the_one_fall_of_rst():
    time = np.linspace(0, 100 * NS, 1001)
    rst = np.where(time < 40 * NS, 1.2, 0.0)
    assert loop.released(time, rst, 0.6) == pytest.approx(39.95 * NS, abs=0.1 * NS)
    with pytest.raises(MeasurementError):
        loop.released(time, np.full(time.size, 1.2), 0.6)
    with pytest.raises(MeasurementError):
        loop.released(time, np.where((time < 40 * NS) | (time > 60 * NS), 1.2, 0.0), 0.6)

from pathlib import Path

import numpy as np
import pytest

from reimon.spice import SimulationError, ngspice, read_wrdata, run

CASE = Path(__file__).parent / "cases" / "two_signals.data"
SIGNALS = ["v(ref)", "i(vdd)"]


def test_reads_time_and_each_signal():
    waves = read_wrdata(CASE, SIGNALS)
    assert list(waves) == ["time", *SIGNALS]
    assert waves["time"] == pytest.approx([0.0, 1e-10, 2e-10, 2.5e-10], abs=1e-22)
    assert waves["v(ref)"] == pytest.approx([0.0, 0.6, 1.2, 1.2], abs=1e-15)
    assert waves["i(vdd)"] == pytest.approx([-1e-3, -1.25e-3, -1.5e-3, -1e-3], abs=1e-18)
    assert all(isinstance(wave, np.ndarray) for wave in waves.values())


def test_reads_a_path_given_as_text():
    assert read_wrdata(str(CASE), SIGNALS)["time"].size == 4


def test_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.data", SIGNALS)


def lines():
    return CASE.read_text().splitlines()


def replace_word(row, column, word):
    def change(text):
        words = text[row].split()
        words[column] = word
        text[row] = " ".join(words)
        return text
    return change


FAULTS = {
    "empty": lambda text: [],
    "header only": lambda text: text[:1],
    "one sample": lambda text: text[:2],
    "signal missing": lambda text: [" ".join(line.split()[:2]) for line in text],
    "extra column": lambda text: [line + " 0.0" for line in text],
    "time column per signal": lambda text: [" ".join([line.split()[0], line.split()[1], *line.split()]) for line in text],
    "header short of data": lambda text: [" ".join(text[0].split()[:2])] + text[1:],
    "data short of header": lambda text: text[:1] + [" ".join(line.split()[:2]) for line in text[1:]],
    "truncated last row": lambda text: text[:-1] + [" ".join(text[-1].split()[:2])],
    "blank row": lambda text: text[:2] + [""] + text[2:],
    "word in data": replace_word(2, 1, "high"),
    "fortran exponent": replace_word(3, 2, "-1.5D-03"),
    "nan sample": replace_word(2, 1, "nan"),
    "inf sample": replace_word(3, 2, "-inf"),
    "time backwards": replace_word(3, 0, "5.0000000000e-11"),
}


@pytest.mark.parametrize("fault", list(FAULTS))
def test_damaged_files_are_refused(tmp_path, fault):
    path = tmp_path / "damaged.data"
    path.write_text("\n".join(FAULTS[fault](lines())) + "\n")
    with pytest.raises(SimulationError):
        read_wrdata(path, SIGNALS)


def test_wrong_signal_count_is_refused():
    with pytest.raises(SimulationError):
        read_wrdata(CASE, SIGNALS[:1])
    with pytest.raises(SimulationError):
        read_wrdata(CASE, [*SIGNALS, "v(fb)"])


def test_repeated_time_point_keeps_the_later_sample(tmp_path):
    text = lines()
    text.insert(3, " 1.0000000000e-10  6.5000000000e-01 -1.3000000000e-03")
    path = tmp_path / "breakpoint.data"
    path.write_text("\n".join(text) + "\n")
    waves = read_wrdata(path, SIGNALS)
    assert waves["time"] == pytest.approx([0.0, 1e-10, 2e-10, 2.5e-10], abs=1e-22)
    assert waves["v(ref)"] == pytest.approx([0.0, 0.65, 1.2, 1.2], abs=1e-15)
    assert waves["i(vdd)"][1] == pytest.approx(-1.3e-3, abs=1e-18)


def test_run_returns_the_saved_signals(tmp_path):
    body = "\n".join(["vin in 0 pulse(0 1 0 1n 1n 5n 10n)", "r1 in out 1k", "r2 out 0 1k", ".tran 0.1n 20n"])
    waves = run("divider", body, ["v(in)", "v(out)"], tmp_path)
    assert waves["time"][-1] == pytest.approx(20e-9, rel=1e-6)
    assert waves["v(out)"] == pytest.approx(waves["v(in)"] / 2, abs=1e-9)
    assert (tmp_path / "divider.log").exists()


def test_unknown_subcircuit_fails_the_run(tmp_path):
    body = "\n".join(["vin in 0 1", "x1 in 0 absent_cell", ".tran 1n 10n"])
    with pytest.raises(SimulationError):
        run("missing", body, ["v(in)"], tmp_path)


def test_exit_code_is_reported(tmp_path):
    path = tmp_path / "broken.sp"
    path.write_text("broken\n.control\nquit 3\n.endc\n.end\n")
    _, code, cpu = ngspice(path)
    assert code == 3
    assert cpu >= 0

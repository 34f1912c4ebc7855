import pytest

from benches.flow import DESIGN, BenchError, cell_models, read_figure, route_violations

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0199]   Number of violations = {final}.
"""
DRC_ENTRY = """violation type: Short
        srcs: net1 net2
        bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2
"""


def flow_folder(tmp_path, final, listed):
    (tmp_path / "reports" / DESIGN).mkdir(parents=True)
    (tmp_path / "logs" / DESIGN).mkdir(parents=True)
    (tmp_path / "reports" / DESIGN / "5_route_drc.rpt").write_text(DRC_ENTRY * listed)
    (tmp_path / "logs" / DESIGN / "5_2_route.log").write_text(ROUTE_LOG.format(final=final))
    return tmp_path


def test_figure_read_once():
    assert read_figure("a = 1\nsetup_slack_slow_ns = -0.25\n", "setup_slack_slow_ns", "report") == -0.25
    with pytest.raises(BenchError):
        read_figure("cells = 3\ncells = 4\n", "cells", "report")
    with pytest.raises(BenchError):
        read_figure("flip_flops = 3\n", "cells", "report")
    with pytest.raises(BenchError):
        read_figure("cells = nan?\n", "cells", "report")


def test_route_violations_agree(tmp_path):
    assert route_violations(flow_folder(tmp_path, 2, 2)) == 2


def test_route_violations_disagree(tmp_path):
    with pytest.raises(BenchError):
        route_violations(flow_folder(tmp_path, 0, 2))


def test_route_report_missing(tmp_path):
    with pytest.raises(BenchError):
        route_violations(tmp_path)


def test_cell_models_lose_timing_checks(tmp_path):
    models = cell_models(tmp_path)
    text = models[0].read_text()
    assert "specify" not in text and "delayed_" not in text
    assert "module sg13g2_dfrbpq_1" in text and "module sg13g2_lgcp_1" in text

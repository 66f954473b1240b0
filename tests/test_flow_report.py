# ==============================================================================
# test_flow_report.py   Known answers and bad inputs of the flow figures
# ==============================================================================
import json

import pytest

from rhoda.flow_report import FINAL, ROUTE, figures, main
from rhoda.wrdata import MeasureError


def write_reports(folder, route=None, final=None):
    route_metrics = {"detailedroute__route__drc_errors": 3,
                     "detailedroute__antenna__violating__nets": 2}
    final_metrics = {"finish__timing__setup__ws": 7.1089,
                     "finish__timing__hold__ws": -0.0421}
    route_metrics.update(route or {})
    final_metrics.update(final or {})
    (folder / ROUTE).write_text(json.dumps(route_metrics))
    (folder / FINAL).write_text(json.dumps(final_metrics))


def test_known_answer(tmp_path, capsys):
    write_reports(tmp_path)
    assert figures(tmp_path) == {"route_violations": 5, "setup_slack_ns": 7.1089,
                                 "hold_slack_ns": -0.0421}
    assert main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == [
        "route_violations = 5", "setup_slack_ns = 7.1089", "hold_slack_ns = -0.0421"]


def test_setup_and_hold_not_swapped(tmp_path):
    write_reports(tmp_path, final={"finish__timing__setup__ws": -0.5,
                                   "finish__timing__hold__ws": 0.25})
    values = figures(tmp_path)
    assert (values["setup_slack_ns"], values["hold_slack_ns"]) == (-0.5, 0.25)


@pytest.mark.parametrize("missing", [ROUTE, FINAL])
def test_missing_report_fails(tmp_path, missing):
    write_reports(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError):
        figures(tmp_path)
    assert main([str(tmp_path)]) == 1


def test_garbled_report_fails(tmp_path):
    write_reports(tmp_path)
    (tmp_path / FINAL).write_text('{"finish__timing__setup__ws": 7.1')
    with pytest.raises(MeasureError):
        figures(tmp_path)


@pytest.mark.parametrize("final", [
    {"finish__timing__hold__ws": None},
    {"finish__timing__hold__ws": "0.1"},
    {"finish__timing__setup__ws": 1e30},
])
def test_bad_slack_fails(tmp_path, final):
    write_reports(tmp_path, final=final)
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_missing_key_fails(tmp_path):
    write_reports(tmp_path)
    (tmp_path / ROUTE).write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_negative_count_fails(tmp_path):
    write_reports(tmp_path, route={"detailedroute__route__drc_errors": -1})
    with pytest.raises(MeasureError):
        figures(tmp_path)

import json
import shutil

import pytest

from komring import flow
from komring.spice import ROOT

CASES = ROOT / "tests/cases"


def test_slack_is_the_worse_check_of_each_corner():
    slack = flow.read_slack(CASES / "flow_corner_slack.rpt")
    # hold is worse at slow, setup order reversed at fast, and fast's hold is negative
    assert slack == {"slow": pytest.approx(0.0412), "fast": pytest.approx(-0.0075)}


def test_slack_in_either_order(tmp_path):
    path = tmp_path / "slack.rpt"
    path.write_text("fast hold 0.9\nfast setup 0.2\nslow hold 0.5\nslow setup -0.125\n")
    assert flow.read_slack(path) == {"slow": pytest.approx(-0.125), "fast": pytest.approx(0.2)}


def test_garbled_missing_or_doubled_slack_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_slack(CASES / "flow_corner_slack_garbled.rpt")
    with pytest.raises(flow.FlowError):
        flow.read_slack(tmp_path / "absent.rpt")
    short = tmp_path / "short.rpt"
    short.write_text("slow setup 0.3\nslow hold 0.1\nfast setup 0.2\n")
    with pytest.raises(flow.FlowError):
        flow.read_slack(short)
    doubled = tmp_path / "doubled.rpt"
    doubled.write_text((CASES / "flow_corner_slack.rpt").read_text() + "slow hold 0.5\n")
    with pytest.raises(flow.FlowError):
        flow.read_slack(doubled)


def test_metric_reads_its_key_and_fails_without_it(tmp_path):
    path = CASES / "flow_route_metrics.json"
    assert flow.read_metric(path, "detailedroute__route__drc_errors") == 3
    with pytest.raises(flow.FlowError):
        flow.read_metric(path, "finish__design__instance__area")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(flow.FlowError):
        flow.read_metric(garbled, "detailedroute__route__drc_errors")
    text = tmp_path / "text.json"
    text.write_text(json.dumps({"detailedroute__route__drc_errors": "none"}))
    with pytest.raises(flow.FlowError):
        flow.read_metric(text, "detailedroute__route__drc_errors")


def finished(tmp_path, violations):
    reports = tmp_path / "reports" / flow.DESIGN
    logs = tmp_path / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    (logs / "6_report.json").write_text(json.dumps({"finish__design__instance__area": 123.5,
                                                    "finish__design__instance__count": 640,
                                                    "finish__design__instance__utilization": 0.41}))
    return tmp_path


def test_figures_of_a_finished_flow(tmp_path):
    found = flow.figures(finished(tmp_path, 3))
    assert found["slack_slow_ns"] == pytest.approx(0.0412)
    assert found["slack_fast_ns"] == pytest.approx(-0.0075)
    assert found["route_violations"] == 3
    assert found["cell_area_um2"] == pytest.approx(123.5)
    assert found["core_utilization_pct"] == pytest.approx(41)


def test_fractional_or_negative_violations_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(finished(tmp_path / "a", 2.5))
    with pytest.raises(flow.FlowError):
        flow.figures(finished(tmp_path / "b", -1))


def test_bench_fails_when_the_flow_left_no_reports(tmp_path, capsys):
    assert flow.main(["--work", str(tmp_path), "--read-only"]) == 1
    assert "flow failed" in capsys.readouterr().err

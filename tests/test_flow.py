import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_slow_report_reads_setup_and_hold():
    assert flow.worst_slacks(case("flow_timing_slow.rpt")) == (pytest.approx(2.4341), pytest.approx(0.8384))


def test_fast_report_reads_setup_and_hold():
    assert flow.worst_slacks(case("flow_timing_fast.rpt")) == (pytest.approx(3.2954), pytest.approx(0.3808))


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slacks("worst slack max -0.1250\nworst slack min 0.0400\n") == (-0.125, 0.04)


def test_setup_worst_at_slow_and_hold_worst_at_fast():
    corners = {"slow": (2.4341, 0.8384), "fast": (3.2954, 0.3808)}
    assert flow.worst_of(corners) == (2.4341, 0.3808)


def test_setup_worst_at_fast_and_hold_worst_at_slow():
    corners = {"slow": (3.2954, 0.3808), "fast": (2.4341, 0.8384)}
    assert flow.worst_of(corners) == (2.4341, 0.3808)


def test_a_negative_corner_wins_either_way():
    assert flow.worst_of({"slow": (-0.2, 0.5), "fast": (1.0, -0.1)}) == (-0.2, -0.1)
    assert flow.worst_of({"slow": (1.0, -0.1), "fast": (-0.2, 0.5)}) == (-0.2, -0.1)


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_of({"slow": (2.4341, 0.8384)})


def test_missing_hold_line_fails():
    text = case("flow_timing_fast.rpt").replace("worst slack min", "worst slack")
    with pytest.raises(flow.FlowError, match="min"):
        flow.worst_slacks(text)


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("")


@pytest.mark.parametrize("value", ["2.43.1", "INF", "-inf", "nan", "slack"])
def test_garbled_or_unconstrained_slack_fails(value):
    text = case("flow_timing_slow.rpt").replace("worst slack max 2.4341", f"worst slack max {value}")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_repeated_slack_fails():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.worst_slacks(case("flow_timing_slow.rpt") + "worst slack max 9.0\n")


def test_clean_route_has_no_violations():
    assert flow.route_violations(case("flow_route_clean.json"), "") == 0


def test_drc_markers_and_antenna_nets_add_up():
    assert flow.route_violations(case("flow_route_failing.json"), case("flow_route_drc_two.rpt")) == 3


def test_drc_count_that_disagrees_with_the_report_fails():
    with pytest.raises(flow.FlowError, match="report holds 2"):
        flow.route_violations(case("flow_route_clean.json"), case("flow_route_drc_two.rpt"))
    with pytest.raises(flow.FlowError, match="report holds 0"):
        flow.route_violations(case("flow_route_failing.json"), "")


def test_missing_drc_metric_fails():
    metrics = json.loads(case("flow_route_clean.json"))
    del metrics["detailedroute__route__drc_errors"]
    with pytest.raises(flow.FlowError, match="drc_errors"):
        flow.route_violations(json.dumps(metrics), "")


@pytest.mark.parametrize("value", ['"0"', "-1", "0.5", "null", "true"])
def test_garbled_drc_metric_fails(value):
    text = case("flow_route_clean.json").replace('"detailedroute__route__drc_errors": 0', f'"detailedroute__route__drc_errors": {value}')
    with pytest.raises(flow.FlowError):
        flow.route_violations(text, "")


def test_repeated_metric_that_disagrees_fails():
    text = case("flow_route_clean.json").replace('"detailedroute__antenna__violating__nets": 0,\n\t"detailedroute__antenna__violating__pins": 0,\n\t"detailedroute__flow',
                                                 '"detailedroute__antenna__violating__nets": 4,\n\t"detailedroute__antenna__violating__pins": 0,\n\t"detailedroute__flow')
    with pytest.raises(flow.FlowError, match="both"):
        flow.route_violations(text, "")


def test_truncated_metrics_fail():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_clean.json")[:200], "")


def test_missing_flow_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError):
        flow.environment()


def test_flow_without_the_platform_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError, match="missing"):
        flow.environment()


def test_flow_finish_report_reads_setup_and_hold():
    assert flow.finish_slacks(case("flow_finish_report.json")) == (pytest.approx(2.43412), pytest.approx(0.369669))


def test_lower_of_the_flow_and_our_timing_is_taken():
    corners = {"slow": (2.4341, 0.8384), "fast": (3.2954, 0.3808), "flow report, both corners": (2.43412, 0.369669)}
    assert flow.worst_of(corners) == (2.4341, 0.369669)
    corners["flow report, both corners"] = (2.5, 0.9)
    assert flow.worst_of(corners) == (2.4341, 0.3808)


@pytest.mark.parametrize("text", ['{"finish__timing__setup__ws": 2.4}', '{"finish__timing__setup__ws": 2.4, '
                                  '"finish__timing__hold__ws": "Infinity"}', "{"])
def test_missing_or_garbled_finish_report_fails(text):
    with pytest.raises(flow.FlowError, match="final"):
        flow.finish_slacks(text)


def test_finish_report_with_repeated_power_metrics_is_read():
    text = case("flow_finish_report.json").replace('{', '{"finish__power__total": 1e-6, "finish__power__total": 0,', 1)
    assert flow.finish_slacks(text) == (pytest.approx(2.43412), pytest.approx(0.369669))


def test_finish_report_with_two_hold_slacks_fails():
    text = case("flow_finish_report.json").replace('{', '{"finish__timing__hold__ws": 0.5,', 1)
    with pytest.raises(flow.FlowError, match="both"):
        flow.finish_slacks(text)

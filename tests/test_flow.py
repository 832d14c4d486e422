# ------------------------------------------------------------------------------
# test_flow.py  Slack and route figures of the OpenROAD flow
# ------------------------------------------------------------------------------
import json
import pathlib

import pytest

from alctac import flow
from alctac.figures import ReadingError

CASES = pathlib.Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def test_slacks_read_from_an_sta_log():
    slacks = flow.read_slacks((CASES / "sta_slow.log").read_text())
    assert slacks == {"setup_slack_ns": pytest.approx(2.2478), "hold_slack_ns": pytest.approx(0.7901)}


def test_negative_slack_keeps_its_sign():
    slacks = flow.read_slacks("setup_slack_ns -0.3125\nhold_slack_ns -0.0400\n")
    assert slacks == {"setup_slack_ns": pytest.approx(-0.3125), "hold_slack_ns": pytest.approx(-0.04)}


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_ns 1.0\n",
    "hold_slack_ns 1.0\n",
    "setup_slack_ns\nhold_slack_ns 1.0\n",
    "setup_slack_ns abc\nhold_slack_ns 1.0\n",
    "setup_slack_ns nan\nhold_slack_ns 1.0\n",
    "setup_slack_ns 1e30\nhold_slack_ns 1.0\n",
    "setup_slack_ns 1.0 2.0\nhold_slack_ns 1.0\n",
    "setup_slack_ns 1.0\nsetup_slack_ns 2.0\nhold_slack_ns 1.0\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(ReadingError):
        flow.read_slacks(text)


def test_worst_slack_picks_each_figure_from_its_own_corner():
    slow = {"setup_slack_ns": 2.25, "hold_slack_ns": 0.79}
    fast = {"setup_slack_ns": 2.84, "hold_slack_ns": 0.08}
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == {"setup_slack_ns": 2.25, "hold_slack_ns": 0.08}
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == {"setup_slack_ns": 2.25, "hold_slack_ns": 0.08}


def test_worst_slack_in_both_orders_of_the_corners():
    first = {"setup_slack_ns": -0.5, "hold_slack_ns": 0.3}
    second = {"setup_slack_ns": 1.5, "hold_slack_ns": -0.2}
    assert flow.worst_slacks({"slow": first, "fast": second}) == {"setup_slack_ns": -0.5, "hold_slack_ns": -0.2}
    assert flow.worst_slacks({"slow": second, "fast": first}) == {"setup_slack_ns": -0.5, "hold_slack_ns": -0.2}


def test_worst_slack_needs_both_corners():
    with pytest.raises(ReadingError):
        flow.worst_slacks({"slow": {"setup_slack_ns": 1.0, "hold_slack_ns": 1.0}})


# ------------------------------------------------------------------------------
# Route
# ------------------------------------------------------------------------------
def test_route_violations_are_the_final_count(tmp_path):
    assert flow.read_route_violations(CASES / "route_metrics.json") == 0
    metrics = json.loads((CASES / "route_metrics.json").read_text())
    metrics[flow.ROUTE_METRIC] = 7
    path = tmp_path / "route.json"
    path.write_text(json.dumps(metrics))
    assert flow.read_route_violations(path) == 7


@pytest.mark.parametrize("text", ["", "{", "[]", "{}", '{"detailedroute__route__drc_errors__iter:0": 0}',
                                  '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": 1.5}',
                                  '{"detailedroute__route__drc_errors": true}'])
def test_missing_or_garbled_route_count_fails(tmp_path, text):
    path = tmp_path / "route.json"
    path.write_text(text)
    with pytest.raises(ReadingError):
        flow.read_route_violations(path)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(ReadingError):
        flow.read_route_violations(tmp_path / "absent.json")


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
def test_missing_flow_home_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "absent"))
    with pytest.raises(ReadingError):
        flow.check_tools()


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ReadingError, match="missing tool"):
        flow.check_tools()


def test_flow_stops_when_a_tool_is_missing(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert flow.main() == 1
    assert "_ns =" not in capsys.readouterr().out

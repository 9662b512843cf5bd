from pathlib import Path

import pytest

import flow_bench

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# SLACK

def test_known_slacks_of_each_corner():
    figures = flow_bench.corner_figures(case("flow_sta.rpt"))
    assert figures["slow"] == {"setup": 0.1245, "hold": 0.2535, "limits": 0}
    assert figures["fast"] == {"setup": 0.7522, "hold": 0.1248, "limits": 0}
    # setup binds at slow and hold at fast
    assert flow_bench.worst_slacks(figures) == (0.1245, 0.1248)


def test_worst_is_picked_with_the_corners_in_the_other_order():
    figures = flow_bench.corner_figures(case("flow_sta_swapped.rpt"))
    # here the first corner (fast) binds setup, with its sign, and the second (slow) binds hold
    assert flow_bench.worst_slacks(figures) == (-0.0207, 0.0994)
    assert figures["fast"]["limits"] == 1


def test_truncated_report_fails():
    with pytest.raises(flow_bench.FlowError, match="truncated"):
        flow_bench.corner_figures(case("flow_sta_truncated.rpt"))


def test_unparsed_slack_fails():
    with pytest.raises(flow_bench.FlowError, match="unparsed"):
        flow_bench.corner_figures(case("flow_sta_unparsed.rpt"))


def test_corner_without_parasitics_fails():
    with pytest.raises(flow_bench.FlowError, match="without parasitics"):
        flow_bench.corner_figures(case("flow_sta_unannotated.rpt"))


def test_one_corner_alone_fails():
    slow_only = case("flow_sta.rpt").split("corner: fast")[0].rsplit("\n", 2)[0]
    with pytest.raises(flow_bench.FlowError, match="corners"):
        flow_bench.corner_figures(slow_only)


# ROUTE, POWER AND SIZE

def test_route_violations_are_the_last_iteration():
    assert flow_bench.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 2


def test_route_count_that_its_report_does_not_list_fails():
    one_listed = "\n".join(case("flow_route_drc.rpt").splitlines()[:3])
    with pytest.raises(flow_bench.FlowError, match="lists 1"):
        flow_bench.route_violations(case("flow_route.log"), one_listed)
    with pytest.raises(flow_bench.FlowError, match="no violation count"):
        flow_bench.route_violations("", "")


def test_power_of_each_corner():
    assert flow_bench.power_mw(case("flow_finish.rpt"), "fast") == pytest.approx(5.10)
    assert flow_bench.power_mw(case("flow_finish.rpt"), "slow") == pytest.approx(3.27)
    with pytest.raises(flow_bench.FlowError):
        flow_bench.power_mw(case("flow_finish.rpt"), "typical")


def test_size_leaves_fill_aside():
    assert flow_bench.size(case("flow_report.json")) == (910, pytest.approx(14711.2))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.size('{"finish__design__instance__count": 910}')


# MISSING REPORTS

def test_missing_report_fails():
    with pytest.raises(flow_bench.FlowError, match="missing report"):
        flow_bench.read(CASES / "flow_sta_missing.rpt")


def test_bench_stops_when_the_flow_left_no_reports(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow_bench, "run_flow", lambda work: None)
    with pytest.raises(SystemExit) as stopped:
        flow_bench.main()
    assert stopped.value.code == 1
    output = capsys.readouterr()
    assert "missing report" in output.err
    assert "setup_slack_ns" not in output.out

"""Flow bench reports against inputs with known answers"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return flow.read_file(CASES / name)


# Detailed router's report and log

def test_route_report_counts_violations():
    assert flow.read_route_report(case("flow_route_drc.rpt")) == 3


def test_clean_route_report():
    assert flow.read_route_report(case("flow_route_drc_clean.rpt")) == 0


def test_garbled_route_report_fails():
    with pytest.raises(ValueError):
        flow.read_route_report(case("flow_route_drc_garbled.rpt"))


def test_missing_report_fails():
    with pytest.raises(ValueError):
        flow.read_file(CASES / "flow_route_missing.rpt")


@pytest.mark.parametrize("name, expected", [("flow_route.log", 0), ("flow_route_rerouted.log", 3)])
def test_route_log_takes_the_last_count(name, expected):
    assert flow.read_route_log(case(name)) == expected


@pytest.mark.parametrize("text", ["", "[INFO DRT-0180] Post processing.\n"])
def test_route_log_without_count_fails(text):
    with pytest.raises(ValueError):
        flow.read_route_log(text)


def test_garbled_route_log_fails():
    with pytest.raises(ValueError):
        flow.read_route_log(case("flow_route_garbled.log"))


def test_unrouted_nets_fail():
    with pytest.raises(ValueError):
        flow.read_route_log(case("flow_route.log") + "Error: Design has unrouted nets.\n")


# Timing sessions

def test_slow_session():
    figures = flow.read_session(case("flow_session_slow.log"))
    assert figures["setup_slack_ns"] == pytest.approx(0.9869)
    assert figures["hold_slack_ns"] == pytest.approx(0.3242)
    assert figures["antenna_violations"] == 0
    assert figures["cells"] == 2237
    assert figures["area_um2"] == pytest.approx(33134.6)
    assert figures["core_area_um2"] == pytest.approx(75246.8)
    assert figures["derate_late"] == pytest.approx(1.05)
    assert figures["derate_early"] == pytest.approx(0.95)


def test_fast_session_keeps_a_negative_hold():
    figures = flow.read_session(case("flow_session_fast.log"))
    assert figures["setup_slack_ns"] == pytest.approx(1.4708)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0123)
    assert "antenna_violations" not in figures


@pytest.mark.parametrize("name", ["flow_session_holes.log", "flow_session_cut.log", "flow_session_garbled.log"])
def test_bad_sessions_fail(name):
    with pytest.raises(ValueError):
        flow.read_session(case(name))


def test_unconstrained_slack_fails():
    text = case("flow_session_slow.log").replace("worst slack max 0.9869", "worst slack max 1e+30")
    with pytest.raises(ValueError):
        flow.read_session(text)


def test_repeated_slack_line_fails():
    text = case("flow_session_slow.log").replace("check_setup done", "worst slack min 0.5\ncheck_setup done")
    with pytest.raises(ValueError):
        flow.read_session(text)


# Derate takes the smaller side

@pytest.mark.parametrize("late, early, expected", [(1.05, 0.95, 5.0), (1.05, 0.97, 3.0), (1.02, 0.95, 2.0),
                                                   (1.10, 1.00, 0.0)])
def test_derate_is_the_smaller_side(late, early, expected):
    assert flow.derate_pct(late, early) == pytest.approx(expected)


@pytest.mark.parametrize("late, early", [(1.049999954, 0.950000763), (1.050000763, 0.949999954)])
def test_derate_rounding_drops_single_precision_only(late, early):
    assert flow.derate_pct(late, early) == 5.0
    assert flow.derate_pct(late - 0.0001, early) == 4.99


def test_missing_derate_fails():
    text = case("flow_session_slow.log").replace("derate late", "derate")
    with pytest.raises(ValueError):
        flow.read_session(text)

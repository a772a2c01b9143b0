# ---------------------------------------------------------------------------
# test_seq_flow.py   unit tests of the sequencer flow's report readers
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import seq_flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "seq_flow"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def test_setup_and_hold_slack():
    text = case("timing.log")
    assert seq_flow.worst_slack(text, "max") == pytest.approx(12.9202, abs=1e-6)
    assert seq_flow.worst_slack(text, "min") == pytest.approx(-0.3125, abs=1e-6)


def test_unconstrained_slack_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.worst_slack(case("timing_unconstrained.log"), "max")


def test_slack_reported_twice_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.worst_slack(case("timing_twice.log"), "min")


def test_route_log_is_no_timing_report():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.worst_slack(case("route.log"), "max")


def corner_slacks(cold, hot):
    return {"ss_n40c": cold, "ss_100c": hot, "ff_n40c": (20.0, 0.4), "ff_100c": (20.5, 0.3)}


@pytest.mark.parametrize("cold, hot", [((12.0, 0.8), (13.0, -0.2)), ((13.0, -0.2), (12.0, 0.8))])
def test_worse_corner_is_taken_in_either_order(cold, hot):
    figures = seq_flow.corner_figures(corner_slacks(cold, hot))
    assert figures["setup_slack_slow_ns"] == 12.0
    assert figures["hold_slack_slow_ns"] == -0.2
    assert figures["setup_slack_fast_ns"] == 20.0
    assert figures["hold_slack_fast_ns"] == 0.3
    assert figures["hold_slack_ss_100c_ns"] == hot[1]


def test_untimed_corner_fails():
    slacks = corner_slacks((12.0, 0.8), (13.0, 0.7))
    del slacks["ff_100c"]
    with pytest.raises(seq_flow.FlowError):
        seq_flow.corner_figures(slacks)


# ---------------------------------------------------------------------------
# Routing and antennas
# ---------------------------------------------------------------------------

def test_drc_count_is_the_last_iteration():
    assert seq_flow.route_drc_violations(case("route.log"), case("route_drc.rpt")) == 2


def test_clean_route_has_an_empty_report():
    assert seq_flow.route_drc_violations(case("route_clean.log"), "") == 0


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_drc_violations(case("route_clean.log"), case("route_drc.rpt"))


def test_stopped_router_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_drc_violations(case("route_stopped.log"), "")


def test_antenna_nets():
    assert seq_flow.antenna_violations(case("power.log")) == 3


def test_missing_antenna_check_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.antenna_violations(case("timing.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_text(tmp_path / "5_route_drc.rpt")


# ---------------------------------------------------------------------------
# Power and size
# ---------------------------------------------------------------------------

def test_total_power_in_microwatts():
    assert seq_flow.power_uw(case("power.log")) == pytest.approx(24.20749, rel=1e-6)


def test_cut_power_report_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.power_uw(case("power_cut.log"))


def test_cell_count_and_core_area():
    figures = seq_flow.design_figures(seq_flow.read_metrics(CASES / "metrics.json"))
    assert figures == {"cell_count": 294, "core_area_um2": pytest.approx(5675.44)}


def test_metric_that_is_no_number_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.design_figures(seq_flow.read_metrics(CASES / "metrics_garbled.json"))


def test_cut_metrics_file_fails(tmp_path):
    cut = tmp_path / "6_report.json"
    cut.write_text(case("metrics.json")[:80])
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_metrics(cut)

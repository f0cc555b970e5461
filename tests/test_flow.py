"""The flow bench's reading of ORFS, OpenSTA and KLayout reports."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_route_count_is_the_last_iteration_and_matches_the_report():
    assert flow.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 2


def test_route_count_that_disagrees_with_the_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route.log"), "")


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_antenna_count_is_the_last_check():
    assert flow.antenna_violations(case("flow_route.log")) == 1


def test_antenna_count_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO GRT-0012] Found 0 antenna violations.\n")


def test_slacks_are_read_with_their_sign():
    assert flow.timing(case("flow_sta_fast.log"), "fast") == (8.8316, -0.0125)


def test_slacks_of_another_corner_fail():
    with pytest.raises(flow.FlowError):
        flow.timing(case("flow_sta_fast.log"), "slow")


def test_an_unconstrained_endpoint_fails():
    with pytest.raises(flow.FlowError, match="unconstrained endpoint"):
        flow.timing(case("flow_sta_hole.log"), "slow")


def test_a_missing_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.timing("sta corner = slow\nsta setup_slack_ns = 1.0\n", "slow")


def test_gds_items_split_into_local_and_density():
    assert flow.gds_items(case("flow_drc.lyrdb")) == (1, 2)


def test_gds_report_without_items_fails():
    with pytest.raises(flow.FlowError):
        flow.gds_items("<report-database>\n</report-database>\n")


def test_gds_item_of_an_unknown_rule_fails():
    text = case("flow_drc.lyrdb").replace("<category>'M1.a'</category>", "<category>'M9.z'</category>")
    with pytest.raises(flow.FlowError):
        flow.gds_items(text)


def test_electrical_violators_are_counted():
    assert flow.electrical_violations(case("flow_sta_electrical.log")) == 4


def test_a_clean_electrical_check_counts_none():
    assert flow.electrical_violations(case("flow_sta_fast.log")) == 0


def test_a_log_without_the_electrical_check_fails():
    with pytest.raises(flow.FlowError):
        flow.electrical_violations(case("flow_sta_hole.log"))

import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings  # noqa: E402

CHECKS = [("up_trip_v", "sumtrip_cmp.vdd_min_v", 1.45), ("resetb_max_pct", 0.0, 10.0)]


def test_figure_inside_its_bounds_is_met():
    judged = crossings.verdicts({"up_trip_v": 1.3, "resetb_max_pct": 0.5}, CHECKS,
                                {"sumtrip_cmp": {"vdd_min_v": 1.14}})
    assert judged == [("up_trip_v", 1.3, "met"), ("resetb_max_pct", 0.5, "met")]


def test_bound_from_another_block_is_read_in_both_orders():
    # the same two values, swapped between the figure and the other block's bound
    above = crossings.verdicts({"up_trip_v": 1.2, "resetb_max_pct": 0.5}, CHECKS, {"sumtrip_cmp": {"vdd_min_v": 1.1}})
    below = crossings.verdicts({"up_trip_v": 1.1, "resetb_max_pct": 0.5}, CHECKS, {"sumtrip_cmp": {"vdd_min_v": 1.2}})
    assert above[0][2] == "met"
    assert below[0][2] == "missed"


def test_figure_over_a_fixed_bound_is_missed():
    judged = crossings.verdicts({"up_trip_v": 1.3, "resetb_max_pct": 20.0}, CHECKS,
                                {"sumtrip_cmp": {"vdd_min_v": 1.14}})
    assert judged[1] == ("resetb_max_pct", 20.0, "missed")


def test_bound_never_measured_is_not_a_pass():
    judged = crossings.verdicts({"up_trip_v": 1.3, "resetb_max_pct": 0.5}, CHECKS, {})
    assert judged[0][2] == "no bound"


def test_failures_count_runs_without_figures_and_unjudged_ones():
    results = [("case", "sumtrip_rdy", {"up_trip_v": 1.3, "resetb_max_pct": 0.5, "valid_low_pct": 0.1}, []),
               ("case", "sumtrip_dgl", None, ["ngspice stopped"])]
    failed, missed = crossings.failures(results)
    assert [row[1] for row in failed] == ["sumtrip_dgl"]
    # the comparator's run failed, so the supply sense has no lower bound
    assert [row[1] for row in missed] == ["sumtrip_rdy"]


def test_malformed_bound_fails():
    with pytest.raises(ValueError):
        crossings.bound("vdd_min_v", {"sumtrip_cmp": {"vdd_min_v": 1.1}})

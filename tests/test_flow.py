import importlib.util
import os
from collections import Counter

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
SPEC = importlib.util.spec_from_file_location("flow", os.path.join(ROOT, "benches", "flow.py"))
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def case(name):
    return flow.read_report(os.path.join(CASES, name))


def slack(setup, hold):
    return {"setup": setup, "hold": hold}


ROUTE = {"route": 2, "antenna_nets": 1, "antenna_pins": 1}
KLAYOUT = Counter({"m1.2": 2, "li.3": 3})


# detailed route report

def test_route_report_counts_each_violation():
    assert flow.route_report_violations(case("flow_route_drc.txt")) == 5


def test_empty_route_report_is_clean():
    assert flow.route_report_violations("") == 0
    assert flow.route_report_violations("\n\n") == 0


def test_cut_or_foreign_route_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_report_violations(case("flow_route_drc_cut.txt"))
    with pytest.raises(flow.FlowError):
        flow.route_report_violations("Segmentation fault (core dumped)\n")
    with pytest.raises(flow.FlowError):
        flow.route_report_violations("\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer met1\n")


# route log

def test_route_log_takes_the_last_counts():
    assert flow.route_log_counts(case("flow_route_log.txt")) == {"route": 2, "antenna_nets": 1, "antenna_pins": 1}


def test_route_log_without_a_finished_route_or_antenna_check_fails():
    text = case("flow_route_log.txt")
    with pytest.raises(flow.FlowError):
        flow.route_log_counts(text.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(flow.FlowError):
        flow.route_log_counts("\n".join(line for line in text.splitlines() if "ANT-0002" not in line))
    with pytest.raises(flow.FlowError):
        flow.route_log_counts("\n".join(line for line in text.splitlines() if "DRT-0199" not in line))
    with pytest.raises(flow.FlowError):
        flow.route_log_counts("")


def test_route_log_and_report_must_agree():
    log = case("flow_route_log.txt")
    report = "\n".join(case("flow_route_drc.txt").splitlines()[:6])
    assert flow.route_counts(log, report)["route"] == 2
    with pytest.raises(flow.FlowError):
        flow.route_counts(log, case("flow_route_drc.txt"))
    with pytest.raises(flow.FlowError):
        flow.route_counts(log, "")


# KLayout report database

def test_klayout_markers_by_rule_with_multiplicity():
    assert flow.klayout_violations(case("flow_klayout_drc.txt")) == {"m1.2": 2, "li.3": 3}


def test_klayout_report_without_markers_is_clean():
    text = case("flow_klayout_drc.txt")
    start, end = text.index("<items>"), text.index("</items>")
    assert sum(flow.klayout_violations(text[:start] + "<items>\n " + text[end:]).values()) == 0


def test_cut_or_foreign_klayout_report_fails():
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(case("flow_klayout_drc_cut.txt"))
    with pytest.raises(flow.FlowError):
        flow.klayout_violations("DRC not supported on this platform\n")
    with pytest.raises(flow.FlowError):
        flow.klayout_violations("<report-database><categories/></report-database>")
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(case("flow_klayout_drc.txt").replace("<multiplicity>3", "<multiplicity>x"))
    with pytest.raises(flow.FlowError, match="not trim_sar"):
        flow.klayout_violations(case("flow_klayout_drc.txt").replace("<top-cell>trim_sar", "<top-cell>gcd"))


# one corner's STA log

def test_corner_slack_reads_setup_and_hold():
    assert flow.corner_slack(case("flow_sta_slow.txt")) == pytest.approx(slack(97.5446, 0.8981), abs=1e-4)
    assert flow.corner_slack(case("flow_sta_fast.txt")) == pytest.approx(slack(99.3598, 0.2990), abs=1e-4)


def test_corner_slack_keeps_the_sign_of_a_miss():
    assert flow.corner_slack(case("flow_sta_setup_miss.txt")) == pytest.approx(slack(-1.25, 0.31), abs=1e-4)


def test_corner_slack_needs_a_clean_check_setup():
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.corner_slack(case("flow_sta_unconstrained.txt"))
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.corner_slack("worst slack max 97.5446\nworst slack min 0.8981\n")


def test_untimed_or_garbled_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case("flow_sta_untimed.txt"))
    text = case("flow_sta_slow.txt")
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text.replace("worst slack min 0.8981", ""))
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text.replace("worst slack max 97.5446", "worst slack max 97.5e"))
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text + "worst slack min 0.1000\n")
    with pytest.raises(flow.FlowError):
        flow.corner_slack("")


# figures

def test_route_violations_add_router_klayout_and_antenna():
    result = flow.figures(ROUTE, KLAYOUT, {"slow": slack(97.5, 0.9), "fast": slack(99.4, 0.3)})
    assert (result["route_drc"], result["klayout_drc"], result["antenna_nets"]) == (2, 5, 1)
    assert result["route_violations"] == 8


def test_worst_slack_is_hold_at_either_corner():
    result = flow.figures(ROUTE, KLAYOUT, {"slow": slack(97.5, 0.9), "fast": slack(99.4, 0.3)})
    assert result["worst_slack_ns"] == pytest.approx(0.3)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.3)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.9)
    result = flow.figures(ROUTE, KLAYOUT, {"slow": slack(99.4, 0.3), "fast": slack(97.5, 0.9)})
    assert result["worst_slack_ns"] == pytest.approx(0.3)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.3)


def test_worst_slack_is_setup_at_either_corner():
    result = flow.figures(ROUTE, KLAYOUT, {"slow": slack(-1.25, 0.9), "fast": slack(0.6, 0.3)})
    assert result["worst_slack_ns"] == pytest.approx(-1.25)
    result = flow.figures(ROUTE, KLAYOUT, {"slow": slack(0.6, 0.3), "fast": slack(-1.25, 0.9)})
    assert result["worst_slack_ns"] == pytest.approx(-1.25)
    assert result["setup_slack_fast_ns"] == pytest.approx(-1.25)


def test_figures_need_both_corners():
    with pytest.raises(flow.FlowError):
        flow.figures(ROUTE, KLAYOUT, {"slow": slack(97.5, 0.9)})
    with pytest.raises(flow.FlowError):
        flow.figures(ROUTE, KLAYOUT, {"fast": slack(99.4, 0.3)})


def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_report(os.path.join(CASES, "flow_no_such_report.txt"))

import importlib.util
import os

import pytest

from sumtrip.spice import SpiceError

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SPEC = importlib.util.spec_from_file_location("cmp_mismatch", os.path.join(ROOT, "scripts", "cmp_mismatch.py"))
cmp_mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cmp_mismatch)


def run_text(fall, rise, hysteresis=None):
    hysteresis = rise - fall if hysteresis is None else hysteresis
    return (f"ngspice chatter\nvfall_in_mv = {fall}\nvrise_in_mv = {rise}\n"
            f"hyst_in_mv = {hysteresis}\n")


def rows(pairs):
    return [{"vfall_in_mv": fall, "vrise_in_mv": rise, "hyst_in_mv": rise - fall} for fall, rise in pairs]


# one sample

def test_sample_is_read_as_printed():
    row = cmp_mismatch.parse_sample(run_text(-3.3014, 3.349))
    assert row == {"vfall_in_mv": -3.3014, "vrise_in_mv": 3.349, "hyst_in_mv": pytest.approx(6.6504)}


def test_sample_with_a_missing_or_garbled_figure_fails():
    with pytest.raises(SpiceError):
        cmp_mismatch.parse_sample("vfall_in_mv = -3.3\nhyst_in_mv = 6.6\n")
    with pytest.raises(SpiceError):
        cmp_mismatch.parse_sample("vfall_in_mv = -3.3\nvrise_in_mv = three\nhyst_in_mv = 6.6\n")
    with pytest.raises(SpiceError):
        cmp_mismatch.parse_sample("")


def test_sample_whose_hysteresis_disagrees_with_its_thresholds_fails():
    # a swapped sign in the deck would print fall minus rise
    with pytest.raises(SpiceError):
        cmp_mismatch.parse_sample(run_text(-3.3, 3.3, hysteresis=-6.6))
    with pytest.raises(SpiceError):
        cmp_mismatch.parse_sample(run_text(-3.3, 3.3, hysteresis=3.3))


# statistics

def test_statistics_of_known_samples():
    mean, sigma = cmp_mismatch.statistics([-4.0, -2.0, -3.0, -3.0])
    assert mean == pytest.approx(-3.0)
    # sample standard deviation; the population one would be 0.7071
    assert sigma == pytest.approx(0.8165, rel=1e-4)


def test_statistics_refuse_too_few_or_garbled_samples():
    with pytest.raises(ValueError):
        cmp_mismatch.statistics([-3.0])
    with pytest.raises(ValueError):
        cmp_mismatch.statistics([-3.0, float("nan"), -2.0])
    with pytest.raises(ValueError):
        cmp_mismatch.statistics([[-3.0, -2.0], [-3.0, -2.5]])


def test_summary_of_known_samples():
    result = cmp_mismatch.summary(rows([(-3.5, 3.0), (-2.5, 4.0), (-3.0, 3.4), (-3.0, 3.6)]))
    assert result["vfall_mean_mv"] == pytest.approx(-3.0)
    assert result["vfall_sigma_mv"] == pytest.approx(0.40825, rel=1e-4)
    assert result["vrise_mean_mv"] == pytest.approx(3.5)
    # the centre is the mean of the two thresholds, so a sign slip moves it far from 0.25
    assert result["centre_mean_mv"] == pytest.approx(0.25)
    assert result["hyst_mean_mv"] == pytest.approx(6.5)
    assert result["hyst_sigma_mv"] == pytest.approx(0.08165, rel=1e-3)
    assert result["hyst_min_mv"] == pytest.approx(6.4)
    assert result["hyst_max_mv"] == pytest.approx(6.6)


def test_extremes_do_not_depend_on_order():
    forward = rows([(-3.0, 3.2), (-3.1, 3.6), (-2.9, 3.0)])
    result = cmp_mismatch.summary(forward)
    backward = cmp_mismatch.summary(forward[::-1])
    assert result["hyst_min_mv"] == backward["hyst_min_mv"] == pytest.approx(5.9)
    assert result["hyst_max_mv"] == backward["hyst_max_mv"] == pytest.approx(6.7)


def test_window_margin_takes_the_nearer_edge_either_side():
    # mean 4.2 mV is 1.0 mV above 3.2 and 5.4 mV below 9.6; sigma 0.2 mV
    low = cmp_mismatch.summary(rows([(-2.0, 2.0), (-2.2, 2.2), (-2.1, 2.1), (-2.1, 2.1)]))
    assert low["hyst_sigmas_to_window"] == pytest.approx(1.0 / low["hyst_sigma_mv"])
    assert low["hyst_sigmas_to_window"] == pytest.approx(6.124, rel=1e-3)
    # mirrored about the middle of the window: mean 8.6 mV, 1.0 mV below 9.6
    high = cmp_mismatch.summary(rows([(-4.2, 4.2), (-4.4, 4.4), (-4.3, 4.3), (-4.3, 4.3)]))
    assert high["hyst_sigmas_to_window"] == pytest.approx(1.0 / high["hyst_sigma_mv"])
    assert high["hyst_sigmas_to_window"] == pytest.approx(low["hyst_sigmas_to_window"])


def test_failed_run_fails(tmp_path):
    # an empty cells folder stops the block runner before ngspice starts
    with pytest.raises(SpiceError):
        cmp_mismatch.sample("tt", 1, str(tmp_path / "work"), str(tmp_path))

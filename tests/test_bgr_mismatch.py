import importlib.util
import os

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SPEC = importlib.util.spec_from_file_location("bgr_mismatch", os.path.join(ROOT, "scripts", "bgr_mismatch.py"))
bgr_mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bgr_mismatch)


def test_statistics_of_known_samples():
    mean, sigma = bgr_mismatch.statistics([0.49, 0.50, 0.51, 0.52])
    assert mean == pytest.approx(0.505)
    # sample standard deviation, not the population one (0.01118)
    assert sigma == pytest.approx(0.0129099, rel=1e-4)


def test_statistics_do_not_depend_on_order():
    assert bgr_mismatch.statistics([0.52, 0.49, 0.51, 0.50]) == pytest.approx(
        bgr_mismatch.statistics([0.49, 0.50, 0.51, 0.52]))


def test_statistics_refuse_too_few_or_garbled_samples():
    with pytest.raises(ValueError):
        bgr_mismatch.statistics([0.5])
    with pytest.raises(ValueError):
        bgr_mismatch.statistics([0.5, float("nan"), 0.51])
    with pytest.raises(ValueError):
        bgr_mismatch.statistics([[0.5, 0.51], [0.5, 0.52]])

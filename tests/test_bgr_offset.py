import importlib.util
import os

import numpy as np
import pytest

from sumtrip import testcopy
from sumtrip.measure import MeasureError
from sumtrip.spice import SpiceError

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SPEC = importlib.util.spec_from_file_location("bgr_offset", os.path.join(ROOT, "benches", "bgr_offset.py"))
bgr_offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bgr_offset)


def slow_ramp(points=12001):
    time = np.linspace(0.0, 1.2e-3, points)
    return time, np.clip(time / 1e-3, 0.0, 1.0) * 1.62


# final value and band entry

def test_final_value_is_the_mean_of_the_end():
    # half-step grid, so exactly 100 points lie after 1.1 ms
    time = (np.arange(1200) + 0.5) * 1e-6
    value = np.where(time >= 1.1e-3, 0.5, 0.1)
    value[-1] = 0.6
    assert bgr_offset.final_value(time, value) == pytest.approx((0.5 * 99 + 0.6) / 100, rel=1e-9)


def test_final_value_needs_clean_samples():
    time = np.linspace(0.0, 1e-3, 11)
    with pytest.raises(MeasureError):
        bgr_offset.final_value(time, np.ones(11))
    time = np.linspace(0.0, 1.2e-3, 13)
    value = np.ones(13)
    value[-1] = np.nan
    with pytest.raises(MeasureError):
        bgr_offset.final_value(time, value)


def test_entry_vdd_lands_where_vbg_enters_for_good():
    time, vdd = slow_ramp()
    # VBG first comes up at 1.0 V, drops out again around 1.2 V and is back from 1.3 V
    vbg = np.where(vdd >= 1.0, 0.5, 0.0)
    vbg[(vdd > 1.2) & (vdd < 1.3)] = 0.45
    assert bgr_offset.entry_vdd(time, vdd, vbg, 0.5) == pytest.approx(1.3, abs=2e-3)


def test_entry_vdd_uses_a_one_percent_band():
    time, vdd = slow_ramp()
    vbg = np.where(vdd >= 1.1, 0.5, 0.0)
    vbg[(vdd > 1.2) & (vdd < 1.25)] = 0.497
    assert bgr_offset.entry_vdd(time, vdd, vbg, 0.5) == pytest.approx(1.1, abs=2e-3)
    vbg[(vdd > 1.2) & (vdd < 1.25)] = 0.494
    assert bgr_offset.entry_vdd(time, vdd, vbg, 0.5) == pytest.approx(1.25, abs=2e-3)


def test_settle_after_counts_from_the_end_of_the_ramp():
    time = np.linspace(0.0, 40e-6, 4001)
    vbg = np.where(time >= 6e-6, 0.5, 0.9)
    assert bgr_offset.settle_after(time, vbg, 0.5, 1e-6) == pytest.approx(5e-6, abs=0.02e-6)


# kicks

def start_wave(edges, floor_time=None):
    """Start node on a 1 us ramp to 1.8 V: high, then toggling at the given times."""
    time = np.linspace(0.0, 40e-6, 8001)
    vdd = np.clip(time / 1e-6, 0.0, 1.0) * 1.8
    high = np.ones_like(time, dtype=bool)
    for index, edge in enumerate(edges):
        high[time >= edge] = index % 2 == 1
    return time, vdd, np.where(high, vdd, 0.0)


def test_no_kick_after_a_clean_start():
    time, vdd, start = start_wave([5e-6])
    assert bgr_offset.rekicks(time, vdd, start) == 0


def test_each_later_rise_of_start_is_a_kick():
    time, vdd, start = start_wave([5e-6, 12e-6, 14e-6, 20e-6, 21e-6])
    assert bgr_offset.rekicks(time, vdd, start) == 2


def test_toggling_below_the_floor_is_not_the_first_fall():
    # start falls and rises while VDD is still under 0.6 V, then falls for good at 5 us
    time, vdd, start = start_wave([0.1e-6, 0.2e-6, 5e-6])
    assert bgr_offset.rekicks(time, vdd, start) == 0


def test_a_start_node_that_never_falls_fails():
    time, vdd, start = start_wave([])
    with pytest.raises(MeasureError):
        bgr_offset.rekicks(time, vdd, start)


def test_rekicks_rejects_garbled_input():
    time, vdd, start = start_wave([5e-6])
    with pytest.raises(MeasureError):
        bgr_offset.rekicks(time[:-1], vdd, start)
    start[10] = np.nan
    with pytest.raises(MeasureError):
        bgr_offset.rekicks(time, vdd, start)


# VALID

def test_valid_held_reads_a_dip():
    time = np.linspace(0.0, 40e-6, 4001)
    vdd = np.full_like(time, 1.8)
    valid = np.where(time >= 8e-6, 1.8, 0.0)
    assert bgr_offset.valid_held(time, vdd, valid, 10e-6) == 1
    valid[(time > 20e-6) & (time < 21e-6)] = 1.0
    assert bgr_offset.valid_held(time, vdd, valid, 10e-6) == 0
    assert bgr_offset.valid_held(time, vdd, valid, 25e-6) == 1
    with pytest.raises(MeasureError):
        bgr_offset.valid_held(time, vdd, valid, 50e-6)


def wave_set(bad=None):
    """Waveforms of the four copies, all good unless one copy is named bad."""
    time, vdd_slow = slow_ramp()
    vdd_fast = np.clip(time / 1e-6, 0.0, 1.0) * 1.62
    wave = {"time": time, "vdd_slow": vdd_slow, "vdd_fast": vdd_fast}
    for name, (ramp, sign) in bgr_offset.INSTANCES.items():
        vdd = wave[f"vdd_{ramp}"]
        up = 1.25 if ramp == "slow" else None
        settled = (vdd >= up) if up else (time >= 6e-6)
        wave[f"vbg_{name}"] = np.where(settled, 0.5 + 0.01 * sign, 0.0)
        wave[f"valid_{name}"] = np.where(settled, vdd, 0.0)
        wave[f"start_{name}"] = np.where(settled, 0.0, vdd)
        if name == bad:
            wave[f"valid_{name}"][-50:] = 0.0
            wave[f"start_{name}"][-20:] = vdd[-20:]
    return wave


def test_evaluate_reads_every_figure():
    result = bgr_offset.evaluate(wave_set())
    assert result["vdd_valid_pos_v"] == pytest.approx(1.25, abs=2e-3)
    assert result["vdd_valid_neg_v"] == pytest.approx(1.25, abs=2e-3)
    assert result["vbg_final_pos_v"] == pytest.approx(0.51)
    assert result["vbg_final_neg_v"] == pytest.approx(0.49)
    assert result["settle_pos_us"] == pytest.approx(5.0, abs=0.2)
    assert result["valid_pos"] == 1 and result["valid_neg"] == 1
    assert result["kicks"] == 0


def test_evaluate_takes_the_worse_ramp_in_either_order():
    for bad in ("slow_pos", "fast_pos"):
        result = bgr_offset.evaluate(wave_set(bad))
        assert result["valid_pos"] == 0
        assert result["valid_neg"] == 1
        assert result["kicks"] == 1
    assert bgr_offset.evaluate(wave_set("fast_neg"))["valid_neg"] == 0


def test_worst_takes_the_worse_sign_in_either_order():
    first = {"vdd_valid_pos_v": 1.30, "vdd_valid_neg_v": 1.25, "settle_pos_us": 6.0, "settle_neg_us": 8.0,
             "valid_pos": 1, "valid_neg": 0}
    second = {"vdd_valid_pos_v": 1.25, "vdd_valid_neg_v": 1.30, "settle_pos_us": 8.0, "settle_neg_us": 6.0,
              "valid_pos": 0, "valid_neg": 1}
    for result in (first, second):
        assert bgr_offset.worst(result) == {"vdd_valid_v": 1.30, "settle_us": 8.0, "valid": 0}
    with pytest.raises(KeyError):
        bgr_offset.worst({"vdd_valid_pos_v": 1.3})


def test_evaluate_fails_on_a_missing_signal():
    wave = wave_set()
    del wave["start_fast_neg"]
    with pytest.raises(KeyError):
        bgr_offset.evaluate(wave)


# setting and deck

def test_signoff_header_needs_its_run_folder(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/tmp/header.spice")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SpiceError):
        bgr_offset.setting("/tmp/run")


def test_standalone_setting_takes_corner_and_temperature(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("CORNER", "ss")
    monkeypatch.setenv("TEMP", "27")
    workdir, corner, temp, own = bgr_offset.setting("/tmp/run")
    assert (corner, temp, own) == ("ss", 27.0, ("ss", 1.62))
    monkeypatch.setenv("CORNER", "hot")
    with pytest.raises(SpiceError):
        bgr_offset.setting("/tmp/run")


def test_own_header_with_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    copy = tmp_path / "cells" / "sumtrip_bgr.sp"
    copy.parent.mkdir()
    copy.write_text("* copy\n")
    with pytest.raises(SystemExit):
        bgr_offset.includes(str(tmp_path), str(copy), 27.0, ("tt", 1.8))


def test_deck_sets_both_signs():
    text = bgr_offset.deck(["/tmp/header.spice", "/tmp/copy.sp"])
    assert f"offset_mv={bgr_offset.OFFSET_MV:g}" in text
    assert f"offset_mv={-bgr_offset.OFFSET_MV:g}" in text
    assert text.count("sumtrip_bgr offset_mv=") == 4
    assert ".include /tmp/copy.sp" in text


@pytest.mark.parametrize("case", ["bgr_offset", "bgr_stuck"])
def test_test_patches_apply_to_the_cell(case, tmp_path):
    copy = testcopy.patched_copy("sumtrip_bgr", os.path.join(ROOT, "tests", "cases", f"{case}.patch"), str(tmp_path))
    text = open(copy).read()
    if case == "bgr_offset":
        assert "params: offset_mv=0" in text and text.count(" ta_offset tail tail ") == 4
    else:
        assert " qb sky130_fd_pr__pnp" not in text and " ea sky130_fd_pr__pnp" not in text

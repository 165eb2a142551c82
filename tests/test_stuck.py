import importlib.util
import os

import numpy as np
import pytest

from sumtrip import testcopy
from sumtrip.measure import MeasureError
from sumtrip.spice import SpiceError

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SPEC = importlib.util.spec_from_file_location("stuck", os.path.join(ROOT, "benches", "stuck.py"))
stuck = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stuck)


def power_up(resetb_peak=0.09, itc=0.0, valid=0.0):
    time = np.linspace(0.0, 300e-6, 3001)
    vdd = np.clip(time / 100e-6, 0.0, 1.0) * 1.8
    # a bump of resetb_peak times VDD at 150 us, while VDD sits at 1.8 V
    resetb = resetb_peak * vdd * np.exp(-((time - 150e-6) / 5e-6) ** 2)
    return {"time": time, "vdd": vdd, "resetb": resetb,
            "itc": np.full_like(time, itc), "valid": np.full_like(time, valid)}


def test_resetb_share_of_vdd_is_the_peak():
    result = stuck.evaluate(power_up(resetb_peak=0.09))
    assert result["resetb_max_pct"] == pytest.approx(9.0, rel=1e-3)


def test_resetb_before_the_hold_level_is_not_judged():
    wave = power_up(resetb_peak=0.0)
    early = wave["vdd"] < 0.85
    wave["resetb"][early] = wave["vdd"][early]
    assert stuck.evaluate(wave)["resetb_max_pct"] == pytest.approx(0.0, abs=1e-9)


def test_low_itc_reads_as_above_the_ready_level_and_high_does_not():
    assert stuck.evaluate(power_up(itc=0.01))["itc_above_ready"] == 1
    assert stuck.evaluate(power_up(itc=1.7))["itc_above_ready"] == 0


def test_valid_low_and_high():
    assert stuck.evaluate(power_up(valid=0.0))["valid_low"] == 1
    assert stuck.evaluate(power_up(valid=1.8))["valid_low"] == 0


def test_supply_that_never_reaches_the_hold_level_fails():
    wave = power_up()
    wave["vdd"] = wave["vdd"] * 0.4
    with pytest.raises(MeasureError):
        stuck.evaluate(wave)


def test_garbled_waveform_fails():
    wave = power_up()
    wave["resetb"][10] = np.nan
    with pytest.raises(MeasureError):
        stuck.evaluate(wave)


def test_inlined_netlist_follows_includes(tmp_path):
    (tmp_path / "cell.sp").write_text(".subckt a x\n.ends a\n")
    (tmp_path / "top.spice").write_text(f".include {tmp_path / 'cell.sp'}\n* end\n")
    assert testcopy.inlined(str(tmp_path / "top.spice")) == ".subckt a x\n.ends a\n* end\n"


def test_inlined_netlist_missing_include_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".include nothing.sp\n")
    with pytest.raises(SpiceError):
        testcopy.inlined(str(tmp_path / "top.spice"))

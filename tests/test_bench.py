import numpy as np
import pytest

from sumtrip import bench
from sumtrip.measure import MeasureError

RAIL = bench.RAIL


def test_bracketed_best_nearest():
    assert bench.bracketed_best({19: 1.5525, 20: 1.5574, 21: 1.5623, 22: 1.5673}, 1.560) == 21
    assert bench.bracketed_best({19: 1.5535, 20: 1.5585, 21: 1.5635, 22: 1.5685}, 1.560) == 20


def test_bracketed_best_tie_goes_low_in_either_order():
    assert bench.bracketed_best({7: 1.5625, 6: 1.5575}, 1.560) == 6
    assert bench.bracketed_best({6: 1.5575, 7: 1.5625}, 1.560) == 6


def test_bracketed_best_needs_both_sides():
    with pytest.raises(MeasureError):
        bench.bracketed_best({10: 1.530, 11: 1.535}, 1.560)
    with pytest.raises(MeasureError):
        bench.bracketed_best({10: 1.570, 11: 1.575}, 1.560)


def test_bracketed_best_at_the_ends_of_the_range():
    assert bench.bracketed_best({0: 1.570, 1: 1.575}, 1.560) == 0
    assert bench.bracketed_best({30: 1.540, 31: 1.545}, 1.560) == 31


def test_bracketed_best_garbled():
    with pytest.raises(MeasureError):
        bench.bracketed_best({}, 1.560)
    with pytest.raises(MeasureError):
        bench.bracketed_best({3: float("nan"), 4: 1.57}, 1.560)
    with pytest.raises(MeasureError):
        bench.bracketed_best({32: 1.55, 4: 1.57}, 1.560)


def search_wave(code, sar=None, done=True, trials=((11e-6, 13e-6),)):
    """TM up at 5 us, TCK from 6 us; the MSB goes out on TDO at edge 26, DONE at edge 31."""
    time = np.arange(0, 40e-6, 5e-9)
    edges = 6e-6 + 1e-6 * np.arange(34)
    wave = {"time": time}
    wave["tm"] = np.where(time > 5e-6, RAIL, 0.0)
    wave["tck"] = np.where(((time - 6e-6) % 1e-6 < 0.5e-6) & (time >= 6e-6), RAIL, 0.0)
    tdo = np.zeros_like(time)
    for index in range(5):
        start = edges[25 + index] + 10e-9
        bit = (code >> (4 - index)) & 1
        tdo[time >= start] = bit * RAIL
    wave["tdo"] = tdo
    wave["done"] = np.where((time > edges[30] + 10e-9) & done, RAIL, 0.0)
    sar = code if sar is None else sar
    for bit in range(5):
        wave[f"sar{bit}"] = np.where(time > 30e-6, ((sar >> bit) & 1) * RAIL, 0.0)
    preset = np.zeros_like(time)
    ok = np.full_like(time, RAIL)
    for fall, ok_fall in trials:
        preset[(time > fall - 1e-6) & (time < fall)] = RAIL
        ok[(time > ok_fall) & (time < fall + 3e-6)] = 0.0
    wave["preset"] = preset
    wave["ok"] = ok
    return wave


def test_read_search_known_code():
    found = bench.read_search(search_wave(20))
    assert found["code"] == 20
    assert found["cycles"] == 30


def test_read_search_msb_first():
    assert bench.read_search(search_wave(0b00101))["code"] == 5


def test_read_search_tdo_against_sar():
    with pytest.raises(MeasureError):
        bench.read_search(search_wave(20, sar=5))


def test_read_search_needs_done():
    with pytest.raises(MeasureError):
        bench.read_search(search_wave(20, done=False))


def test_decision_time_known():
    assert bench.decision_time(search_wave(20, trials=((11e-6, 13e-6),))) == pytest.approx(2.0, abs=0.01)


def test_decision_time_takes_longest_in_either_order():
    first = search_wave(20, trials=((11e-6, 12.5e-6), (21e-6, 23.5e-6)))
    second = search_wave(20, trials=((11e-6, 13.5e-6), (21e-6, 22.5e-6)))
    assert bench.decision_time(first) == pytest.approx(2.5, abs=0.01)
    assert bench.decision_time(second) == pytest.approx(2.5, abs=0.01)


def test_relative_workdir_made_absolute(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    setting = bench.Setting("h.spice", "n.spice", "runs/x", "tt", 27.0, 1.8)
    assert setting.workdir == str(tmp_path / "runs" / "x")
    assert setting.header == str(tmp_path / "h.spice")
    assert setting.netlist == str(tmp_path / "n.spice")


class RampMacro(bench.Macro):
    """The macro's ramp reading on synthetic waveforms: OK is high above a threshold."""

    def __init__(self, threshold, leftover_fall=None):
        self.threshold = threshold
        self.leftover_fall = leftover_fall
        self.ramps = []

    def set_code(self, code):
        pass

    def test_pins(self, tm_rise=None, clock_start=None):
        pass

    def supply(self, start, points, resistance=1.0):
        self.points = points

    def transient(self, stop, step=10e-9):
        time = np.arange(0.0, stop, step)
        times, levels = zip(*self.points)
        vdd = np.interp(time, times, levels)
        ok = np.where(vdd > self.threshold, RAIL, 0.0)
        if self.leftover_fall is not None and not self.ramps:
            ok = np.where(time < self.leftover_fall, RAIL, ok)
        self.ramps.append((levels[0], levels[-1]))
        return {"time": time, "vdd": vdd, "ok": ok}


def test_ramp_threshold_inside_the_usual_ramp():
    macro = RampMacro(1.55)
    assert macro.ramp_threshold(16) == pytest.approx(1.55, abs=1e-3)
    assert macro.ramps == [(1.75, 1.35)]


@pytest.mark.parametrize("threshold", [1.25, 1.90])
def test_ramp_threshold_outside_takes_the_wide_ramp(threshold):
    macro = RampMacro(threshold)
    assert macro.ramp_threshold(0) == pytest.approx(threshold, abs=1e-3)
    assert macro.ramps == [(1.75, 1.35), bench.WIDE_RAMP]


def test_ramp_threshold_ignores_a_fall_left_from_the_start():
    macro = RampMacro(1.85, leftover_fall=3e-6)
    assert macro.ramp_threshold(0) == pytest.approx(1.85, abs=1e-3)
    assert macro.ramps == [(1.75, 1.35), bench.WIDE_RAMP]


def test_ramp_threshold_out_of_the_supply_range_fails():
    with pytest.raises(MeasureError, match="does not fall"):
        RampMacro(2.1).ramp_threshold(0)


class HeldMacro(bench.Macro):
    """Held steps on a macro whose RESETB is asserted below the higher of two levels."""

    def __init__(self, comparator, ready):
        self.asserted_below = max(comparator, ready)

    def set_code(self, code):
        pass

    def held(self, level, start, hold=bench.HOLD):
        time = np.array([0.0, 1e-6, 2e-6, 2e-6 + hold])
        vdd = np.array([start, start, level, level])
        high = [start >= self.asserted_below] * 2 + [level >= self.asserted_below] * 2
        resetb = np.where(high, vdd, 0.0)
        return {"time": time, "vdd": vdd, "resetb": resetb}, level


@pytest.mark.parametrize("comparator, ready", [(1.55, 1.20), (1.26, 1.36)])
def test_threshold_at_rest_is_the_higher_of_comparator_and_ready(comparator, ready):
    macro = HeldMacro(comparator, ready)
    found = bench.threshold_at_rest(macro, 16, guess=comparator + 0.008)
    assert found == pytest.approx(max(comparator, ready), abs=0.2e-3)


def test_tripped_when_resetb_is_already_low_above():
    macro = HeldMacro(1.26, 1.36)
    assert macro.tripped(1.30)
    assert not macro.tripped(1.40)


def test_threshold_at_rest_far_from_the_guess_fails():
    with pytest.raises(bench.SpiceError, match="no falling threshold within 128 mV"):
        bench.threshold_at_rest(HeldMacro(1.55, 1.0), 16, guess=1.30)

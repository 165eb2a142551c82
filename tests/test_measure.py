import numpy as np
import pytest

from sumtrip import measure
from sumtrip.measure import MeasureError


def ramp(t0, t1, v0, v1, points=2001, end=None):
    end = t1 if end is None else end
    time = np.linspace(0.0, end, points)
    value = np.clip(v0 + (v1 - v0) * (time - t0) / (t1 - t0), min(v0, v1), max(v0, v1))
    value[time < t0] = v0
    return time, value


# crossings

def test_crossing_of_ramp_lands_on_known_time():
    time, value = ramp(0.0, 1e-3, 0.0, 1.8)
    assert measure.first_crossing(time, value, 0.9, "rise") == pytest.approx(0.5e-3, rel=1e-6)


def test_crossing_edges_are_not_swapped():
    time = np.linspace(0, 4, 401)
    value = np.where((time > 1) & (time < 3), 1.0, 0.0)
    assert measure.first_crossing(time, value, 0.5, "rise") == pytest.approx(1.0, abs=0.011)
    assert measure.first_crossing(time, value, 0.5, "fall") == pytest.approx(3.0, abs=0.011)
    assert len(measure.crossings(time, value, 0.5, "both")) == 2


def test_missing_crossing_fails():
    time, value = ramp(0.0, 1.0, 0.0, 0.4)
    with pytest.raises(MeasureError):
        measure.first_crossing(time, value, 0.9, "rise")


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 2], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_ratio_crossings_follow_a_moving_reference():
    # RESETB at 0.6 V with VDD ramping 0 to 1.8 V: above half of VDD until 0.667 us, and a
    # pulse to VDD from 1.5 to 1.6 us gives one more rise and fall
    time = np.linspace(0, 2e-6, 20001)
    vdd = np.clip(time / 1e-6 * 1.8, 0, 1.8)
    resetb = np.where((time > 1.5e-6) & (time < 1.6e-6), vdd, 0.6)
    falls = measure.ratio_crossings(time, resetb, vdd, 0.5, "fall")
    rises = measure.ratio_crossings(time, resetb, vdd, 0.5, "rise")
    assert falls == pytest.approx([0.6667e-6, 1.6e-6], abs=2e-9)
    assert rises == pytest.approx([1.5e-6], abs=2e-9)
    with pytest.raises(MeasureError):
        measure.ratio_crossings(time, resetb[:-1], vdd, 0.5)


# delays

def test_release_delay_is_from_threshold_to_half_vdd():
    time = np.linspace(0, 200e-6, 20001)
    vdd = np.clip(time / 100e-6 * 1.8, 0, 1.8)
    resetb = np.where(time > 130e-6, vdd, 0.0)
    # VDD crosses 1.62 V at 90 us, RESETB rises at 130 us
    assert measure.release_delay(time, vdd, resetb, 1.62) == pytest.approx(40e-6, abs=0.05e-6)


def test_release_delay_without_release_fails():
    time = np.linspace(0, 200e-6, 2001)
    vdd = np.clip(time / 100e-6 * 1.8, 0, 1.8)
    with pytest.raises(MeasureError):
        measure.release_delay(time, vdd, np.zeros_like(time), 1.62)


def test_assert_delay_waits_for_resetb_to_stay_low():
    time = np.linspace(0, 120e-6, 120001)
    vdd = np.full_like(time, 1.8)
    resetb = np.full_like(time, 1.8)
    resetb[time > 2e-6] = 0.0
    resetb[(time > 3e-6) & (time < 4e-6)] = 1.0
    delay = measure.assert_delay(time, vdd, resetb, 0.0, hold=100e-6)
    assert delay == pytest.approx(4e-6, abs=0.01e-6)


def test_assert_delay_fails_when_resetb_ends_high():
    time = np.linspace(0, 120e-6, 1201)
    vdd = np.full_like(time, 1.8)
    with pytest.raises(MeasureError):
        measure.assert_delay(time, vdd, vdd.copy(), 0.0, hold=100e-6)


def test_peak_ratio_reads_only_the_window():
    time = np.linspace(0, 1, 1001)
    vdd = 2.0 * time
    resetb = np.where(vdd < 0.5, vdd, 0.05 * vdd)
    resetb[(vdd > 1.2) & (vdd < 1.25)] = 0.2 * vdd[(vdd > 1.2) & (vdd < 1.25)]
    assert measure.peak_ratio_while(time, vdd, resetb, 0.9, 1.5) == pytest.approx(20.0)
    assert measure.peak_ratio_while(time, vdd, resetb, 0.9, 1.1) == pytest.approx(5.0)


def test_settle_time_of_exponential():
    time = np.linspace(0, 10e-6, 10001)
    value = 0.5 * (1 - np.exp(-time / 1e-6))
    # within 1% after ln(100) time constants
    assert measure.settle_time(time, value, 0.01, final=0.5) == pytest.approx(4.605e-6, rel=2e-3)


# thresholds at rest

def test_bisection_finds_falling_threshold():
    def tripped(level):
        return level < 1.5617
    found = measure.bisect_threshold(tripped, 1.50, 1.62, 0.2e-3)
    assert found == pytest.approx(1.5617, abs=0.2e-3)


def test_bisection_finds_rising_threshold():
    def released(level):
        return level > 1.5987
    found = measure.bisect_threshold(released, 1.50, 1.62, 0.2e-3)
    assert found == pytest.approx(1.5987, abs=0.2e-3)


def counting(threshold, falling=True):
    calls = []

    def decide(level):
        calls.append(level)
        return level < threshold if falling else level > threshold
    return decide, calls


def test_bisection_with_known_sense_skips_the_ends():
    decide, calls = counting(1.5617)
    found = measure.bisect_threshold(decide, 1.50, 1.62, 0.2e-3, low_decides=True)
    assert found == pytest.approx(1.5617, abs=0.2e-3)
    assert 1.50 not in calls and 1.62 not in calls
    decide, calls = counting(1.5987, falling=False)
    found = measure.bisect_threshold(decide, 1.50, 1.62, 0.2e-3, low_decides=False)
    assert found == pytest.approx(1.5987, abs=0.2e-3)
    assert 1.50 not in calls and 1.62 not in calls


def test_bisection_with_known_sense_near_an_end_runs_that_end():
    decide, calls = counting(1.61995)
    found = measure.bisect_threshold(decide, 1.50, 1.62, 0.2e-3, low_decides=True)
    assert found == pytest.approx(1.61995, abs=0.2e-3)
    assert calls[-1] == 1.62
    decide, calls = counting(1.50005)
    found = measure.bisect_threshold(decide, 1.50, 1.62, 0.2e-3, low_decides=True)
    assert found == pytest.approx(1.50005, abs=0.2e-3)
    assert calls[-1] == 1.50


def test_bisection_with_known_sense_outside_the_window_fails():
    for threshold in (1.45, 1.70):
        decide, _ = counting(threshold)
        with pytest.raises(MeasureError):
            measure.bisect_threshold(decide, 1.50, 1.62, 0.2e-3, low_decides=True)
    decide, _ = counting(1.5617)
    with pytest.raises(MeasureError):
        measure.bisect_threshold(decide, 1.50, 1.62, 0.2e-3, low_decides=False)


def test_bisection_without_trip_fails():
    with pytest.raises(MeasureError):
        measure.bisect_threshold(lambda level: False, 1.5, 1.6, 0.2e-3)
    with pytest.raises(MeasureError):
        measure.bisect_threshold(lambda level: True, 1.6, 1.5, 0.2e-3)


# codes

def serial_waveform(code, period=1e-6):
    time = np.linspace(0, 8 * period, 8001)
    # rising edges at 0.5, 1.5, ... periods; TDO moves on each
    clock = np.where((time % period) >= period / 2, 1.8, 0.0)
    tdo = np.zeros_like(time)
    for index in range(5):
        bit = (code >> (4 - index)) & 1
        start = (index + 0.5) * period
        tdo[(time >= start) & (time < start + period)] = 1.8 * bit
    return time, tdo, clock


@pytest.mark.parametrize("code", [0b10110, 0b01101, 31, 0])
def test_serial_code_is_msb_first(code):
    time, tdo, clock = serial_waveform(code)
    assert measure.serial_code(time, tdo, clock, 1.8, 0.5e-6) == code


def test_serial_code_with_too_few_edges_fails():
    time, tdo, clock = serial_waveform(5)
    with pytest.raises(MeasureError):
        measure.serial_code(time, tdo, clock, 1.8, 4e-6)


def test_parallel_code_is_msb_first():
    assert measure.parallel_code([1.8, 0, 0, 1.8, 1.8], 1.8) == 0b10011
    with pytest.raises(MeasureError):
        measure.parallel_code([], 1.8)
    with pytest.raises(MeasureError):
        measure.parallel_code([1.8, float("nan")], 1.8)


def test_best_code_picks_nearest_in_either_order():
    rising = [1.55, 1.5575, 1.5624, 1.57]
    assert measure.best_code(rising, 1.560) == 2
    assert measure.best_code(rising[::-1], 1.560) == 1
    below = [1.5590, 1.5640]
    assert measure.best_code(below, 1.560) == 0
    assert measure.best_code(below[::-1], 1.560) == 1


def test_code_error_sign():
    assert measure.code_error(17, 15) == 2
    assert measure.code_error(15, 17) == -2
    with pytest.raises(MeasureError):
        measure.code_error(32, 15)
    with pytest.raises(MeasureError):
        measure.code_error(1.5, 1)

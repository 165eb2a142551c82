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

    def __init__(self, threshold, leftover_fall=None, lost=0):
        self.threshold = threshold
        self.leftover_fall = leftover_fall
        self.lost = lost
        self.ramps = []

    def set_code(self, code):
        pass

    def test_pins(self, tm_rise=None, clock_start=None):
        pass

    def supply(self, start, points, resistance=1.0):
        self.points = points

    def transient(self, stop, step=10e-9):
        if self.lost:
            self.lost -= 1
            raise bench.OperatingPointError("the operating point came only from ngspice's transient fallback")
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


def test_ramp_with_a_lost_operating_point_runs_again_from_zero():
    macro = RampMacro(1.55, lost=1)
    assert macro.ramp_threshold(16) == pytest.approx(1.55, abs=1e-3)
    # VDD from 0 V up to the top, held to POWER_PRESET, then the ramp
    assert macro.points[:3] == [(0, 0.0), (bench.POWER_RAMP, 1.75), (bench.POWER_PRESET, 1.75)]
    assert macro.ramps == [(0.0, 1.35)]


def test_ramp_threshold_ignores_a_fall_left_from_the_start():
    macro = RampMacro(1.85, leftover_fall=3e-6)
    assert macro.ramp_threshold(0) == pytest.approx(1.85, abs=1e-3)
    assert macro.ramps == [(1.75, 1.35), bench.WIDE_RAMP]


def test_ramp_threshold_out_of_the_supply_range_fails():
    with pytest.raises(MeasureError, match="does not fall"):
        RampMacro(2.1).ramp_threshold(0)


class HeldMacro(bench.Macro):
    """Held levels on a macro whose comparator trips below one level and ready detector below another.

    wrong_starts short runs start in a wrong state (OK against its preset, RESETB low), and
    lost_starts lose their operating point; a run from 0 V always starts right."""

    def __init__(self, comparator, ready, wrong_starts=0, lost_starts=0, power_up_wrong=False):
        self.comparator = comparator
        self.ready = ready
        self.code = None
        self.holds = []
        self.wrong_starts = wrong_starts
        self.lost_starts = lost_starts
        self.power_up_wrong = power_up_wrong

    def set_code(self, code):
        self.code = code

    def held(self, level, start, hold=bench.HOLD, code=None, reset=None, power_up=False, approach=None):
        self.holds.append((level, start, reset, power_up))
        self.approach = approach
        if self.lost_starts and not power_up:
            self.lost_starts -= 1
            raise bench.OperatingPointError("the operating point came only from ngspice's transient fallback")
        preset = bench.POWER_PRESET if power_up else bench.PRESET
        first = start if reset is None else level
        time = np.array([0.0, preset, preset + 1e-6, preset + 1e-6 + hold])
        vdd = np.array([first, first, level, level])
        # at the start the reset code (or the start level) puts OK in its state
        falling = reset in (0, None) and start >= level
        ok_start = falling
        wrong = (self.power_up_wrong if power_up else self.wrong_starts > 0)
        if wrong:
            ok_start = not ok_start
            if not power_up:
                self.wrong_starts -= 1
        ok_end = level >= self.comparator
        ok = np.where([ok_start, ok_start, ok_end, ok_end], vdd, 0.0)
        high = [first >= self.ready and ok_start and not wrong] * 2 + [level >= max(self.comparator, self.ready)] * 2
        resetb = np.where(high, vdd, 0.0)
        return {"time": time, "vdd": vdd, "resetb": resetb, "ok": ok}, level, preset


@pytest.mark.parametrize("comparator, ready", [(1.55, 1.20), (1.26, 1.36)])
def test_threshold_at_rest_is_the_higher_of_comparator_and_ready(comparator, ready):
    macro = HeldMacro(comparator, ready)
    found = bench.threshold_at_rest(macro, 16, guess=comparator + 0.008)
    assert found == pytest.approx(max(comparator, ready), abs=0.2e-3)


def test_tripped_when_resetb_is_already_low_at_the_start():
    macro = HeldMacro(1.26, 1.36)
    macro.set_code(16)
    assert macro.tripped(1.30)
    assert not macro.tripped(1.40)


def test_only_the_reset_code_itself_is_preset_by_a_step():
    macro = HeldMacro(1.55, 1.20)
    macro.set_code(31)
    macro.tripped(1.56)
    assert macro.holds[-1] == (1.56, 1.56, 0, False)
    macro.risen(1.56)
    assert macro.holds[-1] == (1.56, pytest.approx(1.56 - bench.BELOW), None, False)
    macro.set_code(0)
    macro.risen(1.56)
    assert macro.holds[-1] == (1.56, 1.56, 31, False)


def test_held_levels_preset_by_a_code_keep_vdd_still():
    macro = HeldMacro(1.55, 1.20)
    macro.set_code(16)
    macro.tripped(1.56)
    assert macro.holds[-1] == (1.56, 1.56, 0, False)
    macro.set_code(0)
    macro.tripped(1.56)
    assert macro.holds[-1] == (1.56, pytest.approx(1.56 + bench.ABOVE), None, False)


@pytest.mark.parametrize("signal", ["ok", "resetb"])
def test_a_wrong_start_is_run_again_from_zero(signal):
    macro = HeldMacro(1.55, 1.20, wrong_starts=1)
    macro.set_code(16)
    # above the threshold: a wrong start would read as tripped
    assert not macro.tripped(1.56, signal=signal)
    assert [hold[3] for hold in macro.holds] == [False, True]
    assert not macro.tripped(1.56, signal=signal)
    assert [hold[3] for hold in macro.holds] == [False, True, False]


def test_a_lost_operating_point_is_run_again_from_zero():
    macro = HeldMacro(1.55, 1.20, lost_starts=1)
    macro.set_code(16)
    assert macro.tripped(1.54, signal="ok")
    assert [hold[3] for hold in macro.holds] == [False, True]


def test_a_rising_trial_with_a_wrong_start_is_run_again_from_zero():
    macro = HeldMacro(1.55, 1.20, wrong_starts=1)
    macro.set_code(16)
    assert macro.risen(1.56)
    assert [hold[2:] for hold in macro.holds] == [(31, False), (31, True)]


@pytest.mark.parametrize("signal", ["ok", "resetb"])
def test_a_level_beyond_the_preset_code_reads_tripped(signal):
    # OK not high with code 0 even after a power-up: the level lies below code 0's threshold
    macro = HeldMacro(1.55, 1.20, wrong_starts=1, power_up_wrong=True)
    macro.set_code(16)
    assert macro.tripped(1.56, signal=signal)
    assert [hold[3] for hold in macro.holds] == [False, True]
    # the power-up came down to the level from ABOVE it
    assert macro.approach == pytest.approx(1.56 + bench.ABOVE)


def test_a_level_beyond_code_31_reads_risen():
    macro = HeldMacro(1.55, 1.20, wrong_starts=1, power_up_wrong=True)
    macro.set_code(16)
    assert macro.risen(1.50)
    assert [hold[3] for hold in macro.holds] == [False, True]


def test_threshold_at_rest_is_sought_above_a_ramp_reading():
    macro = HeldMacro(1.5512, 1.20)
    macro.ramp_threshold = lambda code, rate=bench.RAMP_RATE: 1.5212
    assert bench.threshold_at_rest(macro, 16) == pytest.approx(1.5512, abs=0.2e-3)
    # a reading above the threshold is caught by the wider window
    macro.ramp_threshold = lambda code, rate=bench.RAMP_RATE: 1.5612
    assert bench.threshold_at_rest(macro, 16) == pytest.approx(1.5512, abs=0.2e-3)


def test_threshold_at_rest_far_from_the_guess_fails():
    with pytest.raises(bench.SpiceError, match="no falling threshold between 1.1720 and 1.4280 V"):
        bench.threshold_at_rest(HeldMacro(1.55, 1.0), 16, guess=1.30)


# code sweeps and the exhaustive best

def test_near_codes_lie_between_the_two_levels():
    thresholds = [1.4836 + 0.005 * code for code in range(32)]
    low = [value > 1.554 for value in thresholds]
    high = [value > 1.566 for value in thresholds]
    assert bench.near_codes(low, high) == [15, 16]
    with pytest.raises(MeasureError):
        bench.near_codes(low[:31], high)


def test_sweep_classes_read_ok_at_each_trial_end():
    time = np.linspace(0, 32e-6, 3201)
    ends = [1e-6 * (code + 0.9) for code in range(32)]
    ok = np.where((time % 1e-6 < 0.5e-6) | (np.floor(time / 1e-6) < 10), 1.56, 0.0)
    wave = {"time": time, "ok": ok, "vdd": np.full_like(time, 1.56)}
    classes = bench.sweep_classes(wave, ends)
    assert classes == [code >= 10 for code in range(32)]
    with pytest.raises(MeasureError):
        bench.sweep_classes(wave, ends[:-1])


def test_sweep_starts_read_ok_where_each_reset_ends():
    time = np.linspace(0, 32e-6, 3201)
    ends = [1e-6 * (code + 0.9) for code in range(32)]
    # OK low from 10.7 us on: code 10's trial falls, and the resets before codes 11 to 31 leave it low
    ok = np.where(time < 10.7e-6, 1.56, 0.0)
    wave = {"time": time, "ok": ok, "vdd": np.full_like(time, 1.56)}
    starts = bench.sweep_starts(wave, ends, trial=0.4e-6)
    assert starts == [code <= 10 for code in range(32)]
    with pytest.raises(MeasureError):
        bench.sweep_starts(wave, ends[:-1])


def test_unread_trials_are_those_that_started_and_ended_low():
    classes = [code >= 10 for code in range(32)]
    starts = [code <= 10 or code == 20 for code in range(32)]
    # code 12 started low and rose: read, and read as below the level
    classes[12] = False
    unread = bench.unread_trials(classes, starts)
    assert unread == [code for code in range(11, 32) if code not in (12, 20)]
    assert bench.unread_trials(classes, [True] * 32) == []
    with pytest.raises(MeasureError):
        bench.unread_trials(classes[:31], starts)


class RecordingSession:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return ""


def pwl_at(command, time):
    """Value of an alter'd PWL at a time, stepwise between its points."""
    values = [float(item) for item in command.split("= [")[1].split("]")[0].split()]
    pairs = list(zip(values[0::2], values[1::2]))
    return np.interp(time, [pair[0] for pair in pairs], [pair[1] for pair in pairs])


def test_settled_sweep_lifts_vdd_with_code_0_and_settles_before_each_trial():
    macro = bench.Macro.__new__(bench.Macro)
    macro.session = RecordingSession()
    codes = [11, 20, 31]
    points, ends = macro._settled_codes(1.554, 2e-6, codes)
    lines = macro.session.commands[0].splitlines()
    slot = bench.LIFT + bench.LIFT_FALL + bench.SETTLE + bench.SWEEP_TRIAL
    assert ends == pytest.approx([2e-6 + (index + 1) * slot for index in range(3)])
    vdd = ([pair[0] for pair in points], [pair[1] for pair in points])

    def code_at(time):
        return sum(int(round(pwl_at(lines[bit], time))) << bit for bit in range(5))

    for index, code in enumerate(codes):
        begin = 2e-6 + index * slot
        trial = ends[index] - bench.SWEEP_TRIAL
        # lifted with code 0, back at the level with code 0 through the settling, then the code
        assert np.interp(begin + 1e-6, *vdd) == pytest.approx(1.554 + bench.ABOVE)
        assert code_at(begin + 1e-6) == 0
        assert np.interp(trial - bench.SETTLE + 1e-9, *vdd) == pytest.approx(1.554)
        assert code_at(trial - 1e-6) == 0
        assert code_at(trial + 1e-6) == code
        assert np.interp(trial + 1e-6, *vdd, right=1.554) == pytest.approx(1.554)


class SweptMacro:
    """A macro whose code c falls at a given threshold; the sweep may misread codes."""

    def __init__(self, thresholds, misread=()):
        self.thresholds = thresholds
        self.misread = set(misread)
        self.measured = []
        self.sweeps = []

    def code_sweep(self, level):
        self.sweeps.append(level)
        return [(value > level) != (code in self.misread) for code, value in enumerate(self.thresholds)]

    def falling_threshold(self, code, low, high, signal="resetb"):
        self.measured.append(code)
        value = self.thresholds[code]
        if not low <= value <= high:
            raise MeasureError("outside")
        return value

    def ramp_threshold(self, code, rate=bench.RAMP_RATE):
        return self.thresholds[code] - 0.02


TAPS = [1.4836 + 0.005 * tap for tap in range(32)]


def test_exhaustive_best_of_equal_steps():
    best, _, at_rest = bench.exhaustive_best(SweptMacro(TAPS), 1.560)
    assert best == 15
    assert sorted(at_rest) == [15, 16]


def test_exhaustive_best_with_a_swapped_bit_finds_the_nearest_tap():
    # bit 2 of the tap tree swapped: code c reaches tap c ^ 4
    macro = SweptMacro([TAPS[code ^ 4] for code in range(32)])
    best, _, at_rest = bench.exhaustive_best(macro, 1.560)
    assert best == 15 ^ 4
    assert at_rest[best] == pytest.approx(TAPS[15])


def test_exhaustive_best_widens_past_a_misread_sweep():
    macro = SweptMacro(TAPS, misread={16})
    best, _, at_rest = bench.exhaustive_best(macro, 1.560)
    assert best == 15
    # code 15 alone lies between, below the target, so only the upper sweep moves out
    assert macro.sweeps == pytest.approx([1.554, 1.566, 1.572])


def test_exhaustive_best_measures_each_code_at_rest_once():
    # code 15 (1.5586 V) misread as below every level: at a spread of 6 mV only code 16 lies
    # between, above the target; code 16 is not measured again
    macro = SweptMacro(TAPS, misread={15})
    best, _, at_rest = bench.exhaustive_best(macro, 1.560)
    assert best == 16
    # code 16 alone lies between, above the target, so only the lower sweep moves out
    assert macro.sweeps == pytest.approx([1.554, 1.566, 1.548])
    assert macro.measured == [16, 13, 14]
    assert sorted(at_rest) == [13, 14, 16]


@pytest.mark.parametrize("shift, end", [(0.2, 0), (-0.2, 31)])
def test_exhaustive_best_at_the_ends_of_the_range(shift, end):
    macro = SweptMacro([value + shift for value in TAPS])
    best, _, at_rest = bench.exhaustive_best(macro, 1.560)
    assert best == end
    assert list(at_rest) == [end]


class FlakySession:
    """A session whose first transient loses its operating point, as ngspice does at ss_cold."""

    def __init__(self, failures, fallbacks=0):
        self.failures = failures
        self.fallbacks = fallbacks
        self.failure = "ngspice reported 'Error: no such vector v(vdd)' during: tran"
        self.commands = []
        self.altered = []

    def command(self, text):
        self.commands.append(text.splitlines()[0])
        if text.startswith("alter vlevel"):
            self.altered.append(text)
        if text.startswith("tran"):
            if self.failures:
                self.failures -= 1
                raise bench.SpiceError(self.failure)
            path = text.splitlines()[1].split()[1]
            rows = [" ".join(f"{t:g} {1.5 + t}" for _ in bench.SAVED) for t in (0.0, 1e-6, 2e-6)]
            with open(path, "w") as handle:
                handle.write("\n".join(rows) + "\n")
            if self.fallbacks:
                self.fallbacks -= 1
                return "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nInitial Transient Solution"
        return ""


def flaky_macro(tmp_path, failures, fallbacks=0):
    macro = bench.Macro.__new__(bench.Macro)
    macro.setting = bench.Setting(str(tmp_path / "h"), str(tmp_path / "n"), str(tmp_path), "ss_cold", -40.0, 1.62)
    macro.session = FlakySession(failures, fallbacks)
    macro.runs = 0
    return macro


def test_fallback_operating_point_is_retried_then_reported(tmp_path):
    macro = flaky_macro(tmp_path, 0, fallbacks=1)
    macro.transient(2e-6, 1e-6)
    assert macro.session.commands[1] == "option gminsteps=100 srcsteps=100"
    macro = flaky_macro(tmp_path, 0, fallbacks=2)
    with pytest.raises(bench.OperatingPointError, match="transient fallback"):
        macro.transient(2e-6, 1e-6)
    assert macro.session.commands[-1] == "option gminsteps=1 srcsteps=1"


def test_transient_retried_once_with_more_steps_then_set_back(tmp_path):
    macro = flaky_macro(tmp_path, 1)
    wave = macro.transient(2e-6, 1e-6)
    assert wave["vdd"][-1] == pytest.approx(1.500002)
    assert macro.session.commands == ["tran 1e-06 2e-06", "option gminsteps=100 srcsteps=100",
                                      "tran 1e-06 2e-06", "option gminsteps=1 srcsteps=1"]


def test_transient_that_fails_twice_raises(tmp_path):
    macro = flaky_macro(tmp_path, 2)
    with pytest.raises(bench.SpiceError, match="no such vector"):
        macro.transient(2e-6, 1e-6)
    assert macro.session.commands[-1] == "option gminsteps=1 srcsteps=1"


def test_transient_op_that_fails_its_own_fallback_is_retried(tmp_path):
    macro = flaky_macro(tmp_path, 1)
    macro.session.failure = "ngspice reported 'Error: Transient op failed, timestep too small' during: tran"
    macro.transient(2e-6, 1e-6)
    assert macro.session.commands[1] == "option gminsteps=100 srcsteps=100"


def test_other_ngspice_errors_are_not_retried(tmp_path):
    macro = flaky_macro(tmp_path, 1)
    macro.session.failure = "ngspice reported 'Error: unknown subckt' during: tran"
    with pytest.raises(bench.SpiceError, match="unknown subckt"):
        macro.transient(2e-6, 1e-6)
    assert len(macro.session.commands) == 1


def test_powered_runs_again_from_zero_only_where_the_operating_point_is_lost():
    macro = bench.Macro.__new__(bench.Macro)
    calls = []

    def run(lead, power_up):
        calls.append((lead, power_up))
        if len(calls) == 1 and lost:
            raise bench.OperatingPointError("lost")
        return lead

    lost = True
    assert macro.powered(5e-6, run) == bench.POWER_PRESET
    assert calls == [(5e-6, False), (bench.POWER_PRESET, True)]
    calls.clear()
    lost = False
    assert macro.powered(5e-6, run) == 5e-6
    assert calls == [(5e-6, False)]
    assert bench.powered_start(1.56, True) == [(0, 0.0), (bench.POWER_RAMP, 1.56)]
    assert bench.powered_start(1.56, False) == [(0, 1.56)]
    assert bench.powered_start(1.56, True, 1.65) == [(0, 0.0), (bench.POWER_RAMP, 1.65), (bench.POWER_TOP, 1.65),
                                                      (bench.POWER_TOP + bench.POWER_RAMP, 1.56)]


def test_reset_sets_the_temperature_again(tmp_path):
    macro = flaky_macro(tmp_path, 0)
    macro.temperature = None
    macro.reset()
    assert macro.session.commands == ["reset"]
    macro.set_temperature(-40.0)
    macro.reset()
    assert macro.session.commands[-2:] == ["reset", "option temp=-40"]


# the warm start: every node of a probe's operating point as a nodeset

PRINTED = """ngspice 3064 -> print all
ok = 1.699988e+00
resetb = 1.699988e+00
vdd = 1.699988e+00
vlevel#branch = -1.176000e-05
m.xdut.xbgr.xmcd.msky130_fd_pr__nfet_01v8#body = 3.000000e-01
xdut.valid = 1.699988e+00
xdut.rdy = 1.699988e+00
xdut.vbg = 4.999175e-01
"""


def test_operating_point_keeps_nodes_and_leaves_out_branches_and_device_nodes():
    nodes = bench.operating_point(PRINTED)
    assert nodes == {"ok": 1.699988, "resetb": 1.699988, "vdd": 1.699988, "xdut.valid": 1.699988,
                     "xdut.rdy": 1.699988, "xdut.vbg": 0.4999175}


@pytest.mark.parametrize("printed", [PRINTED + "xdut.vref = oops\n", PRINTED + "Error: no such vector\n",
                                     PRINTED + "xdut.vref = nan\n", "ngspice 1 -> print all\n", ""])
def test_operating_point_garbled_or_empty_fails(printed):
    with pytest.raises(bench.SpiceError):
        bench.operating_point(printed)


def test_unhealthy_in_each_state():
    high = bench.operating_point(PRINTED)
    assert bench.unhealthy(high) == ""
    assert "ok" in bench.unhealthy(high, ok_high=False)
    low = dict(high, ok=3e-9, resetb=5e-10)
    assert bench.unhealthy(low, ok_high=False) == ""
    assert "ok" in bench.unhealthy(low)
    # RESETB must follow OK, VALID and RDY must be high in either state
    assert "resetb" in bench.unhealthy(dict(low, resetb=1.7), ok_high=False)
    assert "resetb" in bench.unhealthy(dict(high, resetb=0.0))
    assert "xdut.valid" in bench.unhealthy(dict(high, **{"xdut.valid": 0.2}))
    assert "xdut.rdy" in bench.unhealthy(dict(low, **{"xdut.rdy": 0.2}), ok_high=False)
    # half of VDD is the line: 0.84 V is low at 1.7 V and high at 1.6 V
    assert "ok" in bench.unhealthy(dict(high, ok=0.84))
    assert bench.unhealthy(dict(high, ok=0.84, vdd=1.6)) == ""
    assert "no VDD" in bench.unhealthy({key: value for key, value in high.items() if key != "vdd"})
    assert "xdut.rdy" in bench.unhealthy({key: value for key, value in high.items() if key != "xdut.rdy"})


def test_nodeset_lines_eight_nodes_a_line_in_name_order():
    nodes = {f"n{index:02d}": index * 0.1 for index in range(10, 0, -1)}
    lines = bench.nodeset_lines(nodes).splitlines()
    assert len(lines) == 2
    assert lines[0].startswith(".nodeset v(n01)=0.1 v(n02)=0.2")
    assert lines[0].count("v(") == 8
    assert lines[1] == ".nodeset v(n09)=0.9 v(n10)=1"


def test_macro_deck_with_a_nodeset_and_without_save(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "COSIM", str(tmp_path / "cosim.so"))
    (tmp_path / "cosim.so").write_text("")
    setting = bench.Setting(str(tmp_path / "h"), str(tmp_path / "n"), str(tmp_path), "tt", 27.0, 1.8)
    plain = open(bench.macro_deck(setting, "plain")).read()
    assert ".nodeset v(xdut.vbg)=0.5" in plain and ".save v(vdd)" in plain
    warm = open(bench.macro_deck(setting, "warm", nodeset="/x/warm.spice", save=False)).read()
    assert ".include /x/warm.spice" in warm
    assert ".nodeset" not in warm and ".save" not in warm


# the power cycle of the typ bench: two releases, and a runt fails

def power_cycle_wave(runt_at=None):
    """VDD up to 1.8 V by 100 us, down to 1.45 V from 220 to 260 us; RESETB released at 130 us,
    asserted 1 us after the step, released again at 300 us."""
    time = np.linspace(0, 370e-6, 37001)
    vdd = np.interp(time, [0, 100e-6, 220e-6, 221e-6, 260e-6, 261e-6, 370e-6], [0, 1.8, 1.8, 1.45, 1.45, 1.8, 1.8])
    high = ((time > 130e-6) & (time < 222e-6)) | (time > 300e-6)
    if runt_at is not None:
        high |= (time > runt_at) & (time < runt_at + 1e-6)
    return {"time": time, "vdd": vdd, "resetb": np.where(high, vdd, 0.0)}


def test_read_power_cycle_known_answer():
    cycle = bench.read_power_cycle(power_cycle_wave(), 220e-6, 260e-6)
    assert cycle["released_us"] == pytest.approx(130, abs=0.02)
    assert cycle["assert_us"] == pytest.approx(2, abs=0.05)
    assert cycle["release_after_brownout_us"] == pytest.approx(40, abs=0.02)


@pytest.mark.parametrize("runt_at", [60e-6, 240e-6, 280e-6])
def test_read_power_cycle_fails_on_a_runt(runt_at):
    with pytest.raises(MeasureError, match="3 times"):
        bench.read_power_cycle(power_cycle_wave(runt_at), 220e-6, 260e-6)


def test_each_start_and_temperature_is_probed_once(tmp_path, monkeypatch):
    probes, decks = [], []

    def probe(setting, name, level, code, ok_high, temp=None):
        probes.append((level, code, ok_high, temp))
        return f"{name}_{len(probes)}.spice"

    class StartedSession(RecordingSession):
        def __init__(self, deck, workdir, log_name):
            super().__init__()
            decks.append((deck, log_name))

        def close(self):
            pass

    monkeypatch.setattr(bench, "warm_nodeset", probe)
    monkeypatch.setattr(bench, "macro_deck", lambda setting, name, nodeset: nodeset)
    monkeypatch.setattr(bench, "Session", StartedSession)
    setting = bench.Setting(str(tmp_path / "h"), str(tmp_path / "n"), str(tmp_path), "ss_cold", -40.0, 1.62)
    macro = bench.Macro(setting, "tempco")
    macro.set_temperature(27.0)
    assert macro.rewarm()
    macro.set_temperature(-40.0)
    assert macro.rewarm()
    # the header's -40 C start is used again, not probed again; 27 C has its own probe
    assert probes == [(bench.WARM_LEVEL, 0, True, None), (bench.WARM_LEVEL, 0, True, 27.0)]
    assert decks == [("tempco_1.spice", "tempco.log"), ("tempco_2.spice", "tempco.2.log"),
                     ("tempco_1.spice", "tempco.3.log")]
    assert macro.session.commands == ["option temp=-40"]

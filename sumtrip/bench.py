"""Whole-macro runs for the command benches: one ngspice session, many transients."""

import glob
import os
import queue
import subprocess
import threading

import numpy as np

from . import measure
from .spice import SpiceError, environment, read_wrdata

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
COSIM = os.path.join(ROOT, "build", "cosim", "trim_cosim.so")
TARGET = 1.560
RAIL = 1.56
PERIOD = 1e-6
WIDE_RAMP = (1.98, 1.15)
HOLD = 12e-6
LEAF_CELLS = ("sumtrip_bgr", "sumtrip_bias", "sumtrip_div", "sumtrip_cmp", "sumtrip_rdy", "sumtrip_dgl")

# standalone corners, as the sign-off defines them
CORNERS = {
    "tt": ("tt", 1.8, 27.0),
    "ss_cold": ("ss", 1.62, -40.0),
    "ff_hot": ("ff", 1.98, 125.0),
}
CORNERS["ss"] = CORNERS["ss_cold"]
CORNERS["ff"] = CORNERS["ff_hot"]


class Setting:
    """Where the models and cells come from, and the corner of the run."""

    def __init__(self, header, netlist, workdir, corner, temp, vdd):
        # ngspice runs inside the workdir, so every path it is given must be absolute
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.workdir = os.path.abspath(workdir)
        self.corner = corner
        self.temp = temp
        self.vdd = vdd

    @classmethod
    def from_environment(cls, default_workdir):
        """Sign-off's header and netlist when it runs us, else our own for the tt corner."""
        if "SIGNOFF_HEADER" in os.environ:
            for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
                if not os.environ.get(name):
                    raise SpiceError(f"{name} is not set")
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       os.environ["SIGNOFF_DIR"], os.environ.get("SIGNOFF_CORNER", "?"),
                       float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
        return cls.standalone(os.environ.get("CORNER", "tt"), default_workdir,
                              os.environ.get("TEMP"))

    @classmethod
    def standalone(cls, corner, workdir, temp=None):
        if corner not in CORNERS:
            raise SpiceError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
        process, vdd, corner_temp = CORNERS[corner]
        temp = corner_temp if temp in (None, "") else float(temp)
        library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                               "libs.tech", "combined", "sky130.lib.spice")
        if not os.path.isfile(library):
            raise SpiceError(f"model library {library} not found")
        os.makedirs(workdir, exist_ok=True)
        header = os.path.join(workdir, "header.spice")
        with open(header, "w") as handle:
            handle.write(f"* {corner}\n.lib {library} {process}\n.temp {temp}\n.param vdd={vdd}\n")
        netlist = os.path.join(workdir, "cells.spice")
        with open(netlist, "w") as handle:
            for cell in LEAF_CELLS:
                path = os.path.join(ROOT, "cells", f"{cell}.sp")
                if not os.path.isfile(path):
                    raise SpiceError(f"cell {path} is missing")
                handle.write(f".include {path}\n")
        return cls(header, netlist, workdir, corner, temp, vdd)


class Session:
    """ngspice in pipe mode, so the models load once for a whole search."""

    def __init__(self, deck, workdir, log_name="session.log"):
        if not os.path.isfile(deck):
            raise SpiceError(f"{deck} was not written")
        self.log = open(os.path.join(workdir, log_name), "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=workdir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        bufsize=1, env=environment(workdir))
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()
        self.count = 0
        self.command("set num_threads=1")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text):
        """Runs commands and returns what ngspice printed; an error line raises."""
        self.count += 1
        marker = f"@@end{self.count}@@"
        self.process.stdin.write(text.rstrip("\n") + f"\necho {marker}\n")
        self.process.stdin.flush()
        printed = []
        while True:
            line = self.lines.get()
            if line is None:
                self.log.write("".join(printed))
                self.log.flush()
                raise SpiceError(f"ngspice stopped during: {text.splitlines()[0]}\n{''.join(printed[-20:])}")
            if line.strip() == marker:
                break
            printed.append(line)
        output = "".join(printed)
        self.log.write(output)
        self.log.flush()
        for line in printed:
            lowered = line.lower()
            if "error" in lowered or "fatal" in lowered or "timestep too small" in lowered:
                raise SpiceError(f"ngspice reported '{line.strip()}' during: {text.splitlines()[0]}")
        return output

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


SAVED = ["vdd", "resetb", "ok", "tm", "tck", "tdo", "done", "preset", "sar4", "sar3", "sar2", "sar1", "sar0"]


def macro_deck(setting, name):
    """The macro with its pins driven as a tester would, written to the run folder."""
    if not os.path.isfile(COSIM):
        raise SpiceError(f"{COSIM} is missing (make cosim)")
    trim_pins = "\n".join(
        f"Bbit{bit} tset{bit} 0 v = v(vdd) * v(code{bit})\n"
        f"Vcode{bit} code{bit} 0 dc 0\n"
        f"Rtrim{bit} tset{bit} trim{bit} 10k" for bit in range(5))
    text = f"""* sumtrip macro, {name}
.include {setting.header}
.include {setting.netlist}
.include {os.path.join(ROOT, 'cells', 'sumtrip_ana.sp')}

* supply through the tester's source resistance
Vlevel vlevel 0 dc 1.8
Vstep vsrc vlevel pwl(0 0 1 0)
Rsup vsrc vdd 1

Xdut vdd 0 resetb trim4 trim3 trim2 trim1 trim0 tm tck sar4 sar3 sar2 sar1 sar0 preset ok sumtrip_ana
Cload resetb 0 2p

* static trim pins at VDD level, set by Vcode
{trim_pins}

* test pins through 1 kohm with 10 ns edges
Vtm tmset 0 dc 0
Rtm tmset tm 1k
Vtck tckset 0 dc 0
Rtck tckset tck 1k

* trim logic
aadc [tm tck ok] [dtm dtck dok] adc
.model adc adc_bridge(in_low=0.6 in_high=0.9)
acos [dtm dtck dok] [d7 d6 d5 d4 d3 d2 d1 d0] cosim
.model cosim d_cosim simulation="{COSIM}"
adac [d7 d6 d5 d4 d3 d2 d1 d0] [done tdo preset sar4 sar3 sar2 sar1 sar0] dac
.model dac dac_bridge(out_low=0 out_high={RAIL} t_rise=10n t_fall=10n)
Rdone done 0 1meg
Rtdo tdo 0 1meg

.save {' '.join(f'v({node})' for node in SAVED)}
.end
"""
    path = os.path.join(setting.workdir, f"{name}.cir")
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Macro:
    """A session on the macro deck, with the runs that the benches are made of."""

    def __init__(self, setting, name):
        self.setting = setting
        self.session = Session(macro_deck(setting, name), setting.workdir, f"{name}.log")
        self.runs = 0
        self.temperature = None

    def close(self):
        self.session.close()

    def set_code(self, code):
        lines = [f"alter vcode{bit} dc = {(code >> bit) & 1}" for bit in range(5)]
        self.session.command("\n".join(lines))

    def transient(self, stop, step=10e-9):
        """One transient; returns the saved waveforms."""
        self.runs += 1
        data = os.path.join(self.setting.workdir, "wave.dat")
        if os.path.exists(data):
            os.remove(data)
        self.session.command(f"tran {step:g} {stop:g}\n"
                             f"wrdata {data} {' '.join(f'v({node})' for node in SAVED)}")
        wave = read_wrdata(data, SAVED)
        os.remove(data)
        return wave

    def supply(self, start, points, resistance=1.0):
        """VDD as a start level plus a PWL offset."""
        pairs = " ".join(f"{time:g} {value - start:.6f}" for time, value in points)
        self.session.command(f"alter vlevel dc = {start:.6f}\nalter rsup = {resistance:g}\n"
                             f"alter @vstep[pwl] = [ {pairs} ]")

    def test_pins(self, tm_rise=None, clock_start=None):
        if tm_rise is None:
            self.session.command("alter @vtm[pwl] = [ 0 0 1 0 ]\nalter @vtck[pulse] = [ 0 0 0 10n 10n 490n 1u ]")
            return
        self.session.command(f"alter @vtm[pwl] = [ 0 0 {tm_rise:g} 0 {tm_rise + 10e-9:g} {RAIL} ]\n"
                             f"alter @vtck[pulse] = [ 0 {RAIL} {clock_start:g} 10n 10n 490n 1u ]")

    def held(self, level, start, hold=HOLD):
        """VDD held at a level after a 1 us step from a start level; TM low."""
        self.test_pins()
        self.supply(start, [(0, start), (1e-6, start), (2e-6, level)])
        wave = self.transient(2e-6 + hold, 50e-9)
        end = wave["time"][-1]
        vdd = measure.level_at(wave["time"], wave["vdd"], end)
        return wave, vdd

    def tripped(self, level, hold=HOLD):
        """Held at a level from 0.1 V above: is RESETB asserted at the end, or already at the start?"""
        wave, vdd = self.held(level, level + 0.1, hold)

        # RESETB already low 0.1 V above is asserted here too. This happens where the ready
        # detector, not the comparator, sets the falling threshold (a low sample in the cold).
        if measure.level_at(wave["time"], wave["resetb"], 1e-6) < 0.5 * (level + 0.1):
            return True
        return measure.level_at(wave["time"], wave["resetb"], wave["time"][-1]) < 0.5 * vdd

    def risen(self, level, hold=HOLD):
        """Held at a level from 0.12 V below: is OK high at the end?

        OK and not RESETB, because RESETB follows a rising OK only after the release delay."""
        wave, vdd = self.held(level, level - 0.12, hold)
        if measure.level_at(wave["time"], wave["ok"], 1e-6) > 0.5 * (level - 0.12):
            raise SpiceError(f"OK not low before the step to {level:.4f} V")
        return measure.level_at(wave["time"], wave["ok"], wave["time"][-1]) > 0.5 * vdd

    def falling_threshold(self, code, low, high, resolution=0.2e-3):
        """Falling threshold of one code at rest, bisected between two held levels."""
        self.set_code(code)
        return measure.bisect_threshold(self.tripped, low, high, resolution)

    def rising_threshold(self, code, low, high, resolution=0.2e-3):
        """Rising threshold of one code at rest, bisected between two held levels."""
        self.set_code(code)
        return measure.bisect_threshold(lambda level: not self.risen(level), low, high, resolution)

    def set_temperature(self, temp):
        self.temperature = temp
        self.session.command(f"option temp={temp:g}")

    def ramp_threshold(self, code, top=1.75, bottom=1.35, rate=4e3):
        """Falling threshold read roughly on a slow ramp downward (rate in V/s).

        The comparator's delay makes it read low by a few millivolts, so it only places
        the held steps."""
        self.set_code(code)
        self.test_pins()
        # a fall in the first 40 mV may be a decision left over from the start, not a threshold
        try:
            return self._ramp_reading(top, bottom, rate, trusted_after=2e-6 + 0.04 / rate)
        except measure.MeasureError:
            pass

        # Mismatch in the bandgap amplifier can move a threshold out of the usual ramp,
        # so the whole supply range is swept before we give up.
        try:
            return self._ramp_reading(WIDE_RAMP[0], WIDE_RAMP[1], rate)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"code {code}: OK does not fall between {WIDE_RAMP[0]} and "
                                       f"{WIDE_RAMP[1]} V ({error})") from None

    def _ramp_reading(self, top, bottom, rate, trusted_after=2e-6):
        span = (top - bottom) / rate
        self.supply(top, [(0, top), (2e-6, top), (2e-6 + span, bottom)])
        wave = self.transient(2e-6 + span, 50e-9)
        time = wave["time"]
        fall = measure.ratio_crossing(time, wave["ok"], wave["vdd"], 0.5, "fall", 2e-6)
        if fall < trusted_after:
            raise measure.MeasureError(f"OK fell {fall * 1e6:.1f} us into the ramp, too early to read")
        return measure.level_at(time, wave["vdd"], fall)

    def search(self, level=TARGET, resistance=100.0):
        """The trim logic's search with VDD held at a level through the tester's resistance."""
        tm_rise, clock_start = 5e-6, 6e-6
        self.set_code(0)
        self.supply(1.8, [(0, 1.8), (1e-6, 1.8), (3e-6, level)], resistance)
        self.test_pins(tm_rise, clock_start)
        wave = self.transient(clock_start + 33 * PERIOD)
        found = read_search(wave)
        found["vdd"] = measure.level_at(wave["time"], wave["vdd"], wave["time"][-1])
        return found


def bracketed_best(at_rest, target):
    """Code nearest the target among those measured, which must straddle it.

    A lone side is accepted only at the end of the range (code 0 above the target, or
    code 31 below it). The lower code wins a tie."""
    if not at_rest:
        raise measure.MeasureError("no code was measured")
    for code, value in at_rest.items():
        if not 0 <= code <= 31 or not np.isfinite(value):
            raise measure.MeasureError(f"code {code} at {value} is not a measured 5-bit code")
    below = [code for code in at_rest if at_rest[code] <= target]
    above = [code for code in at_rest if at_rest[code] > target]
    if (not below and min(at_rest) != 0) or (not above and max(at_rest) != 31):
        raise measure.MeasureError(f"the codes measured do not bracket {target:.4f} V")
    return min(at_rest, key=lambda code: (abs(at_rest[code] - target), code))


def read_search(wave, rail=RAIL):
    """Code, cycle count and longest decision of one search, from its waveforms.

    The code is read serially from TDO and must equal SAR at the end. Cycles are TCK rising
    edges after TM rises, up to the edge that puts the last bit on TDO, which is the edge
    before DONE rises."""
    time = wave["time"]
    edges = measure.crossings(time, wave["tck"], 0.5 * rail, "rise")
    tm_up = measure.first_crossing(time, wave["tm"], 0.5 * rail, "rise")
    done = measure.first_crossing(time, wave["done"], 0.5 * rail, "rise")
    before_done = edges[edges < done]
    if len(before_done) < 6:
        raise measure.MeasureError("too few clock edges before DONE")
    last_bit = before_done[-2]
    cycles = int(np.count_nonzero((edges > tm_up) & (edges <= last_bit)))
    serial = measure.serial_code(time, wave["tdo"], wave["tck"], rail, before_done[-6])
    parallel = measure.parallel_code(
        [measure.level_at(time, wave[f"sar{bit}"], time[-1]) for bit in (4, 3, 2, 1, 0)], rail)
    if serial != parallel:
        raise measure.MeasureError(f"TDO gave {serial}, SAR holds {parallel}")
    return {"code": serial, "cycles": cycles, "decision_us": decision_time(wave, rail)}


def decision_time(wave, rail=RAIL):
    """Longest time in us from PRESET falling to OK falling, over the trials in which OK fell."""
    time = wave["time"]
    falls = measure.crossings(time, wave["preset"], 0.5 * rail, "fall")
    ok_falls = measure.crossings(time, wave["ok"], 0.5 * rail, "fall")
    longest = 0.0
    for start in falls:
        window = ok_falls[(ok_falls > start) & (ok_falls < start + 4 * PERIOD)]
        if len(window):
            longest = max(longest, float(window[0] - start))
    return longest * 1e6


def cleanup(workdir):
    for path in glob.glob(os.path.join(workdir, "*.dat")):
        os.remove(path)


def threshold_at_rest(macro, code, guess=None, window=8e-3):
    """Falling threshold of a code at rest: held steps to 0.2 mV around a guess.

    Without a guess, a slow ramp's reading is taken, which lies 5 to 15 mV low. The
    window widens if the threshold is not inside it."""
    if guess is None:
        guess = macro.ramp_threshold(code) + 0.008
    widths = (window, 4 * window, 16 * window)
    for width in widths:
        try:
            return macro.falling_threshold(code, guess - width, guess + width)
        except measure.MeasureError:
            continue
    raise SpiceError(f"code {code}: no falling threshold within {widths[-1] * 1e3:.0f} mV of {guess:.4f} V")


def exhaustive_best(macro, target=TARGET, nearest=4):
    """The best code for a target, from a line through codes 0 and 31 and held steps.

    Codes 0 and 31 are read on slow ramps and the others placed on the straight line
    between them, which the divider's equal code steps allow. The slow ramps read a few
    millivolts low, so the first code measured at rest shifts the line for the others.
    The four codes measured at rest must bracket the target."""
    ends = {code: macro.ramp_threshold(code) for code in (0, 31)}
    slope = (ends[31] - ends[0]) / 31
    line = [ends[0] + slope * code for code in range(32)]
    at_rest = {}
    offset = 0.0
    while len(at_rest) < nearest:
        # the next code nearest the target on the line, shifted by what was measured
        code = min((code for code in range(32) if code not in at_rest),
                   key=lambda code: abs(line[code] + offset - target))
        window = 16e-3 if not at_rest else 2e-3
        at_rest[code] = threshold_at_rest(macro, code, line[code] + offset, window)
        offset = at_rest[code] - line[code]
    thresholds = [at_rest.get(code, line[code] + offset) for code in range(32)]
    return bracketed_best(at_rest, target), thresholds, at_rest


def child_cpu_seconds():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def arguments(name, level=False):
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default=os.path.join(ROOT, "runs", name))
    if level:
        parser.add_argument("--level", type=float, default=TARGET, help="VDD held during the search")
    return parser.parse_args()


def power_cycle(macro, ramp=100e-6, top=1.8, low=1.45):
    """Ramp from an all-zero state, release, brown-out step, recovery."""
    step = ramp + 120e-6
    recover = step + 40e-6
    stop = recover + 110e-6
    macro.test_pins()
    macro.set_code(16)
    macro.supply(0.0, [(0, 0), (ramp, top), (step, top), (step + 1e-6, low), (recover, low),
                       (recover + 1e-6, top)])
    wave = macro.transient(stop, 50e-9)
    time, vdd, resetb = wave["time"], wave["vdd"], wave["resetb"]
    released = measure.ratio_crossing(time, resetb, vdd, 0.5, "rise")
    asserted = measure.assert_delay(time[time <= recover], vdd[time <= recover], resetb[time <= recover],
                                    step, hold=recover - step - 1e-6)
    again = measure.ratio_crossing(time, resetb, vdd, 0.5, "rise", recover)
    return {"released_us": released * 1e6, "assert_us": asserted * 1e6,
            "release_after_brownout_us": (again - recover) * 1e6,
            "resetb_end_v": float(resetb[-1])}

"""Whole-macro runs for the command benches: one ngspice session, many transients."""

import glob
import os
import queue
import re
import subprocess
import threading

import numpy as np

from . import measure
from .spice import SpiceError, environment, model_lines, read_wrdata

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
COSIM = os.path.join(ROOT, "build", "cosim", "trim_cosim.so")
TARGET = 1.560
RAIL = 1.56
PERIOD = 1e-6
WIDE_RAMP = (1.98, 1.15)
# A held level lasts long enough for a decision close to the threshold. At tt, code 16 held
# 20 us falls 0.15 mV below the level found with 40 us holds, and 10 us holds read 0.6 mV low.
HOLD = 20e-6
# A ramp of 8 V/ms reads a falling threshold 15 to 35 mV low, which places the held steps.
RAMP_RATE = 8e3
ABOVE_RAMP = 0.05
# print step of held levels and ramps, which caps ngspice's own step; only OK's final state
# and a rough ramp crossing are read from them
REST_STEP = 250e-9
RETRY_STEPS = 100
# what ngspice says when a transient's operating point fails
OPERATING_POINT_LOST = ("no such vector", "Transient op failed", "timestep too small")
# what ngspice says before it takes an operating point from its transient fallback, which
# can leave slow nodes unsettled (VREF 25 mV off at one held level of a sample at ss_cold)
FALLBACK = "source stepping failed"
# A held level whose operating point is lost, or lands in a state that its preset cannot
# undo (the bandgap high, the ready detector not ready), is run again from VDD = 0 V: a
# POWER_RAMP to the level, then POWER_PRESET for the bandgap, the ready detector and the
# release delay (up to 56 us at ss_cold) before the code under test is applied.
POWER_RAMP = 5e-6
POWER_PRESET = 90e-6
# A falling trial's power-up first passes ABOVE the level, above the preset code's rising
# threshold, and comes down to the level at POWER_TOP, 45 us before the preset ends.
POWER_TOP = 40e-6
# A held level's first 2 us put OK in its state, by code 0 or 31 or by a VDD step's start
# level. At 1 us a preset 10 mV inside code 31's threshold was not always done at ss_cold.
PRESET = 2e-6
# start of a VDD step for codes 0 and 31, which have no other code to preset them: above the
# rising threshold for a falling trial, below the falling threshold for a rising one
ABOVE = 0.09
BELOW = 0.075
# code sweep: code 0 brings OK back up, then the trial code has its decision time. With the
# divider's bit 2 swapped (tap_bit_swap), code 0 is tap 4, whose rising threshold lies about
# 12 mV below the first sweep's level at tt. In 1 us OK did not rise there, so codes 12 to
# 15 read as falling at 1.554 V; 3 us reads them right.
SWEEP_RESET = 3e-6
SWEEP_TRIAL = 3e-6
# A trial whose reset left OK low cannot be read, and where OK stays low through it the code
# is swept again after a settled reset: VDD lifted ABOVE the level with code 0 for LIFT, back
# at the level over LIFT_FALL, then SETTLE at the level with code 0, so that the kick of the
# 90 mV step down on VREF (4 % of it, some 22 mV when referred to VDD) has died away before
# the trial: 40 us is over five time constants of the VREF filter (7.4 us at tt).
LIFT = 2e-6
LIFT_FALL = 1e-6
SETTLE = 40e-6
# Newton from the default start needs gmin stepping at each held level's operating point,
# some 2,000 iterations and 1.5 to 2 s of the 2.5 s that a held level takes at tt. So each
# session's deck starts Newton from a full nodeset: every node voltage of one operating point
# found the slow way by a probe session on the same deck, with VDD at WARM_LEVEL and code 0
# (OK high, bandgap valid, detector ready). From it an operating point with code 0 at a held
# level takes some 10 iterations. A nodeset only starts Newton: the operating point is still a
# solution of the whole circuit, and every preset is still checked. A rising trial starts
# with code 31 and OK low, and steps gmin from this nodeset, unless the session is started
# again from a probe in that state (Macro.rewarm, as the thresh bench does).
WARM_LEVEL = 1.70
# ngspice's prompt, which echoes each command in pipe mode
PROMPT = re.compile(r"^ngspice \d+ -> ")
WARM_NODES = 8
LEAF_CELLS = ("sumtrip_bgr", "sumtrip_bias", "sumtrip_div", "sumtrip_cmp", "sumtrip_rdy", "sumtrip_dgl")

# standalone corners, as the sign-off defines them: process, supply, temperature, resistors and capacitors
CORNERS = {
    "tt": ("tt", 1.8, 27.0, "nom"),
    "ss_cold": ("ss", 1.62, -40.0, "high"),
    "ff_hot": ("ff", 1.98, 125.0, "low"),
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

    @property
    def mismatch(self):
        """True on a mismatch sample: the models' header turns the kit's mismatch on."""
        with open(self.header) as handle:
            return any(line.replace(" ", "").lower().startswith(".parammc_mm_switch=1") for line in handle)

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
                              os.environ.get("TEMP"), os.environ.get("SEED") or None)

    @classmethod
    def standalone(cls, corner, workdir, temp=None, seed=None):
        if corner not in CORNERS:
            raise SpiceError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
        process, vdd, corner_temp, rescap = CORNERS[corner]
        temp = corner_temp if temp in (None, "") else float(temp)
        os.makedirs(workdir, exist_ok=True)
        header = os.path.join(workdir, "header.spice")
        lines = [f"* {corner}"] + model_lines(process, rescap, seed) + [f".temp {temp}", f".param vdd={vdd}"]
        with open(header, "w") as handle:
            handle.write("\n".join(lines) + "\n")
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


def macro_deck(setting, name, nodeset=None, save=True):
    """The macro with its pins driven as a tester would, written to the run folder.

    With a nodeset file (warm_nodeset), Newton starts from it in place of the four nodes
    below. Without save, ngspice keeps every node, as the probe for that file needs."""
    if not os.path.isfile(COSIM):
        raise SpiceError(f"{COSIM} is missing (make cosim)")
    if nodeset is None:
        start = ".nodeset v(xdut.vbg)=0.5 v(xdut.vref)=0.25 v(xdut.xbgr.bypass)=0 v(xdut.itc)=0"
    else:
        start = f"* every node from the probe's operating point (warm_nodeset)\n.include {nodeset}"
    saved = f".save {' '.join(f'v({node})' for node in SAVED)}" if save else "* every node kept"
    trim_pins = "\n".join(
        f"Bbit{bit} tset{bit} 0 v = v(vdd) * v(code{bit})\n"
        f"Vcode{bit} code{bit} 0 pwl(0 0 1 0)\n"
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

* The bandgap, its filter switch and the ready detector's ITC have more than one DC
* solution, and a held level's operating point found the bandgap high (VBG 0.89 V) or the
* detector not ready at some levels (a sample at ss_cold). Newton starts these nodes at
* their running values; a held level whose preset still goes wrong is run from 0 V.
{start}

* static trim pins at VDD level, set by Vcode
{trim_pins}

* test pins through 1 kohm with 10 ns edges
Vtm tmset 0 dc 0
Rtm tmset tm 1k
Vtck tckset 0 dc 0
Rtck tckset tck 1k

* trim logic
* The logic is held in reset while TM is low, so it sees OK only while TM is up. Otherwise
* an OK near the bridge's thresholds at an operating point (a held level at ss_cold) made
* the analog and event solutions alternate until ngspice gave up.
Bokgate okgate 0 v = v(ok) * u(v(tm) - 0.9)
aadc [tm tck okgate] [dtm dtck dok] adc
.model adc adc_bridge(in_low=0.6 in_high=0.9)
acos [dtm dtck dok] [d7 d6 d5 d4 d3 d2 d1 d0] cosim
.model cosim d_cosim simulation="{COSIM}"
adac [d7 d6 d5 d4 d3 d2 d1 d0] [done tdo preset sar4 sar3 sar2 sar1 sar0] dac
.model dac dac_bridge(out_low=0 out_high={RAIL} t_rise=10n t_fall=10n)
Rdone done 0 1meg
Rtdo tdo 0 1meg

{saved}
.end
"""
    path = os.path.join(setting.workdir, f"{name}.cir")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def static_code(code):
    """The commands that hold the code pins at a code from the start."""
    return "\n".join(f"alter @vcode{bit}[pwl] = [ 0 {(code >> bit) & 1} 1 {(code >> bit) & 1} ]" for bit in range(5))


def warm_nodeset(setting, name, level=WARM_LEVEL, code=0, ok_high=True, temp=None):
    """A .nodeset file of every node at one operating point: VDD at a level, a code, and OK
    high (code 0 at WARM_LEVEL, the start of each session) or low (code 31 for rising trials).

    A probe session on the deck without its .save finds the operating point as every held
    level did before (four nodes set, gmin stepping). Returns the file's path, or None with
    the reason in the probe's log where the probe cannot give a healthy start (operating
    point lost, OK not in the state asked for, RESETB not with OK, VALID or RDY low); the
    session then starts from the four nodes. A temperature other than the header's is set
    for the probe as the session sets it (option temp)."""
    tag = f"{name}_probe_{'high' if ok_high else 'low'}" + ("" if temp is None else f"_{temp:g}C")
    probe = Session(macro_deck(setting, tag, save=False), setting.workdir, f"{tag}.log")
    try:
        if temp is not None:
            probe.command(f"option temp={temp:g}")
        probe.command(f"alter vlevel dc = {level:.6f}\n{static_code(code)}")
        try:
            retried(probe, "op")
        except OperatingPointError as error:
            probe.log.write(f"no warm start: {error}\n")
            return None
        nodes = operating_point(probe.command("print all"))
        reason = unhealthy(nodes, ok_high)
        if reason:
            probe.log.write(f"no warm start: {reason}\n")
            return None
    finally:
        probe.close()
    path = os.path.join(setting.workdir, f"{tag}.spice")
    with open(path, "w") as handle:
        handle.write(nodeset_lines(nodes))
    return path


def operating_point(printed):
    """Node voltages from ngspice's 'print all' after an operating point: {node: volts}.

    Branch currents and device-internal nodes (names with '#') are left out, as are the
    prompt lines that echo a command in pipe mode; a line of another form, or no node at
    all, raises."""
    nodes = {}
    for line in printed.splitlines():
        if not line.strip() or PROMPT.match(line):
            continue
        parts = line.split()
        if len(parts) != 3 or parts[1] != "=":
            raise SpiceError(f"not a node voltage: '{line.strip()}'")
        try:
            value = float(parts[2])
        except ValueError:
            raise SpiceError(f"not a node voltage: '{line.strip()}'") from None
        if "#" in parts[0]:
            continue
        if not np.isfinite(value):
            raise SpiceError(f"not a node voltage: '{line.strip()}'")
        nodes[parts[0]] = value
    if not nodes:
        raise SpiceError("the operating point printed no node")
    return nodes


def unhealthy(nodes, ok_high=True):
    """Why an operating point cannot start Newton for the trials, or '' where it can: VALID
    and RDY high, OK and RESETB both high (ok_high) or both low, each against half of VDD."""
    if "vdd" not in nodes:
        return "no VDD in the operating point"
    for node, high in (("xdut.valid", True), ("xdut.rdy", True), ("ok", ok_high), ("resetb", ok_high)):
        if node not in nodes:
            return f"no {node} in the operating point"
        if (nodes[node] > 0.5 * nodes["vdd"]) != high:
            return f"{node} at {nodes[node]:.3f} V with VDD at {nodes['vdd']:.3f} V, not {'high' if high else 'low'}"
    return ""


def nodeset_lines(nodes):
    """.nodeset lines, WARM_NODES nodes a line."""
    items = [f"v({node})={value:.6g}" for node, value in sorted(nodes.items())]
    return "".join(".nodeset " + " ".join(items[index:index + WARM_NODES]) + "\n"
                   for index in range(0, len(items), WARM_NODES))


def powered_start(level, power_up, approach=None):
    """The first points of a supply waveform: at the level from the start, or up from 0 V,
    through an approach level held until POWER_TOP where one is given."""
    if not power_up:
        return [(0, level)]
    if approach is None:
        return [(0, 0.0), (POWER_RAMP, level)]
    return [(0, 0.0), (POWER_RAMP, approach), (POWER_TOP, approach), (POWER_TOP + POWER_RAMP, level)]


def _at(wave, signal, preset):
    """A signal just before the end of a held level's preset."""
    return measure.level_at(wave["time"], wave[signal], preset - 0.1e-6)


class OperatingPointError(SpiceError):
    """A transient whose operating point failed, or came only from ngspice's transient fallback."""


def retried(session, text, fallback=(FALLBACK,)):
    """An analysis in a session; where its operating point is lost, or came from a fallback
    that one of the fallback words names, it runs once more with RETRY_STEPS gmin and source
    steps, which are then set back. Returns what ngspice printed; OperatingPointError where
    the second try fails too."""
    def once():
        try:
            output = session.command(text)
        except SpiceError as error:
            if any(sign in str(error) for sign in OPERATING_POINT_LOST):
                raise OperatingPointError(str(error)) from None
            raise
        if any(sign in (output or "") for sign in fallback):
            raise OperatingPointError("the operating point came only from ngspice's transient fallback")
        return output

    try:
        return once()
    except OperatingPointError:
        session.command(f"option gminsteps={RETRY_STEPS} srcsteps={RETRY_STEPS}")
        try:
            return once()
        finally:
            # 1 is ngspice's default (adaptive stepping); 0 would switch stepping off
            session.command("option gminsteps=1 srcsteps=1")


class Macro:
    """A session on the macro deck, with the runs that the benches are made of."""

    def __init__(self, setting, name):
        self.setting = setting
        self.name = name
        self.runs = 0
        self.resettled = 0
        self.temperature = None
        self.code = None
        self.starts = 0
        self.nodesets = {}
        self.session = None
        self._start(self._nodeset(WARM_LEVEL, 0, True))

    def close(self):
        self.session.close()

    def rewarm(self, level=WARM_LEVEL, code=0, ok_high=True):
        """The session started again, Newton now starting from an operating point at a level
        with a code (warm_nodeset), where most trials to come start: code 31 and OK low for
        rising trials, or code 0 and OK high at another temperature. The deck and its header
        are the same, and a new ngspice draws the same mismatch sample from the header's seed;
        the probe and the new session are set to the session's temperature. Returns False, and
        keeps the session, where the probe gives no healthy start."""
        nodeset = self._nodeset(level, code, ok_high)
        if nodeset is None:
            return False
        self.session.close()
        self._start(nodeset)
        return True

    def _nodeset(self, level, code, ok_high):
        """warm_nodeset at the session's temperature, probed once for each start and temperature."""
        temp = self.setting.temp if self.temperature is None else self.temperature
        key = (level, code, ok_high, temp)
        if key not in self.nodesets:
            self.nodesets[key] = warm_nodeset(self.setting, self.name, level, code, ok_high, self.temperature)
        return self.nodesets[key]

    def _start(self, nodeset):
        """A new ngspice on the macro deck, Newton starting from a nodeset file (or the four
        nodes where it is None), set to the session's temperature."""
        self.starts += 1
        log = f"{self.name}.log" if self.starts == 1 else f"{self.name}.{self.starts}.log"
        self.session = Session(macro_deck(self.setting, self.name, nodeset), self.setting.workdir, log)
        if self.temperature is not None:
            self.session.command(f"option temp={self.temperature:g}")

    def set_code(self, code):
        self.code = code
        self.session.command(static_code(code))

    def transient(self, stop, step=10e-9):
        """One transient; returns the saved waveforms.

        At ss_cold the extracted core's operating point at a few held levels fails ngspice's
        default stepping. Such a run is tried once more with a hundred gmin and source steps,
        which are then set back, since those steps let other levels start in a wrong state.
        Where that fails too, OperatingPointError says so."""
        self.runs += 1
        data = os.path.join(self.setting.workdir, "wave.dat")
        if os.path.exists(data):
            os.remove(data)
        run = f"tran {step:g} {stop:g}\nwrdata {data} {' '.join(f'v({node})' for node in SAVED)}"
        retried(self.session, run)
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
            # a clock at rest has no edges, so it sets no breakpoints
            self.session.command("alter @vtm[pwl] = [ 0 0 1 0 ]\nalter @vtck[pulse] = [ 0 0 0 10n 10n 490n 1 ]")
            return
        self.session.command(f"alter @vtm[pwl] = [ 0 0 {tm_rise:g} 0 {tm_rise + 10e-9:g} {RAIL} ]\n"
                             f"alter @vtck[pulse] = [ 0 {RAIL} {clock_start:g} 10n 10n 490n 1u ]")

    def held(self, level, start, hold=HOLD, code=None, reset=None, power_up=False, approach=None):
        """VDD held at a level; TM low. Returns the waveforms, the end level and the preset's end.

        With a reset code, VDD sits at the level from the start and the reset code (0 or 31)
        puts OK in its state for the first PRESET seconds before the code under test is applied.
        Without one, VDD steps to the level from a start level, which kicks VREF through the
        comparator pair by about 4 % of the step. With power_up, VDD first ramps up from 0 V,
        through the approach level if one is given, and the preset lasts POWER_PRESET."""
        self.test_pins()
        preset = POWER_PRESET if power_up else PRESET
        if reset is None:
            self.supply(start, powered_start(start, power_up, approach) + [(preset, start), (preset + 1e-6, level)])
        else:
            self.supply(level, powered_start(level, power_up, approach) + [(preset, level)])
            lines = [f"alter @vcode{bit}[pwl] = [ 0 {(reset >> bit) & 1} {preset:g} {(reset >> bit) & 1} "
                     f"{preset + 10e-9:g} {(code >> bit) & 1} 1 {(code >> bit) & 1} ]" for bit in range(5)]
            self.session.command("\n".join(lines))
        wave = self.transient(preset + 1e-6 + hold, REST_STEP)
        end = wave["time"][-1]
        vdd = measure.level_at(wave["time"], wave["vdd"], end)
        return wave, vdd, preset

    def trial_code(self, reset):
        """The code and reset code of a held trial. The reset code itself (0 for a falling
        trial, 31 for a rising one) cannot preset itself, so a VDD step presets it instead."""
        code = None if self.code == reset else self.code
        return code, None if code is None else reset

    def preset_held(self, level, start, hold, reset, ready, approach=None):
        """A held level, and whether its preset left OK in its state (ready(wave, preset)).

        A level whose operating point is lost, or whose preset does not leave OK in its state,
        is run once more from VDD = 0 V, and that run is the answer. OK out of its state after
        a power-up means that the level lies beyond the preset code's own threshold."""
        code, reset = self.trial_code(reset)
        try:
            wave, vdd, preset = self.held(level, start, hold, code, reset)
            if ready(wave, preset):
                return wave, vdd, preset, True
        except OperatingPointError:
            pass
        wave, vdd, preset = self.held(level, start, hold, code, reset, power_up=True, approach=approach)
        return wave, vdd, preset, ready(wave, preset)

    def tripped(self, level, hold=HOLD, signal="resetb"):
        """Held at a level from OK high: is the signal (RESETB or OK) low at the end, or already at the start?

        Code 0 brings OK high first; code 0 itself is held from a VDD step from above."""
        def ok_high(wave, preset):
            return _at(wave, "ok", preset) > 0.5 * _at(wave, "vdd", preset)

        start = level + ABOVE if self.code == 0 else level
        # a power-up passes ABOVE the level, so that OK is up wherever the level is above
        # code 0's falling threshold, even inside its hysteresis
        approach = None if self.code == 0 else level + ABOVE
        wave, vdd, preset, preset_done = self.preset_held(level, start, hold, 0, ok_high, approach)
        if not preset_done:
            # below code 0's own falling threshold, so below this code's too
            return True

        # RESETB already low at the start is asserted here too. This happens where the ready
        # detector, not the comparator, sets the falling threshold (a low sample in the cold).
        # A wrong operating point can leave RESETB low as well, so a short preset is confirmed
        # by a run from 0 V, whose preset covers the release delay.
        if signal == "resetb" and _at(wave, "resetb", preset) < 0.5 * _at(wave, "vdd", preset):
            if preset == PRESET:
                code, reset = self.trial_code(0)
                wave, vdd, preset = self.held(level, start, hold, code, reset, power_up=True, approach=approach)
                if not ok_high(wave, preset):
                    return True
            if _at(wave, "resetb", preset) < 0.5 * _at(wave, "vdd", preset):
                return True
        return measure.level_at(wave["time"], wave[signal], wave["time"][-1]) < 0.5 * vdd

    def risen(self, level, hold=HOLD):
        """Held at a level from OK low: is OK high at the end?

        Code 31 brings OK low first; code 31 itself is held from a VDD step from below. OK and
        not RESETB, because RESETB follows a rising OK only after the release delay."""
        def ok_low(wave, preset):
            return _at(wave, "ok", preset) < 0.5 * _at(wave, "vdd", preset)

        start = level - BELOW if self.code == 31 else level
        wave, vdd, _, preset_done = self.preset_held(level, start, hold, 31, ok_low)
        if not preset_done:
            # above code 31's own rising threshold, so above this code's too
            return True
        return measure.level_at(wave["time"], wave["ok"], wave["time"][-1]) > 0.5 * vdd

    def falling_threshold(self, code, low, high, resolution=0.2e-3, signal="resetb"):
        """Falling threshold of one code at rest, bisected between two held levels."""
        self.set_code(code)
        return measure.bisect_threshold(lambda level: self.tripped(level, signal=signal), low, high, resolution,
                                        low_decides=True)

    def rising_threshold(self, code, low, high, resolution=0.2e-3):
        """Rising threshold of one code at rest, bisected between two held levels."""
        self.set_code(code)
        return measure.bisect_threshold(lambda level: not self.risen(level), low, high, resolution,
                                        low_decides=True)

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
            return self._ramp_reading(top, bottom, rate, trusted=0.04 / rate)
        except measure.MeasureError:
            pass

        # Mismatch in the bandgap amplifier can move a threshold out of the usual ramp,
        # so the whole supply range is swept before we give up.
        try:
            return self._ramp_reading(WIDE_RAMP[0], WIDE_RAMP[1], rate)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"code {code}: OK does not fall between {WIDE_RAMP[0]} and "
                                       f"{WIDE_RAMP[1]} V ({error})") from None

    def _ramp_reading(self, top, bottom, rate, trusted=0.0):
        """The level at which OK falls on a ramp that starts 2 us in (POWER_PRESET in, from 0 V,
        where the operating point at the top is lost), trusted only from trusted seconds on."""
        span = (top - bottom) / rate

        def run(lead, power_up):
            self.supply(top, powered_start(top, power_up) + [(lead, top), (lead + span, bottom)])
            return self.transient(lead + span, REST_STEP), lead

        wave, lead = self.powered(2e-6, run)
        time = wave["time"]
        fall = measure.ratio_crossing(time, wave["ok"], wave["vdd"], 0.5, "fall", lead)
        if fall < lead + trusted:
            raise measure.MeasureError(f"OK fell {(fall - lead) * 1e6:.1f} us into the ramp, too early to read")
        return measure.level_at(time, wave["vdd"], fall)

    def powered(self, lead, run):
        """run(lead, False); where its operating point is lost, run(POWER_PRESET, True), which
        starts from VDD = 0 V."""
        try:
            return run(lead, False)
        except OperatingPointError:
            return run(POWER_PRESET, True)

    def search(self, level=TARGET, resistance=100.0):
        """The trim logic's search with VDD held at a level through the tester's resistance.

        VDD sits at the level from the start, because a step just before the search would
        leave VREF kicked for its first decisions."""
        self.set_code(0)

        def run(tm_rise, power_up):
            self.supply(level, powered_start(level, power_up) + [(tm_rise, level)], resistance)
            self.test_pins(tm_rise, tm_rise + 1e-6)
            return self.transient(tm_rise + 1e-6 + 33 * PERIOD, 50e-9)

        wave = self.powered(5e-6, run)
        found = read_search(wave)
        found["vdd"] = measure.level_at(wave["time"], wave["vdd"], wave["time"][-1])
        return found

    def code_sweep(self, level=TARGET, resistance=100.0):
        """Every code tried once with VDD held at a level: True where OK fell, so where the
        code's falling threshold lies above the level.

        Before each trial, code 0 brings OK back up, as the search's preset does. Where it
        did not (code 0's rising threshold above the level, as when a fault reorders the
        taps) and OK stayed low through the trial, the code is tried again after a settled
        reset (settled_sweep). The first sweep's order is kept, so a design whose resets all
        work is swept as before."""
        def run(start, power_up):
            ends = self._sweep_codes(start)
            self.supply(level, powered_start(level, power_up) + [(start, level)], resistance)
            self.test_pins()
            return self.transient(ends[-1] + 0.1e-6, 50e-9), ends

        wave, ends = self.powered(2e-6, run)
        self.reset()
        classes = sweep_classes(wave, ends)
        unread = unread_trials(classes, sweep_starts(wave, ends))
        if unread:
            self.resettled += len(unread)
            again = self.settled_sweep(level, unread, resistance)
            for code in unread:
                classes[code] = again[code]
        return classes

    def settled_sweep(self, level, codes, resistance=100.0):
        """Some codes tried once each at a held level, each after a settled reset (LIFT,
        LIFT_FALL, SETTLE): {code: True where OK fell}. A trial whose reset still left OK low
        (code 0's falling threshold above the level too) and in which OK stayed low is read as
        True, as the plain sweep reads it, so the exhaustive best measures that code at rest."""
        def run(start, power_up):
            points, ends = self._settled_codes(level, start, codes)
            self.supply(level, powered_start(level, power_up) + points, resistance)
            self.test_pins()
            return self.transient(ends[-1] + 0.1e-6, REST_STEP), ends

        wave, ends = self.powered(2e-6, run)
        self.reset()
        return dict(zip(codes, ok_low_at(wave, ends)))

    def _settled_codes(self, level, start, codes):
        """VDD points and code steps of a settled sweep; returns the VDD points and the trials' ends."""
        slot = LIFT + LIFT_FALL + SETTLE + SWEEP_TRIAL
        points, times, steps, ends = [], [0.0], [0], []
        for index, code in enumerate(codes):
            begin = start + index * slot
            trial = begin + LIFT + LIFT_FALL + SETTLE
            points += [(begin, level), (begin + 0.2e-6, level + ABOVE), (begin + LIFT, level + ABOVE),
                       (begin + LIFT + LIFT_FALL, level)]
            times += [begin, trial]
            steps += [0, code]
            ends.append(trial + SWEEP_TRIAL)
        self._code_steps(times, steps)
        return points, ends

    def reset(self):
        """ngspice's reset, with the temperature set again.

        After a code sweep, whose code sources carry some 130 breakpoints, held levels at
        ss_cold found operating points with VREF 56 mV above VBG / 2 and OK low at code 0,
        until a reset. A reset undoes every alter; each run sets its own sources again."""
        self.session.command("reset")
        if self.temperature is not None:
            self.session.command(f"option temp={self.temperature:g}")

    def _sweep_codes(self, start):
        """Code 0, then each code in turn from start with code 0 between; returns the trials' ends."""
        times, codes = [0.0], [0]
        ends = []
        for code in range(32):
            trial = start + code * (SWEEP_RESET + SWEEP_TRIAL) + SWEEP_RESET
            times += [trial - SWEEP_RESET, trial]
            codes += [0, code]
            ends.append(trial + SWEEP_TRIAL)
        self._code_steps(times, codes)
        return ends

    def _code_steps(self, times, codes):
        """The code pins as steps with 10 ns edges: codes[i] from times[i] on."""
        lines = []
        for bit in range(5):
            points = []
            for index, (time, code) in enumerate(zip(times, codes)):
                value = (code >> bit) & 1
                if index:
                    points.append(f"{time:g} {(codes[index - 1] >> bit) & 1}")
                    time += 10e-9
                points.append(f"{time:g} {value}")
            lines.append(f"alter @vcode{bit}[pwl] = [ {' '.join(points)} ]")
        self.session.command("\n".join(lines))


def sweep_classes(wave, ends):
    """True for each trial whose OK is low at its end."""
    if len(ends) != 32:
        raise measure.MeasureError(f"a sweep has 32 trials, not {len(ends)}")
    return ok_low_at(wave, ends)


def ok_low_at(wave, times):
    """True at each time where OK is below half of VDD."""
    time = wave["time"]
    return [measure.level_at(time, wave["ok"], when) < 0.5 * measure.level_at(time, wave["vdd"], when)
            for when in times]


def sweep_starts(wave, ends, trial=SWEEP_TRIAL):
    """True for each trial that OK started high, read where its reset ends."""
    if len(ends) != 32:
        raise measure.MeasureError(f"a sweep has 32 trials, not {len(ends)}")
    time = wave["time"]
    return [measure.level_at(time, wave["ok"], end - trial) > 0.5 * measure.level_at(time, wave["vdd"], end - trial)
            for end in ends]


def unread_trials(classes, starts):
    """Codes whose trial cannot be read: OK low before the trial and still low after it. A
    trial in which a low OK rose is read (the code's rising threshold, so its falling one too,
    lies below the level)."""
    if len(classes) != 32 or len(starts) != 32:
        raise measure.MeasureError("a sweep gives 32 codes")
    return [code for code in range(32) if classes[code] and not starts[code]]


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


def threshold_at_rest(macro, code, guess=None, window=8e-3, signal="resetb"):
    """Falling threshold of a code at rest: held steps to 0.2 mV around a guess.

    Without a guess, a fast ramp's reading is taken. It lies low by the comparator's delay
    and by VREF's lag behind the ramp, so the threshold is sought above it. The window
    widens if the threshold is not inside it."""
    if guess is None:
        reading = macro.ramp_threshold(code, rate=RAMP_RATE)
        windows = [(reading, reading + ABOVE_RAMP), (reading - 0.02, reading + 4 * ABOVE_RAMP)]
    else:
        windows = [(guess - width, guess + width) for width in (window, 4 * window, 16 * window)]
    for low, high in windows:
        try:
            return macro.falling_threshold(code, low, high, signal=signal)
        except measure.MeasureError:
            continue
    raise SpiceError(f"code {code}: no falling threshold between {windows[-1][0]:.4f} and {windows[-1][1]:.4f} V")


def near_codes(below_low, below_high):
    """Codes whose threshold lies between two sweep levels: above the lower, not above the upper.

    Each argument is a sweep's list of 32 flags, True where the code's threshold lies above
    that sweep's level. No order of the codes is assumed."""
    if len(below_low) != 32 or len(below_high) != 32:
        raise measure.MeasureError("a sweep gives 32 codes")
    return [code for code in range(32) if below_low[code] and not below_high[code]]


def exhaustive_best(macro, target=TARGET, spread=6e-3, widest=0.08):
    """The best code for a target: every code swept against two levels, the nearest at rest.

    Two sweeps at the target less and plus a spread a little wider than a code step place
    every code below, between or above them, without leaning on equal code steps. The codes
    between are measured at rest. Where none lie between, both sweeps move out to twice their
    distance from the target; where those measured all lie above (below) the target, only
    the lower (upper) sweep moves out, and no code is measured at rest twice. Where every
    code lies above (below) the widest, code 0 (31) is the end of the range."""
    below = above = spread
    low = macro.code_sweep(target - below)
    high = macro.code_sweep(target + above)
    at_rest = {}
    while True:
        # The sweeps place each near code within the spread. A code a few millivolts above
        # the upper sweep can read as near too, because its decision there is slow.
        for code in near_codes(low, high):
            if code not in at_rest:
                at_rest[code] = threshold_at_rest(macro, code, target + 1.8e-3, max(below, above) + 2.2e-3)
        if at_rest:
            try:
                return bracketed_best(at_rest, target), (low, high), at_rest
            except measure.MeasureError:
                pass
        lower = not any(value <= target for value in at_rest.values())
        upper = not any(value > target for value in at_rest.values())
        if (lower and below * 2 > widest) or (upper and above * 2 > widest):
            break
        if lower:
            below *= 2
            low = macro.code_sweep(target - below)
        if upper:
            above *= 2
            high = macro.code_sweep(target + above)
    if all(high) or not any(low):
        end = 0 if all(high) else 31
        return end, (low, high), {end: threshold_at_rest(macro, end)}
    raise measure.MeasureError(f"no codes measured at rest bracket {target:.4f} V")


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
    return read_power_cycle(macro.transient(stop, 50e-9), step, recover)


def read_power_cycle(wave, step, recover):
    """Release, assertion after the step down, and release after recovery, from a power
    cycle's waveforms. RESETB must rise through half of VDD twice, once for each release: a
    third rise is a runt, and fails the reading."""
    time, vdd, resetb = wave["time"], wave["vdd"], wave["resetb"]
    rises = measure.ratio_crossings(time, resetb, vdd, 0.5, "rise")
    if len(rises) != 2:
        raise measure.MeasureError(f"RESETB rose through half of VDD {len(rises)} times in the power cycle, not twice")
    released = measure.ratio_crossing(time, resetb, vdd, 0.5, "rise")
    asserted = measure.assert_delay(time[time <= recover], vdd[time <= recover], resetb[time <= recover],
                                    step, hold=recover - step - 1e-6)
    again = measure.ratio_crossing(time, resetb, vdd, 0.5, "rise", recover)
    return {"released_us": released * 1e6, "assert_us": asserted * 1e6,
            "release_after_brownout_us": (again - recover) * 1e6,
            "resetb_end_v": float(resetb[-1])}

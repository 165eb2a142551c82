"""Block runs for the behavioural model's tables, and the table file that the model reads."""

import dataclasses
import os
import re
import subprocess

import numpy as np

from . import bench, measure
from .spice import SpiceError, read_wrdata

TARGET = bench.TARGET

# VDD points
VREF_VDD = (1.35, 1.40, 1.45, 1.50, 1.55, 1.56, 1.60, 1.65, 1.70, 1.80, 1.90, 1.98)
TRIP_VDD = (1.35, 1.48, 1.56, 1.64, 1.98)
RELEASE_VDD = (1.35, 1.50, 1.65, 1.80, 1.98)
OVERDRIVES = (0.2e-3, 0.5e-3, 0.8e-3, 2e-3, 5e-3, 10e-3, 20e-3, 50e-3)
# the model holds at most this many rows a table
MAX_ROWS = 24

# trip points, as VTAP - VREF at the comparator's input
TRIP_RESOLUTION = 0.04e-3
FALL_GUESS = -3e-3
FIRST_WIDTH = 12e-3
NEXT_WIDTHS = (1e-3, 4e-3, 16e-3)
# A falling trial holds INP from the start, presets OK high with SET until PRESET and reads
# OK after the whole-macro benches' hold, so that both read a threshold at rest alike.
PRESET = bench.PRESET
HOLD = bench.HOLD
REST_STEP = bench.REST_STEP
# A rising trial starts with OK low, 4 mV below the falling trip, and steps INP up at
# RISE_STEP. The step kicks VREF through the pair, and RISE_HOLD lets that settle. Only 1 mV
# below, the start sat so close to the latch's fold that its operating point failed at ss_cold.
RISE_START = 4e-3
RISE_STEP = 2e-6
RISE_HOLD = 30e-6

# a trial whose operating point fails runs again after a power-up, as the macro's held levels do
POWER_LEAD = bench.POWER_PRESET

# decision delay: a short run first, a long one for small overdrives
DELAY_SHORT = (4e-6, 20e-9)
DELAY_LONG = (2 * HOLD, 100e-9)

# deglitch release
OK_RISE = 2e-6
RELEASE_STOP = 150e-6

# bandgap start-up: a slow ramp for the valid VDD, a 1 us ramp for the start-up time
SLOW_RAMP = 1e-3
SLOW_AFTER = 100e-6
SLOW_STEP = 4e-6
FAST_RAMP = 1e-6
FAST_STOP = 60e-6
FAST_STEP = 200e-9
BAND = 0.01

# VREF filter step, from an initial VREF this far below its rest value
FILTER_STEP = 10e-3
FILTER_STOP = 80e-6
FILTER_FIT = (0.5, 0.05)

# divider output resistance from a test current at VTAP
TEST_CURRENT = 20e-9
TEST_CODE = 16

# wire loads of sumtrip_ana on the nets that the block runs share with the macro
WIRES = {"vref": "20f", "inp": "20f", "pb": "15f", "pbc": "15f", "idg": "10f", "itc": "10f",
         "rdy": "10f", "ok": "10f", "resetb": "20f"}

# What ngspice prints when an operating point comes from its transient fallback. With gmin and
# source stepping off it prints only the second, so we set them back to ngspice's own 1 (dynamic
# stepping) after a retry, not to 0, which turns them off.
FALLBACK = (bench.FALLBACK, "Transient op started")

# VREF at rest sits within a microvolt of VBG / 2; a start further off has not settled
SETTLED = 0.1e-3

# the bandgap in its running state, as the macro deck starts it
NODESET = ".nodeset v(vbg)=0.5 v(vref)=0.25 v(xbgr.bypass)=0"

EXTRACTED = re.compile(r"extracted by|SPICE3? file created from", re.I)


class TableError(ValueError):
    """A table that the model could not use, or a file that is not such a table."""


@dataclasses.dataclass
class Tables:
    source: str
    corner: str
    temp: float
    ratio: dict
    vref: dict
    trip: dict
    delay: dict
    release: dict
    bandgap_valid_vdd: float
    bandgap_start: float
    vref_tau: float
    vref_bypass: float
    notes: list = dataclasses.field(default_factory=list)


# netlist sources

def _netlist_lines(path, seen=None):
    """A netlist's lines with its .include files read in place."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    if not os.path.isfile(path):
        raise SpiceError(f"netlist {path} is missing")
    lines = []
    with open(path, errors="replace") as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".include" and len(words) > 1:
                name = words[1].strip("'\"")
                lines += _netlist_lines(os.path.join(os.path.dirname(path), name), seen)
            else:
                lines.append(line.rstrip("\n"))
    return lines


def cell_sources(netlist, cells=bench.LEAF_CELLS):
    """'extracted' or 'schematic' for each cell, from the comment above its first .subckt.

    Sign-off heads an extracted cell with '* NAME, extracted by Magic' (or by the project, or
    by KLayout); a schematic has no such line. ngspice keeps a subcircuit's first definition,
    so that is the one read."""
    lines = _netlist_lines(netlist)
    found = {}
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        name = words[1].lower()
        if name not in cells or name in found:
            continue
        above = []
        for previous in reversed(lines[:index]):
            if previous.strip().startswith("*"):
                above.append(previous)
            elif previous.strip():
                break
        found[name] = "extracted" if any(EXTRACTED.search(comment) for comment in above) else "schematic"
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise SpiceError(f"{netlist} defines no {', '.join(missing)}")
    return found


# numbers from ngspice output and waveforms

PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def printed_values(text, names):
    """Values that ngspice's print wrote as 'name = number'; each name exactly once."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1).lower() in wanted:
            name = match.group(1).lower()
            if name in found:
                raise SpiceError(f"{name} printed twice")
            found[name] = float(match.group(2))
    missing = sorted(wanted - set(found))
    if missing:
        raise SpiceError(f"not printed: {', '.join(missing)}")
    return found


def decision_delay(wave, vdd):
    """From SET falling through half VDD to the first fall of OK after it."""
    time = wave["time"]
    start = measure.first_crossing(time, wave["set"], 0.5 * vdd, "fall")
    return measure.first_crossing(time, wave["ok"], 0.5 * vdd, "fall", start) - start


def release_delay(wave):
    """From OK rising through half VDD to RESETB rising through half VDD after it; RESETB
    must be low until OK rises, and rise once (a second rise is a runt)."""
    time = wave["time"]
    start = measure.ratio_crossing(time, wave["ok"], wave["vdd"], 0.5, "rise")
    if measure.level_at(time, wave["resetb"], start) > 0.5 * measure.level_at(time, wave["vdd"], start):
        raise measure.MeasureError("RESETB was already high when OK rose")
    rises = measure.ratio_crossings(time, wave["resetb"], wave["vdd"], 0.5, "rise")
    if len(rises) > 1:
        raise measure.MeasureError(f"RESETB rose {len(rises)} times")
    return measure.ratio_crossing(time, wave["resetb"], wave["vdd"], 0.5, "rise", start) - start


def last_entry(time, value, band=BAND, final=None, after=0.0):
    """Time at which value last enters a relative band around its final value, after a given time."""
    time, value = measure._waveform(time, value)
    final = value[-1] if final is None else final
    if final == 0.0:
        raise measure.MeasureError("a band around zero has no width")
    outside = np.abs(value - final) - band * abs(final)
    if outside[-1] > 0.0:
        raise measure.MeasureError("the value ends outside its band")
    entries = measure.crossings(time, outside, 0.0, "fall")
    entries = entries[entries >= after]
    if len(entries) == 0:
        if np.any(outside[time >= after] > 0.0):
            raise measure.MeasureError("the value is outside its band at the start and never enters it")
        return float(after)
    return float(entries[-1])


def valid_supply(time, vdd, vbg, band=BAND):
    """VDD on a ramp from which VBG stays within a band of its final value."""
    entry = last_entry(time, vbg, band)
    if entry <= float(np.asarray(time, dtype=float)[0]):
        raise measure.MeasureError("VBG is inside its band from the start of the ramp")
    return measure.level_at(time, vdd, entry)


def start_time(time, vdd, vbg, valid_vdd, band=BAND):
    """Time from VDD passing the valid level until VBG stays within a band of its final value."""
    start = measure.first_crossing(time, vdd, valid_vdd, "rise")
    return last_entry(time, vbg, band, after=start) - start


def bypass_time(time, vdd, bypass, settled):
    """Time from the bandgap settling until the filter switch's gate falls through half VDD.

    The switch opens gradually as its gate falls; half VDD stands for the whole of it. Where
    the gate is already below half VDD when the bandgap settles, the switch is open then."""
    time, bypass = measure._waveform(time, bypass)
    _, vdd = measure._waveform(time, vdd)
    if measure.level_at(time, bypass, settled) < 0.5 * measure.level_at(time, vdd, settled):
        return 0.0
    return measure.ratio_crossing(time, bypass, vdd, 0.5, "fall", settled) - settled


def time_constant(time, value, final, fit=FILTER_FIT):
    """Time constant of a settling exponential, fitted to log(|value - final|) while the
    distance lies between two fractions of where it started."""
    time, value = measure._waveform(time, value)
    distance = np.abs(value - final)
    if distance[0] <= 0.0:
        raise measure.MeasureError("the step starts at its final value")
    fraction = distance / distance[0]
    upper, lower = fit
    first = np.nonzero(fraction <= upper)[0]
    if len(first) == 0:
        raise measure.MeasureError(f"the step never settles to {upper:.0%} of its size")
    last = np.nonzero(fraction <= lower)[0]
    if len(last) == 0:
        raise measure.MeasureError(f"the step never settles to {lower:.0%} of its size")
    window = slice(first[0], last[0] + 1)
    if last[0] - first[0] < 3:
        raise measure.MeasureError("too few points to fit the time constant")
    slope = np.polyfit(time[window], np.log(distance[window]), 1)[0]
    if not slope < 0.0:
        raise measure.MeasureError("the step does not settle")
    return float(-1.0 / slope)


def bisect_widening(decide, guess, widths, resolution, low_decides):
    """A trip point bisected in windows around a guess, each wider than the last."""
    for width in widths:
        try:
            return measure.bisect_threshold(decide, guess - width, guess + width, resolution, low_decides)
        except measure.MeasureError:
            continue
    raise measure.MeasureError(f"no trip within {widths[-1] * 1e3:g} mV of {guess * 1e3:.3f} mV")


# the table file

def lookup(table, x):
    """A table read piecewise-linearly and held flat past its ends, as the model reads it."""
    keys = sorted(table)
    return float(np.interp(x, keys, [table[key] for key in keys]))


def threshold(tables, code, rising=False):
    """VDD at which a code's VTAP - VREF meets a trip point, bisected as the model does."""
    low, high = 1.0, 2.2
    column = 1 if rising else 0
    trip = {vdd: pair[column] for vdd, pair in tables.trip.items()}
    for _ in range(40):
        supply = 0.5 * (low + high)
        margin = tables.ratio[code] * supply - lookup(tables.vref, supply) - lookup(trip, supply)
        if margin > 0.0:
            high = supply
        else:
            low = supply
    return 0.5 * (low + high)


def _finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TableError(f"{what} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise TableError(f"{what} is not finite")
    return number


def check_tables(tables):
    """Everything the model needs, in the ranges and order that it reads."""
    for word, what in ((tables.source, "source"), (tables.corner, "corner")):
        if not word or len(str(word).split()) != 1:
            raise TableError(f"the {what} must be one word, not {word!r}")
    if tables.source not in ("schematic", "extracted"):
        raise TableError(f"the source is schematic or extracted, not {tables.source!r}")
    _finite(tables.temp, "temp")
    if sorted(tables.ratio) != list(range(32)):
        raise TableError(f"ratios for codes 0 to 31, not {sorted(tables.ratio)}")
    for code, value in tables.ratio.items():
        if not 0.0 < _finite(value, f"ratio {code}") < 1.0:
            raise TableError(f"ratio {code} of {value} is not a divider's")
    for name in ("vref", "trip", "delay", "release"):
        table = getattr(tables, name)
        if not table:
            raise TableError(f"no {name} rows")
        if len(table) > MAX_ROWS:
            raise TableError(f"{len(table)} {name} rows, more than the model's {MAX_ROWS}")
        for key, value in table.items():
            _finite(key, f"{name} row key")
            values = value if name == "trip" else (value,)
            if name == "trip" and len(values) != 2:
                raise TableError(f"trip row at {key} needs a falling and a rising point")
            for item in values:
                _finite(item, f"{name} at {key}")
    for vdd, (fall, rise) in tables.trip.items():
        if not fall < rise:
            raise TableError(f"trip at {vdd} V: falling {fall} is not below rising {rise}")
    for name in ("delay", "release"):
        if any(value <= 0.0 for value in getattr(tables, name).values()):
            raise TableError(f"a {name} time is not positive")
    if any(key <= 0.0 for key in tables.delay):
        raise TableError("a delay overdrive is not positive")
    if _finite(tables.bandgap_valid_vdd, "bandgap_valid_vdd") <= 0.0:
        raise TableError("bandgap_valid_vdd is not positive")
    if _finite(tables.bandgap_start, "bandgap_start") < 0.0:
        raise TableError("bandgap_start is negative")
    if _finite(tables.vref_tau, "vref_tau") <= 0.0:
        raise TableError("vref_tau is not positive")
    if _finite(tables.vref_bypass, "vref_bypass") < 0.0:
        raise TableError("vref_bypass is negative")


def write_tables(path, tables, header=()):
    """The table file, with comment lines first; rows ascending as the model reads them."""
    check_tables(tables)
    lines = [f"# {line}" for line in header] + [f"# {line}" for line in tables.notes]
    lines += [f"source {tables.source}", f"corner {tables.corner}", f"temp {tables.temp:g}"]
    lines += [f"vref {vdd:.4f} {tables.vref[vdd]:.7f}" for vdd in sorted(tables.vref)]
    lines += [f"trip {vdd:.4f} {tables.trip[vdd][0]:.7f} {tables.trip[vdd][1]:.7f}" for vdd in sorted(tables.trip)]
    lines += [f"delay {drive:.6g} {tables.delay[drive]:.5g}" for drive in sorted(tables.delay)]
    lines += [f"release {vdd:.4f} {tables.release[vdd]:.5g}" for vdd in sorted(tables.release)]
    lines += [f"bandgap_valid_vdd {tables.bandgap_valid_vdd:.4f}", f"bandgap_start {tables.bandgap_start:.5g}",
              f"vref_tau {tables.vref_tau:.5g}", f"vref_bypass {tables.vref_bypass:.5g}"]
    lines += [f"ratio {code} {tables.ratio[code]:.8f}" for code in range(32)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


SINGLE = ("source", "corner", "temp", "bandgap_valid_vdd", "bandgap_start", "vref_tau", "vref_bypass")


def read_tables(path):
    """A table file read back; unknown, garbled, repeated or missing lines fail."""
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing")
    single = {}
    ratio, vref, trip, delay, release, notes = {}, {}, {}, {}, {}, []
    counts = {"source": 1, "corner": 1, "temp": 1, "bandgap_valid_vdd": 1, "bandgap_start": 1, "vref_tau": 1,
              "vref_bypass": 1, "ratio": 2, "vref": 2, "trip": 3, "delay": 2, "release": 2}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if words[0].startswith("#"):
                notes.append(line.strip().lstrip("#").strip())
                continue
            key, values = words[0], words[1:]
            if key not in counts:
                raise TableError(f"{path}:{number}: unknown line '{line.strip()}'")
            if len(values) != counts[key]:
                raise TableError(f"{path}:{number}: garbled line '{line.strip()}'")
            if key in ("source", "corner"):
                parsed = values[0]
            else:
                parsed = [_finite(value, f"{path}:{number}") for value in values]
            if key in SINGLE:
                if key in single:
                    raise TableError(f"{path}:{number}: {key} given twice")
                single[key] = parsed if key in ("source", "corner") else parsed[0]
                continue
            if key == "ratio":
                if parsed[0] != int(parsed[0]):
                    raise TableError(f"{path}:{number}: code {values[0]} is not a whole number")
                table, row, value = ratio, int(parsed[0]), parsed[1]
            elif key == "trip":
                table, row, value = trip, parsed[0], (parsed[1], parsed[2])
            else:
                table = {"vref": vref, "delay": delay, "release": release}[key]
                row, value = parsed
            if row in table:
                raise TableError(f"{path}:{number}: {key} {values[0]} given twice")
            if key != "ratio" and table and row <= max(table):
                raise TableError(f"{path}:{number}: {key} rows out of order")
            table[row] = value
    missing = [key for key in SINGLE if key not in single]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")
    tables = Tables(single["source"], single["corner"], single["temp"], ratio, vref, trip, delay, release,
                    single["bandgap_valid_vdd"], single["bandgap_start"], single["vref_tau"],
                    single["vref_bypass"], notes)
    check_tables(tables)
    return tables


# the model's own search in Icarus

MODEL_FIGURE = re.compile(r"^(model_\w+) = (\S+)\s*$")


def parse_model_search(text, code=None):
    """model_code, and with a code model_vfall_v, from what model_search.sv printed."""
    found = {}
    for line in text.splitlines():
        if "FATAL" in line or line.startswith("ERROR"):
            raise SpiceError(f"the model stopped: {line.strip()}")
        match = MODEL_FIGURE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise SpiceError(f"{match.group(1)} printed twice")
            found[match.group(1)] = match.group(2)
    wanted = ["model_code"] + ([] if code is None else ["model_vfall_v"])
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SpiceError(f"the model search did not print {', '.join(missing)}")
    try:
        result = {"model_code": int(found["model_code"])}
        if code is not None:
            result["model_vfall_v"] = float(found["model_vfall_v"])
    except ValueError as error:
        raise SpiceError(f"garbled model search output: {error}") from None
    if not 0 <= result["model_code"] <= 31:
        raise SpiceError(f"model code {result['model_code']} is not a 5-bit code")
    if code is not None and not 1.0 < result["model_vfall_v"] < 2.2:
        raise SpiceError(f"model threshold {result['model_vfall_v']} V lies outside its search range")
    return result


def model_search(workdir, tables_path, level=TARGET, code=None, timeout=600):
    """The trim search on the behavioural model in Icarus; its code and threshold at a code."""
    program = os.path.join(workdir, "model_search.vvp")
    sources = [os.path.join(bench.ROOT, name) for name in
               ("rtl/sumtrip_model.sv", "rtl/trim_sar.sv", "benches/sv/model_search.sv")]
    commands = [["iverilog", "-g2012", "-o", program, *sources],
                ["vvp", "-n", program, f"+tables={os.path.abspath(tables_path)}", f"+level={level:.6f}"]
                + ([] if code is None else [f"+code={code}"])]
    output = ""
    for command in commands:
        try:
            done = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError:
            raise SpiceError(f"{command[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{command[0]} ran out of time") from None
        output = done.stdout + done.stderr
        with open(os.path.join(workdir, f"{command[0]}.log"), "w") as handle:
            handle.write(output)
        if done.returncode != 0:
            raise SpiceError(f"{command[0]} exited with {done.returncode}:\n{output[-2000:]}")
    return parse_model_search(output, code)


# block runs

class Block:
    """One block deck in an ngspice session, driven by alter, op and tran."""

    def __init__(self, setting, name, body, saved, extra=()):
        self.saved = list(saved)
        self.data = os.path.join(setting.workdir, f"{name}.dat")
        path = os.path.join(setting.workdir, f"{name}.cir")
        text = [f"* {name}", f".include {setting.header}", f".include {setting.netlist}", "", body.strip(), "",
                *extra, NODESET, f".save {' '.join(f'v({node})' for node in self.saved)}", ".end", ""]
        with open(path, "w") as handle:
            handle.write("\n".join(text))
        self.session = bench.Session(path, setting.workdir, f"{name}.log")
        self.runs = 0

    def close(self):
        self.session.close()

    def command(self, text):
        return self.session.command(text)

    def solve(self, text):
        """An op or a transient, tried once more with gmin and source steps where its operating point is lost."""
        self.runs += 1
        return bench.retried(self.session, text, FALLBACK)

    def operating_point(self):
        self.solve("op")
        names = [f"v({node})" for node in self.saved]
        return {name[2:-1]: value for name, value in
                printed_values(self.command("\n".join(f"print {name}" for name in names)), names).items()}

    def transient(self, stop, step):
        if os.path.exists(self.data):
            os.remove(self.data)
        nodes = " ".join(f"v({node})" for node in self.saved)
        self.solve(f"tran {step:g} {stop:g}\nwrdata {self.data} {nodes}")
        wave = read_wrdata(self.data, self.saved)
        os.remove(self.data)
        return wave

    def supply(self, points):
        pairs = " ".join(f"{time:g} {value:.6f}" for time, value in points)
        self.command(f"alter @vsupply[pwl] = [ {pairs} ]")

    def pwl(self, source, points):
        pairs = " ".join(f"{time:g} {value:.6f}" for time, value in points)
        self.command(f"alter @{source}[pwl] = [ {pairs} ]")


def running(values, vdd, where):
    """The bandgap in its running state: VALID high, VBG near 0.5 V and VREF settled at its half."""
    halved = abs(values["vref"] - 0.5 * values["vbg"])
    if values["valid"] < 0.5 * vdd or not 0.4 < values["vbg"] < 0.6 or halved > SETTLED:
        raise SpiceError(f"the bandgap is not running {where}: VALID {values['valid']:.3f} V, "
                         f"VBG {values['vbg']:.4f} V, VREF {values['vref']:.4f} V")


def _held(vdd):
    return [(0, vdd), (1, vdd)]


def _shifted(points, lead):
    """PWL points moved later by a lead, held at their first value until then."""
    if not lead:
        return points
    return [(0, points[0][1])] + [(time + lead, value) for time, value in points]


def _values_at(wave, when):
    return {node: measure.level_at(wave["time"], wave[node], when) for node in wave if node != "time"}


def _wires(nodes):
    return "\n".join(f"Cw_{node} {node} 0 {WIRES[node]}" for node in nodes)


def comparator_deck(resistance):
    """The comparator on the bandgap and bias generator, as sumtrip_ana joins them."""
    return f"""
* supply at the blocks' pins
Vsupply vdd 0 pwl(0 {TARGET} 1 {TARGET})

* blocks as in sumtrip_ana
Xbgr vdd 0 vbg vref pb valid sumtrip_bgr
Xbias vdd 0 pb pbc idg sumtrip_bias
Xcmp vdd 0 inp vref pbc set tm ok itc sumtrip_cmp
{_wires(("vref", "inp", "pb", "pbc", "idg", "itc", "ok"))}

* DC paths for ITC and IDG, the ready detector's mirror PMOS and the deglitch block's diode
* Left floating, they held only their sinks' leakage, and the operating point failed at ss_cold
* on the extracted core. Neither load reaches the comparator's decision.
XMPITC itc itc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPIDG idg idg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* divider tap: a source through the tap's own output resistance
Vtap tapset 0 pwl(0 0.25 1 0.25)
Rtap tapset inp {resistance:.0f}

* test pins
Vset set 0 pwl(0 0 1 0)
Vtm tm 0 dc 0
"""


COMPARATOR_SAVED = ("vdd", "vbg", "vref", "valid", "inp", "ok", "set", "xbgr.bypass")


class ComparatorRuns(Block):
    """Trip points, decision delay, VREF and the bandgap's start-up on the comparator deck."""

    def __init__(self, setting, resistance, name="model_cmp", extra=()):
        super().__init__(setting, name, comparator_deck(resistance), COMPARATOR_SAVED, extra)

    def held(self, vdd, tm, set_points, tap_points, length, step=REST_STEP, powered=False):
        """One trial at a held VDD, SET and INP given as PWL points from the trial's start.

        A trial whose operating point is lost runs again after a power-up from 0 V, which
        starts it POWER_LEAD later. Returns the waveforms and the trial's start."""
        def run(lead):
            self.supply(_held(vdd) if not lead else [(0, 0.0), (bench.POWER_RAMP, vdd), (1, vdd)])
            self.command(f"alter vtm dc = {tm:.6f}")
            self.pwl("vset", _shifted(set_points, lead))
            self.pwl("vtap", _shifted(tap_points, lead))
            wave = self.transient(lead + length, step)
            running(_values_at(wave, max(lead - 0.1e-6, 0.0)), vdd, f"at {vdd:.3f} V")
            return wave, lead

        if powered:
            return run(POWER_LEAD)
        try:
            return run(0.0)
        except bench.OperatingPointError:
            return run(POWER_LEAD)

    def at_rest(self, vdd, tap=0.02):
        """Node voltages at rest at a VDD, from the operating point or else after a power-up."""
        self.supply(_held(vdd))
        self.command("alter vtm dc = 0")
        self.pwl("vset", _held(0.0))
        self.pwl("vtap", _held(0.25 + tap))
        try:
            values = self.operating_point()
        except bench.OperatingPointError:
            wave, _ = self.held(vdd, 0.0, _held(0.0), _held(0.25 + tap), 1e-6, powered=True)
            values = _values_at(wave, wave["time"][-1])
        running(values, vdd, f"at {vdd:.3f} V")
        return values

    def _preset(self, vdd, level, length, step=REST_STEP):
        return self.held(vdd, vdd, [(0, vdd), (PRESET, vdd), (PRESET + 10e-9, 0.0), (1, 0.0)], _held(level),
                         PRESET + length, step)

    def falls(self, vdd, level):
        """OK preset high with INP held at a level: is OK low at the end of the hold?"""
        wave, lead = self._preset(vdd, level, HOLD)
        if measure.level_at(wave["time"], wave["ok"], lead + PRESET - 0.1e-6) < 0.5 * vdd:
            raise SpiceError(f"SET did not preset OK high at {vdd:.3f} V")
        return wave["ok"][-1] < 0.5 * vdd

    def rises(self, vdd, start, level):
        """OK low with INP below the falling trip, then INP stepped up: is OK high at the end?"""
        wave, lead = self.held(vdd, 0.0, _held(0.0),
                               [(0, start), (RISE_STEP, start), (RISE_STEP + 10e-9, level), (1, level)],
                               RISE_STEP + RISE_HOLD)
        if measure.level_at(wave["time"], wave["ok"], lead + RISE_STEP - 0.1e-6) > 0.5 * vdd:
            raise SpiceError(f"OK was not low below the falling trip at {vdd:.3f} V")
        return wave["ok"][-1] > 0.5 * vdd

    def trips(self, vdd, vref, guess=None):
        """Falling and rising trip as INP - VREF at rest, each bisected to TRIP_RESOLUTION."""
        if guess is None:
            fall = bisect_widening(lambda offset: self.falls(vdd, vref + offset), FALL_GUESS,
                                   (FIRST_WIDTH, 2 * FIRST_WIDTH), TRIP_RESOLUTION, low_decides=True)
            rise_guess, widths = fall + FIRST_WIDTH / 2, (FIRST_WIDTH / 2, FIRST_WIDTH)
        else:
            fall = bisect_widening(lambda offset: self.falls(vdd, vref + offset), guess[0], NEXT_WIDTHS,
                                   TRIP_RESOLUTION, low_decides=True)
            rise_guess, widths = fall + guess[1] - guess[0], NEXT_WIDTHS
        start = vref + fall - RISE_START
        rise = bisect_widening(lambda offset: self.rises(vdd, start, vref + offset), rise_guess, widths,
                               TRIP_RESOLUTION, low_decides=False)
        return fall, rise

    def delay(self, vdd, level):
        """Decision delay after SET falls, with INP held at a level below the falling trip."""
        for stop, step in (DELAY_SHORT, DELAY_LONG):
            wave, _ = self._preset(vdd, level, stop, step)
            try:
                return decision_delay(wave, vdd)
            except measure.MeasureError:
                continue
        raise measure.MeasureError(f"OK did not fall within {DELAY_LONG[0] * 1e6:g} us at {vdd:.3f} V")

    def slow_ramp(self, top):
        """VDD from which VBG stays within its band on a 1 ms ramp to the corner's supply."""
        self.supply([(0, 0.0), (SLOW_RAMP, top), (1, top)])
        self.pwl("vtap", [(0, 0.0), (SLOW_RAMP, 0.16 * top), (1, 0.16 * top)])
        self.command("alter vtm dc = 0")
        self.pwl("vset", _held(0.0))
        wave = self.transient(SLOW_RAMP + SLOW_AFTER, SLOW_STEP)
        return valid_supply(wave["time"], wave["vdd"], wave["vbg"])

    def fast_start(self, top, valid_vdd):
        """Start-up time after a 1 us ramp, from VDD passing the valid level, and the time
        from then until the filter's switch opens."""
        self.supply([(0, 0.0), (FAST_RAMP, top), (1, top)])
        self.pwl("vtap", [(0, 0.0), (FAST_RAMP, 0.16 * top), (1, 0.16 * top)])
        wave = self.transient(FAST_STOP, FAST_STEP)
        time = wave["time"]
        start = start_time(time, wave["vdd"], wave["vbg"], valid_vdd)
        settled = measure.first_crossing(time, wave["vdd"], valid_vdd, "rise") + start
        return start, bypass_time(time, wave["vdd"], wave["xbgr.bypass"], settled)


def filter_tau(setting, resistance, vref):
    """VREF's time constant from the filter's step response: VREF starts FILTER_STEP low."""
    runs = ComparatorRuns(setting, resistance, "model_filter", [f".ic v(vref)={vref - FILTER_STEP:.6f}"])
    try:
        runs.supply(_held(TARGET))
        runs.pwl("vtap", _held(vref + 0.02))
        wave = runs.transient(FILTER_STOP, REST_STEP)
    finally:
        runs.close()
    if abs(wave["vref"][0] - (vref - FILTER_STEP)) > 1e-3:
        raise SpiceError(f"VREF started at {wave['vref'][0]:.4f} V, not at its initial condition")
    return time_constant(wave["time"], wave["vref"], vref)


def divider_deck():
    """The divider alone, TM low, the code on TRIM and SAR at 0 V as the logic leaves it in normal mode."""
    trims = "\n".join(f"Vtrim{bit} trim{bit} 0 dc 0" for bit in range(5))
    return f"""
Vsupply vdd 0 pwl(0 {TARGET} 1 {TARGET})
{trims}
Vsar sar 0 dc 0
Vtm tm 0 dc 0
Xdiv vdd 0 vtap trim4 trim3 trim2 trim1 trim0 sar sar sar sar sar tm sumtrip_div
Cw_vtap vtap 0 {WIRES['inp']}
* test current, zero but for the output resistance
Itest vtap 0 dc 0
"""


def divider_runs(setting, vdd=TARGET):
    """VTAP / VDD at every code, and the tap's output resistance at TEST_CODE."""
    block = Block(setting, "model_div", divider_deck(), ("vdd", "vtap"))
    ratio = {}
    try:
        block.supply(_held(vdd))
        for code in range(32):
            block.command("\n".join(f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1):.6f}" for bit in range(5)))
            values = block.operating_point()
            ratio[code] = values["vtap"] / values["vdd"]
            if code == TEST_CODE:
                block.command(f"alter itest dc = {TEST_CURRENT:g}")
                loaded = block.operating_point()
                block.command("alter itest dc = 0")
                resistance = (values["vtap"] - loaded["vtap"]) / TEST_CURRENT
    finally:
        block.close()
    if not 10e3 < resistance < 10e6:
        raise SpiceError(f"the tap's output resistance of {resistance:.3g} ohm is not a divider's")
    return ratio, resistance


def deglitch_deck():
    """The deglitch block on the bias generator and bandgap; OK and RDY from the bench through 10 kohm."""
    return f"""
Vsupply vdd 0 pwl(0 {TARGET} 1 {TARGET})
Xbgr vdd 0 vbg vref pb valid sumtrip_bgr
Xbias vdd 0 pb pbc idg sumtrip_bias
Xdgl vdd 0 ok rdy idg resetb sumtrip_dgl
Cload resetb 0 2p
{_wires(("vref", "pb", "pbc", "idg", "rdy", "ok", "resetb"))}
Vok okset 0 pwl(0 0 1 0)
Rok okset ok 10k
Vrdy rdyset 0 pwl(0 {TARGET} 1 {TARGET})
Rrdy rdyset rdy 10k
"""


def release_runs(setting, points=RELEASE_VDD):
    block = Block(setting, "model_dgl", deglitch_deck(), ("vdd", "vbg", "vref", "valid", "ok", "resetb"))
    release = {}
    try:
        for vdd in points:
            block.supply(_held(vdd))
            block.pwl("vrdy", _held(vdd))
            block.pwl("vok", [(0, 0.0), (OK_RISE, 0.0), (OK_RISE + 10e-9, vdd), (1, vdd)])
            wave = block.transient(OK_RISE + RELEASE_STOP, REST_STEP)
            running(_values_at(wave, 0.0), vdd, f"in the deglitch run at {vdd:.3f} V")
            release[vdd] = release_delay(wave)
    finally:
        block.close()
    return release


def comparator_runs(setting, resistance):
    """VREF against VDD, trip points against VDD, decision delay, and the bandgap's start-up."""
    runs = ComparatorRuns(setting, resistance)
    try:
        vref = {vdd: runs.at_rest(vdd)["vref"] for vdd in sorted(set(VREF_VDD) | set(TRIP_VDD))}
        trip = {}
        for vdd in sorted(TRIP_VDD, key=lambda level: (abs(level - TARGET), level)):
            nearest = min(trip, key=lambda level: abs(level - vdd)) if trip else None
            trip[vdd] = runs.trips(vdd, vref[vdd], None if nearest is None else trip[nearest])

        fall = trip[TARGET][0]
        delay = {drive: runs.delay(TARGET, vref[TARGET] + fall - drive) for drive in OVERDRIVES}

        valid_vdd = runs.slow_ramp(setting.vdd)
        start, bypass = runs.fast_start(setting.vdd, valid_vdd)
        trials = runs.runs
    finally:
        runs.close()
    tau = filter_tau(setting, resistance, vref[TARGET])
    return {"vref": vref, "trip": trip, "delay": delay, "bandgap_valid_vdd": valid_vdd, "bandgap_start": start,
            "vref_tau": tau, "vref_bypass": bypass, "runs": trials}


def block_tables(setting):
    """Every table of the model from block runs at the setting's corner."""
    sources = cell_sources(setting.netlist)
    ratio, resistance = divider_runs(setting)
    front = comparator_runs(setting, resistance)
    release = release_runs(setting)
    notes = [f"{cell} {sources[cell]}" for cell in bench.LEAF_CELLS]
    notes.append(f"divider tap {resistance / 1e3:.1f} kohm at code {TEST_CODE}, comparator runs {front['runs']}")
    return Tables(sources["sumtrip_cmp"], setting.corner, setting.temp, ratio, front["vref"], front["trip"],
                  front["delay"], release, front["bandgap_valid_vdd"], front["bandgap_start"], front["vref_tau"],
                  front["vref_bypass"], notes), sources

#!/usr/bin/env python3
"""Bandgap start-up with 3 sigma of amplifier offset of each sign, on 1 ms and 1 us ramps."""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from sumtrip import bench, measure, spice, testcopy  # noqa: E402
from sumtrip.measure import MeasureError  # noqa: E402
from sumtrip.spice import SpiceError  # noqa: E402

PATCH = os.path.join(ROOT, "tests", "cases", "bgr_offset.patch")

# 3 sigma of the amplifier's input offset, 0.44 mV from the kit's matching constants
OFFSET_MV = 1.32

CORNERS = {"tt": ("tt", 27.0, 1.8), "ss": ("ss", -40.0, 1.62), "ff": ("ff", 125.0, 1.98)}
CORNERS["ss_cold"] = CORNERS["ss"]
CORNERS["ff_hot"] = CORNERS["ff"]

SLOW_RAMP = 1e-3
FAST_RAMP = 1e-6
STOP = 1.2e-3
FINAL_FROM = 1.1e-3
TOLERANCE = 0.01
# below this VDD the start node follows no logic level yet
KICK_FLOOR = 0.6

INSTANCES = {"slow_pos": ("slow", 1), "slow_neg": ("slow", -1), "fast_pos": ("fast", 1), "fast_neg": ("fast", -1)}
SIGNALS = ["vdd_slow", "vdd_fast"] + [f"{kind}_{name}" for name in INSTANCES for kind in ("vbg", "valid", "start")]


def clean(time, *values):
    """Arrays of one length, finite, with time that never runs backwards."""
    arrays = [np.asarray(time, dtype=float)] + [np.asarray(value, dtype=float) for value in values]
    if any(array.ndim != 1 or len(array) != len(arrays[0]) for array in arrays) or len(arrays[0]) < 2:
        raise MeasureError("waveforms must be 1-D arrays of one length")
    if not all(np.all(np.isfinite(array)) for array in arrays) or np.any(np.diff(arrays[0]) < 0):
        raise MeasureError("waveform holds NaN points or runs backwards")
    return arrays


def final_value(time, value, start=FINAL_FROM):
    """Mean over the end of the run."""
    time, value = clean(time, value)
    window = time >= start
    if not np.any(window):
        raise MeasureError(f"no samples after {start:g} s")
    return float(np.mean(value[window]))


def entry_vdd(time, vdd, vbg, final, tolerance=TOLERANCE):
    """VDD at which VBG enters its band around the final value and stays there."""
    settled = measure.settle_time(time, vbg, tolerance, 0.0, final)
    return measure.level_at(time, vdd, settled)


def settle_after(time, vbg, final, ramp_end, tolerance=TOLERANCE):
    """Time after the end of the ramp from which VBG stays within its band."""
    return measure.settle_time(time, vbg, tolerance, ramp_end, final)


def rekicks(time, vdd, start, floor=KICK_FLOOR):
    """Times the start node rises again after it first fell with VDD above the floor."""
    time, vdd, start = clean(time, vdd, start)
    level = start - 0.5 * vdd
    falls = measure.crossings(time, level, 0.0, "fall")
    falls = falls[np.interp(falls, time, vdd) > floor]
    if len(falls) == 0:
        raise MeasureError("the start node never fell, so the core never ran")
    rises = measure.crossings(time, level, 0.0, "rise")
    return int(np.sum(rises > falls[0]))


def valid_held(time, vdd, valid, since, fraction=0.9):
    """1 when VALID stays above a fraction of VDD from a time to the end, else 0."""
    time, vdd, valid = clean(time, vdd, valid)
    if since > time[-1]:
        raise MeasureError("the hold starts after the run ends")
    window = time >= since
    return int(np.all(valid[window] > fraction * vdd[window]))


def evaluate(wave):
    """Figures of one run from its waveforms, keyed as the bench prints them."""
    time = wave["time"]
    result = {"kicks": 0}
    valid = {1: [], -1: []}
    for name, (ramp, sign) in INSTANCES.items():
        vdd = wave[f"vdd_{ramp}"]
        vbg = wave[f"vbg_{name}"]
        final = final_value(time, vbg)
        label = "pos" if sign > 0 else "neg"
        if ramp == "slow":
            result[f"vdd_valid_{label}_v"] = entry_vdd(time, vdd, vbg, final)
            result[f"vbg_final_{label}_v"] = final
            since = measure.settle_time(time, vbg, TOLERANCE, 0.0, final)
        else:
            settle = settle_after(time, vbg, final, FAST_RAMP)
            result[f"settle_{label}_us"] = settle * 1e6
            since = FAST_RAMP + settle
        valid[sign].append(valid_held(time, vdd, wave[f"valid_{name}"], since))
        result["kicks"] += rekicks(time, vdd, wave[f"start_{name}"])
    result["valid_pos"] = min(valid[1])
    result["valid_neg"] = min(valid[-1])
    return result


def worst(result):
    """The worse of the two signs: the higher entry VDD and settling time, the lower VALID."""
    return {"vdd_valid_v": max(result["vdd_valid_pos_v"], result["vdd_valid_neg_v"]),
            "settle_us": max(result["settle_pos_us"], result["settle_neg_us"]),
            "valid": min(result["valid_pos"], result["valid_neg"])}


def setting(workdir):
    """Run folder, corner, temperature and supply, from sign-off or from CORNER and TEMP."""
    if os.environ.get("SIGNOFF_HEADER"):
        for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise SpiceError(f"{name} is not set")
        return os.path.abspath(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"], \
            float(os.environ["SIGNOFF_TEMP"]), None
    corner = os.environ.get("CORNER", "tt")
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    process, temp, vdd = CORNERS[corner]
    if os.environ.get("TEMP"):
        temp = float(os.environ["TEMP"])
    return os.path.abspath(workdir), corner, temp, (process, vdd)


def includes(workdir, copy, temp, own):
    """Files the deck includes: sign-off's header and the copy, or a header of our own."""
    if own is None:
        return [os.path.abspath(os.environ["SIGNOFF_HEADER"]), copy]
    import block
    process, vdd = own
    path = os.path.join(workdir, "header.spice")
    # the copy is the only cell in its folder, so the header brings it in
    with open(path, "w") as handle:
        handle.write(block.header(process, temp, vdd, cells=os.path.dirname(copy)))
    return [path]


def deck(files):
    instances = []
    for name, (ramp, sign) in INSTANCES.items():
        instances.append(f"x{name} vdd_{ramp} 0 vbg_{name} vref_{name} pb_{name} valid_{name} sumtrip_bgr "
                         f"offset_mv={sign * OFFSET_MV:g}")
    saved = " ".join(f"v(x{signal[6:]}.start)" if signal.startswith("start_") else f"v({signal})"
                     for signal in SIGNALS)
    lines = "\n".join(f".include {path}" for path in files)
    return f"""* sumtrip_bgr start-up with amplifier offset, slow and fast ramps
{lines}
vslow supply_slow 0 pwl(0 0 {SLOW_RAMP:g} {{vdd}})
rslow supply_slow vdd_slow 1
vfast supply_fast 0 pwl(0 0 {FAST_RAMP:g} {{vdd}})
rfast supply_fast vdd_fast 1
{chr(10).join(instances)}
.save {saved}
.tran 20n {STOP:g} 0 200n
.control
run
wrdata bgr_offset.txt {saved}
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=os.path.join(ROOT, "runs", "bgr_offset"))
    args = parser.parse_args()
    try:
        workdir, corner, temp, own = setting(args.workdir)
        os.makedirs(workdir, exist_ok=True)
        if own is None:
            # the copy is made from cells/, which must be the circuit that sign-off gives
            testcopy.check_same_circuit(testcopy.inlined(os.environ["SIGNOFF_NETLIST"]), "sumtrip_bgr")
        copy = testcopy.patched_copy("sumtrip_bgr", PATCH, workdir)
        path = os.path.join(workdir, "bgr_offset.cir")
        with open(path, "w") as handle:
            handle.write(deck(includes(workdir, copy, temp, own)))
        spice.run(path, workdir)
        wave = spice.read_wrdata(os.path.join(workdir, "bgr_offset.txt"), SIGNALS)
        result = evaluate(wave)
    except (SpiceError, MeasureError) as error:
        sys.exit(f"bgr_offset: {error}")

    print(f"bgr_offset at {corner}, {temp:g} C: four bandgap copies with {OFFSET_MV:g} mV of amplifier "
          f"offset of each sign, on 0 to VDD ramps of 1 ms and 1 us")
    for name in ("vdd_valid_pos_v", "vdd_valid_neg_v", "vbg_final_pos_v", "vbg_final_neg_v"):
        print(f"{name} = {result[name]:.5f}")
    for name in ("settle_pos_us", "settle_neg_us"):
        print(f"{name} = {result[name]:.3f}")
    for name in ("valid_pos", "valid_neg", "kicks"):
        print(f"{name} = {result[name]}")
    both = worst(result)
    print(f"vdd_valid_v = {both['vdd_valid_v']:.5f}")
    print(f"settle_us = {both['settle_us']:.3f}")
    print(f"valid = {both['valid']}")
    print(f"cpu_s = {bench.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Power-up with a stuck bandgap: RESETB must stay low because VALID does."""

import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)
from sumtrip import bench, spice, testcopy  # noqa: E402
from sumtrip.measure import MeasureError  # noqa: E402
from sumtrip.spice import SpiceError  # noqa: E402

PATCH = os.path.join(ROOT, "tests", "cases", "bgr_stuck.patch")
RAMP = 100e-6
STOP = 300e-6
# RESETB is judged once VDD is above the level from which it must hold
HOLD_FROM = 0.9
SIGNALS = ["vdd", "resetb", "itc", "valid"]


def evaluate(wave, hold_from=HOLD_FROM):
    """RESETB as a share of VDD once VDD is above hold_from, and the state at the end."""
    time, vdd, resetb = (np.asarray(wave[name], dtype=float) for name in ("time", "vdd", "resetb"))
    if len(time) < 2 or not np.all(np.isfinite(resetb)):
        raise MeasureError("no usable waveform")
    above = vdd >= hold_from
    if not np.any(above):
        raise MeasureError(f"VDD never reached {hold_from} V")
    end = time >= time[-1] - 10e-6
    vdd_end = float(np.mean(vdd[end]))
    itc_end = float(np.mean(np.asarray(wave["itc"], dtype=float)[end]))
    valid_end = float(np.mean(np.asarray(wave["valid"], dtype=float)[end]))
    return {"resetb_max_pct": float(np.max(resetb[above] / vdd[above])) * 100,
            "vdd_end_v": vdd_end, "itc_end_v": itc_end, "valid_end_v": valid_end,
            # ITC low: the tail copy outruns the ready reference, so the detector alone would release
            "itc_above_ready": int(itc_end < 0.5 * vdd_end),
            "valid_low": int(valid_end < 0.5 * vdd_end)}


def deck(setting, netlist):
    saved = "v(vdd) v(resetb) v(xdut.itc) v(xdut.valid)"
    return f"""* sumtrip power-up with a stuck bandgap (test copy)
.include {setting.header}
.include {netlist}
.include {os.path.join(ROOT, 'cells', 'sumtrip_ana.sp')}

Vsup vsrc 0 pwl(0 0 {RAMP:g} 1.8)
Rsup vsrc vdd 1
Xdut vdd 0 resetb trim4 trim3 trim2 trim1 trim0 tm tck sar4 sar3 sar2 sar1 sar0 preset ok sumtrip_ana
Cload resetb 0 2p

* mid code 16, test pins left open
Rt4 vdd trim4 10k
Rt3 trim3 0 10k
Rt2 trim2 0 10k
Rt1 trim1 0 10k
Rt0 trim0 0 10k
Rs4 sar4 0 1k
Rs3 sar3 0 1k
Rs2 sar2 0 1k
Rs1 sar1 0 1k
Rs0 sar0 0 1k
Rpre preset 0 1k

.save {saved}
.tran 50n {STOP:g} 0 200n uic
.control
run
wrdata stuck.txt {saved}
.endc
.end
"""


def main():
    args = bench.arguments("stuck")
    try:
        setting = bench.Setting.from_environment(args.workdir)
        os.makedirs(setting.workdir, exist_ok=True)
        cells = testcopy.inlined(setting.netlist)
        testcopy.check_same_circuit(cells, "sumtrip_bgr")
        copy = testcopy.patched_copy("sumtrip_bgr", PATCH, setting.workdir)
        with open(copy) as handle:
            text = testcopy.replace_subckt(cells, "sumtrip_bgr", handle.read())
        netlist = os.path.join(setting.workdir, "stuck_cells.spice")
        with open(netlist, "w") as handle:
            handle.write(text)
        path = os.path.join(setting.workdir, "stuck.cir")
        with open(path, "w") as handle:
            handle.write(deck(setting, netlist))
        spice.run(path, setting.workdir)
        wave = spice.read_wrdata(os.path.join(setting.workdir, "stuck.txt"), SIGNALS)
        result = evaluate(wave)
    except (SpiceError, MeasureError) as error:
        sys.exit(f"stuck: {error}")

    print(f"stuck at {setting.corner}, {setting.temp:g} C: 0 to 1.8 V in {RAMP * 1e6:g} us with the test copy "
          f"of the bandgap whose pnps are disconnected; RESETB judged from VDD = {HOLD_FROM} V")
    print(f"resetb_max_pct = {result['resetb_max_pct']:.3f}")
    print(f"itc_end_v = {result['itc_end_v']:.4f}")
    print(f"valid_end_v = {result['valid_end_v']:.4f}")
    print(f"itc_above_ready = {result['itc_above_ready']}")
    print(f"valid_low = {result['valid_low']}")
    print(f"cpu_s = {bench.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

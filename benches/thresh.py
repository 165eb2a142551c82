#!/usr/bin/env python3
"""Falling and rising thresholds of VDD at mid code, at rest, before trim."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sumtrip import bench, measure  # noqa: E402
from sumtrip.spice import SpiceError  # noqa: E402

MID_CODE = 16


def main():
    args = bench.arguments("thresh")
    try:
        setting = bench.Setting.from_environment(args.workdir)
        macro = bench.Macro(setting, "thresh")
        try:
            # both thresholds from OK, so that the hysteresis is the comparator's in the macro
            vfall = bench.threshold_at_rest(macro, MID_CODE, signal="ok")
            # The rising window stays 15 mV inside code 31's falling threshold (4.7 % above
            # code 16's), which presets OK low for each trial. Its operating points start with
            # code 31 and OK low, so Newton starts there from now on.
            macro.rewarm(vfall + 0.015, 31, ok_high=False)
            try:
                vrise = macro.rising_threshold(MID_CODE, vfall + 0.015, vfall + 0.058)
            except measure.MeasureError:
                vrise = macro.rising_threshold(MID_CODE, vfall + 0.005, vfall * 1.047 - 0.008)
        finally:
            macro.close()
    except (SpiceError, measure.MeasureError) as error:
        sys.exit(f"thresh: {error}")

    print(f"thresh at {setting.corner}, {setting.temp:g} C, code {MID_CODE}: falls at {vfall:.5f} V, "
          f"rises at {vrise:.5f} V")
    print(f"vfall_v = {vfall:.5f}")
    print(f"vrise_v = {vrise:.5f}")
    print(f"hyst_mv = {(vrise - vfall) * 1e3:.2f}")
    print(f"vfall_error_pct = {(vfall / bench.TARGET - 1) * 100:.4f}")
    print(f"cpu_s = {bench.child_cpu_seconds():.1f}")
    bench.cleanup(setting.workdir)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Falling threshold with the code found at 27 C frozen, at the run's temperature."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sumtrip import bench, measure  # noqa: E402
from sumtrip.spice import SpiceError  # noqa: E402

TRIM_TEMP = 27.0


def main():
    args = bench.arguments("tempco")
    try:
        setting = bench.Setting.from_environment(args.workdir)
        macro = bench.Macro(setting, "tempco")
        try:
            # each temperature's operating points start Newton from a probe's at that temperature
            macro.set_temperature(TRIM_TEMP)
            if TRIM_TEMP != setting.temp:
                macro.rewarm()
            search = macro.search(bench.TARGET, resistance=100.0)
            at_trim = bench.threshold_at_rest(macro, search["code"])
            macro.set_temperature(setting.temp)
            if TRIM_TEMP != setting.temp:
                macro.rewarm()
            vfall = bench.threshold_at_rest(macro, search["code"], at_trim)
        finally:
            macro.close()
    except (SpiceError, measure.MeasureError) as error:
        sys.exit(f"tempco: {error}")

    print(f"tempco at {setting.corner}: code {search['code']} found at {TRIM_TEMP:g} C falls at "
          f"{at_trim:.5f} V there and at {vfall:.5f} V at {setting.temp:g} C")
    print(f"vfall_v = {vfall:.5f}")
    print(f"vfall_trim_v = {at_trim:.5f}")
    print(f"code = {search['code']}")
    print(f"cpu_s = {bench.child_cpu_seconds():.1f}")
    bench.cleanup(setting.workdir)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Whole macro: power-up ramp, brown-out step, trim search, threshold at the found code."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sumtrip import bench, measure  # noqa: E402
from sumtrip.spice import SpiceError  # noqa: E402


def main():
    args = bench.arguments("typ")
    try:
        setting = bench.Setting.from_environment(args.workdir)
        macro = bench.Macro(setting, "typ")
        try:
            cycle = bench.power_cycle(macro)
            search = macro.search(bench.TARGET, resistance=100.0)
            vfall = bench.threshold_at_rest(macro, search["code"])
        finally:
            macro.close()
    except (SpiceError, measure.MeasureError) as error:
        sys.exit(f"typ: {error}")

    print(f"typ at {setting.corner}, {setting.temp:g} C: RESETB released at {cycle['released_us']:.1f} us "
          f"on the 100 us ramp, asserted {cycle['assert_us']:.2f} us after the step to 1.45 V, "
          f"released {cycle['release_after_brownout_us']:.1f} us after recovery; search found code {search['code']}")
    print(f"vfall_v = {vfall:.5f}")
    print(f"code = {search['code']}")
    print(f"released_at_us = {cycle['released_us']:.2f}")
    print(f"assert_us = {cycle['assert_us']:.3f}")
    print(f"cycles = {search['cycles']}")
    print(f"cpu_s = {bench.child_cpu_seconds():.1f}")
    bench.cleanup(setting.workdir)


if __name__ == "__main__":
    main()

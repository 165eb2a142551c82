#!/usr/bin/env python3
"""Trim search at 1.560 V through 100 ohm, beside the exhaustive best."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sumtrip import bench, measure  # noqa: E402
from sumtrip.spice import SpiceError  # noqa: E402


def main():
    args = bench.arguments("trim", level=True)
    try:
        setting = bench.Setting.from_environment(args.workdir)
        macro = bench.Macro(setting, "trim")
        try:
            search = macro.search(args.level, resistance=100.0)
            found = search["code"]
            # A mismatch sample serves only the trimmed threshold, so the exhaustive best,
            # which only the nominal runs judge, is left out there.
            if setting.mismatch:
                best, at_rest = None, {}
            else:
                best, _, at_rest = bench.exhaustive_best(macro, args.level)
            vfall = at_rest[found] if found in at_rest else bench.threshold_at_rest(macro, found, args.level, 8e-3)
        finally:
            macro.close()
    except (SpiceError, measure.MeasureError) as error:
        sys.exit(f"trim: {error}")

    reference = "not run on a mismatch sample" if best is None else str(best)
    if macro.resettled:
        reference += f" ({macro.resettled} sweep trials whose reset left OK low, tried again after a settled reset)"
    print(f"trim at {setting.corner}, {setting.temp:g} C, VDD held at {args.level:.3f} V: found code {found}, "
          f"exhaustive best {reference}")
    for code in sorted(at_rest):
        print(f"  code {code:2d} falls at {at_rest[code]:.5f} V at rest")
    print(f"vfall_v = {vfall:.5f}")
    if best is not None:
        print(f"code_error = {measure.code_error(found, best)}")
        print(f"best_code = {best}")
    print(f"cycles = {search['cycles']}")
    print(f"code = {found}")
    print(f"vdd_held_v = {search['vdd']:.5f}")
    print(f"decision_us = {search['decision_us']:.3f}")
    print(f"transients = {macro.runs}")
    print(f"cpu_s = {bench.child_cpu_seconds():.1f}")
    bench.cleanup(setting.workdir)


if __name__ == "__main__":
    main()

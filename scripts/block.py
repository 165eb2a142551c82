"""Run a block testbench at one corner: the kit's models, the temperature and our cells go in front."""

import argparse
import glob
import os
import shutil
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sumtrip import spice  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
PROCESS = {"tt": ("tt", 27, 1.8), "ss": ("ss", -40, 1.62), "ff": ("ff", 125, 1.98)}


def header(process, temp, vdd, params=()):
    library = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"),
                           "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(library):
        sys.exit(f"block: model library {library} not found")
    lines = [f".lib {library} {process}", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {item}" for item in params]
    for cell in sorted(glob.glob(os.path.join(ROOT, "cells", "*.sp"))):
        lines.append(f".include {os.path.abspath(cell)}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", choices=sorted(PROCESS), default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--param", action="append", default=[], help="name=value, as a row's 'at'")
    parser.add_argument("--workdir", default=os.path.join(ROOT, "runs", "blocks"))
    args = parser.parse_args()

    process, temp, vdd = PROCESS[args.corner]
    temp = temp if args.temp is None else args.temp
    vdd = vdd if args.vdd is None else args.vdd
    # ngspice runs inside the workdir, so the paths it is given must be absolute
    args.workdir = os.path.abspath(args.workdir)
    with open(args.deck) as handle:
        title, *body = handle.read().splitlines(keepends=True)

    # the cells and models come from here, as sign-off also drops a deck's own
    body = [line for line in body if not line.lower().startswith((".include", ".lib"))]
    os.makedirs(args.workdir, exist_ok=True)
    name = os.path.splitext(os.path.basename(args.deck))[0]
    path = os.path.join(args.workdir, f"{name}_{args.corner}.cir")
    with open(path, "w") as handle:
        handle.write(title + header(process, temp, vdd, args.param) + "".join(body))
    try:
        print(spice.run(path, args.workdir))
    except spice.SpiceError as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()

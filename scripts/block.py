"""Run a block testbench at one corner: the kit's models, the temperature and our cells go in front."""

import argparse
import glob
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sumtrip import spice  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
PROCESS = {"tt": ("tt", 27, 1.8), "ss": ("ss", -40, 1.62), "ff": ("ff", 125, 1.98)}
# resistor and capacitor corner that goes with each process, as in the sign-off corners
RESCAP = {"tt": "nom", "ss": "high", "ff": "low"}


def header(process, temp, vdd, params=(), cells=os.path.join(ROOT, "cells"), rescap=None, seed=None):
    """Models as sign-off loads them: one process, one resistor and capacitor corner."""
    try:
        lines = spice.model_lines(process, rescap or RESCAP[process], seed)
    except spice.SpiceError as error:
        sys.exit(f"block: {error}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {item}" for item in params]
    found = sorted(glob.glob(os.path.join(cells, "*.sp")))
    if not found:
        sys.exit(f"block: no cells in {cells}")
    for cell in found:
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
    parser.add_argument("--rescap", choices=("nom", "high", "low"), help="resistor and capacitor corner")
    parser.add_argument("--seed", type=int, help="mismatch sample (mismatch on, fixed seed)")
    parser.add_argument("--cells", default=os.path.join(ROOT, "cells"), help="folder of cell netlists to include")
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
        handle.write(title + header(process, temp, vdd, args.param, os.path.abspath(args.cells), args.rescap, args.seed) + "".join(body))
    try:
        print(spice.run(path, args.workdir))
    except spice.SpiceError as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Mismatch samples of the bandgap alone at tt, 27 C: mean and sigma of VBG."""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sumtrip import spice  # noqa: E402
from sumtrip.spice import SpiceError  # noqa: E402

NAMES = ["vbg_v", "vref_v", "offset_mv", "valid_ratio"]

# One bandgap powered up from zero, so every sample starts the way the macro does.
DECK = """* sumtrip_bgr mismatch sample {seed}
{header}
vsup supply 0 pwl(0 0 10u {{vdd}})
rsup supply vdd 1
xbgr vdd 0 vbg vref pb valid sumtrip_bgr
.save v(vdd) v(vbg) v(vref) v(valid) v(xbgr.ta) v(xbgr.tb)
.tran 100n 150u 0 200n
.control
run
meas tran vbg avg v(vbg) from=130u to=150u
meas tran vref avg v(vref) from=130u to=150u
let difference = v(xbgr.tb) - v(xbgr.ta)
meas tran offset avg difference from=130u to=150u
meas tran validlow min v(valid) from=130u to=150u
meas tran supply avg v(vdd) from=130u to=150u
let offset_mv = offset * 1e3
let valid_ratio = validlow / supply
echo "vbg_v = $&vbg"
echo "vref_v = $&vref"
echo "offset_mv = $&offset_mv"
echo "valid_ratio = $&valid_ratio"
.endc
.end
"""


def statistics(values):
    """Mean and sample standard deviation; at least two finite values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError("need at least two samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("a sample is not a number")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def sample(seed, workdir, cells):
    import block
    folder = os.path.join(workdir, f"seed{seed}")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "sample.cir")
    with open(path, "w") as handle:
        handle.write(DECK.format(seed=seed, header=block.header("tt", 27, 1.8, cells=cells, seed=seed)))
    return spice.figures(spice.run(path, folder), NAMES)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--cells", default=os.path.join(ROOT, "cells"), help="folder of cell netlists")
    parser.add_argument("--workdir", default=os.path.join(ROOT, "runs", "bgr_mismatch"))
    args = parser.parse_args()
    workdir = os.path.abspath(args.workdir)
    seeds = range(args.first_seed, args.first_seed + args.samples)

    rows = []
    try:
        for seed in seeds:
            rows.append(sample(seed, workdir, os.path.abspath(args.cells)))
        vbg = statistics([row["vbg_v"] for row in rows])
        offset = statistics([row["offset_mv"] for row in rows])
    except (SpiceError, ValueError) as error:
        sys.exit(f"bgr_mismatch: {error}")

    print(f"bgr_mismatch: {len(rows)} samples at tt, 27 C, 1.8 V, seeds {seeds[0]} to {seeds[-1]}")
    for seed, row in zip(seeds, rows):
        print(f"  seed {seed:3d}: VBG {row['vbg_v']:.5f} V, amplifier offset {row['offset_mv']:+.3f} mV, "
              f"VALID {row['valid_ratio']:.3f} of VDD")
    print(f"samples = {len(rows)}")
    print(f"vbg_mean_v = {vbg[0]:.5f}")
    print(f"vbg_sigma_v = {vbg[1]:.6f}")
    print(f"vbg_sigma_pct = {100 * vbg[1] / vbg[0]:.3f}")
    print(f"offset_mean_mv = {offset[0]:.4f}")
    print(f"offset_sigma_mv = {offset[1]:.4f}")
    print(f"valid_low_samples = {sum(row['valid_ratio'] < 0.9 for row in rows)}")


if __name__ == "__main__":
    main()

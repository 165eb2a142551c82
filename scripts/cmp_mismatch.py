#!/usr/bin/env python3
"""Mismatch samples of the comparator alone: mean and sigma of its thresholds and hysteresis at the input."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)
from sumtrip import spice  # noqa: E402
from sumtrip.spice import SpiceError  # noqa: E402

DECK = os.path.join(ROOT, "benches", "blocks", "cmp_thresh.sp")
NAMES = ["vfall_in_mv", "vrise_in_mv", "hyst_in_mv"]
DEFAULT_SAMPLES = {"tt": 30, "ss": 12, "ff": 12}

# hysteresis window at the input: 20 to 60 mV at VDD over the divider ratio of 6.24
HYSTERESIS_WINDOW_MV = (3.2, 9.6)


def parse_sample(text):
    """The three figures of one run; the hysteresis must be the difference of the thresholds."""
    row = spice.figures(text, NAMES)
    if not all(np.isfinite(value) for value in row.values()):
        raise SpiceError("a threshold is not a number")
    if abs(row["vrise_in_mv"] - row["vfall_in_mv"] - row["hyst_in_mv"]) > 1e-3:
        raise SpiceError("hysteresis is not the rising minus the falling threshold")
    return row


def statistics(values):
    """Mean and sample standard deviation of at least two finite values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError("need at least two samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("a sample is not a number")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def summary(rows):
    """Spread of the thresholds over the samples, and how far the hysteresis keeps from its window."""
    fall = [row["vfall_in_mv"] for row in rows]
    rise = [row["vrise_in_mv"] for row in rows]
    hysteresis = [row["hyst_in_mv"] for row in rows]
    centre = [(low + high) / 2 for low, high in zip(fall, rise)]
    result = {}
    for name, values in (("vfall", fall), ("vrise", rise), ("centre", centre), ("hyst", hysteresis)):
        result[f"{name}_mean_mv"], result[f"{name}_sigma_mv"] = statistics(values)
    result["hyst_min_mv"] = min(hysteresis)
    result["hyst_max_mv"] = max(hysteresis)
    mean, sigma = result["hyst_mean_mv"], result["hyst_sigma_mv"]
    low, high = HYSTERESIS_WINDOW_MV
    result["hyst_sigmas_to_window"] = min(mean - low, high - mean) / sigma if sigma > 0 else float("inf")
    return result


def sample(corner, seed, workdir, cells):
    """One fixed-seed run of the threshold deck through the block runner."""
    folder = os.path.join(workdir, f"{corner}_seed{seed}")
    command = [sys.executable, os.path.join(ROOT, "scripts", "block.py"), DECK, "--corner", corner,
               "--seed", str(seed), "--cells", cells, "--workdir", folder]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SpiceError(f"seed {seed} at {corner} failed: {(done.stdout + done.stderr)[-500:]}")
    return parse_sample(done.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(DEFAULT_SAMPLES), default="tt")
    parser.add_argument("--samples", type=int, help="30 at tt and 12 at ss and ff unless given")
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=1, help="ngspice runs at once")
    parser.add_argument("--cells", default=os.path.join(ROOT, "cells"), help="folder of cell netlists")
    parser.add_argument("--workdir", default=os.path.join(ROOT, "runs", "cmp_mismatch"))
    args = parser.parse_args()
    count = args.samples or DEFAULT_SAMPLES[args.corner]
    seeds = list(range(args.first_seed, args.first_seed + count))
    workdir = os.path.abspath(args.workdir)
    cells = os.path.abspath(args.cells)

    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            rows = list(pool.map(lambda seed: sample(args.corner, seed, workdir, cells), seeds))
        result = summary(rows)
    except (SpiceError, ValueError) as error:
        sys.exit(f"cmp_mismatch: {error}")

    print(f"cmp_mismatch: {len(rows)} samples at {args.corner}, seeds {seeds[0]} to {seeds[-1]}")
    for seed, row in zip(seeds, rows):
        print(f"  seed {seed:3d}: fall {row['vfall_in_mv']:+.3f} mV, rise {row['vrise_in_mv']:+.3f} mV, "
              f"hysteresis {row['hyst_in_mv']:.3f} mV")
    print(f"samples = {len(rows)}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()

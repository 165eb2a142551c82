"""Frozen-code threshold over mismatch samples: benches/tempco.py per corner, sample and temperature.

Writes doc/tempco_mismatch.rst with the run that made it."""

import argparse
import concurrent.futures
import datetime
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sumtrip import spice  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
LIMITS = (1.520, 1.600)


def run(corner, seed, temp, workdir):
    folder = os.path.join(workdir, f"{corner}_s{seed}_t{temp:g}")
    env = dict(os.environ, CORNER=corner, TEMP=str(temp), SEED=str(seed))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "tempco.py"), "--workdir", folder],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    if done.returncode != 0:
        return corner, seed, temp, None, (done.stdout + done.stderr).strip().splitlines()[-1:]
    found = spice.figures(done.stdout, ["vfall_v", "vfall_trim_v", "code", "cpu_s"])
    return corner, seed, temp, found, []


def table(results):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Sample", "     - Code found at 27 C", "     - Falling threshold at 27 C (V)",
             "     - Temperature (C)", "     - Falling threshold (V)", "     - Within 1.520 to 1.600 V"]
    for corner, seed, temp, found, error in sorted(results, key=lambda row: row[:3]):
        if found is None:
            cells = [corner, str(seed), "none", "none", f"{temp:g}", f"no figure: {' '.join(error)}", "no"]
        else:
            inside = LIMITS[0] <= found["vfall_v"] <= LIMITS[1]
            cells = [corner, str(seed), f"{found['code']:.0f}", f"{found['vfall_trim_v']:.4f}", f"{temp:g}",
                     f"{found['vfall_v']:.4f}", "yes" if inside else "no"]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold"])
    parser.add_argument("--temps", nargs="+", type=float, default=[-40.0, 125.0])
    parser.add_argument("--seeds", type=int, default=8, help="samples 1 to N")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--workdir", default=os.path.join(ROOT, "runs", "tempco_mismatch"))
    parser.add_argument("--run", required=True, help="names the run in the table, for example the commit")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "tempco_mismatch.rst"))
    args = parser.parse_args()
    if not args.run.strip():
        sys.exit("tempco_mismatch: --run must name the run (make tempco-mismatch RUN=...)")

    jobs = [(corner, seed, temp) for corner in args.corners for seed in range(1, args.seeds + 1)
            for temp in args.temps]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, args.workdir), jobs))

    missing = [row for row in results if row[3] is None]
    outside = [row for row in results if row[3] is not None and not LIMITS[0] <= row[3]["vfall_v"] <= LIMITS[1]]
    cpu = sum(row[3]["cpu_s"] for row in results if row[3] is not None)
    text = ["Frozen code over mismatch samples", "=" * 33, "",
            "The trim search runs at 27 C on each mismatch sample, and the falling threshold at the",
            "code it found is then measured at rest at each temperature, on the schematic netlists.",
            "This sweep is too long for CI and is run by ``make tempco-mismatch``.", "",
            f"Run: {args.run}, {datetime.date.today():%d %B %Y}, {len(jobs)} runs, "
            f"{cpu / 60:.0f} CPU minutes.", "",
            f"{len(outside)} of {len(jobs)} thresholds lie outside 1.520 to 1.600 V, and {len(missing)} "
            "runs gave no figure.", ""]
    text += table(results)
    with open(args.out, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"tempco_mismatch: {len(outside)} outside, {len(missing)} without a figure, table in {args.out}")
    sys.exit(1 if missing else 0)


if __name__ == "__main__":
    main()

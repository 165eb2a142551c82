"""Each block's own bench at the crossed corners; writes doc/crossings.rst with the run that made it."""

import argparse
import concurrent.futures
import datetime
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sumtrip import spice  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# name, process, temperature, supply, resistors and capacitors
CASES = [
    ("ss_cold_1v35", "ss", -40.0, 1.35, "high"),
    ("ff_hot_1v35", "ff", 125.0, 1.35, "low"),
    ("ff_hot_1v62", "ff", 125.0, 1.62, "low"),
    ("ss_rc_low", "ss", -40.0, 1.62, "low"),
    ("ff_rc_high", "ff", 125.0, 1.98, "high"),
]

# Block, its bench, and the figures judged (name, least, most). A bound can name another
# block's figure in the same case. The bounds come from the rows and the block budgets:
# - the bandgap may draw what the 16 uA quiescent row leaves the other blocks (12 uA);
# - IDG may lie anywhere that keeps the 40 us release inside 20 to 80 us with the timing
#   capacitor at +-12 % and the switch point at +-10 %, so 33 to 85 nA (54 nA nominal);
# - the supply sense must let go above the least VDD at which the comparator still decides,
#   so that one of the two paths asserts RESETB at every level, and below the 1.45 V
#   brown-out step.
BLOCKS = [
    ("sumtrip_bgr", "bgr.sp", [("vbg_v", 0.49, 0.51), ("vbg_1v35_v", 0.49, 0.51), ("idd_ua", 0.0, 12.0)]),
    ("sumtrip_bias", "bias.sp", [("idg_na", 33.0, 85.0), ("idd_bias_ua", 0.0, 1.5)]),
    ("sumtrip_div", "div.sp", [("tsettle_50uv_ns", 0.0, 1000.0), ("idiv_ua", 0.0, 1.5)]),
    ("sumtrip_cmp", "cmp.sp", [("hyst_vdd_mv", 20.0, 60.0), ("t_decide_us", 0.0, 3.0), ("vdd_min_v", 0.0, 1.35)]),
    ("sumtrip_rdy", "rdy.sp", [("resetb_max_pct", 0.0, 10.0), ("valid_low_pct", 0.0, 10.0),
                               ("up_trip_v", "sumtrip_cmp.vdd_min_v", 1.45)]),
    ("sumtrip_dgl", "dgl.sp", [("release_us", 20.0, 80.0), ("assert_ns", 0.0, 300.0)]),
]


def run(case, block, workdir):
    name, process, temp, vdd, rescap = case
    cell, deck, checks = block
    folder = os.path.join(workdir, name, cell)
    command = [sys.executable, os.path.join(ROOT, "scripts", "block.py"), os.path.join(ROOT, "benches", "blocks", deck),
               "--corner", process, "--temp", str(temp), "--vdd", str(vdd), "--rescap", rescap, "--workdir", folder]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        return name, cell, None, (done.stdout + done.stderr).strip().splitlines()[-1:]
    try:
        found = spice.figures(done.stdout, [figure for figure, _, _ in checks])
    except spice.SpiceError as error:
        return name, cell, None, [str(error)]
    return name, cell, found, []


def bound(value, case_results):
    """A bound as a number: itself, or another block's figure in the same case."""
    if isinstance(value, str):
        cell, figure = value.split(".")
        found = case_results.get(cell)
        if not found or figure not in found:
            raise KeyError(f"{value} was not measured")
        return found[figure]
    return value


def verdicts(found, checks, case_results=None):
    """Each judged figure with 'met', 'missed' or 'no bound', in the order of the checks."""
    judged = []
    for figure, low, high in checks:
        try:
            inside = bound(low, case_results or {}) <= found[figure] <= bound(high, case_results or {})
        except KeyError:
            judged.append((figure, found[figure], "no bound"))
            continue
        judged.append((figure, found[figure], "met" if inside else "missed"))
    return judged


def by_case(results):
    cases = {}
    for name, cell, found, _ in results:
        if found is not None:
            cases.setdefault(name, {})[cell] = found
    return cases


def failures(results):
    """Runs that gave no figure, and runs with a figure missed or unjudged."""
    checks = {cell: rows for cell, _, rows in BLOCKS}
    cases = by_case(results)
    failed = [row for row in results if row[2] is None]
    missed = [row for row in results if row[2] is not None
              and any(verdict != "met" for _, _, verdict in verdicts(row[2], checks[row[1]], cases.get(row[0])))]
    return failed, missed


def table(results):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Case", "     - Block", "     - Figures", "     - Result"]
    checks = {cell: rows for cell, _, rows in BLOCKS}
    cases = by_case(results)
    order = [case[0] for case in CASES]
    for name, cell, found, error in sorted(results, key=lambda row: (order.index(row[0]), row[1])):
        if found is None:
            figures, result = f"no figure: {' '.join(error)}", "failed to run"
        else:
            judged = verdicts(found, checks[cell], cases.get(name))
            figures = ", ".join(f"{figure} {value:.4g}" for figure, value, _ in judged)
            wrong = [f"{figure} ({verdict})" for figure, _, verdict in judged if verdict != "met"]
            result = "missed " + ", ".join(wrong) if wrong else "met"
        lines += [f"   * - {name}", f"     - {cell}", f"     - {figures}", f"     - {result}"]
    return lines


def limits_table():
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Block", "     - Bench", "     - Figure",
             "     - Least", "     - Most"]
    for cell, deck, checks in BLOCKS:
        for figure, low, high in checks:
            lines += [f"   * - {cell}", f"     - benches/blocks/{deck}", f"     - {figure}", f"     - {low}",
                      f"     - {high}"]
    return lines


def cases_table():
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Case", "     - Transistors",
             "     - Temperature (C)", "     - VDD (V)", "     - Resistors and capacitors"]
    for name, process, temp, vdd, rescap in CASES:
        lines += [f"   * - {name}", f"     - {process}", f"     - {temp:g}", f"     - {vdd:g}", f"     - {rescap}"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--workdir", default=os.path.join(ROOT, "runs", "crossings"))
    parser.add_argument("--run", required=True, help="names the run in the table, for example the commit")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "crossings.rst"))
    args = parser.parse_args()
    if not args.run.strip():
        sys.exit("crossings: --run must name the run (make crossings RUN=...)")

    jobs = [(case, block) for case in CASES for block in BLOCKS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, args.workdir), jobs))

    failed, missed = failures(results)
    text = ["..", "   Generated by scripts/crossings.py (make crossings); do not edit by hand.", "",
            "Crossed corners", "===============", "",
            "Each block's own bench runs once at corners that the sign-off does not cover: a low supply",
            "at both temperature extremes, a fast corner at the lower supply limit, and slow or fast",
            "transistors against resistors and capacitors of the opposite corner.", "",
            "Each figure is judged against the row or budget it serves. The bandgap may draw what the",
            "16 uA quiescent row leaves the other blocks. IDG has a budget line of 54 nA +-15 %, but here",
            "it is judged against 33 to 85 nA, the range that keeps the 40 us release inside 20 to 80 us",
            "with the timing capacitor at +-12 % and the switch point at +-10 %. The supply sense must",
            "let go above the least VDD at which the comparator still decides, so that one of the two",
            "paths asserts RESETB at every level, and below the 1.45 V brown-out step.", "",
            f"Run: {args.run}, {datetime.date.today():%d %B %Y}, {len(jobs)} block runs on the schematic "
            "netlists in cells/.", "",
            f"{len(missed)} of {len(jobs)} runs miss a figure, and {len(failed)} failed to run.", "",
            "Cases", "-----", ""] + cases_table() + ["", "Figures judged", "--------------", ""] + limits_table()
    text += ["", "Results", "-------", ""] + table(results)
    with open(args.out, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"crossings: {len(missed)} runs miss a figure, {len(failed)} failed to run; table in {args.out}")
    sys.exit(1 if failed or missed else 0)


if __name__ == "__main__":
    main()

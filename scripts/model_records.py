"""Long records on the behavioural model, with tables from block runs at tt."""

import argparse
import concurrent.futures
import datetime
import json
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
from sumtrip import model  # noqa: E402
from sumtrip.bench import TARGET  # noqa: E402
from sumtrip.spice import SpiceError  # noqa: E402

MODEL = [os.path.join(ROOT, "rtl", "sumtrip_model.sv"), os.path.join(ROOT, "rtl", "trim_sar.sv")]
TEMPS = [-40.0, -15.0, 0.0, 27.0, 50.0, 85.0, 105.0, 125.0]
RAMPS_US = [1.0, 3.0, 10.0, 30.0, 100.0, 300.0, 1000.0, 3000.0, 10000.0]
FROZEN_LIMITS = (1.520, 1.600)
RELEASE_LIMITS = (20.0, 80.0)

NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
CODE_LINE = re.compile(rf"^code (\d+) vfall_v {NUMBER} vrise_v {NUMBER}$")
RELEASE_LINE = re.compile(rf"^ramp_us {NUMBER} rising_v {NUMBER} crossed_us {NUMBER} released_us {NUMBER} "
                          rf"release_us {NUMBER} early_release_v {NUMBER}$")


class RecordError(Exception):
    pass


def parse_codes(text):
    """Falling and rising thresholds of all 32 codes from a +record=codes run."""
    rows = {}
    for line in text.splitlines():
        match = CODE_LINE.match(line.strip())
        if match:
            rows[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if sorted(rows) != list(range(32)):
        raise RecordError(f"a codes record gives 32 codes, not {len(rows)}")
    return [rows[code] for code in range(32)]


def parse_release(text):
    """Release after the rising threshold, and any release below it, from a +record=release run."""
    found = [RELEASE_LINE.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise RecordError(f"a release record gives one result line, not {len(found)}")
    values = [float(value) for value in found[0].groups()]
    return {"ramp_us": values[0], "rising_v": values[1], "release_us": values[4], "early_release_v": values[5]}


def simulate(bench, tables, workdir, *plusargs):
    """One Icarus run of a bench on the model; its printout."""
    os.makedirs(workdir, exist_ok=True)
    image = os.path.join(workdir, os.path.splitext(os.path.basename(bench))[0] + ".vvp")
    if not os.path.exists(image):
        compiled = subprocess.run(["iverilog", "-g2012", "-o", image, *MODEL, bench], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise RecordError(f"iverilog failed on {bench}:\n{compiled.stderr}")
    done = subprocess.run(["vvp", "-n", image, f"+tables={tables}", *plusargs], capture_output=True, text=True,
                          cwd=workdir)
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
        raise RecordError(f"vvp {bench} {' '.join(plusargs)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def block_tables(temp, workdir):
    """Tables from the block runs at tt and one temperature."""
    folder = os.path.join(workdir, f"tables_{temp:g}")
    tables = os.path.join(workdir, f"tables_{temp:g}.txt")
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py"), "--tables-only",
                           "--corner", "tt", "--temp", f"{temp:g}", "--tables-out", tables, "--workdir", folder],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(tables):
        raise RecordError(f"block runs at {temp:g} C failed:\n{(done.stdout + done.stderr)[-2000:]}")
    cpu = re.search(r"^cpu_s = (\S+)$", done.stdout, flags=re.M)
    return tables, float(cpu.group(1)) if cpu else 0.0


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="names the run in the records, for example the commit")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--workdir", default=os.path.join(ROOT, "runs", "model_records"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "model_records.rst"))
    parser.add_argument("--data", default=os.path.join(ROOT, "doc", "model_records.json"))
    args = parser.parse_args()
    if not args.run.strip():
        sys.exit("model_records: --run must name the run (make model-records RUN=...)")
    workdir = os.path.abspath(args.workdir)

    try:
        # block runs at each temperature
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            made = dict(zip(TEMPS, pool.map(lambda temp: block_tables(temp, workdir), TEMPS)))
        cpu = sum(seconds for _, seconds in made.values())
        tables = {temp: path for temp, (path, _) in made.items()}
        with open(tables[27.0]) as handle:
            source = re.search(r"^source (\S+)", handle.read(), flags=re.M)
        source = source.group(1) if source else "unknown"

        # thresholds of every code at 27 C, and the code that the model's search finds there
        codes = parse_codes(simulate(os.path.join(ROOT, "benches", "sv", "model_records.sv"), tables[27.0],
                                     os.path.join(workdir, "records"), "+record=codes"))
        search = os.path.join(workdir, "search")
        os.makedirs(search, exist_ok=True)
        frozen = model.model_search(search, tables[27.0], TARGET)["model_code"]

        # that code frozen over temperature
        over_temp = {}
        for temp in TEMPS:
            rows = parse_codes(simulate(os.path.join(ROOT, "benches", "sv", "model_records.sv"), tables[temp],
                                        os.path.join(workdir, "records"), "+record=codes"))
            over_temp[temp] = rows[frozen][0]

        # release over supply ramps at the frozen code
        releases = [parse_release(simulate(os.path.join(ROOT, "benches", "sv", "model_records.sv"), tables[27.0],
                                           os.path.join(workdir, "records"), "+record=release",
                                           f"+ramp_us={ramp:g}", f"+code={frozen}"))
                    for ramp in RAMPS_US]
    except (RecordError, SpiceError) as error:
        sys.exit(f"model_records: {error}")

    record = {"generated_by": "scripts/model_records.py (make model-records)", "run": args.run, "date": f"{datetime.date.today():%Y-%m-%d}", "source": source,
              "codes": [{"code": code, "vfall_v": fall, "vrise_v": rise} for code, (fall, rise) in enumerate(codes)],
              "frozen_code": frozen,
              "frozen": [{"temp": temp, "vfall_v": value} for temp, value in over_temp.items()],
              "release": releases}
    with open(args.data, "w") as handle:
        json.dump(record, handle, indent=1)
        handle.write("\n")

    outside = [temp for temp, value in over_temp.items() if not FROZEN_LIMITS[0] <= value <= FROZEN_LIMITS[1]]
    late = [row["ramp_us"] for row in releases if not RELEASE_LIMITS[0] <= row["release_us"] <= RELEASE_LIMITS[1]]
    text = ["Records on the behavioural model", "=" * 32, "",
            "These records run on the real-number model (rtl/sumtrip_model.sv) in Icarus, with tables",
            f"from block runs at tt and each temperature on the {source} netlists, and are too long for",
            "CI. ``make model-records RUN=...`` writes this page and doc/model_records.json, from which",
            "the datasheet's plots are drawn. They are model figures, not transistor figures.", "",
            f"Run: {args.run}, {datetime.date.today():%d %B %Y}, block runs at {len(TEMPS)} temperatures "
            f"in {cpu / 60:.1f} CPU minutes.", "",
            "Thresholds at every code, 27 C", "-" * 30, ""]
    text += rst_table(["Code", "Falling threshold (V)", "Rising threshold (V)", "Hysteresis (mV)"],
                      [[str(code), f"{fall:.4f}", f"{rise:.4f}", f"{(rise - fall) * 1e3:.1f}"]
                       for code, (fall, rise) in enumerate(codes)])
    text += ["Frozen code over temperature", "-" * 28, "",
             f"The model's own search at 27 C and {TARGET:.3f} V finds code {frozen}, which is then held "
             "at every temperature.", f"{len(outside)} of {len(TEMPS)} thresholds lie outside 1.520 to 1.600 V.", ""]
    text += rst_table(["Temperature (C)", "Falling threshold (V)"],
                      [[f"{temp:g}", f"{value:.4f}"] for temp, value in over_temp.items()])
    text += ["Release over supply ramps", "-" * 25, "",
             f"VDD ramps from 0 to 1.8 V with the trim pins at code {frozen}. The release is timed from the",
             f"moment VDD passes the rising threshold. {len(late)} of {len(RAMPS_US)} ramps release outside "
             "20 to 80 us.", ""]
    text += rst_table(["Ramp (us)", "Rising threshold (V)", "Release (us)"],
                      [[f"{row['ramp_us']:g}", f"{row['rising_v']:.4f}", f"{row['release_us']:.1f}"]
                       for row in releases])
    with open(args.out, "w") as handle:
        handle.write("\n".join(text).rstrip() + "\n")
    print(f"model_records: code {frozen} frozen, {len(outside)} temperatures outside, {len(late)} ramps outside; "
          f"{args.out}")


if __name__ == "__main__":
    main()

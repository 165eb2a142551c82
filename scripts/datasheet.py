"""Write doc/datasheet.rst and its plots from a sign-off run and the model records."""

import argparse
import csv
import json
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
from sumtrip import bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIGS = ("signoff/sumtrip.limits.toml", "signoff/sumtrip.toml", "signoff/sumtrip_core.limits.toml")
# the whole-macro benches simulate the drawn core from its layout and the rest from schematics
MACRO_SOURCE = "transistors, core extracted"
SOURCES = {
    "core_hysteresis": "extracted comparator",
    "model_agreement": "model against transistors, core extracted",
    "logic_bench": "RTL and model, Icarus",
    "logic_reset": "RTL, Icarus",
    "flow_routed": "OpenROAD flow, sky130hd",
    "flow_slack": "OpenROAD flow, sky130hd",
}
PLOT_DPI = 80


class DatasheetError(Exception):
    pass


def read_rows(paths):
    """Every [[spec]] row of the configurations, by name, in file order."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = dict(row, config=os.path.basename(path))
    if not rows:
        raise DatasheetError("no [[spec]] rows found")
    return rows


def read_values(path):
    """Sign-off's values.csv: {row: {corner: [values]}}, with the unit of each row."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing; run the sign-off first")
    values, units = {}, {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} lacks the columns row, where, value and unit")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: value {line['value']!r} of row {line['row']} is not a number") from None
            corner = line["where"].replace(",", " ").split()[0]
            values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
            units[line["row"]] = line["unit"]
    if not values:
        raise DatasheetError(f"{path} has no figures")
    return values, units


def span(numbers, digits):
    """One figure, or the least and greatest of several."""
    low, high = min(numbers), max(numbers)
    if np.isclose(low, high, rtol=0, atol=0.5 * 10 ** -digits):
        return f"{low:.{digits}f}"
    return f"{low:.{digits}f} to {high:.{digits}f}"


def digits_for(numbers):
    if all(float(number).is_integer() for number in numbers):
        return 0
    largest = max(abs(number) for number in numbers) or 1.0
    if largest >= 100:
        return 1
    if largest >= 10:
        return 2
    if largest >= 1:
        return 4
    return 4 if largest >= 0.01 else 6


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def characteristics(names, rows, values, units):
    """A list-table of rows with their limit and figure at each corner."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 12 14 14 14 8 14", "",
             "   * - Row", "     - Limit", "     - tt", "     - ss_cold", "     - ff_hot", "     - Unit",
             "     - Source"]
    for name in names:
        row = rows[name]
        found = values.get(name, {})
        everything = [value for corner in found.values() for value in corner]
        digits = digits_for(everything) if everything else 0
        cells = [f"{name}{' (stretch)' if row.get('stretch') else ''}: {row['about']}", limit_text(row)]
        for corner in CORNERS:
            if corner in found:
                cells.append(span(found[corner], digits))
            else:
                cells.append("not run" if corner in row.get("corners", CORNERS) else "not a corner of the row")
        cells += [units.get(name, row.get("unit", "")), SOURCES.get(name, MACRO_SOURCE)]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def power_cycle_waves(signoff, workdir):
    """Power-up, release, brown-out and recovery at tt, 27 C, with the netlists of the sign-off run."""
    netlists = os.path.join(signoff, "netlists")
    found = sorted(os.listdir(netlists)) if os.path.isdir(netlists) else []
    if len(found) != len(bench.LEAF_CELLS):
        raise DatasheetError(f"{netlists} does not hold the {len(bench.LEAF_CELLS)} cells' netlists")
    setting = bench.Setting.standalone("tt", workdir)
    with open(setting.netlist, "w") as handle:
        handle.writelines(f".include {os.path.join(netlists, name)}\n" for name in found)
    macro = bench.Macro(setting, "datasheet")
    try:
        macro.test_pins()
        macro.set_code(16)
        points = [(0, 0.0), (100e-6, 1.8), (250e-6, 1.8), (251e-6, 1.45), (300e-6, 1.45), (301e-6, 1.8)]
        macro.supply(0.0, points)
        wave = macro.transient(420e-6, 100e-9)
    finally:
        macro.close()
    return wave


def new_plot(height=3.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(6.4, height))


def save_plot(figure, axis, path, title, xlabel, ylabel, legend=8):
    import matplotlib.pyplot as plt
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    if legend:
        axis.legend(fontsize=legend)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


def plot_waves(wave, path):
    figure, axis = new_plot()
    axis.plot(wave["time"] * 1e6, wave["vdd"], label="VDD")
    axis.plot(wave["time"] * 1e6, wave["resetb"], label="RESETB")
    save_plot(figure, axis, path, "Power-up on a 100 us ramp, then a step to 1.45 V (tt, 27 C)", "time (us)", "V")


def plot_codes(records, path):
    codes = [row["code"] for row in records["codes"]]
    figure, axis = new_plot()
    axis.plot(codes, [row["vfall_v"] for row in records["codes"]], "o-", markersize=3, label="falling")
    axis.plot(codes, [row["vrise_v"] for row in records["codes"]], "o-", markersize=3, label="rising")
    axis.axhline(1.560, color="grey", linewidth=0.8, linestyle="--")
    save_plot(figure, axis, path, "Thresholds against code at rest (model, tt, 27 C)", "trim code", "threshold (V)")


def plot_frozen(records, values, path):
    figure, axis = new_plot()
    axis.plot([row["temp"] for row in records["frozen"]], [row["vfall_v"] for row in records["frozen"]], "o-",
              markersize=3, label=f"model, tt, code {records['frozen_code']}")
    for corner, marker in zip(CORNERS, "sv^"):
        if corner in values.get("tempco_frozen", {}):
            axis.plot([-40, 85, 125], values["tempco_frozen"][corner], marker, label=f"transistors, {corner}")
    for limit in (1.520, 1.600):
        axis.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    save_plot(figure, axis, path, "Falling threshold with the 27 C code frozen", "temperature (C)",
              "falling threshold (V)", legend=7)


def plot_trim(values, path):
    samples = values.get("trim_27c", {})
    if not samples:
        raise DatasheetError("the sign-off run has no trim_27c figures")
    figure, axis = new_plot(2.8)
    for index, corner in enumerate(CORNERS):
        found = samples.get(corner, [])
        axis.plot(np.full(len(found), index) + np.linspace(-0.2, 0.2, len(found)), found, "o", markersize=4)
    for limit in (1.548, 1.572):
        axis.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    save_plot(figure, axis, path, "Trimmed threshold at 27 C over 16 mismatch samples a corner (core extracted)",
              "corner", "trimmed falling threshold (V)", legend=0)


def read_pending(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                key, _, reason = line.strip().partition(" ")
                rows.append((key, reason.strip()))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="names the sign-off run, for example the clean-clone CI of a commit")
    parser.add_argument("--signoff", default=os.path.join(ROOT, "build", "signoff", "sumtrip"))
    parser.add_argument("--core", default=os.path.join(ROOT, "build", "signoff", "sumtrip_core"))
    parser.add_argument("--records", default=os.path.join(ROOT, "doc", "model_records.json"))
    parser.add_argument("--workdir", default=os.path.join(ROOT, "runs", "datasheet"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.rst"))
    args = parser.parse_args()
    if not args.run.strip():
        sys.exit("datasheet: --run must name the sign-off run (make datasheet RUN=...)")

    try:
        rows = read_rows([os.path.join(ROOT, path) for path in CONFIGS])
        values, units = read_values(os.path.join(args.signoff, "spec", "values.csv"))
        core_values, core_units = read_values(os.path.join(args.core, "spec", "values.csv"))
        values.update(core_values)
        units.update(core_units)
        if not os.path.isfile(args.records):
            raise DatasheetError(f"{args.records} is missing; run make model-records first")
        with open(args.records) as handle:
            records = json.load(handle)
        doc = os.path.dirname(args.out)
        plot_codes(records, os.path.join(doc, "datasheet_codes.png"))
        plot_frozen(records, values, os.path.join(doc, "datasheet_frozen.png"))
        plot_trim(values, os.path.join(doc, "datasheet_trim.png"))
        plot_waves(power_cycle_waves(args.signoff, os.path.abspath(args.workdir)),
                   os.path.join(doc, "datasheet_waves.png"))
    except (DatasheetError, OSError, KeyError, ValueError, bench.SpiceError) as error:
        sys.exit(f"datasheet: {error}")

    specification = [name for name, row in rows.items() if row["config"] == "sumtrip.limits.toml"]
    own = [name for name, row in rows.items() if row["config"] == "sumtrip.toml"]
    core = [name for name, row in rows.items() if row["config"] == "sumtrip_core.limits.toml"]
    pending = read_pending(os.path.join(ROOT, "signoff", "pending"))
    with open(os.path.join(ROOT, "scripts", "datasheet.rst.in")) as handle:
        text = handle.read()
    text = text.replace("@RUN@", args.run).replace("@RECORDS@", f"{records['run']}, on the {records['source']} "
                                                                "netlists")
    text = text.replace("@SPECIFICATION@", "\n".join(characteristics(specification + core, rows, values, units)))
    text = text.replace("@OWN@", "\n".join(characteristics(own, rows, values, units)))
    text = text.replace("@PENDING@", "\n".join(f"* ``{key}``: {reason}" for key, reason in pending) or "* none")
    if re.search(r"@[A-Z]+@", text):
        sys.exit("datasheet: a placeholder of scripts/datasheet.rst.in was left unfilled")
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"datasheet: {args.out} written")


if __name__ == "__main__":
    main()

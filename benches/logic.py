#!/usr/bin/env python3
"""Trim logic in Icarus: the self-checking bench around the behavioural model, and the reset test."""

import argparse
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
MODEL = os.path.join(ROOT, "rtl", "sumtrip_model.sv")
LOGIC = os.path.join(ROOT, "rtl", "trim_sar.sv")
TABLES = os.path.join(ROOT, "tables", "model_tt.txt")
COMPILE_TIMEOUT = 120
RUN_TIMEOUT = 400


class Bench:
    """One Icarus bench: its source, the figure it prints, the count that shows it ran, and the
    words of the $fatal with which it ends when the figure is not 0."""

    def __init__(self, name, source, figure, count, fatal, model):
        self.name = name
        self.source = os.path.join(ROOT, source)
        self.figure = figure
        self.count = count
        self.fatal = fatal
        self.model = model


BENCHES = {
    "logic_bench": Bench("logic_bench", "benches/sv/logic_bench.sv", "failures", "checks",
                         "checks failed", model=True),
    "logic_reset": Bench("logic_reset", "benches/sv/logic_reset.sv", "unknown_outputs", "samples",
                         "output bits unknown", model=False),
}


class LogicError(Exception):
    """A bench that did not compile, did not finish, or printed no usable result."""


def read_count(text, name):
    """The whole number of the one line 'name = N' in a simulator's output."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise LogicError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} lines of {name}")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"garbled line '{lines[0]}'")
    return int(match.group(1))


def parse_run(text, returncode, bench):
    """The figure, the count of checks and the lines of each miss, from one run of a bench.

    A bench ends with $fatal when its figure is not 0, so a non-zero exit is a result only
    together with that figure and that $fatal's own words; anything else is a crash."""
    value = read_count(text, bench.figure)
    count = read_count(text, bench.count)
    if count == 0:
        raise LogicError(f"{bench.name} ran no checks")
    if bench.figure == "failures" and value > count:
        raise LogicError(f"{bench.name}: {value} failures of {count} checks")
    if returncode != 0 and (value == 0 or not re.search(rf"{bench.name}: {value} {bench.fatal}", text)):
        raise LogicError(f"{bench.name} stopped with exit status {returncode}")
    misses = [line.strip() for line in text.splitlines() if line.startswith(("FAIL ", "UNKNOWN "))]
    tables = [line.strip() for line in text.splitlines() if line.startswith("model tables: ")]
    return {"value": value, "count": count, "misses": misses, "tables": tables[0] if tables else ""}


def _run(command, workdir, timeout, what):
    try:
        return subprocess.run(command, cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what} ran past {timeout} s") from None


def run_bench(name, workdir, tables, logic=LOGIC):
    """Compiles and runs one bench in the workdir; returns parse_run's result."""
    bench = BENCHES[name]
    sources = ([MODEL] if bench.model else []) + [logic, bench.source]
    for path in sources + ([tables] if bench.model else []):
        if not os.path.isfile(path):
            raise LogicError(f"{path} is missing")
    os.makedirs(workdir, exist_ok=True)
    executable = os.path.join(workdir, f"{name}.vvp")
    log = os.path.join(workdir, f"{name}.log")

    built = _run(["iverilog", "-g2012", "-o", executable] + sources, workdir, COMPILE_TIMEOUT, f"{name} compile")
    with open(log, "w") as handle:
        handle.write(built.stdout)
    if built.returncode != 0 or not os.path.isfile(executable):
        raise LogicError(f"{name} did not compile:\n{built.stdout[-2000:]}")

    command = ["vvp", "-n", executable] + ([f"+tables={os.path.abspath(tables)}"] if bench.model else [])
    ran = _run(command, workdir, RUN_TIMEOUT, name)
    with open(log, "a") as handle:
        handle.write(ran.stdout)
    try:
        return parse_run(ran.stdout, ran.returncode, bench)
    except LogicError as error:
        raise LogicError(f"{name}: {error} (log in {log})\n{ran.stdout[-2000:]}") from None


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tables", default=TABLES, help="model tables from block runs")
    parser.add_argument("--workdir", default=os.path.join(ROOT, "runs", "logic"))
    args = parser.parse_args()
    workdir = os.environ.get("SIGNOFF_DIR") or args.workdir
    if not os.path.isfile(args.tables):
        sys.exit(f"logic: the model's tables {args.tables} are missing; the model bench writes "
                 f"tables/model_tt.txt, or give --tables FILE")

    try:
        search = run_bench("logic_bench", workdir, args.tables)
        reset = run_bench("logic_reset", workdir, args.tables)
    except LogicError as error:
        sys.exit(f"logic: {error}")

    print(f"logic: trim_sar.sv in Icarus, around sumtrip_model.sv with {os.path.relpath(args.tables, ROOT)}")
    print(search["tables"])
    for line in search["misses"] + reset["misses"]:
        print(f"logic: {line}")
    print(f"checks = {search['count']}")
    print(f"failures = {search['value']}")
    print(f"reset_samples = {reset['count']}")
    print(f"unknown_outputs = {reset['value']}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

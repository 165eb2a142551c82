#!/usr/bin/env python3
"""The trim logic through the stock OpenROAD flow: route violations and corner slack."""

import math
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
DESIGN = "trim_sar"
PLATFORM = "sky130hd"
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
# the same views as SLOW_LIB_FILES and FAST_LIB_FILES in flow/config.mk
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
FLOW_MINUTES = 17
STA_MINUTES = 5

# Each corner is timed in a session of its own. The SDC picks its port budgets' reference
# pin from the tree, and sets loads after the first SPEF, so the SPEF is read again.
STA_SCRIPT = """read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 3 -digits 4
"""


class FlowError(Exception):
    pass


def read_report(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


# detailed route

ROUTE_TYPE = re.compile(r"^violation type: \S.*$")
ROUTE_SOURCES = re.compile(r"^\s+srcs:.*$")
ROUTE_BOX = re.compile(r"^\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+$")


def route_report_violations(text):
    """Records in the router's DRC report; every line must belong to one."""
    count = 0
    boxed = True
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if ROUTE_TYPE.match(line):
            if not boxed:
                raise FlowError(f"route report line {number}: a violation before it has no bbox")
            count += 1
            boxed = False
        elif count and ROUTE_SOURCES.match(line):
            continue
        elif count and ROUTE_BOX.match(line):
            boxed = True
        else:
            raise FlowError(f"route report line {number} not understood: {line.strip()[:80]}")
    if not boxed:
        raise FlowError("route report ends inside a violation")
    return count


def route_log_counts(text):
    """The last detailed-route count and the last antenna check, from the route step's log."""
    routed = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.M)
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", text, re.M)
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text, re.M):
        raise FlowError("route log: detailed routing did not complete")
    if not routed:
        raise FlowError("route log: no violation count from the router")
    if not nets or not pins:
        raise FlowError("route log: no antenna check")
    return {"route": int(routed[-1]), "antenna_nets": int(nets[-1]), "antenna_pins": int(pins[-1])}


def route_counts(log_text, report_text):
    """The route log's counts, once its last violation count matches the report."""
    counts = route_log_counts(log_text)
    recorded = route_report_violations(report_text)
    if recorded != counts["route"]:
        raise FlowError(f"the router's report holds {recorded} violations and its log {counts['route']}")
    return counts


# KLayout DRC

def klayout_violations(text):
    """Markers in a KLayout report database, by rule."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report is not a report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise FlowError("DRC report has no categories or no items")
    top = (root.findtext("top-cell") or "").strip()
    if top != DESIGN:
        raise FlowError(f"DRC report is for '{top}', not {DESIGN}")
    rules = Counter()
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise FlowError("DRC report: a marker without a rule")
        # a marker in a cell placed several times counts each time
        times = (item.findtext("multiplicity") or "1").strip()
        if not times.isdigit() or int(times) < 1:
            raise FlowError(f"DRC report: multiplicity '{times}' of a {rule} marker")
        rules[rule] += int(times)
    return rules


# timing

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)


def corner_slack(text):
    """Worst setup (max) and hold (min) slack of one corner's STA log, in ns."""
    setup = re.search(r"^check_setup begin\s*$(.*?)^check_setup end\s*$", text, re.M | re.S)
    if setup is None:
        raise FlowError("STA log: no check_setup section")
    findings = [line.strip() for line in setup.group(1).splitlines() if line.strip()]
    if findings:
        raise FlowError("STA log: check_setup is not clean: " + "; ".join(findings[:4]))
    found = {}
    for side, value in SLACK.findall(text):
        if side in found:
            raise FlowError(f"STA log: two worst {side} slacks")
        try:
            found[side] = float(value)
        except ValueError:
            raise FlowError(f"STA log: worst {side} slack '{value}' is not a number") from None
        if not math.isfinite(found[side]):
            raise FlowError(f"STA log: worst {side} slack is {value}, so nothing was timed")
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"STA log: no worst {side} slack")
    return {"setup": found["max"], "hold": found["min"]}


def figures(route, klayout, slacks):
    """The bench's figures from the route log counts, the KLayout rules and each corner's slack."""
    missing = set(CORNERS) - set(slacks)
    if missing:
        raise FlowError("no slack for the " + " and ".join(sorted(missing)) + " corner")
    result = {"route_drc": route["route"], "klayout_drc": sum(klayout.values()),
              "antenna_nets": route["antenna_nets"]}
    result["route_violations"] = result["route_drc"] + result["klayout_drc"] + result["antenna_nets"]
    for corner in CORNERS:
        for check in ("setup", "hold"):
            result[f"{check}_slack_{corner}_ns"] = slacks[corner][check]
    result["worst_slack_ns"] = min(slacks[corner][check] for corner in CORNERS for check in ("setup", "hold"))
    return result


# running

def run(command, log, minutes, env=None):
    with open(log, "w") as handle:
        try:
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env,
                                  timeout=minutes * 60, cwd=ROOT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{os.path.basename(command[0])} timed out after {minutes} minutes; see {log}") from None
    if done.returncode != 0:
        with open(log) as handle:
            tail = handle.read().splitlines()[-15:]
        raise FlowError(f"{' '.join(command[:2])} exited with {done.returncode}; see {log}\n" + "\n".join(tail))


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def measure(workdir):
    results = os.path.join(workdir, "results", PLATFORM, DESIGN, "base")
    reports = os.path.join(workdir, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(workdir, "logs", PLATFORM, DESIGN, "base")

    run(["bash", os.path.join(ROOT, "scripts", "flow.sh"), workdir], os.path.join(workdir, "flow.log"), FLOW_MINUTES)

    # routing and DRC
    route = route_counts(read_report(os.path.join(logs, "5_2_route.log")),
                         read_report(os.path.join(reports, "5_route_drc.rpt")))
    klayout = klayout_violations(read_report(os.path.join(reports, "6_drc.lyrdb")))

    # timing, one corner at a time
    script = os.path.join(workdir, "sta.tcl")
    with open(script, "w") as handle:
        handle.write(STA_SCRIPT)
    slacks = {}
    for corner, liberty in CORNERS.items():
        env = dict(os.environ, TMPDIR="/tmp", STA_LIBERTY=os.path.join(LIBERTY, liberty), STA_SDC=SDC,
                   STA_ODB=os.path.join(results, "6_final.odb"), STA_SPEF=os.path.join(results, "6_final.spef"))
        for name in ("STA_LIBERTY", "STA_ODB", "STA_SPEF"):
            if not os.path.isfile(env[name]):
                raise FlowError(f"missing {env[name]}")
        log = os.path.join(workdir, f"sta_{corner}.log")
        run(["openroad", "-no_init", "-no_splash", "-exit", script], log, STA_MINUTES, env)
        slacks[corner] = corner_slack(read_report(log))
    return figures(route, klayout, slacks), klayout


def main():
    workdir = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "runs", "flow"))
    os.makedirs(workdir, exist_ok=True)
    try:
        result, klayout = measure(workdir)
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")

    print(f"flow: {DESIGN} on {PLATFORM} in {workdir}; STA on the final database and SPEF with "
          f"{CORNERS['slow']} and {CORNERS['fast']} each loaded alone, TCK 1000 ns, 5 % derate")
    if klayout:
        print("flow: KLayout markers " + ", ".join(f"{rule} {count}" for rule, count in sorted(klayout.items())))
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SPEC = importlib.util.spec_from_file_location("logic", os.path.join(ROOT, "benches", "logic.py"))
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

EXAMPLE_TABLES = os.path.join(ROOT, "tests", "cases", "model_tables.txt")
SEARCH = logic.BENCHES["logic_bench"]
RESET = logic.BENCHES["logic_reset"]

PASSED = """model tables: source example, corner tt; code 0 falls at 1.47285 V, code 31 at 1.62785 V
searches = 139
checks = 791
failures = 0
/work/main/benches/sv/logic_bench.sv:257: $finish called at 12472025000 (1ps)
"""

FAILED = """model tables: source example, corner tt; code 0 falls at 1.47285 V, code 31 at 1.62785 V
FAIL level at code 0: found code 31, exhaustive best 0 (level 1.47285 V, best at 1.47285 V)
FAIL TM dropped after edge 6, high half, no edge low: DONE rose 2 times
searches = 139
checks = 791
failures = 2
FATAL: /work/main/benches/sv/logic_bench.sv:257: logic_bench: 2 checks failed
       Time: 12472025000  Scope: logic_bench.$unm_blk_40
"""


# known answers
def test_clean_run():
    result = logic.parse_run(PASSED, 0, SEARCH)
    assert (result["value"], result["count"], result["misses"]) == (0, 791, [])
    assert result["tables"].startswith("model tables: source example")


def test_failed_checks_are_a_count_not_a_crash():
    result = logic.parse_run(FAILED, 1, SEARCH)
    assert (result["value"], result["count"]) == (2, 791)
    assert result["misses"][1] == "FAIL TM dropped after edge 6, high half, no edge low: DONE rose 2 times"


def test_reset_run():
    text = "UNKNOWN power-up with TM low: tdo is x on a change, at 500000\nruns = 70\nsamples = 3318\n" \
           "unknown_outputs = 1\nFATAL: logic_reset.sv:130: logic_reset: 1 output bits unknown\n"
    result = logic.parse_run(text, 1, RESET)
    assert (result["value"], result["count"], len(result["misses"])) == (1, 3318, 1)


# missing or garbled lines
@pytest.mark.parametrize("text", [
    PASSED.replace("failures = 0\n", ""),
    PASSED.replace("failures = 0", "failures = none"),
    PASSED.replace("failures = 0", "failures = -1"),
    PASSED.replace("failures = 0", "failures = 0.5"),
    PASSED.replace("failures = 0", "failures = 0 checks"),
    PASSED + "failures = 0\n",
    PASSED.replace("checks = 791", "checks = 0"),
    PASSED.replace("checks = 791\n", ""),
    "",
])
def test_missing_or_garbled_line_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_run(text, 0, SEARCH)


def test_a_crash_is_not_a_result():
    # the model stopping on its tables, and a run that stopped after a clean count
    with pytest.raises(logic.LogicError):
        logic.parse_run("FATAL: sumtrip_model.sv:111: sumtrip_model: cannot open tables x\n", 1, SEARCH)
    with pytest.raises(logic.LogicError):
        logic.parse_run(PASSED, 1, SEARCH)
    with pytest.raises(logic.LogicError):
        logic.parse_run(FAILED.replace("2 checks failed", "3 checks failed"), 1, SEARCH)


def test_missing_tables_stop_the_bench_without_a_figure(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py"), "--tables",
                             str(tmp_path / "none.txt"), "--workdir", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": ""})
    assert result.returncode != 0
    assert "none.txt" in result.stderr
    assert "failures" not in result.stdout


# planted fault: every trial bit kept
def test_keep_on_trip_is_caught(tmp_path):
    copy = tmp_path / "copy"
    os.makedirs(copy / "rtl")
    shutil.copy(logic.LOGIC, copy / "rtl" / "trim_sar.sv")
    patched = subprocess.run(["patch", "-p1", "-i", os.path.join(ROOT, "tests", "faults", "keep_on_trip.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result = logic.run_bench("logic_bench", str(tmp_path / "run"), EXAMPLE_TABLES,
                             logic=str(copy / "rtl" / "trim_sar.sv"))
    assert result["value"] > 0
    assert any("found code 31" in line for line in result["misses"])

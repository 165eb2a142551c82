import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import results  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current at 1.8 V | at most 16 | 6.61 | uA | tt | 6.61 | 6.61 | met on the schematic |
| falling threshold after trim | at least 1.548, at most 1.572 | 1.41 | V | tt sample 1 | 1.41 | 1.62 | missed on the schematic |
"""


def write(path, text):
    path.write_text(text)
    return str(path)


def test_table_rows_in_order(tmp_path):
    rows = results.read_table(write(tmp_path / "table.md", TABLE))
    assert [row["Worst"] for row in rows] == ["6.61", "1.41"]
    assert rows[1]["Status"] == "missed on the schematic"


def test_render_names_rows_and_keeps_misses(tmp_path):
    rows = results.read_table(write(tmp_path / "table.md", TABLE))
    names = {"supply current at 1.8 V": "quiescent", "falling threshold after trim": "trim_27c"}
    text = results.render(rows, names, "the CI run", "SIGNOFF OPEN x", {"cpu_s": 357.0, "decision_us": 3.384, "transients": 34.0}, 95)
    assert "* - quiescent" in text and "* - trim_27c" in text
    assert text.index("quiescent") < text.index("trim_27c")
    assert "missed on the schematic" in text
    assert "357 s" in text and "3.38 us" in text and "95 minutes" in text and "34 transients" in text


def test_unknown_row_fails(tmp_path):
    rows = results.read_table(write(tmp_path / "table.md", TABLE))
    with pytest.raises(results.ResultsError, match="no \\[\\[spec\\]\\] row"):
        results.render(rows, {}, "run", "SIGNOFF OPEN", {"cpu_s": 1.0, "decision_us": 1.0, "transients": 1.0}, 1)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(results.ResultsError, match="missing"):
        results.read_table(str(tmp_path / "none.md"))
    with pytest.raises(results.ResultsError, match="not a Markdown table"):
        results.read_table(write(tmp_path / "bad.md", "row, value\nx, 1\ny, 2\n"))
    with pytest.raises(results.ResultsError, match="cells under"):
        results.read_table(write(tmp_path / "short.md", TABLE + "| only | two |\n"))


def test_trim_figures_and_verdict(tmp_path):
    log = "trim at tt\ncpu_s = 357.0\ncode_error = -1\ndecision_us = 3.384\ntransients = 34\n"
    figures = results.trim_figures(write(tmp_path / "command.log", log))
    assert figures == {"cpu_s": 357.0, "decision_us": 3.384, "transients": 34.0}
    with pytest.raises(results.spice.SpiceError, match="not printed: transients"):
        results.trim_figures(write(tmp_path / "short.log", "cpu_s = 357.0\ndecision_us = 3.384\n"))
    with pytest.raises(results.ResultsError, match="missing"):
        results.trim_figures(str(tmp_path / "none.log"))
    assert results.verdict(write(tmp_path / "log", "x\nSIGNOFF OPEN sumtrip\n")) == "SIGNOFF OPEN sumtrip"
    with pytest.raises(results.ResultsError, match="verdict"):
        results.verdict(write(tmp_path / "cut", "PASS lock\n"))


def test_bench_cpu_adds_every_run_and_fails_without_one(tmp_path):
    for run, seconds in (("tt", 50.5), ("tt_sample_1", 120.0), ("ss_cold", 80.0)):
        (tmp_path / "thresh" / run).mkdir(parents=True)
        write(tmp_path / "thresh" / run / "command.log", f"thresh at x\ncpu_s = {seconds}\n")
    assert results.bench_cpu(str(tmp_path), "thresh") == (3, pytest.approx(250.5), 120.0)
    with pytest.raises(results.ResultsError, match="missing"):
        results.bench_cpu(str(tmp_path), "trim")
    (tmp_path / "stuck" / "tt").mkdir(parents=True)
    with pytest.raises(results.ResultsError, match="no run of stuck"):
        results.bench_cpu(str(tmp_path), "stuck")
    write(tmp_path / "stuck" / "tt" / "command.log", "stuck at tt\n")
    with pytest.raises(results.spice.SpiceError):
        results.bench_cpu(str(tmp_path), "stuck")


def test_render_with_the_core_and_bench_times(tmp_path):
    rows = results.read_table(write(tmp_path / "table.md", TABLE))
    names = {"supply current at 1.8 V": "quiescent", "falling threshold after trim": "trim_27c"}
    core = (rows[:1], "SIGNOFF OPEN sumtrip_core")
    text = results.render(rows, names, "the CI run", "SIGNOFF OPEN x", {"cpu_s": 357.0, "decision_us": 3.384,
                          "transients": 34.0}, 28, core, {"thresh": (93, 9000.4, 175.2)})
    assert "SIGNOFF OPEN sumtrip_core" in text and "Drawn core" in text
    assert "* - thresh" in text and "- 93" in text and "- 9000" in text and "- 175" in text

"""The behavioural model in Icarus on the hand-written example table."""

import os
import re
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
MODEL = os.path.join(ROOT, "rtl", "sumtrip_model.sv")
EXAMPLE_TABLES = os.path.join(ROOT, "tests", "cases", "model_tables.txt")

# The example table's VREF is 0.2484 V + 1 mV/V x VDD over its 1.4 to 1.8 V rows and its trip
# points are -1.5 and +1.5 mV, so VDD = (0.2484 V + trip) / (ratio - 0.001) at a threshold.
VREF_AT_ZERO = 0.2484
VREF_SLOPE = 0.001
FALL_TRIP = -0.0015
RISE_TRIP = 0.0015
RATIO = {0: 0.168634, 16: 0.160000, 31: 0.152672}

PROBE = """`timescale 1ns / 1ps
module model_probe;
    real vdd = 1.6;
    logic [4:0] trim = 5'd16, sar = 5'd0;
    logic tm = 1'b0, preset = 1'b0;
    logic ok, resetb;
    sumtrip_model model (.vdd, .trim, .tm, .sar, .preset, .ok, .resetb);
    initial begin
        #1;
        for (int code = 0; code < 32; code++)
            $display("threshold %0d %.7f %.7f", code, model.falling_threshold(code), model.rising_threshold(code));
        $display("probe done");
        $finish;
    end
endmodule
"""


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    source = folder / "model_probe.sv"
    source.write_text(PROBE)
    executable = str(folder / "model_probe.vvp")
    built = subprocess.run(["iverilog", "-g2012", "-o", executable, MODEL, str(source)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return executable


def run_model(probe, tables):
    result = subprocess.run(["vvp", "-n", probe, f"+tables={tables}"], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def thresholds(probe, tables=EXAMPLE_TABLES):
    status, output = run_model(probe, tables)
    assert status == 0 and "probe done" in output, output
    rows = re.findall(r"^threshold (\d+) (\S+) (\S+)$", output, flags=re.M)
    assert len(rows) == 32, output
    return {int(code): (float(falling), float(rising)) for code, falling, rising in rows}


def at_threshold(code, trip):
    return (VREF_AT_ZERO + trip) / (RATIO[code] - VREF_SLOPE)


# known answers
@pytest.mark.parametrize("code", sorted(RATIO))
def test_falling_threshold_known_answer(probe, code):
    assert thresholds(probe)[code][0] == pytest.approx(at_threshold(code, FALL_TRIP), abs=20e-6)


def test_hysteresis_is_positive_and_known_at_code_16(probe):
    values = thresholds(probe)
    assert all(rising - falling > 0.01 for falling, rising in values.values())
    falling, rising = values[16]
    assert rising - falling == pytest.approx((RISE_TRIP - FALL_TRIP) / (RATIO[16] - VREF_SLOPE), abs=40e-6)


def test_thresholds_rise_with_code(probe):
    falling = [thresholds(probe)[code][0] for code in range(32)]
    assert all(high > low for low, high in zip(falling, falling[1:]))


# tables that must stop the model
def variant(tmp_path, old, new):
    with open(EXAMPLE_TABLES) as handle:
        text = handle.read()
    assert re.search(old, text, flags=re.M), old
    path = tmp_path / "tables.txt"
    path.write_text(re.sub(old, new, text, flags=re.M))
    return str(path)


def assert_stops(probe, tables, words):
    status, output = run_model(probe, tables)
    assert status != 0, output
    assert words in output
    assert "probe done" not in output


def test_missing_table_stops_the_model(probe, tmp_path):
    assert_stops(probe, str(tmp_path / "none.txt"), "cannot open tables")


@pytest.mark.parametrize("old, new", [
    (r"^ratio 5 0.165837$", "ratio 5 abc"),
    (r"^trip 1.8 -0.0015 0.0015$", "trip 1.8 -0.0015"),
    (r"^vref_tau .*$", "vref_tau"),
])
def test_garbled_line_stops_the_model(probe, tmp_path, old, new):
    assert_stops(probe, variant(tmp_path, old, new), "garbled table line")


def test_unknown_line_stops_the_model(probe, tmp_path):
    assert_stops(probe, variant(tmp_path, r"^temp 27$", "temperature 27"), "unknown table line")


@pytest.mark.parametrize("old", [r"^ratio 7 .*\n", r"^vref_tau .*\n", r"^delay .*\n"])
def test_table_short_of_rows_stops_the_model(probe, tmp_path, old):
    assert_stops(probe, variant(tmp_path, old, ""), "lacks a table")


# tables that once loaded without a word
def test_repeated_code_in_place_of_another_stops_the_model(probe, tmp_path):
    assert_stops(probe, variant(tmp_path, r"^ratio 6 0.165289$", "ratio 5 0.165837"), "")


def test_number_with_trailing_letters_stops_the_model(probe, tmp_path):
    assert_stops(probe, variant(tmp_path, r"^ratio 5 0.165837$", "ratio 5 0.16x"), "")

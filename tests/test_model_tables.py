import numpy as np
import pytest

from sumtrip import model
from sumtrip.measure import MeasureError
from sumtrip.model import TableError
from sumtrip.spice import SpiceError


def example_tables(**changes):
    values = dict(
        source="schematic", corner="tt", temp=27.0,
        ratio={code: 1.0 / (6.02 + 0.02 * code) for code in range(32)},
        vref={1.35: 0.2499, 1.56: 0.2500, 1.98: 0.2502},
        trip={1.35: (-3.3e-3, 3.3e-3), 1.98: (-3.2e-3, 3.4e-3)},
        delay={0.2e-3: 4e-6, 0.8e-3: 2e-6, 50e-3: 1e-7},
        release={1.35: 32e-6, 1.98: 42e-6},
        bandgap_valid_vdd=1.16, bandgap_start=7e-6, vref_tau=7.4e-6, vref_bypass=19e-6)
    values.update(changes)
    return model.Tables(**values)


# netlist sources

SIGNOFF_NETLIST = """* The cells of bench model
* sumtrip_cmp, extracted by Magic
.subckt sumtrip_cmp VDD VSS INP INN PBC SET TM OK ITC
X0 a b c d sky130_fd_pr__pfet_01v8 w=1 l=1
.ends sumtrip_cmp
* sumtrip_bgr
.subckt sumtrip_bgr VDD VSS VBG VREF PB VALID
.ends sumtrip_bgr
"""


def test_extracted_cell_is_told_from_its_heading(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SIGNOFF_NETLIST)
    found = model.cell_sources(str(path), ("sumtrip_cmp", "sumtrip_bgr"))
    assert found == {"sumtrip_cmp": "extracted", "sumtrip_bgr": "schematic"}


def test_included_schematic_cells_are_read(tmp_path):
    (tmp_path / "cmp.sp").write_text("* sumtrip_cmp: comparator\n.subckt sumtrip_cmp VDD VSS\n.ends\n")
    (tmp_path / "bgr.sp").write_text("* sumtrip_bgr, extracted by Magic\n.subckt sumtrip_bgr VDD VSS\n.ends\n")
    path = tmp_path / "cells.spice"
    path.write_text(f".include {tmp_path / 'cmp.sp'}\n.include \"{tmp_path / 'bgr.sp'}\"\n")
    found = model.cell_sources(str(path), ("sumtrip_cmp", "sumtrip_bgr"))
    assert found == {"sumtrip_cmp": "schematic", "sumtrip_bgr": "extracted"}


def test_first_definition_decides(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SIGNOFF_NETLIST + "* sumtrip_cmp\n.subckt sumtrip_cmp VDD VSS\n.ends\n")
    assert model.cell_sources(str(path), ("sumtrip_cmp",))["sumtrip_cmp"] == "extracted"
    path.write_text("* sumtrip_cmp\n.subckt sumtrip_cmp VDD VSS\n.ends\n" + SIGNOFF_NETLIST)
    assert model.cell_sources(str(path), ("sumtrip_cmp",))["sumtrip_cmp"] == "schematic"


def test_missing_cell_or_netlist_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SIGNOFF_NETLIST)
    with pytest.raises(SpiceError):
        model.cell_sources(str(path), ("sumtrip_cmp", "sumtrip_div"))
    with pytest.raises(SpiceError):
        model.cell_sources(str(tmp_path / "absent.spice"), ("sumtrip_cmp",))
    path.write_text(f".include {tmp_path / 'absent.sp'}\n")
    with pytest.raises(SpiceError):
        model.cell_sources(str(path), ("sumtrip_cmp",))


# printed values

def test_printed_values_are_read_exactly():
    text = "v(vtap) = 2.460968e-01\nv(vdd) = 1.560000e+00\nnoise line\n"
    assert model.printed_values(text, ["v(vtap)", "v(vdd)"]) == {"v(vtap)": 0.2460968, "v(vdd)": 1.56}


def test_printed_value_missing_twice_or_garbled_fails():
    with pytest.raises(SpiceError):
        model.printed_values("v(vdd) = 1.56\n", ["v(vtap)"])
    with pytest.raises(SpiceError):
        model.printed_values("v(vtap) = 0.25\nv(vtap) = 0.26\n", ["v(vtap)"])
    with pytest.raises(SpiceError):
        model.printed_values("v(vtap) = 0.25 V extra\n", ["v(vtap)"])


# waveforms

def edges(time, rise_at=None, fall_at=None, high=1.56):
    value = np.zeros_like(time)
    if rise_at is not None:
        value = np.where(time >= rise_at, high, 0.0)
    if fall_at is not None:
        value = np.where(time >= fall_at, 0.0, value if rise_at is not None else high)
    return value


def test_decision_delay_from_set_fall_to_ok_fall():
    time = np.linspace(0, 10e-6, 10001)
    wave = {"time": time, "set": edges(time, fall_at=2e-6), "ok": edges(time, fall_at=3.5e-6)}
    assert model.decision_delay(wave, 1.56) == pytest.approx(1.5e-6, abs=2e-9)


def test_decision_delay_ignores_ok_before_set_and_rising_ok():
    time = np.linspace(0, 10e-6, 10001)
    ok = np.where((time > 1e-6) & (time < 1.5e-6), 0.0, 1.56)
    ok = np.where(time > 6e-6, 0.0, ok)
    wave = {"time": time, "set": edges(time, fall_at=2e-6), "ok": ok}
    assert model.decision_delay(wave, 1.56) == pytest.approx(4e-6, abs=2e-9)
    wave["ok"] = edges(time, rise_at=5e-6)
    with pytest.raises(MeasureError):
        model.decision_delay(wave, 1.56)


def test_release_delay_from_ok_to_resetb():
    time = np.linspace(0, 100e-6, 100001)
    vdd = np.full_like(time, 1.8)
    wave = {"time": time, "vdd": vdd, "ok": edges(time, rise_at=2e-6, high=1.8),
            "resetb": edges(time, rise_at=42e-6, high=1.8)}
    assert model.release_delay(wave) == pytest.approx(40e-6, abs=2e-9)


def test_release_delay_fails_on_a_runt():
    time = np.linspace(0, 100e-6, 100001)
    vdd = np.full_like(time, 1.8)
    runt = np.where((time > 42e-6) & (time < 43e-6), 1.8, 0.0) + edges(time, rise_at=60e-6, high=1.8)
    wave = {"time": time, "vdd": vdd, "ok": edges(time, rise_at=2e-6, high=1.8), "resetb": runt}
    with pytest.raises(MeasureError):
        model.release_delay(wave)


def test_release_delay_needs_resetb_low_then_high():
    time = np.linspace(0, 100e-6, 1001)
    vdd = np.full_like(time, 1.8)
    wave = {"time": time, "vdd": vdd, "ok": edges(time, rise_at=2e-6, high=1.8), "resetb": vdd.copy()}
    with pytest.raises(MeasureError):
        model.release_delay(wave)
    wave["resetb"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        model.release_delay(wave)


def settling(time, start, final, size, tau):
    return np.where(time < start, final - size, final - size * np.exp(-(time - start) / tau))


def test_time_constant_of_an_exponential():
    time = np.linspace(0, 80e-6, 801)
    value = settling(time, 0.0, 0.25, 0.01, 7.4e-6)
    assert model.time_constant(time, value, 0.25) == pytest.approx(7.4e-6, rel=0.01)
    falling = settling(time, 0.0, 0.25, -0.01, 3e-6)
    assert model.time_constant(time, falling, 0.25) == pytest.approx(3e-6, rel=0.01)


def test_time_constant_that_does_not_settle_fails():
    time = np.linspace(0, 80e-6, 801)
    with pytest.raises(MeasureError):
        model.time_constant(time, settling(time, 0.0, 0.25, 0.01, 200e-6), 0.25)
    with pytest.raises(MeasureError):
        model.time_constant(time, 0.24 - 0.001 * time / 80e-6, 0.25)
    with pytest.raises(MeasureError):
        model.time_constant(time, np.full_like(time, 0.25), 0.25)


def test_last_entry_takes_the_last_of_two_excursions_in_either_order():
    time = np.linspace(0, 100e-6, 10001)
    big_first = np.full_like(time, 0.5)
    big_first[(time > 10e-6) & (time < 20e-6)] = 0.3
    big_first[(time > 60e-6) & (time < 70e-6)] = 0.51
    small_first = np.full_like(time, 0.5)
    small_first[(time > 10e-6) & (time < 20e-6)] = 0.51
    small_first[(time > 60e-6) & (time < 70e-6)] = 0.3
    for value in (big_first, small_first):
        assert model.last_entry(time, value, 0.01) == pytest.approx(70e-6, abs=0.02e-6)
    assert model.last_entry(time, big_first, 0.01, after=75e-6) == 75e-6


def test_last_entry_outside_at_the_end_fails():
    time = np.linspace(0, 100e-6, 1001)
    value = np.where(time > 90e-6, 0.6, 0.5)
    with pytest.raises(MeasureError):
        model.last_entry(time, value, 0.01, final=0.5)


def test_valid_supply_on_a_ramp():
    time = np.linspace(0, 1.1e-3, 11001)
    vdd = np.clip(time / 1e-3 * 1.8, 0, 1.8)
    # VBG within 1 % of 0.5 V once VDD passes 1.2 V, at 2/3 of the ramp
    vbg = np.where(vdd < 1.2, 0.4 * vdd / 1.2, 0.5)
    assert model.valid_supply(time, vdd, vbg) == pytest.approx(1.2, abs=1e-3)


def test_valid_supply_inside_from_the_start_fails():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasureError):
        model.valid_supply(time, time * 1800, np.full_like(time, 0.5))


def test_start_time_counts_from_the_valid_level():
    time = np.linspace(0, 60e-6, 60001)
    vdd = np.clip(time / 1e-6 * 1.8, 0, 1.8)
    # VDD passes 1.17 V at 0.65 us, VBG enters its band at 7.65 us
    vbg = np.where(time < 7.65e-6, 0.3, 0.5)
    assert model.start_time(time, vdd, vbg, 1.17) == pytest.approx(7.0e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        model.start_time(time, vdd, vbg, 1.9)


def test_bypass_time_from_settling_to_half_vdd():
    time = np.linspace(0, 60e-6, 6001)
    vdd = np.full_like(time, 1.8)
    # the gate falls from 1.8 V at 10 us by 60 mV a microsecond: half VDD at 25 us
    bypass = np.clip(1.8 - 0.06e6 * (time - 10e-6), 0.0, 1.8)
    assert model.bypass_time(time, vdd, bypass, 8e-6) == pytest.approx(17e-6, abs=2e-9)
    assert model.bypass_time(time, vdd, bypass, 30e-6) == 0.0
    with pytest.raises(MeasureError):
        model.bypass_time(time, vdd, np.full_like(time, 1.8), 8e-6)


def test_running_bandgap_is_told_from_a_wrong_state():
    model.running({"valid": 1.8, "vbg": 0.5, "vref": 0.25005}, 1.8, "here")
    for values in ({"valid": 0.1, "vbg": 0.5, "vref": 0.25}, {"valid": 1.8, "vbg": 0.89, "vref": 0.445},
                   {"valid": 1.8, "vbg": 0.5, "vref": 0.233}, {"valid": 1.8, "vbg": 0.5, "vref": 0.2502}):
        with pytest.raises(SpiceError):
            model.running(values, 1.8, "here")


def test_trial_points_move_by_the_power_up_lead():
    points = [(0, 0.25), (2e-6, 0.25), (2.01e-6, 0.26), (1, 0.26)]
    assert model._shifted(points, 0.0) == points
    moved = model._shifted(points, 90e-6)
    assert moved[0] == (0, 0.25)
    assert moved[2] == pytest.approx((92e-6, 0.25))
    assert moved[3] == pytest.approx((92.01e-6, 0.26))


# bisection

def test_bisection_finds_a_falling_and_a_rising_trip():
    fall = model.bisect_widening(lambda offset: offset < -3.29e-3, -3e-3, (12e-3,), 0.04e-3, low_decides=True)
    assert fall == pytest.approx(-3.29e-3, abs=0.03e-3)
    rise = model.bisect_widening(lambda offset: offset > 3.31e-3, 3e-3, (12e-3,), 0.04e-3, low_decides=False)
    assert rise == pytest.approx(3.31e-3, abs=0.03e-3)


def test_bisection_widens_to_a_far_trip():
    calls = []

    def decide(offset):
        calls.append(offset)
        return offset < 6e-3

    found = model.bisect_widening(decide, 0.0, (1e-3, 4e-3, 16e-3), 0.04e-3, True)
    assert found == pytest.approx(6e-3, abs=0.03e-3)
    assert max(calls) > 4e-3


def test_bisection_with_a_swapped_sense_or_no_trip_fails():
    with pytest.raises(MeasureError):
        model.bisect_widening(lambda offset: offset > -3.29e-3, -3e-3, (1e-3, 4e-3), 0.04e-3, low_decides=True)
    with pytest.raises(MeasureError):
        model.bisect_widening(lambda offset: True, 0.0, (1e-3, 4e-3), 0.04e-3, low_decides=True)


# thresholds from the tables

def test_threshold_known_answers():
    tables = example_tables(ratio={code: 0.16 for code in range(32)}, vref={1.0: 0.25, 2.0: 0.25},
                            trip={1.0: (-3e-3, 3e-3), 2.0: (-3e-3, 3e-3)})
    assert model.threshold(tables, 16) == pytest.approx(0.247 / 0.16, abs=1e-6)
    assert model.threshold(tables, 16, rising=True) == pytest.approx(0.253 / 0.16, abs=1e-6)


def test_threshold_follows_vref_against_vdd_and_code_order():
    # VREF rising 10 mV per volt: 0.16 V = 0.24 + 0.01 V at 1.6 V, less the 3 mV trip
    tables = example_tables(vref={1.0: 0.24, 2.0: 0.25}, trip={1.0: (-3e-3, 3e-3), 2.0: (-3e-3, 3e-3)},
                            ratio={code: 0.16 - 0.0005 * code for code in range(32)})
    expected = (0.24 - 0.01 - 3e-3) / (0.16 - 0.01)
    assert model.threshold(tables, 0) == pytest.approx(expected, abs=1e-6)
    assert model.threshold(tables, 20) > model.threshold(tables, 10) > model.threshold(tables, 0)


def test_lookup_holds_flat_past_the_ends():
    table = {1.5: 0.2, 1.35: 0.1}
    assert model.lookup(table, 1.0) == 0.1
    assert model.lookup(table, 2.0) == 0.2
    assert model.lookup(table, 1.425) == pytest.approx(0.15)


# the table file

def test_tables_round_trip_in_ascending_order(tmp_path):
    path = tmp_path / "tables.txt"
    tables = example_tables(vref={1.98: 0.2502, 1.35: 0.2499, 1.56: 0.25})
    model.write_tables(str(path), tables, ["made by a test"])
    text = path.read_text()
    assert text.startswith("# made by a test\n")
    assert text.index("vref 1.3500") < text.index("vref 1.5600") < text.index("vref 1.9800")
    back = model.read_tables(str(path))
    assert back.ratio[31] == pytest.approx(tables.ratio[31], abs=1e-8)
    assert back.trip[1.98] == pytest.approx((-3.2e-3, 3.4e-3))
    assert back.vref_tau == pytest.approx(7.4e-6)
    assert back.source == "schematic"


@pytest.mark.parametrize("changes", [
    {"ratio": {code: 0.16 for code in range(31)}},
    {"source": "example"},
    {"trip": {1.5: (3e-3, -3e-3)}},
    {"vref": {1.0 + 0.01 * row: 0.25 for row in range(25)}},
    {"delay": {0.8e-3: -1e-6}},
    {"vref_tau": 0.0},
    {"vref_bypass": -1e-6},
    {"release": {}},
    {"bandgap_start": float("nan")},
])
def test_tables_the_model_cannot_use_fail(tmp_path, changes):
    with pytest.raises(TableError):
        model.write_tables(str(tmp_path / "tables.txt"), example_tables(**changes))


@pytest.mark.parametrize("line", ["vref 1.7 0.25 0.26", "trip 1.7 -0.003", "gain 3", "vref 1.7 abc",
                                  "vref 1.0 0.25", "ratio 3.5 0.16", "vref_tau 8e-6", "vref_bypass"])
def test_garbled_table_file_fails(tmp_path, line):
    path = tmp_path / "tables.txt"
    model.write_tables(str(path), example_tables())
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(TableError):
        model.read_tables(str(path))


def test_table_file_missing_a_line_fails(tmp_path):
    path = tmp_path / "tables.txt"
    model.write_tables(str(path), example_tables())
    text = path.read_text()
    for start in ("ratio 7 ", "bandgap_start", "source", "delay"):
        path.write_text("".join(line for line in text.splitlines(True) if not line.startswith(start)))
        with pytest.raises(TableError):
            model.read_tables(str(path))
    with pytest.raises(TableError):
        model.read_tables(str(tmp_path / "absent.txt"))


# the model's search

def test_model_search_output_is_read():
    text = ("model_code = 15\nmodel_cycles = 31\nmodel_vfall_v = 1.558123\nmodel_vrise_v = 1.598\n"
            "model_source = x\n")
    assert model.parse_model_search(text, 15) == {"model_code": 15, "model_vfall_v": 1.558123}
    assert model.parse_model_search("model_code = 0\n") == {"model_code": 0}


@pytest.mark.parametrize("text", [
    "model_cycles = 31\n",
    "model_code = 15\n",
    "model_code = 15\nmodel_vfall_v = 1.5x\n",
    "model_code = 40\nmodel_vfall_v = 1.55\n",
    "model_code = 15\nmodel_code = 16\nmodel_vfall_v = 1.55\n",
    "FATAL: sumtrip_model: garbled table line\nmodel_code = 15\nmodel_vfall_v = 1.55\n",
])
def test_model_search_output_garbled_fails(text):
    with pytest.raises(SpiceError):
        model.parse_model_search(text, 15)


def test_model_reads_the_written_table_as_we_do(tmp_path):
    # one short Icarus run: the model's threshold at a code against our reading of the file
    path = tmp_path / "tables.txt"
    model.write_tables(str(path), example_tables())
    found = model.model_search(str(tmp_path), str(path), 1.560, 12)
    assert found["model_vfall_v"] == pytest.approx(model.threshold(model.read_tables(str(path)), 12), abs=2e-6)
    assert 0 <= found["model_code"] <= 31

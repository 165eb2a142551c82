"""The datasheet's reading of a sign-off run's figures."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import datasheet  # noqa: E402

VALUES = """row,where,value,unit,netlist
trim_27c,tt temp=27 sample 1,1.55844,V,schematic
trim_27c,tt temp=27 sample 2,1.56781,V,schematic
trim_27c,ss_cold temp=27 sample 1,1.55019,V,schematic
untrimmed_spread,"ff_hot, 3sigma of 30 samples",-3.48,% of 1.560 V,schematic
untrimmed_spread,"ff_hot, 3sigma of 30 samples",2.11,% of 1.560 V,schematic
"""


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return str(path)


def test_values_grouped_by_corner(tmp_path):
    values, units = datasheet.read_values(write(tmp_path, VALUES))
    assert values["trim_27c"]["tt"] == [1.55844, 1.56781]
    assert values["trim_27c"]["ss_cold"] == [1.55019]
    assert values["untrimmed_spread"]["ff_hot"] == [-3.48, 2.11]
    assert units["untrimmed_spread"] == "% of 1.560 V"


def test_span_gives_least_and_greatest_in_either_order():
    assert datasheet.span([1.5678, 1.5584], 4) == "1.5584 to 1.5678"
    assert datasheet.span([1.5584, 1.5678], 4) == "1.5584 to 1.5678"
    assert datasheet.span([2.11, -3.48], 2) == "-3.48 to 2.11"
    assert datasheet.span([30.0, 30.0], 1) == "30.0"


def test_limit_text():
    assert datasheet.limit_text({"min": 20, "max": 60}) == "20 to 60"
    assert datasheet.limit_text({"min": 0}) == "at least 0"
    assert datasheet.limit_text({"max": 16}) == "at most 16"


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\ntrim_27c,tt,abc,V,schematic\n",
    "row,place,value\ntrim_27c,tt,1.5\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path / "none.csv"))


def test_counts_print_as_whole_numbers():
    assert datasheet.digits_for([0.0, 3.0]) == 0
    assert datasheet.digits_for([0.2976]) == 4
    assert datasheet.digits_for([42.46, 31.38]) == 2

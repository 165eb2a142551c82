import numpy as np
import pytest

from sumtrip import spice
from sumtrip.spice import SpiceError


def test_figures_read_exact_values():
    text = "noise\nvfall_v = 1.5612\n  code = 1.500000e+01\nother = 3\n"
    assert spice.figures(text, ["vfall_v", "code"]) == {"vfall_v": 1.5612, "code": 15.0}


def test_missing_figure_fails():
    with pytest.raises(SpiceError):
        spice.figures("vfall_v = 1.56\n", ["vfall_v", "code"])


def test_figure_printed_twice_fails():
    with pytest.raises(SpiceError):
        spice.figures("code = 1\ncode = 2\n", ["code"])


def test_garbled_figure_is_not_read():
    with pytest.raises(SpiceError):
        spice.figures("code = fifteen\n", ["code"])


def test_wrdata_columns(tmp_path):
    path = tmp_path / "w.txt"
    time = np.array([0.0, 1e-6, 2e-6])
    np.savetxt(path, np.column_stack([time, [0, 1, 2], time, [5, 4, 3]]))
    columns = spice.read_wrdata(str(path), ["a", "b"])
    assert list(columns["b"]) == [5, 4, 3]
    assert list(columns["a"]) == [0, 1, 2]


def test_wrdata_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SpiceError):
        spice.read_wrdata(str(tmp_path / "none.txt"), ["a"])
    path = tmp_path / "bad.txt"
    path.write_text("0 1 x\n1 2 y\n")
    with pytest.raises(SpiceError):
        spice.read_wrdata(str(path), ["a"])
    path.write_text("0 1\n1 2\n")
    with pytest.raises(SpiceError):
        spice.read_wrdata(str(path), ["a", "b"])

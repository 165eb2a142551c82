import pytest

from sumtrip import testcopy
from sumtrip.spice import SpiceError

NETLIST = """* cells
.subckt sumtrip_bgr VDD VSS VBG
R1 VDD VBG 1k
.ends sumtrip_bgr
.subckt sumtrip_bias VDD VSS PB
R2 VDD PB 2k
.ends
"""


def test_replace_subckt_swaps_only_that_cell():
    text = testcopy.replace_subckt(NETLIST, "sumtrip_bgr", ".subckt sumtrip_bgr VDD VSS VBG\nR9 VSS VBG 9k\n.ends\n")
    assert "R9 VSS VBG 9k" in text
    assert "R1 VDD VBG 1k" not in text
    assert "R2 VDD PB 2k" in text
    text = testcopy.replace_subckt(NETLIST, "sumtrip_bias", ".subckt sumtrip_bias VDD VSS PB\n.ends")
    assert "R2" not in text and "R1 VDD VBG 1k" in text


def test_replace_subckt_needs_exactly_one_definition():
    with pytest.raises(SpiceError):
        testcopy.replace_subckt(NETLIST, "sumtrip_cmp", "")
    with pytest.raises(SpiceError):
        testcopy.replace_subckt(NETLIST + NETLIST, "sumtrip_bgr", "")
    # a longer name that starts with the cell's is another cell
    with pytest.raises(SpiceError):
        testcopy.replace_subckt(NETLIST, "sumtrip_bg", "")


def write_patch(path, head, old, new):
    path.write_text(f"{head}\n--- a/cells/sumtrip_bias.sp\n+++ b/cells/sumtrip_bias.sp\n"
                    f"@@ -1,1 +1,1 @@\n-{old}\n+{new}\n")


def test_patched_copy_applies_to_a_copy_only(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    cell = root / "cells" / "sumtrip_bias.sp"
    cell.write_text("R2 VDD PB 2k\n")
    monkeypatch.setattr(testcopy, "ROOT", str(root))
    patch = tmp_path / "case.patch"
    write_patch(patch, "# deliberate test condition: a lower resistor", "R2 VDD PB 2k", "R2 VDD PB 1k")
    copy = testcopy.patched_copy("sumtrip_bias", str(patch), str(tmp_path / "run"))
    assert open(copy).read() == "R2 VDD PB 1k\n"
    assert cell.read_text() == "R2 VDD PB 2k\n"


def test_patched_copy_refuses_a_patch_that_does_not_say_so(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    (root / "cells" / "sumtrip_bias.sp").write_text("R2 VDD PB 2k\n")
    monkeypatch.setattr(testcopy, "ROOT", str(root))
    patch = tmp_path / "case.patch"
    write_patch(patch, "# a lower resistor", "R2 VDD PB 2k", "R2 VDD PB 1k")
    with pytest.raises(SpiceError):
        testcopy.patched_copy("sumtrip_bias", str(patch), str(tmp_path / "run"))


def test_patched_copy_fails_when_the_patch_does_not_apply(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    (root / "cells" / "sumtrip_bias.sp").write_text("R2 VDD PB 3k\n")
    monkeypatch.setattr(testcopy, "ROOT", str(root))
    patch = tmp_path / "case.patch"
    write_patch(patch, "# deliberate test condition", "R2 VDD PB 2k", "R2 VDD PB 1k")
    with pytest.raises(SpiceError):
        testcopy.patched_copy("sumtrip_bias", str(patch), str(tmp_path / "run"))
    with pytest.raises(SpiceError):
        testcopy.patched_copy("sumtrip_nothing", str(patch), str(tmp_path / "run"))


def test_same_circuit_ignores_comments_and_case(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "sumtrip_bgr.sp").write_text("* bandgap\n.subckt sumtrip_bgr VDD VSS VBG\n* load\nR1 VDD VBG\n+ 1k\n.ends sumtrip_bgr\n")
    monkeypatch.setattr(testcopy, "ROOT", str(tmp_path))
    testcopy.check_same_circuit(NETLIST.replace("R1 VDD VBG 1k", "r1 vdd  vbg 1k"), "sumtrip_bgr")


def test_other_circuit_in_the_netlist_fails(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "sumtrip_bgr.sp").write_text(".subckt sumtrip_bgr VDD VSS VBG\nR1 VDD VBG 2k\n.ends\n")
    monkeypatch.setattr(testcopy, "ROOT", str(tmp_path))
    with pytest.raises(SpiceError):
        testcopy.check_same_circuit(NETLIST, "sumtrip_bgr")
    with pytest.raises(SpiceError):
        testcopy.check_same_circuit("* no cells\n", "sumtrip_bgr")

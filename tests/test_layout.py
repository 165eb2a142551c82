import os
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import devices  # noqa: E402

DRAWN = ["sumtrip_cmp", "sumtrip_bias", "sumtrip_rdy"]


def bend_check(path):
    return subprocess.run(["klayout", "-b", "-r", os.path.join(ROOT, "scripts", "bend_check.py"),
                           "-rd", f"gds={path}"], capture_output=True, text=True, timeout=900)


@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_cell_breaks_poly11_only_at_ring_bends(cell, tmp_path):
    script = os.path.join(ROOT, "scripts", f"core_{cell.split('_')[1]}.py")
    path = tmp_path / f"{cell}.gds"
    drawn = subprocess.run([sys.executable, script, "--out", str(path)], capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stderr
    done = bend_check(path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "0 off a bend, 0 bends without a marker" in done.stdout


def test_bent_plain_gate_is_caught(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    top = gdstk.Cell("bent")
    devices.box(top, "diff", 0, 0, 2, 2)
    devices.box(top, "nsdm", -0.2, -0.2, 2.2, 2.2)
    devices.box(top, "poly", 0.8, -0.3, 1.2, 1.2)
    devices.box(top, "poly", 0.8, 0.8, 2.3, 1.2)
    ring, _ = devices.nring("ring", 0.28, 0.25)
    library.add(ring)
    top.add(gdstk.Reference(ring, (5, 0)))
    library.add(top)
    library.write_gds(str(tmp_path / "bent.gds"))
    done = bend_check(tmp_path / "bent.gds")
    assert done.returncode == 1
    assert "2 off a bend" in done.stdout


def test_bend_check_without_a_layout_fails(tmp_path):
    assert bend_check(tmp_path / "missing.gds").returncode == 1

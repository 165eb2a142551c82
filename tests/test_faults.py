"""Every planted fault names itself a deliberate test bug and still applies to the tree."""

import glob
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def listed_patches():
    patches = []
    for config in sorted(glob.glob(os.path.join(ROOT, "signoff", "*.toml"))):
        with open(config) as handle:
            patches += re.findall(r'^patch = "([^"]+)"', handle.read(), flags=re.M)
    return patches


def test_faults_are_listed():
    assert "tests/faults/tap_bit_swap.patch" in listed_patches()
    assert "tests/faults/keep_on_trip.patch" in listed_patches()


@pytest.mark.parametrize("patch", listed_patches())
def test_patch_applies_to_a_copy(patch, tmp_path):
    path = os.path.join(ROOT, patch)
    assert os.path.isfile(path), f"{patch} is missing"
    with open(path) as handle:
        text = handle.read()
    assert text.startswith("Deliberate test bug, planted fault ")
    targets = re.findall(r"^\+\+\+ b/(\S+)", text, flags=re.M)
    assert targets
    for target in targets:
        os.makedirs(tmp_path / os.path.dirname(target), exist_ok=True)
        shutil.copy(os.path.join(ROOT, target), tmp_path / target)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", path], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

"""Test copies of a cell: a deliberate test patch applied to a copy, spliced into a netlist."""

import os
import re
import shutil
import subprocess

from .spice import SpiceError

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def patched_copy(cell, patch, workdir):
    """cells/CELL.sp copied under workdir and patched there; returns the copy's path.

    The patch must say in its first lines that it is a deliberate test condition or bug."""
    source = os.path.join(ROOT, "cells", f"{cell}.sp")
    if not os.path.isfile(source):
        raise SpiceError(f"{source} is missing")
    if not os.path.isfile(patch):
        raise SpiceError(f"{patch} is missing")
    with open(patch) as handle:
        head = "".join(handle.readline() for _ in range(3)).lower()
    if "deliberate test" not in head:
        raise SpiceError(f"{patch} does not say in its first lines that it is a deliberate test patch")

    tree = os.path.join(workdir, "testcopy")
    if os.path.isdir(tree):
        shutil.rmtree(tree)
    os.makedirs(os.path.join(tree, "cells"))
    copy = os.path.join(tree, "cells", f"{cell}.sp")
    shutil.copyfile(source, copy)
    done = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-d", tree,
                           "-i", os.path.abspath(patch)], capture_output=True, text=True)
    if done.returncode != 0:
        raise SpiceError(f"{os.path.basename(patch)} does not apply to {cell}:\n{done.stdout}{done.stderr}")
    return copy


def replace_subckt(netlist, cell, replacement):
    """The netlist text with the one definition of a subcircuit swapped for another text."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n?",
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found = pattern.findall(netlist)
    if len(found) != 1:
        raise SpiceError(f"{cell} is defined {len(found)} times in the netlist, expected once")
    return pattern.sub(lambda match: replacement.rstrip("\n") + "\n", netlist)


def circuit_lines(text, cell):
    """The lines of one subcircuit, without comments, blank lines or continuations split."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*$",
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found = pattern.findall(text)
    if len(found) != 1:
        raise SpiceError(f"{cell} is defined {len(found)} times, expected once")
    lines = []
    for line in found[0].splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [" ".join(line.lower().split()) for line in lines]


def check_same_circuit(netlist, cell):
    """Fails unless the netlist's cell is the one in cells/CELL.sp, the source of every test copy."""
    source = os.path.join(ROOT, "cells", f"{cell}.sp")
    if not os.path.isfile(source):
        raise SpiceError(f"{source} is missing")
    with open(source) as handle:
        ours = circuit_lines(handle.read(), cell)
    if circuit_lines(netlist, cell) != ours:
        raise SpiceError(f"the netlist's {cell} is not cells/{cell}.sp, so a test copy of the latter "
                         "would not test this circuit")


def inlined(path, depth=0):
    """A netlist with its .include lines replaced by the files they name."""
    if depth > 4:
        raise SpiceError(f"includes nest too deep at {path}")
    if not os.path.isfile(path):
        raise SpiceError(f"{path} is missing")
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".include":
                name = words[1].strip("'\"")
                if not os.path.isabs(name):
                    name = os.path.join(os.path.dirname(path), name)
                lines.append(inlined(name, depth + 1))
            else:
                lines.append(line)
    return "".join(lines)

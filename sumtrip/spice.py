"""Running ngspice and reading what it writes."""

import os
import re
import subprocess

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(RuntimeError):
    """ngspice failed, or wrote something that can't be read."""


# the kit's own start-up settings, which sign-off uses too: HSPICE compatibility for the
# SKY130 models, no model check, one thread
START_UP = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]


def model_lines(process, rescap="nom", seed=None):
    """The kit's models as sign-off loads them: one process, one resistor and capacitor corner.

    A seed turns the kit's mismatch on and draws that sample."""
    combined = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                            "libs.tech", "combined")
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{rescap}.spice",
             f"continuous/parameters_cap_{rescap}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice"]
    legacy = "res_typical__cap_typical" if rescap == "nom" else f"res_{rescap}__cap_{rescap}"
    files += [f"rescap/{legacy}.spice", f"rescap/{legacy}__lin.spice"]
    lines = [f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = os.path.join(combined, name)
        if not os.path.isfile(path):
            raise SpiceError(f"model file {path} not found")
        lines.append(f".include {path}")
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return lines


def environment(workdir):
    """Environment for ngspice with our start-up file, unless sign-off has given its own."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in os.environ:
        with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
            handle.write("\n".join(START_UP) + "\n")
        env["SPICE_USERINIT_DIR"] = os.path.abspath(workdir)
    return env


def run(deck_path, workdir, timeout=1800):
    """Run one deck in batch mode; returns its standard output."""
    done = subprocess.run(["ngspice", "-b", deck_path], cwd=workdir, capture_output=True,
                          text=True, timeout=timeout, env=environment(workdir))
    log = done.stdout + done.stderr
    with open(deck_path + ".log", "w") as handle:
        handle.write(log)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} on {deck_path}:\n{log[-2000:]}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            raise SpiceError(f"ngspice reported '{line.strip()}' on {deck_path}")
    return log


def figures(text, names):
    """Values printed as 'name = number'; every name asked for must be there exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SpiceError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"not printed: {', '.join(missing)}")
    return found


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (time, v1, time, v2, ...) by the names given."""
    if not os.path.isfile(path):
        raise SpiceError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path} is garbled: {error}") from error
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise SpiceError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns

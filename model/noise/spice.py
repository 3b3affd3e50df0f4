# ------------------------------------------------------------------------------
# spice.py: ngspice runs, netlist parsing and raw files
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import numpy as np

FAILURES = ("aborted", "timestep too small", "doanalyses", "no such vector",
            "error:", "fatal")


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------

def read_subckts(text):
    """Subcircuits of a netlist as {name: (ports, body lines)}, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1]
            subckts[current] = ([w for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            current = None
        elif current is not None:
            subckts[current][1].append(line)
    return subckts


def element_nodes(line):
    """Nodes of a device (N), resistor, capacitor or instance line."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "n":
        return words[1:5]
    if kind in "rc":
        return words[1:3]
    if kind == "x":
        return [w for w in words[1:-1] if "=" not in w]
    raise ValueError(f"unexpected element: {line}")


def cell_nodes(subckts, name):
    """Every node of a cell, ports first."""
    ports, body = subckts[name]
    nodes = list(ports)
    for line in body:
        for node in element_nodes(line):
            if node not in nodes:
                nodes.append(node)
    return nodes


def flatten(subckts, name, prefix=""):
    """Body of a cell for use at top level, nodes and elements prefixed."""
    if name not in subckts:
        raise SimulationError(f"cell {name} is not in the netlist")
    out = []
    for line in subckts[name][1]:
        words = line.split()
        count = len(element_nodes(line))
        words[0] = words[0][0] + prefix + words[0][1:]
        words[1:1 + count] = [n if n == "0" else prefix + n for n in words[1:1 + count]]
        out.append(" ".join(words))
    return out


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    osdi = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.exists():
        raise SimulationError(f"missing {osdi}")
    (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def run(folder, deck_name, text, expect=()):
    """Run one deck in batch mode; fail on an abort or a missing output file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    for name in expect:
        (folder / name).unlink(missing_ok=True)
    deck = folder / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    content = log.read_text(errors="replace").lower()
    for word in FAILURES:
        if word in content:
            raise SimulationError(f"{log}: '{word}' in the log")
    if result.returncode != 0:
        raise SimulationError(f"{log}: ngspice exit {result.returncode}")
    for name in expect:
        if not (folder / name).exists():
            raise SimulationError(f"{deck}: no {name} written")
    return log


# ------------------------------------------------------------------------------
# Output files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ASCII raw file (one plot) as {name: array}."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing {path}")
    lines = path.read_text(errors="replace").splitlines()
    names, count, points, complex_data = [], None, None, False
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("Flags:") and "complex" in line:
            complex_data = True
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        if line.startswith("Variables:"):
            for offset in range(count):
                names.append(lines[index + 1 + offset].split()[1])
            index += count
        if line.startswith("Values:"):
            break
        index += 1
    if not names or points is None or index >= len(lines):
        raise SimulationError(f"{path}: not an ASCII raw file")
    numbers = " ".join(lines[index + 1:]).split()
    values = []
    position = 0
    try:
        for _ in range(points):
            position += 1
            row = []
            for _ in names:
                field = numbers[position]
                position += 1
                row.append(float(field.split(",")[0]) if complex_data else float(field))
            values.append(row)
    except (IndexError, ValueError):
        raise SimulationError(f"{path}: truncated or garbled values") from None
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: NaN or infinity")
    return {name: table[:, column] for column, name in enumerate(names)}

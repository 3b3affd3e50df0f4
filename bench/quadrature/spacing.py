# ------------------------------------------------------------------------------
# spacing.py: mismatch draws and I to Q spacing
# ------------------------------------------------------------------------------

import math
import re

import numpy as np

SIGMA_UNIT = 0.015
UNIT_LENGTH = 20e-9
SEEDS = tuple(range(1, 21))
MODELS = ("nmos_lvt", "pmos_lvt")


class AnalysisError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Threshold offsets
# ------------------------------------------------------------------------------

def offset_sigma(nfin, length):
    """Threshold sigma in volts, 15 mV for one fin at 20 nm, scaled by area."""
    if nfin < 1 or length < UNIT_LENGTH * (1 - 1e-9):
        raise AnalysisError(f"device of {nfin} fins at {length:g} m is below one fin at 20 nm")
    return SIGMA_UNIT / math.sqrt(nfin * length / UNIT_LENGTH)


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.lower())
    if not match:
        raise AnalysisError(f"'{text}' is not a number")
    suffix = match.group(2)
    if suffix.startswith("meg"):
        return float(match.group(1)) * 1e6
    return float(match.group(1)) * scale.get(suffix[:1], 1.0)


def parse_devices(listing):
    """Transistors of an expanded ngspice listing as (name, nfin, length)."""
    devices = []
    for line in listing.splitlines():
        fields = line.split(":", 1)[-1].split()
        if len(fields) < 6 or not fields[0].lower().startswith("n"):
            continue
        if fields[5].lower() not in MODELS:
            continue
        values = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        if "nfin" not in values or "l" not in values:
            raise AnalysisError(f"{fields[0]}: no nfin or l in '{line.strip()}'")
        devices.append((fields[0].lower(), int(spice_number(values["nfin"])),
                        spice_number(values["l"])))
    names = [device[0] for device in devices]
    if len(set(names)) != len(names):
        raise AnalysisError("a transistor is listed twice")
    return devices


def draw_offsets(devices, seed):
    """One normal draw for each transistor, in order of its flattened name."""
    ordered = sorted(devices)
    draws = np.random.default_rng(seed).standard_normal(len(ordered))
    return {name: float(draw * offset_sigma(nfin, length))
            for (name, nfin, length), draw in zip(ordered, draws)}


# ------------------------------------------------------------------------------
# Edges and spacing
# ------------------------------------------------------------------------------

def rising_edges(time, value, level):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    index = np.where((value[:-1] < level) & (value[1:] >= level))[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, level, start, stop, min_periods=2):
    edges = rising_edges(time, value, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < min_periods + 1:
        raise AnalysisError(f"{len(edges)} rising edges from {start*1e9:.2f} to "
                            f"{stop*1e9:.2f} ns, {min_periods + 1} needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def spacing_degrees(time, first, second, level, start, stop, edge_times=False):
    """Delay from each rising edge of first to the next rising edge of second,
    in degrees of the period of first that begins at that edge."""
    first_edges = rising_edges(time, first, level)
    second_edges = rising_edges(time, second, level)
    phases = []
    for this, following in zip(first_edges[:-1], first_edges[1:]):
        if this < start or following > stop:
            continue
        later = second_edges[(second_edges > this) & (second_edges <= following)]
        if len(later) != 1:
            raise AnalysisError(f"{len(later)} edges of the second clock in the period "
                                f"from {this*1e9:.3f} ns")
        phases.append((this, 360.0 * (later[0] - this) / (following - this)))
    phases = np.array(phases).reshape(-1, 2)
    return phases if edge_times else phases[:, 1]


def quadrature_error(time, clock_i, clock_q, level, start, stop, min_cycles=2):
    """Mean I to Q spacing over the last even number of whole cycles in the
    window, less 90 degrees. The divider on each tap loads alternate cycles
    differently, so odd counts are cut by one at the start."""
    phases = spacing_degrees(time, clock_i, clock_q, level, start, stop)
    phases = phases[len(phases) % 2:]
    if len(phases) < min_cycles:
        raise AnalysisError(f"{len(phases)} whole cycles from {start*1e9:.2f} to "
                            f"{stop*1e9:.2f} ns, {min_cycles} needed")
    return float(np.mean(phases) - 90.0)


def phase_drift(time, clock_i, clock_q, level, start, stop, min_cycles=4):
    """Slope of the I to Q spacing against time in the window, deg/ns."""
    phases = spacing_degrees(time, clock_i, clock_q, level, start, stop, edge_times=True)
    if len(phases) < min_cycles:
        raise AnalysisError(f"{len(phases)} whole cycles from {start*1e9:.2f} to "
                            f"{stop*1e9:.2f} ns, {min_cycles} needed")
    return float(np.polyfit(phases[:, 0] * 1e9, phases[:, 1], 1)[0])


def worst(errors):
    """Seed and error of largest magnitude."""
    if not errors:
        raise AnalysisError("no seed gave an error")
    seed = max(errors, key=lambda key: abs(errors[key]))
    return seed, errors[seed]


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def read_columns(path, columns, min_rows=10):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise AnalysisError(f"{path}: {error.strerror}")
    if not lines:
        raise AnalysisError(f"{path}: empty")
    names = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]
                         if len(fields) == len(names)])
    except ValueError:
        raise AnalysisError(f"{path}: a field is not a number")
    if len(data) != len(lines) - 1:
        raise AnalysisError(f"{path}: a row has the wrong number of fields")
    if len(data) < min_rows:
        raise AnalysisError(f"{path}: {len(data)} rows, at least {min_rows} expected")
    if not np.all(np.isfinite(data)):
        raise AnalysisError(f"{path}: values that are not finite")
    table = {}
    for column in columns:
        if column.lower() not in names:
            raise AnalysisError(f"{path}: no column {column}")
        table[column] = data[:, names.index(column.lower())]
    return table


def read_raw(path):
    """Names and data of a binary ngspice raw file of real vectors."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise AnalysisError(f"{path}: {error.strerror}")
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise AnalysisError(f"{path}: no binary section")
    header = content[:marker].decode(errors="replace").splitlines()
    fields = {}
    for line in header:
        if ":" in line:
            key, value = line.split(":", 1)
            fields.setdefault(key.strip().lower(), value.strip())
    if "complex" in fields.get("flags", ""):
        raise AnalysisError(f"{path}: complex data")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise AnalysisError(f"{path}: no variable or point count")
    start = next((index for index, line in enumerate(header)
                  if line.strip().lower() == "variables:"), None)
    if start is None:
        raise AnalysisError(f"{path}: no variable list")
    names = []
    for line in header[start + 1:start + 1 + count]:
        parts = line.split()
        if len(parts) < 3:
            raise AnalysisError(f"{path}: variable line '{line.strip()}'")
        names.append((parts[1].lower(), parts[2].lower()))
    if len(names) != count:
        raise AnalysisError(f"{path}: {len(names)} variables listed, {count} declared")
    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 1:
        raise AnalysisError(f"{path}: {len(body)} bytes for {points} points of {count} variables")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise AnalysisError(f"{path}: values that are not finite")
    return names, data


def node_voltages(names, row, skip=()):
    """Circuit node voltages of one row of a raw file, by node name. Nodes
    inside a device model (named with #) are left to the operating point."""
    skip = {node.lower() for node in skip}
    voltages = {}
    for (name, kind), value in zip(names, row):
        if kind != "voltage":
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if node not in skip and "#" not in node:
            voltages[node] = float(value)
    return voltages


def printed_values(log, vector):
    """Every value ngspice printed for a vector, in order."""
    pattern = re.compile(r"^\s*" + re.escape(vector.lower()) + r"\s*=\s*(\S+)\s*$")
    values = []
    for line in log.lower().splitlines():
        match = pattern.match(line)
        if match:
            values.append(float(match.group(1)))
    return values

# ------------------------------------------------------------------------------
# window_trips.py: trip points, mismatch draws and window arithmetic
# ------------------------------------------------------------------------------

import csv
import math
import re

import numpy as np

SIGMA_UNIT = 0.015
LENGTH_UNIT = 20e-9
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist and mismatch
# ------------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subckt_body(netlist, name):
    """Lines of one .subckt, continuation lines joined."""
    lines = []
    inside = False
    for raw in netlist.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            fields = lowered.split()
            inside = len(fields) > 1 and fields[1] == name.lower()
            if inside:
                lines.append(line)
            continue
        if not inside:
            continue
        if lowered.startswith(".ends"):
            return lines
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    raise MeasureError(f"no complete subckt {name} in the netlist")


def transistors(body):
    """(name, nfin, l) of every N instance of a subckt body."""
    found = []
    for line in body[1:]:
        if not line[0] in "Nn":
            continue
        fields = line.split()
        values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        if "nfin" not in values or "l" not in values:
            raise MeasureError(f"{fields[0]}: no nfin or l")
        found.append((fields[0], int(spice_number(values["nfin"])), spice_number(values["l"])))
    if not found:
        raise MeasureError("no transistor in the subckt")
    return found


def offset_sigma(nfin, length):
    return SIGMA_UNIT / math.sqrt(nfin * length / LENGTH_UNIT)


def draw_offsets(seed, devices):
    """One delvtrand for each device, drawn in device order from the seed."""
    generator = np.random.default_rng(seed)
    return {name: float(generator.normal(0.0, offset_sigma(nfin, length)))
            for name, nfin, length in devices}


def with_offsets(body, new_name, offsets):
    """The subckt renamed, with delvtrand on every listed instance."""
    header = body[0].split()
    header[1] = new_name
    lines = [" ".join(header)]
    for line in body[1:]:
        name = line.split()[0]
        if name in offsets:
            line = f"{line} delvtrand={offsets[name]:.6g}"
        lines.append(line)
    lines.append(".ends")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Trip points
# ------------------------------------------------------------------------------

def trip_offset(difference, decision):
    """Trip of a comparator from its decisions over a set of input levels.

    difference is the input in the comparator's own sense (positive asks
    for a 1). The trip is taken midway between the lowest level decided 1
    and the highest level below it decided 0, which is the early side when
    rising and falling stairs disagree."""
    difference = np.asarray(difference, dtype=float)
    decision = np.asarray(decision)
    if difference.shape != decision.shape or difference.size == 0:
        raise MeasureError("levels and decisions do not match")
    if not np.all(np.isfinite(difference)):
        raise MeasureError("a level that is not finite")
    if not np.all(np.isin(decision, (0, 1))):
        raise MeasureError("a decision that is neither 0 nor 1")
    ones = difference[decision == 1]
    if not ones.size:
        raise MeasureError("no level was decided 1, so the stair is too short")
    lowest = ones.min()
    below = difference[(decision == 0) & (difference < lowest)]
    if not below.size:
        raise MeasureError("no level below the lowest 1 was decided 0, so the stair is too short")
    return 0.5 * (lowest + below.max())


def decisions(values, vdd):
    """Logic levels of sampled outputs, failing on a level left midway."""
    values = np.asarray(values, dtype=float)
    middle = (values > 0.2 * vdd) & (values < 0.8 * vdd)
    if np.any(middle):
        raise MeasureError(f"{int(middle.sum())} outputs between 20% and 80% of vdd")
    return (values >= 0.5 * vdd).astype(int)


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

def effective_window(vhigh, vlow, trip_high, trip_low):
    """Window less both offsets, each taken with the sign that narrows it."""
    return (vhigh - vlow) - abs(trip_high) - abs(trip_low)


def worst(values):
    """Index and value of the smallest entry."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to choose from")
    index = int(np.argmin(values))
    return index, float(values[index])


def leg_shift(f_legs, f_next, f_below, f_above, step):
    """Fine gain (Hz/V), leg step (Hz) and the vctrl shift of one leg (V)."""
    if step <= 0:
        raise MeasureError("the vctrl step must be positive")
    gain = (f_above - f_below) / (2 * step)
    leg = f_next - f_legs
    if gain <= 0:
        raise MeasureError(f"fine gain {gain:.4g} Hz/V is not positive")
    if leg <= 0:
        raise MeasureError(f"leg step {leg:.4g} Hz is not positive")
    return gain, leg, leg / gain


def edge_frequency(edges, start, end, least=4):
    """Mean frequency from the rising edges between start and end."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= end)]
    if len(inside) < least:
        raise MeasureError(f"{len(inside)} edges from {start*1e9:.2f} ns to {end*1e9:.2f} ns, "
                           f"{least} needed")
    return (len(inside) - 1) / (inside[-1] - inside[0])


# ------------------------------------------------------------------------------
# Presets
# ------------------------------------------------------------------------------

def read_presets(path, corner):
    """Band, legs and pump code for the corner, and the row they came from.

    A corner missing from the table takes the tt row."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing")
    table = {}
    for number, row in enumerate(rows, start=2):
        try:
            name = row["corner"].strip()
            table[name] = tuple(int(row[key]) for key in ("band", "legs", "pump"))
        except (KeyError, AttributeError, TypeError, ValueError):
            raise MeasureError(f"{path}:{number}: needs corner, band, legs and pump")
    chosen = corner if corner in table else "tt"
    if chosen not in table:
        raise MeasureError(f"{path}: no row for {corner} and no tt row")
    band, legs, pump = table[chosen]
    if not (0 <= band <= 15 and 0 <= legs <= 30 and 0 <= pump <= 7):
        raise MeasureError(f"{path}: codes of {chosen} out of range")
    return band, legs, pump, chosen

# ------------------------------------------------------------------------------
# measure.py: clock, spur, power and code figures from waveforms
# ------------------------------------------------------------------------------
"""Figures from ngspice wrdata waveforms.

Every function raises ValueError on an input that it cannot measure, so a
bench never prints a zero or a NaN in place of a figure.
"""

import math
from pathlib import Path

import numpy as np


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _series(name, values, least=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a list of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected one column, got shape {array.shape}")
    if array.size < least:
        raise ValueError(f"{name}: {array.size} values, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinity")
    return array


def _waveform(t, v, name="signal"):
    t = _series("time", t)
    v = _series(name, v)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points and {name} {v.size}")
    if np.any(np.diff(t) < 0):
        raise ValueError("time decreases")
    return t, v


def _edges(name, edges, least):
    edges = _series(name, edges, least)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: not strictly increasing")
    return edges


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name}: not finite")
    return value


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=()):
    """Columns of a wrdata file, by vector name, in file order.

    The file must be written after `set wr_singlescale` and `set wr_vecnames`,
    so one header line names every column and time comes first. Each name in
    names must be present.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")

    header = lines[0][1]
    if any(_is_number(field) for field in header):
        raise ValueError(f"{path}: first line holds no vector names "
                         "(wr_vecnames was not set)")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: a vector name is repeated in "
                         f"'{' '.join(header)}' (wr_singlescale was not set)")

    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")
    for number, fields in rows:
        if len(fields) != len(header):
            raise ValueError(f"{path}, line {number}: {len(fields)} fields, "
                             f"the header names {len(header)}")
        if not all(_is_number(field) for field in fields):
            raise ValueError(f"{path}, line {number}: not a row of numbers")

    data = np.array([fields for _, fields in rows], dtype=float)
    bad = np.nonzero(~np.all(np.isfinite(data), axis=1))[0]
    if bad.size:
        raise ValueError(f"{path}, line {rows[bad[0]][0]}: NaN or infinity")
    falling = np.nonzero(np.diff(data[:, 0]) < 0)[0]
    if falling.size:
        raise ValueError(f"{path}, line {rows[falling[0] + 1][0]}: "
                         f"{header[0]} decreases")

    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"{path}: no vector {', '.join(missing)} "
                         f"(holds {', '.join(header)})")
    return columns


# ------------------------------------------------------------------------------
# Edges, periods and frequency
# ------------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times at which v crosses level on the given edge.

    A sample exactly at level counts once, on the sample that reaches it.
    """
    t, v = _waveform(t, v)
    level = _number("level", level)
    if edge == "rise":
        hit = (v[:-1] < level) & (v[1:] >= level)
    elif edge == "fall":
        hit = (v[:-1] > level) & (v[1:] <= level)
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    index = np.nonzero(hit)[0]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def periods(edges):
    """Intervals between successive edges."""
    return np.diff(_edges("edges", edges, 2))


def period(edges):
    """Mean period of a list of edges, first to last."""
    edges = _edges("edges", edges, 2)
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def frequency(edges):
    """Mean frequency of a list of edges, first to last."""
    return 1.0 / period(edges)


def high_since(t, v, level):
    """Time from which v stays above level to the end of the waveform.

    The time is the interpolated crossing of the last rise, or the first
    sample when v never falls to level.
    """
    t, v = _waveform(t, v)
    level = _number("level", level)
    if v[-1] <= level:
        raise ValueError(f"the signal ends at or below {level:g}")
    below = np.nonzero(v <= level)[0]
    if below.size == 0:
        return float(t[0])
    last = below[-1]
    share = (level - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + share * (t[last + 1] - t[last]))


# ------------------------------------------------------------------------------
# Lock error at the PFD
# ------------------------------------------------------------------------------

def edge_offsets(ref_edges, fb_edges):
    """Signed offset fb - ref of each reference edge's nearest feedback edge.

    A positive offset means the feedback edge comes late.
    """
    ref = _edges("reference edges", ref_edges, 1)
    fb = _edges("feedback edges", fb_edges, 1)

    after = np.searchsorted(fb, ref)
    late = fb[np.minimum(after, fb.size - 1)] - ref
    early = fb[np.maximum(after - 1, 0)] - ref
    return np.where(np.abs(late) < np.abs(early), late, early)


def lock_error(ref_edges, fb_edges, cycles=10, t_stop=None):
    """Largest |fb - ref| edge offset over the last `cycles` reference edges.

    Give t_stop, the end of the run, to leave out reference edges less than
    half a reference period before it. Their feedback edge can fall after the
    run, and the nearest one would then be a whole period away.
    """
    ref = _edges("reference edges", ref_edges, 2)
    if not float(cycles).is_integer() or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, not {cycles!r}")
    if t_stop is not None:
        t_stop = _number("t_stop", t_stop)
        ref = ref[ref <= t_stop - period(ref) / 2]
    if ref.size < cycles:
        raise ValueError(f"{ref.size} reference edges, {cycles} needed")

    offsets = edge_offsets(ref[-cycles:], fb_edges)
    return float(np.max(np.abs(offsets)))


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def reference_spur(out_edges, f_ref):
    """Reference spur of a clock in dBc, from the times of its rising edges.

    The time-interval error against a straight line is fitted with a sinusoid
    at f_ref, and the amplitude of that sinusoid in radians of the output
    phase (beta) gives 20 log10(beta / 2), the level of each sideband of a
    narrow-band phase modulation.
    """
    edges = _edges("output edges", out_edges, 8)
    f_ref = _number("f_ref", f_ref)
    if f_ref <= 0:
        raise ValueError(f"f_ref must be positive, not {f_ref}")
    cycles = (edges[-1] - edges[0]) * f_ref
    if cycles < 2:
        raise ValueError(f"the edges span {cycles:.2f} reference cycles, "
                         "at least 2 needed")

    # Line and sinusoid are fitted together, so that a window of a fractional
    # number of reference cycles leaks none of the line into the spur.
    count = np.arange(edges.size, dtype=float)
    relative = edges - edges[0]
    slope, offset = np.polyfit(count, relative, 1)
    if slope * f_ref > 0.25:
        raise ValueError(f"{1 / (slope * f_ref):.2f} output edges a reference "
                         "cycle, at least 4 needed")
    ideal = offset + slope * count
    angle = 2 * math.pi * f_ref * ideal
    basis = np.column_stack([np.ones_like(count), count,
                             np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(basis, relative, rcond=None)[0]

    amplitude = math.hypot(coefficients[2], coefficients[3])
    beta = 2 * math.pi * amplitude / slope
    if beta <= 0:
        raise ValueError("the edges carry no component at f_ref")
    return 20 * math.log10(beta / 2)


# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------

def average_power(t, i_supply, vdd, t_start, t_stop):
    """Mean power delivered by a supply over [t_start, t_stop], in watts.

    i_supply is ngspice's i(Vsource), which is positive into the source's
    positive terminal, so a supply that delivers power has a negative
    current and the result is -vdd * i averaged over time. vdd is a number
    or a waveform on the same time points. Samples are weighted by time,
    so a non-uniform time grid is handled, and the window ends are
    interpolated.
    """
    t, current = _waveform(t, i_supply, "supply current")
    if np.ndim(vdd) == 0:
        voltage = np.full_like(t, _number("vdd", vdd))
    else:
        voltage = _waveform(t, vdd, "vdd")[1]
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    if not t_start < t_stop:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s lies outside "
                         f"the waveform, {t[0]:g} to {t[-1]:g} s")

    power = -voltage * current
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    values = np.concatenate([[np.interp(t_start, t, power)], power[inside],
                             [np.interp(t_stop, t, power)]])
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(energy / (t_stop - t_start))


# ------------------------------------------------------------------------------
# Thermometer code
# ------------------------------------------------------------------------------

def code_changes(t, bit_columns, vdd, settle=25e-12):
    """Changes of a thermometer count as (time, old count, new count).

    The count is the number of bits above vdd/2. A count must hold for
    settle seconds to be taken, so bits that switch a few picoseconds apart
    make one change, and a glitch that returns to the old count makes none.
    The time is where the count first left its old value. The last count is
    taken however short, since nothing follows it.
    """
    t = _series("time", t)
    if np.any(np.diff(t) < 0):
        raise ValueError("time decreases")
    vdd = _number("vdd", vdd)
    settle = _number("settle", settle)
    bits = [_series(f"bit {index}", column, t.size)
            for index, column in enumerate(bit_columns)]
    if not bits:
        raise ValueError("no bit columns")
    for index, column in enumerate(bits):
        if column.size != t.size:
            raise ValueError(f"time has {t.size} points and bit {index} "
                             f"{column.size}")

    count = np.sum(np.vstack(bits) > vdd / 2, axis=0)
    starts = np.concatenate([[0], np.nonzero(np.diff(count))[0] + 1])
    ends = np.append(t[starts[1:]], t[-1])
    stable = ends - t[starts] >= settle
    stable[-1] = True

    changes = []
    held = None
    left = None
    for run, start in enumerate(starts):
        value = int(count[start])
        if held is not None and value != held and left is None:
            left = t[start]
        if not stable[run]:
            continue
        if held is not None and value != held:
            changes.append((float(left), held, value))
        held = value
        left = None
    return changes


def code_steps(t, bit_columns, vdd, settle=25e-12):
    """How many times the thermometer count changed (see code_changes)."""
    return len(code_changes(t, bit_columns, vdd, settle))


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def _alternating_edges(t, v, level):
    rising = crossings(t, v, level, "rise")
    falling = crossings(t, v, level, "fall")
    times = np.concatenate([rising, falling])
    kinds = np.concatenate([np.ones(rising.size), np.zeros(falling.size)])
    order = np.argsort(times, kind="stable")
    return times[order], kinds[order].astype(bool)


def pulse_widths(t, v, level, polarity="high"):
    """Widths of the complete high or low pulses of v about level."""
    if polarity not in ("high", "low"):
        raise ValueError(f"polarity must be 'high' or 'low', not {polarity!r}")
    times, rising = _alternating_edges(t, v, level)
    opens = rising[:-1] if polarity == "high" else ~rising[:-1]
    widths = np.diff(times)[opens]
    if widths.size == 0:
        raise ValueError(f"no complete {polarity} pulse about {level:g}")
    return widths


def pulse_shares(t, v, level, stop_periods=2.0):
    """Each complete pulse as a share of the mean of the two periods around it.

    A pulse between edges e[j] and e[j+1] is held against the periods
    e[j+1] - e[j-1] and e[j+2] - e[j]. A half period longer than
    stop_periods median periods is a stopped clock (standby), and a period
    that holds one is left out of the mean. A pulse with both neighbours
    stopped is held against the median period. Returns the start times of
    the pulses and their shares.
    """
    times, _ = _alternating_edges(t, v, level)
    if times.size < 4:
        raise ValueError(f"{times.size} edges about {level:g}, at least 4 "
                         "needed")
    halves = np.diff(times)
    typical = float(np.median(halves[:-1] + halves[1:]))
    stopped = halves > stop_periods * typical

    starts = []
    shares = []
    for j in range(1, halves.size - 1):
        around = []
        if not stopped[j - 1]:
            around.append(halves[j - 1] + halves[j])
        if not stopped[j + 1]:
            around.append(halves[j] + halves[j + 1])
        reference = np.mean(around) if around else typical
        starts.append(times[j])
        shares.append(halves[j] / reference)
    return np.array(starts), np.array(shares)


def narrowest_pulse(t, v, level, stop_periods=2.0):
    """Smallest share of pulse_shares, as a fraction (0.5 is an ideal clock)."""
    return float(np.min(pulse_shares(t, v, level, stop_periods)[1]))

# ------------------------------------------------------------------------------
# blocks.py: block simulations that the loop model is fitted to
# ------------------------------------------------------------------------------

import os
import re
import sys

import numpy as np

from spice import (BIAS_ENABLE_NODESET, LOOP_STEP_PS, SimulationError, crossings, deck_text,
                   read_table, run_deck, side_by_side)
from start_state import StartStateError, read_op

# ------------------------------------------------------------------------------
# Shared pieces
# ------------------------------------------------------------------------------

INVERTER = """
.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends bench_inv
"""

THERM_GROUPS = ((0, 8), (8, 16), (16, 24), (24, 31))


def therm_nodes(groups=THERM_GROUPS, prefix="tg"):
    """therm[30] down to therm[0], each tied to its group's source."""
    nodes = []
    for bit in range(30, -1, -1):
        group = next(index for index, (low, high) in enumerate(groups) if low <= bit < high)
        nodes.append(f"{prefix}{group}")
    return " ".join(nodes)


def therm_levels(count, vdd):
    """Group voltages for a leg count of 0, 8, 16, 24 or 31."""
    if count not in (0, 8, 16, 24, 31):
        raise ValueError(f"leg count {count} cannot be set by groups")
    return [vdd if count >= high else 0.0 for _, high in THERM_GROUPS]


def band_levels(band, vdd):
    return [vdd * ((band >> bit) & 1) for bit in (3, 2, 1, 0)]


def wrdata(name, vectors):
    return (f"set wr_singlescale\nset wr_vecnames\n"
            f"wrdata {name} {' '.join(vectors)}")


def run_mended_on_stop(corner, decks, mend):
    """Decks given as (name, deck, mended) side by side, and where ngspice
    stops in any of them, every mended deck, which write the same tables.
    The decks run first, so that their figures do not move where they run
    through. One stop mends them all, so that the tables of one fit come
    from decks with the same settings."""
    try:
        side_by_side(*[lambda name=name, deck=deck: run_deck(corner, name, deck)
                       for name, deck, _ in decks])
        return
    except SimulationError as error:
        again = "the deck runs" if len(decks) == 1 else "the decks run"
        print(f"model bench: {error}, so {again} again with {mend}", file=sys.stderr)
    side_by_side(*[lambda name=name, mended=mended: run_deck(corner, name + "_mended", mended)
                   for name, _, mended in decks])


# ------------------------------------------------------------------------------
# Ring against its current
# ------------------------------------------------------------------------------
# The whole oscillator starts from standby at band 4, 16 legs and vctrl at
# vmid, and its current is then stepped by the band and by a current drawn
# out of iprop. The vtop current is the sum of the band switches' currents.
# The last level draws more than the tail's table covers, only to extend the
# ring's curve above the highest current the loop can reach.

RING_LEVELS = ((4, 16, 0.475, 0), (0, 16, 0.475, -100), (0, 16, 0.475, 100),
               (4, 16, 0.475, 100), (8, 16, 0.475, 100), (15, 16, 0.475, 100),
               (15, 16, 0.475, 320))
RING_SETTLE = 0.4e-9
LEG_SETTLE = 3e-9
RING_START = 2.0e-9
RING_ENABLE = 20e-12
RING_SWITCHES = ("npsbase", "npss0", "npss1", "npsu1", "npsu2", "npsu3")

# The fit runs at the loop deck's maximum step, except at tt, where this deck
# stops with "timestep too small" at xbias.enb near 1.06 ns with 6 ps and runs
# through with 5 ps.
RING_STEP_PS = {**LOOP_STEP_PS, "tt": 5.0}

# At ss and -40 C (0.735 V) the deck stops with "timestep too small" at iprop
# near 2.0 ns with 6 ps and runs through with 5 ps.
RING_COLD_STEP_PS = {"ss": 5.0}


def ring_step_ps(corner):
    if corner.temp < 0 and corner.name in RING_COLD_STEP_PS:
        return RING_COLD_STEP_PS[corner.name]
    return RING_STEP_PS.get(corner.name, RING_STEP_PS["default"])


# Where a level holds fewer than three edges after its settle, a second deck
# gives that level this many times the periods of the slow estimate. At the
# cold and high-resistance crossings band 0 with 100 uA drawn runs at 0.7 to
# 0.95 GHz, below the estimate. The first deck stays as it was, so that its
# figures do not move where it measures every level.
RING_STRETCH = 2.5


class ShortLevel(SimulationError):
    """Ring levels that held fewer than three edges after their settle."""

    def __init__(self, message, levels):
        super().__init__(message)
        self.levels = levels


def ring_plan(levels, stretched=()):
    """Start, end and settle of each level: a settle (longer where the legs
    move), then 2.6 periods of a slow estimate of the frequency, which
    rises more slowly with the current above 400 uA."""
    starts, ends, settles = [], [], []
    now = RING_START
    legs_before = levels[0][1]
    for index, (band, legs, _, pull_ua) in enumerate(levels):
        current = (0.37 + 0.145 * band) * (295 + 6 * legs + pull_ua)
        power = 0.55 if current < 400.0 else 0.35
        slow_ghz = 0.7 * 3.0 * (current / 400.0) ** power
        settle = LEG_SETTLE if legs != legs_before else RING_SETTLE
        periods = 2.6 * (RING_STRETCH if index in stretched else 1.0)
        length = settle + periods / (slow_ghz * 1e9)
        starts.append(now)
        ends.append(now + length)
        settles.append(settle)
        now += length
        legs_before = legs
    return starts, ends, settles


def ramped_pwl(times, values, ramp=50e-12):
    points = [f"0 {values[0]:.6g}"]
    for time, before, after in zip(times[1:], values[:-1], values[1:]):
        points.append(f"{(time - ramp)*1e12:.1f}p {before:.6g}")
        points.append(f"{time*1e12:.1f}p {after:.6g}")
    return " ".join(points)


def ring_circuit(corner, starts, levels):
    """The oscillator, its bias and loads, with codes, vctrl and the drawn
    current stepped at starts."""
    vdd = corner.vdd
    sources = []
    for bit, node in zip((3, 2, 1, 0), ("b3", "b2", "b1", "b0")):
        values = [vdd * ((level[0] >> bit) & 1) for level in levels]
        sources.append(f"v{node} {node} 0 pwl({ramped_pwl(starts, values)})")
    for group in range(len(THERM_GROUPS)):
        values = [therm_levels(level[1], vdd)[group] for level in levels]
        sources.append(f"vtg{group} tg{group} 0 pwl({ramped_pwl(starts, values)})")
    values = [level[2] * vdd for level in levels]
    sources.append(f"vctl vctrl 0 pwl({ramped_pwl(starts, values)})")
    values = [level[3] * 1e-6 for level in levels]
    sources.append(f"ipull iprop 0 pwl({ramped_pwl(starts, values)})")
    return f"""
vdd     vdd   0 {{vdd}}
vbias   benable 0 {{vdd}}
xbias   vdd 0 benable nbias pbias bias_cgm
cnb     nbias 0 {{cwire*cfac}}
ven     en    0 pwl(0 0 {RING_ENABLE*1e12 - 10:.0f}p 0 {RING_ENABLE*1e12 + 10:.0f}p {{vdd}})
voen    oen   0 {{vdd}}
vrst    rst   0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.35n 0)
vramp   ramp  0 0
{chr(10).join(sources)}
cip     iprop 0 {{cwire*cfac}}
xvco    vdd 0 en oen b3 b2 b1 b0 {therm_nodes()} ramp 0 benable vctrl iprop pbias rst
+       clki clkq clkdiv2 vco
ccli    clki    0 {{1f*cfac}}
cclq    clkq    0 {{1f*cfac}}
ccld    clkdiv2 0 {{1f*cfac}}
"""


def ring_start_deck(corner, levels=RING_LEVELS):
    starts, _, _ = ring_plan(levels)
    body = f"""
* Operating point of the oscillator deck with 1 Gohm on every node
.options rshunt=1e9
{ring_circuit(corner, starts, levels)}
.control
op
set filetype=ascii
write ring_start.raw
.endc
"""
    return deck_text(corner, "oscillator start point", body, vco=True)


def nodeset_lines(voltages):
    if voltages is None:
        return ""
    lines = ["* Every node starts from the point solved with 1 Gohm, and the point is",
             "* then solved again with 10 Gohm."]
    lines += [f".nodeset v({node})={value:.9g}"
              for node, value in sorted(voltages.items()) if "#" not in node]
    return "\n".join(lines)


def ring_current_deck(corner, start, levels=RING_LEVELS, stretched=(), output="ring_current"):
    starts, ends, _ = ring_plan(levels, stretched)
    switches = " ".join(f"@n.xvco.xtail.{name}[ids]" for name in RING_SWITCHES)
    step = ring_step_ps(corner)
    body = f"""
* Whole oscillator, its current stepped by its codes and proportional input
.options rshunt=1e10 cshunt=1e-17
{ring_circuit(corner, starts, levels)}
{nodeset_lines(start)}

* The loop deck's cshunt and maximum step are kept, so that the fitted ring
* carries the loop's own numerical offset (about +0.2 % in frequency at ss).
.tran 2p {ends[-1]*1e12:.0f}p 0 {step:g}p
.control
save v(en) v(xvco.tapi) v(xvco.vtop) {switches}
run
{wrdata(output + '.txt', ['v(en)', 'v(xvco.tapi)', 'v(xvco.vtop)'] + switches.split())}
.endc
"""
    return deck_text(corner, "oscillator against its current", body, vco=True), starts, ends


def measure_ring_levels(table, starts, ends, settles, vdd):
    """Mean vtop current, frequency and mean vtop over the last two whole
    periods of each level."""
    time = table["time"]
    edges = crossings(time, table["v(xvco.tapi)"], 0.5 * vdd)
    current = sum(np.abs(table[f"@n.xvco.xtail.{name}[ids]"]) for name in RING_SWITCHES)
    counted = [edges[(edges > start + settle) & (edges <= end)]
               for start, end, settle in zip(starts, ends, settles)]
    short = [index for index, inside in enumerate(counted) if len(inside) < 3]
    if short:
        first = short[0]
        raise ShortLevel(f"ring level from {starts[first]*1e9:.2f} ns: "
                         f"{len(counted[first])} edges, 3 needed", short)
    result = []
    for inside in counted:
        first, last = inside[-3], inside[-1]
        window = (time >= first) & (time <= last)
        span = time[window][-1] - time[window][0]
        vtop = np.trapezoid(table["v(xvco.vtop)"][window], time[window]) / span
        mean = np.trapezoid(current[window], time[window]) / span
        result.append((float(mean), 2.0 / (last - first), float(vtop)))
    return result


def measure_restart(table, end, vdd):
    """Time from enable to where a ring running at once at its first level's
    frequency would have given the same last edge of that level, edges
    counted from 1.

    The tap rises once as the hold pattern is set up, before the ring runs,
    so edges are counted from the first rise after the tap's first fall."""
    time = table["time"]
    enable = crossings(time, table["v(en)"], 0.5 * vdd)
    edges = crossings(time, table["v(xvco.tapi)"], 0.5 * vdd)
    falls = crossings(time, table["v(xvco.tapi)"], 0.5 * vdd, rising=False)
    if not len(enable):
        raise SimulationError("ring: no enable edge")
    falls = falls[falls > enable[0]]
    if not len(falls):
        raise SimulationError("ring: the tap never falls after enable")
    edges = edges[(edges > falls[0]) & (edges <= end)]
    if len(edges) < 5:
        raise SimulationError(f"ring: {len(edges)} edges after enable, 5 needed")
    period = (edges[-1] - edges[-3]) / 2
    return float(edges[-1] - len(edges) * period - enable[0])


def ring_current_table(corner, start, stretched, name):
    text, starts, ends = ring_current_deck(corner, start, RING_LEVELS, stretched, name)
    _, _, settles = ring_plan(RING_LEVELS, stretched)
    run_deck(corner, name, text)
    columns = ["time", "v(en)", "v(xvco.tapi)", "v(xvco.vtop)"] + \
        [f"@n.xvco.xtail.{switch}[ids]" for switch in RING_SWITCHES]
    table = read_table(corner.path(name + ".txt"), columns, 100)
    return table, starts, ends, settles


def run_ring_start(corner):
    """Node voltages of the shunted operating point of the oscillator deck."""
    raw = corner.path("ring_start.raw")
    if os.path.exists(raw):
        os.remove(raw)
    run_deck(corner, "ring_start", ring_start_deck(corner))
    try:
        return read_op(raw)
    except StartStateError as error:
        raise SimulationError(f"ring_start: {error}") from None


def run_ring_current(corner):
    # At ss and -40 C Newton, gmin and source stepping all fail from zero with
    # the 10 Gohm shunts. 1 Gohm converges but holds the tail's reference
    # filter about 1 mV low, so that point only starts the deck's own solve.
    try:
        start = None
        table, starts, ends, settles = ring_current_table(corner, start, (), "ring_current")
    except SimulationError as error:
        print(f"model bench: {error}, so the deck starts from its shunted operating point",
              file=sys.stderr)
        start = run_ring_start(corner)
        table, starts, ends, settles = ring_current_table(corner, start, (),
                                                          "ring_current_started")
    try:
        levels = measure_ring_levels(table, starts, ends, settles, corner.vdd)
    except ShortLevel as error:
        print(f"model bench: {error} in the first deck, so the long deck is run",
              file=sys.stderr)
        table, starts, ends, settles = ring_current_table(corner, start, error.levels,
                                                          "ring_current_long")
        levels = measure_ring_levels(table, starts, ends, settles, corner.vdd)
    return {"levels": [{"band": code[0], "legs": code[1], "vctrl": code[2] * corner.vdd,
                        "pull": code[3] * 1e-6, "current": current, "frequency": frequency,
                        "vtop": vtop}
                       for code, (current, frequency, vtop) in zip(RING_LEVELS, levels)],
            "restart": measure_restart(table, ends[0], corner.vdd)}


def fit_ring(levels):
    """Cubic in log(current) for log(frequency) and linear for vtop."""
    current = np.array([level["current"] for level in levels])
    frequency = np.array([level["frequency"] for level in levels])
    vtop = np.array([level["vtop"] for level in levels])
    order = np.argsort(current)
    current, frequency, vtop = current[order], frequency[order], vtop[order]
    if np.any(np.diff(frequency) <= 0):
        raise SimulationError("ring frequency does not rise with its current")
    x = np.log(current / 1e-3)
    coefficients = np.polyfit(x, np.log(frequency / 1e9), 3)
    residual = np.exp(np.polyval(coefficients, x)) * 1e9 / frequency - 1
    return {"log_coefficients": coefficients[::-1].tolist(),
            "current_min": float(current[0]), "current_max": float(current[-1]),
            "fit_error_pct": float(100 * np.max(np.abs(residual))),
            "vtop_current": current.tolist(), "vtop": vtop.tolist(),
            "frequency": frequency.tolist()}


def ring_frequency(ring, current):
    """Ring frequency (Hz) at a vtop current (A), as the model computes it."""
    low, high = ring["current_min"], ring["current_max"]
    coefficients = ring["log_coefficients"]

    def at(value):
        x = np.log(value / 1e-3)
        return sum(c * x ** power for power, c in enumerate(coefficients))

    def slope(value):
        x = np.log(value / 1e-3)
        return sum(power * c * x ** (power - 1) for power, c in enumerate(coefficients) if power)

    current = np.asarray(current, dtype=float)
    clipped = np.clip(current, low, high)
    log_f = at(clipped) + slope(clipped) * (np.log(np.maximum(current, 1e-9)) - np.log(clipped))
    return np.exp(log_f) * 1e9


def ring_vtop(ring, current):
    return float(np.interp(current, ring["vtop_current"], ring["vtop"]))


def ring_current_at(ring, frequency):
    """vtop current (A) at which the fitted ring runs at frequency (Hz)."""
    currents = np.geomspace(ring["current_min"], ring["current_max"], 400)
    frequencies = ring_frequency(ring, currents)
    if np.any(np.diff(frequencies) <= 0):
        raise SimulationError("fitted ring frequency does not rise with its current")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise SimulationError(f"the ring does not reach {frequency/1e9:.3f} GHz within its run")
    return float(np.interp(frequency, frequencies, currents))


def nominal_vtop(ring):
    """vtop (V) that holds the tail's band sweeps and the pumps' tails."""
    return ring_vtop(ring, 400e-6)


def vtop_line(ring, current):
    """Intercept (V) and slope (ohm) of the ring's vtop against its current,
    tangent at current to a parabola through the three nearest levels."""
    currents = np.asarray(ring["vtop_current"], dtype=float)
    vtops = np.asarray(ring["vtop"], dtype=float)
    if currents.size < 3:
        raise SimulationError("ring: fewer than three levels for its vtop line")
    nearest = np.sort(np.argsort(np.abs(currents - current))[:3])
    coefficients = np.polyfit(currents[nearest] / 1e-3, vtops[nearest], 2)
    slope = float(np.polyval(np.polyder(coefficients), current / 1e-3)) / 1e-3
    if slope <= 0:
        raise SimulationError(f"ring vtop falls with its current near {current*1e6:.0f} uA")
    return ring_vtop(ring, current) - slope * current, slope


# ------------------------------------------------------------------------------
# Tail currents
# ------------------------------------------------------------------------------
# In the band sweeps the tail pushes its current into a vtop held by a source,
# at the ring's own vtop for that current. The fine, leg and proportional
# sweeps load vtop as the ring does, by the tangent of the ring's vtop line at
# the operating current: a source at its intercept behind its slope. The
# tail's output conductance takes back about a tenth of every increment, which
# a vtop held still would miss. The diode current at iprop (the sum of every
# input) is read from the diode itself.

TAIL_VTOP_STEP = 0.01

# The last count is the nominal 16, at which the sweeps after it run.
TAIL_LEG_COUNTS = (0, 8, 24, 31, 16)

# Ramp rise, with the edge of the loop deck's controller outputs. The fit
# starts once the switching has settled (about 2 ns) and ends far inside the
# ramp filter's time constant.
RAMP_RISE_AT = 20e-9
RAMP_RISE_EDGE = 30e-12
RAMP_RISE_STEP = 20e-12
RAMP_RISE_STOP = 65e-9
RAMP_FIT_FROM = 5e-9
RAMP_FIT_TO = 40e-9


def tail_deck(corner, vtop_nominal, band_nominal, line):
    vdd = corner.vdd
    vmid = 0.475 * vdd
    vtop_low, vtop_high = 0.2, round(vdd - 0.08, 3)
    sweeps = []

    # band sweeps of vtop
    for band in range(16):
        levels = band_levels(band, vdd)
        for source, level in zip(("vb3", "vb2", "vb1", "vb0"), levels):
            sweeps.append(f"alter @{source}[dc] = {level}")
        sweeps.append(f"dc vvtop {vtop_low} {vtop_high} {TAIL_VTOP_STEP}")
        sweeps.append(wrdata(f"tail_band{band}.txt", ["v(vtop)", "i(vvtop)"]))
        sweeps.append("destroy all")

    # fine input, leg count and proportional input at the nominal band
    for source, level in zip(("vb3", "vb2", "vb1", "vb0"), band_levels(band_nominal, vdd)):
        sweeps.append(f"alter @{source}[dc] = {level}")
    intercept, resistance = line
    sweeps.append(f"alter @vvtop[dc] = {intercept:.5f}")
    sweeps.append(f"alter @rline[resistance] = {resistance:.3f}")
    sweeps.append(f"dc vctl 0 {vdd} 0.005")
    sweeps.append(wrdata("tail_fine.txt", ["v(vctrl)", "i(vvtop)"]))
    sweeps.append("destroy all")
    for count in TAIL_LEG_COUNTS:
        for group, level in enumerate(therm_levels(count, vdd)):
            sweeps.append(f"alter @vtg{group}[dc] = {level}")
        sweeps.append(f"dc vctl {vmid:.5f} {vmid:.5f} 0.01")
        sweeps.append(wrdata(f"tail_legs{count}.txt", ["i(vvtop)"]))
        sweeps.append("destroy all")
    sweeps.append("dc ipull -100u 100u 10u")
    sweeps.append(wrdata("tail_prop.txt", ["i(vvtop)", "v(iprop)"]))
    sweeps.append("destroy all")

    # proportional mirror pole, then the leg ramp filter with ramp high
    sweeps.append("ac dec 20 1e6 1e11")
    sweeps.append(wrdata("tail_prop_ac.txt", ["mag(i(vvtop))"]))
    sweeps.append("destroy all")
    sweeps.append("alter @ipull[acmag] = 0")
    sweeps.append("alter @vtg0[acmag] = 1")
    sweeps.append(f"alter @vramp[dc] = {vdd}")
    sweeps.append("ac dec 20 1e3 1e9")
    sweeps.append(wrdata("tail_ramp_ac.txt", ["mag(i(vvtop))"]))
    sweeps.append("destroy all")

    # ramp rising from low at each leg count, from its own operating point
    sweeps.append("alter @vramp[dc] = 0")
    for count in TAIL_LEG_COUNTS:
        for group, level in enumerate(therm_levels(count, vdd)):
            sweeps.append(f"alter @vtg{group}[dc] = {level}")
        sweeps.append(f"tran {RAMP_RISE_STEP * 1e12:g}p {RAMP_RISE_STOP * 1e9:g}n 0 "
                      f"{RAMP_RISE_STEP * 1e12:g}p")
        sweeps.append(wrdata(f"tail_ramp_rise{count}.txt", ["i(vvtop)"]))
        sweeps.append("destroy all")
    control = "\n".join(sweeps)

    body = f"""
* Tail currents against codes, vtop, vctrl and the proportional input
* At -40 C the operating points of the upper bands need a shunt on every
* node to converge. 10 Gohm keeps the tail's reference filter within 0.4 mV
* of pbias.
.options rshunt=1e10
vdd     vdd   0 {{vdd}}
ven     en    0 {{vdd}}
xbias   vdd 0 en nbias pbias bias_cgm
cnb     nbias 0 {{cwire*cfac}}
vb3     b3    0 0
vb2     b2    0 0
vb1     b1    0 0
vb0     b0    0 0
vtg0    tg0   0 {{vdd}} ac 0
vtg1    tg1   0 {{vdd}}
vtg2    tg2   0 0
vtg3    tg3   0 0
vramp   ramp  rstep 0
vrstep  rstep 0 pwl(0 0 {RAMP_RISE_AT * 1e9:g}n 0 {(RAMP_RISE_AT + RAMP_RISE_EDGE) * 1e9:g}n {{vdd}})
vctl    vctrl 0 {vmid:.5f}
vvtop   vtop  vline {vtop_nominal:.4f}
rline   vline 0 1m
ipull   iprop 0 0 ac 1
cip     iprop 0 {{cwire*cfac}}
xtail   vdd 0 vtop b3 b2 b1 b0 {therm_nodes()} ramp 0 en vctrl iprop pbias en hold holdb ring_tail

.control
op
{control}
.endc
"""
    return deck_text(corner, "tail currents", body)


def corner_pole(frequency, magnitude):
    """Frequency at which magnitude falls 3 dB below its low-frequency value."""
    frequency = np.asarray(frequency)
    magnitude = np.asarray(magnitude)
    reference = magnitude[0]
    if reference <= 0:
        raise SimulationError("no low-frequency response")
    below = np.where(magnitude < reference / np.sqrt(2))[0]
    if len(below) == 0:
        raise SimulationError("response does not fall 3 dB within the sweep")
    k = below[0]
    if k == 0:
        raise SimulationError("response is already 3 dB down at the first point")
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = magnitude[k - 1], magnitude[k]
    target = reference / np.sqrt(2)
    return float(np.exp(x0 + (target - y0) / (y1 - y0) * (x1 - x0)))


PROP_PULL = np.arange(-100e-6, 100.1e-6, 10e-6)


def run_tail(corner, ring, band_nominal, frequency):
    """Tail current in the form I = gain[band] * S(vctrl, legs, pull), with S
    in amperes at the nominal band and the gain 1 there at mid-scale. vtop
    is loaded along the ring's line at the current that gives frequency."""
    vtop_nominal = nominal_vtop(ring)
    line = vtop_line(ring, ring_current_at(ring, frequency))
    run_deck(corner, "tail", tail_deck(corner, vtop_nominal, band_nominal, line))

    legs = {}
    for count in (0, 8, 16, 24, 31):
        table = read_table(corner.path(f"tail_legs{count}.txt"), ["i(vvtop)"], 1)
        legs[count] = float(table["i(vvtop)"][0])
    reference = legs[16]
    if reference <= 0:
        raise SimulationError("tail gives no current at mid-scale")

    # band gains at the ring's own vtop
    bands = []
    for band in range(16):
        table = read_table(corner.path(f"tail_band{band}.txt"), ["v(vtop)", "i(vvtop)"], 10)
        vtop = table["v(vtop)"]
        current = table["i(vvtop)"]
        point = vtop_nominal
        for _ in range(8):
            point = ring_vtop(ring, float(np.interp(point, vtop, current)))
        tail_current = float(np.interp(point, vtop, current))
        bands.append({"band": band, "current": tail_current, "vtop": point,
                      "gain": tail_current / reference})

    fine = read_table(corner.path("tail_fine.txt"), ["v(vctrl)", "i(vvtop)"], 20)
    prop = read_table(corner.path("tail_prop.txt"), ["i(vvtop)", "v(iprop)"], 10)
    if len(prop["i(vvtop)"]) != len(PROP_PULL):
        raise SimulationError(f"tail_prop.txt: {len(prop['i(vvtop)'])} rows, {len(PROP_PULL)} expected")
    prop_ac = read_table(corner.path("tail_prop_ac.txt"), ["frequency", "mag(i(vvtop))"], 20)
    ramp_ac = read_table(corner.path("tail_ramp_ac.txt"), ["frequency", "mag(i(vvtop))"], 20)
    ramp_pole = corner_pole(ramp_ac["frequency"], ramp_ac["mag(i(vvtop))"])
    ramp_rise = {}
    for count in TAIL_LEG_COUNTS:
        rise = read_table(corner.path(f"tail_ramp_rise{count}.txt"), ["time", "i(vvtop)"], 100)
        ramp_rise[count] = ramp_rise_step(rise["time"], rise["i(vvtop)"],
                                          1 / (2 * np.pi * ramp_pole))
    vmid = 0.475 * corner.vdd
    fine_at_mid = float(np.interp(vmid, fine["v(vctrl)"], fine["i(vvtop)"]))
    prop_at_zero = float(np.interp(0.0, PROP_PULL, prop["i(vvtop)"]))
    return {"band_nominal": band_nominal, "vtop_nominal": vtop_nominal,
            "vtop_intercept": line[0], "vtop_resistance": line[1],
            "reference": reference, "bands": bands,
            "fine_vctrl": fine["v(vctrl)"].tolist(),
            "fine_delta": (fine["i(vvtop)"] - fine_at_mid).tolist(),
            "legs": {count: legs[count] - reference for count in legs},
            "prop_pull": PROP_PULL.tolist(),
            "prop_delta": (prop["i(vvtop)"] - prop_at_zero).tolist(),
            "viprop": float(np.interp(0.0, PROP_PULL, prop["v(iprop)"])),
            "prop_pole_hz": corner_pole(prop_ac["frequency"], prop_ac["mag(i(vvtop))"]),
            "ramp_pole_hz": ramp_pole,
            "ramp_rise": ramp_rise}


def ramp_rise_step(time, current, tau, rise=RAMP_RISE_AT, start=RAMP_FIT_FROM,
                   end=RAMP_FIT_TO, spacing=0.1e-9):
    """Step of the tail current when ramp rises (A): the amplitude of a decay
    with the ramp filter's time constant, fitted from start to end after the
    rise, against the mean current over the second half of the time before
    it. Both are read on an even grid, since the simulator's steps crowd at
    the edge."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if tau <= 0:
        raise SimulationError(f"ramp rise: time constant of {tau:.3g} s")
    if time.size < 2 or time[0] > 0.5 * rise or time[-1] < rise + end:
        raise SimulationError("ramp rise: the run does not cover the fit window")
    before = np.arange(0.5 * rise, rise, spacing)
    after = np.arange(rise + start, rise + end, spacing)
    level = float(np.mean(np.interp(before, time, current)))
    decay = np.exp(-(after - rise) / tau)
    offset = np.interp(after, time, current) - level
    return float(np.dot(decay, offset) / np.dot(decay, decay))


def tail_current(tail, band, legs, vctrl, pull):
    """vtop current (A) as the model computes it."""
    counts = sorted(tail["legs"])
    leg_delta = np.interp(legs, counts, [tail["legs"][count] for count in counts])
    fine_delta = np.interp(vctrl, tail["fine_vctrl"], tail["fine_delta"])
    prop_delta = np.interp(pull, tail["prop_pull"], tail["prop_delta"])
    return tail["bands"][band]["gain"] * (tail["reference"] + leg_delta + fine_delta + prop_delta)


# ------------------------------------------------------------------------------
# Pumps
# ------------------------------------------------------------------------------
# Each pump is held in up or in dn. The integral pumps drive a vctrl swept by
# the analysis, and the proportional pumps the iprop node of a real tail.

PUMP_SWEEP_STEP = 0.02

# At ss and -40 C the disabled tail's switch nodes are held by leakage alone,
# and the standby and pump sweeps stop where Newton runs out of iterations.
# 1000 carries them through (500 still stops the standby sweep at 0.31 V at
# 0.735 V). No shunt is set, because 10 Gohm moves the leakage on vctrl from
# -7 pA to -0.46 nA. At tt the limit makes the two decks about 60 s slower,
# so it is set only where the deck stops without it.
PATIENT_NEWTON = ".options itl1=1000 itl2=1000"
# Largest step of a deck run again where it stopped
PATIENT_STEP_PS = 3.0

# The sweep runs a little past both rails, where the pump's current reverses,
# so that the model's vctrl settles at a rail instead of running past it.
PUMP_MARGIN = 0.04


def pumps_deck(corner, vtop_nominal, patient=False):
    vdd = corner.vdd
    passes = []
    for code in range(8):
        for bit, source in ((2, "vc2"), (1, "vc1"), (0, "vc0")):
            passes.append(f"alter @{source}[dc] = {vdd * ((code >> bit) & 1)}")
        passes.append(f"dc vsw {-PUMP_MARGIN} {vdd + PUMP_MARGIN:.3f} {PUMP_SWEEP_STEP}")
        passes.append(wrdata(f"pumps_code{code}.txt",
                             ["v(sw)", "i(vmu)", "i(vmd)", "i(vpu)", "i(vpd)"]))
        passes.append("destroy all")
    control = "\n".join(passes)
    therm = therm_nodes()
    body = f"""
* Pump currents against vctrl and code
{PATIENT_NEWTON if patient else ""}
vdd     vdd   0 {{vdd}}
ven     en    0 {{vdd}}
voff    off   0 0
xbias   vdd 0 en nbias pbias bias_cgm
vc2     c2    0 0
vc1     c1    0 0
vc0     c0    0 0
vtg0    tg0   0 {{vdd}}
vtg1    tg1   0 {{vdd}}
vtg2    tg2   0 0
vtg3    tg3   0 0
vb2     b2    0 {{vdd}}
vsw     sw    0 0

* integral pumps, up and dn
eu      su    0 sw 0 1
vmu     su    cu 0
xu      vdd 0 0 vdd cu en c2 c1 c0 pbias nbias vdd 0 cp_int
ed      sd    0 sw 0 1
vmd     sd    cd 0
xd      0 vdd vdd 0 cd en c2 c1 c0 pbias nbias vdd 0 cp_int

* proportional pumps into real tails
vtopu   topu  0 {vtop_nominal:.4f}
xtu     vdd 0 topu off b2 off off {therm} off 0 en sw tu pbias en hu hbu ring_tail
vpu     tu    ou 0
xpu     vdd 0 0 vdd ou en c2 c1 c0 pbias nbias vdd 0 cp_prop
vtopd   topd  0 {vtop_nominal:.4f}
xtd     vdd 0 topd off b2 off off {therm} off 0 en sw td pbias en hd hbd ring_tail
vpd     td    od 0
xpd     0 vdd vdd 0 od en c2 c1 c0 pbias nbias vdd 0 cp_prop

.control
op
{control}
.endc
"""
    return deck_text(corner, "pump currents", body)


def pump_sweeps(corner, vtop_nominal):
    """vctrl of the sweeps and the DC currents of each code."""
    run_mended_on_stop(corner, [("pumps", pumps_deck(corner, vtop_nominal),
                                 pumps_deck(corner, vtop_nominal, patient=True))],
                       "more Newton iterations")
    columns = ["v(sw)", "i(vmu)", "i(vmd)", "i(vpu)", "i(vpd)"]
    vmid = 0.475 * corner.vdd
    codes = []
    for code in range(8):
        table = read_table(corner.path(f"pumps_code{code}.txt"), columns, 20)
        vctrl = table["v(sw)"]
        up = -table["i(vmu)"]
        down = table["i(vmd)"]
        if np.interp(vmid, vctrl, up) <= 0 or np.interp(vmid, vctrl, down) <= 0:
            raise SimulationError(f"integral pump code {code} gives no current at vmid")
        prop_up = float(np.interp(vmid, vctrl, table["i(vpu)"]))
        prop_down = float(-np.interp(vmid, vctrl, table["i(vpd)"]))
        if prop_up <= 0 or prop_down <= 0:
            raise SimulationError(f"proportional pump code {code} gives no current")
        codes.append({"code": code, "up": up.tolist(), "down": down.tolist(),
                      "prop_up_dc": prop_up, "prop_down_dc": prop_down})
    return vctrl, codes


def run_pumps(corner, vtop_nominal, preset_code):
    (vctrl, codes), detector = side_by_side(
        lambda: pump_sweeps(corner, vtop_nominal),
        lambda: run_detector(corner, vtop_nominal, detector_codes(preset_code)))

    # The proportional pump is its DC current scaled by what a short pulse
    # delivers against it in the detector, and the integral pump carries the
    # charge a compare leaves at zero skew.
    level = detector["vctrl"]
    for entry in detector["codes"]:
        dc = codes[entry["code"]]
        entry["prop_up_ratio"] = entry["proportional"]["up"] / dc["prop_up_dc"]
        entry["prop_down_ratio"] = entry["proportional"]["down"] / dc["prop_down_dc"]
        entry["int_ratio"] = ((entry["integral"]["up"] + entry["integral"]["down"])
                              / (np.interp(level, vctrl, dc["up"]) + np.interp(level, vctrl, dc["down"])))
        entry["idle_charge"] = entry["integral"]["idle"]
    for code in codes:
        number = code["code"]
        code["prop_up"] = code["prop_up_dc"] * in_code(detector["codes"], number, "prop_up_ratio")
        code["prop_down"] = code["prop_down_dc"] * in_code(detector["codes"], number,
                                                           "prop_down_ratio")
        code["idle_charge"] = in_code(detector["codes"], number, "idle_charge")
    return {"vctrl": vctrl.tolist(), "codes": codes, "detector": detector}


# ------------------------------------------------------------------------------
# Detector charge per cycle
# ------------------------------------------------------------------------------
# pll_core with vctrl held by a source, the proportional pump drawing from the
# iprop node of a real tail, the reference through the loop deck's driver and
# divclk from an ideal clock. divclk runs slightly slow, so the feedback edge
# slides past the reference by DETECTOR_SLIDE a cycle and every cycle gives
# the charge into vctrl and out of iprop at one skew. The fit against the
# skew gives the pulse currents and the charge a compare leaves at zero skew
# (the dividers' and the reference's edges, the pumps' switches and the
# comparators' clocking together).

DETECTOR_PERIOD = 2.5e-9
DETECTOR_CYCLES = 8
DETECTOR_SETTLE = 1
DETECTOR_SLIDE = 25e-12
# The first feedback edge comes about 0.82 ns after a reference edge at
# 0.7 ns with divclk starting at 0.5 ns (ss), so the reference starts about
# 90 ps behind it and the measured cycles span -66 to +85 ps at ss and -87 to
# +64 ps at tt.
DETECTOR_DIVCLK_START = 0.5e-9
DETECTOR_REF_START = 1.6165e-9
DETECTOR_WINDOW_LEAD = 0.3e-9
DETECTOR_VCTRL = 0.45
DETECTOR_END_CODES = (0, 7)
DETECTOR_COLUMNS = ["time", "v(ref)", "v(fb)", "i(vmi)", "i(vmp)"]
# Where a code's deck stops, every code runs again with PATIENT_NEWTON and
# PATIENT_STEP_PS. At ff_rc_high the operating point needs the iterations, and
# at ss_cold_high the transient stops at xrdrv.mid with 6 ps.
LOOP_DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "loop.sp")


def detector_codes(preset):
    return sorted(set(DETECTOR_END_CODES) | {preset})


def ref_driver(path=LOOP_DECK):
    """The loop deck's reference driver, as that deck defines it."""
    with open(path) as handle:
        found = re.findall(r"^\.subckt ref_driver\b.*?^\.ends ref_driver\s*$", handle.read(),
                           re.M | re.S)
    if len(found) != 1:
        raise SimulationError(f"{path}: {len(found)} ref_driver definitions, one expected")
    return found[0]


def divclk_pwl(start, stop, vdd):
    # fb is divclk over four, and its period is longer by the slide
    half = (DETECTOR_PERIOD + DETECTOR_SLIDE) / 8
    points, time, level = ["0 0"], start, 0
    while time < stop:
        points.append(f"{time * 1e12:.2f}p {level * vdd:g} {time * 1e12 + 20:.2f}p {(1 - level) * vdd:g}")
        level = 1 - level
        time += half
    return " ".join(points)


def detector_file(code):
    return f"detector_code{code}.txt"


def detector_deck(corner, vtop_nominal, codes, patient=False):
    vdd = corner.vdd
    references = [DETECTOR_REF_START + index * DETECTOR_PERIOD for index in range(DETECTOR_CYCLES)]
    stop = references[-1] + DETECTOR_PERIOD - DETECTOR_WINDOW_LEAD + 50e-12
    step = RING_STEP_PS.get(corner.name, RING_STEP_PS["default"])
    if patient:
        step = min(step, PATIENT_STEP_PS)
    passes = []
    for code in codes:
        for bit, source in ((2, "vc2"), (1, "vc1"), (0, "vc0")):
            passes.append(f"alter @{source}[dc] = {vdd * ((code >> bit) & 1)}")
        passes += ["run", wrdata(detector_file(code), DETECTOR_COLUMNS[1:]), "destroy all"]
    control = "\n".join(passes)
    therm = therm_nodes()
    body = f"""
* Detector charge per cycle
* The operating point does not converge at ff without a shunt on every node.
* 10 Gohm moves the charge of a cycle by less than 0.1 aC at vdd.
.options rshunt=1e10 cshunt=1e-17
{PATIENT_NEWTON if patient else ""}
.include {os.path.join(corner.root, "spice", "pll_core.sp")}
{ref_driver()}
{INVERTER}
vdd   vdd  0 {{vdd}}
ven   en   0 {{vdd}}
voff  off  0 0
vc2   c2   0 0
vc1   c1   0 0
vc0   c0   0 0
vtg0  tg0  0 {{vdd}}
vtg1  tg1  0 {{vdd}}
vtg2  tg2  0 0
vtg3  tg3  0 0
vb2   b2   0 {{vdd}}

* clocks
vrsrc refsrc 0 pwl({clock_pwl(references, vdd, high=0.5 * DETECTOR_PERIOD)})
xrdrv refsrc ref vdd 0 ref_driver
vdsrc dc0  0 pwl({divclk_pwl(DETECTOR_DIVCLK_START, stop, vdd)})
xd1   dc0  dc1 vdd 0 bench_inv
xd2   dc1  divclk vdd 0 bench_inv
vrst  rst  0 pwl(0 {{vdd}} 0.45n {{vdd}} 0.47n 0)

* detector with vctrl held, park open
vhold hold 0 {DETECTOR_VCTRL * vdd:.4f}
vmi   hold vc  0
xcore vdd 0 ref divclk rst en off en c2 c1 c0 vc pp pbias above below inside fb pll_core
cab   above 0 {{cwire*cfac}}
cbe   below 0 {{cwire*cfac}}
cin   inside 0 {{cwire*cfac}}

* real tail on iprop
vtop  top  0 {vtop_nominal:.4f}
xtail vdd 0 top off b2 off off {therm} off 0 en hold ip pbias en hp hbp ring_tail
vmp   ip   pp  0

.tran 1p {stop * 1e12:.0f}p 0 {step:g}p
.control
{control}
.endc
"""
    return deck_text(corner, "detector charge per cycle", body)


def detector_cycles(table, vdd):
    """Skew (fb - ref, s) and the charges into vctrl and out of iprop (C) of
    every reference cycle after the settling ones."""
    time = table["time"]
    references = crossings(time, table["v(ref)"], 0.5 * vdd)
    feedback = crossings(time, table["v(fb)"], 0.5 * vdd)
    if references.size < DETECTOR_CYCLES or feedback.size < DETECTOR_CYCLES:
        raise SimulationError(f"detector: {references.size} reference and {feedback.size} "
                              "feedback edges")
    skews, integral, proportional = [], [], []
    for edge in references[DETECTOR_SETTLE:DETECTOR_CYCLES]:
        start = edge - DETECTOR_WINDOW_LEAD
        inside = (time >= start) & (time <= start + DETECTOR_PERIOD)
        if time[-1] < start + DETECTOR_PERIOD or np.count_nonzero(inside) < 10:
            raise SimulationError(f"detector: the cycle at {edge * 1e9:.2f} ns is cut short")
        skews.append(float(feedback[np.argmin(np.abs(feedback - edge))] - edge))
        # vmi carries the integral pump's output current from vc back to hold
        integral.append(-float(np.trapezoid(table["i(vmi)"][inside], time[inside])))
        proportional.append(float(np.trapezoid(table["i(vmp)"][inside], time[inside])))
    return np.array(skews), np.array(integral), np.array(proportional)


def skew_fit(skews, charges):
    """Charge at zero skew and the up and dn pulse currents, from charge =
    idle + up * max(skew, 0) + down * min(skew, 0)."""
    if np.count_nonzero(skews > 0) < 2 or np.count_nonzero(skews < 0) < 2:
        raise SimulationError(f"detector: skews from {skews.min() * 1e12:.1f} to "
                              f"{skews.max() * 1e12:.1f} ps do not reach both sides of zero")
    basis = np.column_stack([np.ones_like(skews), np.maximum(skews, 0), np.minimum(skews, 0)])
    (idle, up, down), *_ = np.linalg.lstsq(basis, charges, rcond=None)
    return {"idle": float(idle), "up": float(up), "down": float(down)}


def run_detector(corner, vtop_nominal, codes):
    # Each code runs in a deck of its own, side by side. A code's transient
    # starts from its own operating point, so its table is the same as after
    # other codes in one deck.
    decks = [(f"detector_code{code}", detector_deck(corner, vtop_nominal, [code]),
              detector_deck(corner, vtop_nominal, [code], patient=True)) for code in codes]
    run_mended_on_stop(corner, decks, "more Newton iterations and a 3 ps step")
    measured = []
    for code in codes:
        table = read_table(corner.path(detector_file(code)), DETECTOR_COLUMNS, 100)
        skews, integral, proportional = detector_cycles(table, corner.vdd)
        measured.append({"code": code, "skews": skews.tolist(),
                         "integral": skew_fit(skews, integral),
                         "proportional": skew_fit(skews, proportional)})
    return {"vctrl": DETECTOR_VCTRL * corner.vdd, "codes": measured}


def in_code(measured, code, key):
    """A measured figure at any code, linear in code between the measured
    codes around it."""
    codes = [entry["code"] for entry in measured]
    return float(np.interp(code, codes, [entry[key] for entry in measured]))


# ------------------------------------------------------------------------------
# Standby leakage on C_I, park switch and thresholds
# ------------------------------------------------------------------------------
# Every device on vctrl in standby (integral pump off, tail off, both
# comparators, park switch open) sits on one swept node, and a closed park
# switch on another.

def standby_deck(corner, patient=False):
    vdd = corner.vdd
    therm = therm_nodes()
    body = f"""
* Standby leakage on vctrl, park switch and thresholds
* The comparators' clock is held low. With it held high the operating point
* does not converge.
{BIAS_ENABLE_NODESET}
{PATIENT_NEWTON if patient else ""}
vdd     vdd   0 {{vdd}}
ven     en    0 {{vdd}}
voff    off   0 0
xbias   vdd 0 en nbias pbias bias_cgm
xladder vdd 0 vhigh vmid vlow thresholds
vc2     c2    0 0
vc1     c1    0 {{vdd}}
vc0     c0    0 0
vtg0    tg0   0 {{vdd}}
vtg1    tg1   0 {{vdd}}
vtg2    tg2   0 0
vtg3    tg3   0 0
vb2     b2    0 {{vdd}}
vsw     sw    0 0

* standby: every device on vctrl
el      sl    0 sw 0 1
vml     sl    lv 0
xoff    0 vdd 0 vdd lv off c2 c1 c0 pbias nbias vdd 0 cp_int
xts     vdd 0 tops off b2 off off {therm} off 0 en lv ts pbias off hs hbs ring_tail
rtops   tops  0 {{1meg*rfac}}
vclk    clk   0 0
xhigh   lv vhigh clk above vdd 0 comparator
xlow    vlow lv clk below vdd 0 comparator
Nparkn  lv off vmid 0 nmos_lvt l=20n nfin=4
Nparkp  lv vdd vmid vdd pmos_lvt l=20n nfin=4
cw1     lv    0 {{cwire*cfac}}

* park switch closed, against the ladder's vmid
ep      sp    0 sw 0 1
vmp     sp    pv 0
Nclosen pv vdd vmid 0 nmos_lvt l=20n nfin=4
Nclosep pv off vmid vdd pmos_lvt l=20n nfin=4

.control
op
dc vsw 0 {vdd} 0.01
{wrdata('standby.txt', ['v(sw)', 'i(vml)', 'i(vmp)', 'v(vhigh)', 'v(vmid)', 'v(vlow)'])}
.endc
"""
    return deck_text(corner, "standby leakage and park switch", body)


def measure_standby(table):
    vctrl = table["v(sw)"]
    # vml feeds the current that the standby devices draw from vctrl
    leak = -table["i(vml)"]

    # The closed park switch loads the ladder, so the thresholds are read
    # where it carries no current, and its resistance (the ladder's included)
    # from its current 50 mV either side of that point.
    park = table["i(vmp)"]
    if not (park[0] < 0 < park[-1] or park[0] > 0 > park[-1]):
        raise SimulationError("park switch current does not change sign over the sweep")
    order = np.argsort(park)
    vmid = float(np.interp(0.0, park[order], vctrl[order]))
    swing = np.interp(vmid + 0.05, vctrl, park) - np.interp(vmid - 0.05, vctrl, park)
    if swing <= 0:
        raise SimulationError("park switch conducts no current")
    return {"vctrl": vctrl.tolist(), "leak": leak.tolist(),
            "park_resistance": float(0.1 / swing),
            "vhigh": float(np.interp(vmid, vctrl, table["v(vhigh)"])), "vmid": vmid,
            "vlow": float(np.interp(vmid, vctrl, table["v(vlow)"]))}


def run_standby(corner):
    run_mended_on_stop(corner, [("standby", standby_deck(corner),
                                 standby_deck(corner, patient=True))], "more Newton iterations")
    table = read_table(corner.path("standby.txt"),
                       ["v(sw)", "i(vml)", "i(vmp)", "v(vhigh)", "v(vmid)", "v(vlow)"], 20)
    return measure_standby(table)


# ------------------------------------------------------------------------------
# PFD
# ------------------------------------------------------------------------------
# Each cycle has its own skew (feedback minus reference), near zero for the
# reset pulse and on both sides of the lock window's edges. The first cycle
# follows the release of rst and is not measured.

PFD_PERIOD = 1e-9
PFD_SKEWS_PS = (0, -250, -190, -150, -120, -100, -80, -60, -40, 0, 10,
                40, 60, 80, 100, 120, 150, 190, 250)
PFD_REF_START = 0.7e-9


def clock_pwl(rises, vdd, edge=20e-12, high=480e-12):
    points = ["0 0"]
    for rise in rises:
        points += [f"{(rise - edge/2)*1e12:.1f}p 0", f"{(rise + edge/2)*1e12:.1f}p {vdd}",
                   f"{(rise + high - edge/2)*1e12:.1f}p {vdd}", f"{(rise + high + edge/2)*1e12:.1f}p 0"]
    return " ".join(points)


def pfd_deck(corner):
    cycles = len(PFD_SKEWS_PS)
    stop = PFD_REF_START + (cycles + 0.1) * PFD_PERIOD
    ref_rises = [PFD_REF_START + k * PFD_PERIOD for k in range(cycles + 1)]
    fb_rises = [rise + skew * 1e-12 for rise, skew in zip(ref_rises, PFD_SKEWS_PS)]
    vdd = corner.vdd
    body = f"""
* PFD reset pulse and lock window
{INVERTER}
.subckt pump_gates g vmid vdd vss np=20 nn=25
Np vmid g vdd vdd pmos_lvt l=20n nfin={{np}}
Nn vmid g vss vss nmos_lvt l=20n nfin={{nn}}
.ends pump_gates
vdd   vdd  0 {{vdd}}
vmid  vmid 0 {{vdd/2}}
vref  rf0  0 pwl({clock_pwl(ref_rises, vdd)})
vfb   fb0  0 pwl({clock_pwl(fb_rises, vdd)})
vrst  rs0  0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.32n 0)
xr1   rf0  rf1 vdd 0 bench_inv
xr2   rf1  ref vdd 0 bench_inv
xf1   fb0  fb1 vdd 0 bench_inv
xf2   fb1  fb  vdd 0 bench_inv
xs1   rs0  rs1 vdd 0 bench_inv
xs2   rs1  rst vdd 0 bench_inv
xdut  ref fb rst up upb dn dnb inside vdd 0 pfd
xlu   up   vmid vdd 0 pump_gates np=20 nn=25
xlub  upb  vmid vdd 0 pump_gates np=20 nn=25
xld   dn   vmid vdd 0 pump_gates np=25 nn=20
xldb  dnb  vmid vdd 0 pump_gates np=25 nn=20
cw1   ref  0 {{cwire*cfac}}
cw2   fb   0 {{cwire*cfac}}
cw3   up   0 {{cwire*cfac}}
cw4   upb  0 {{cwire*cfac}}
cw5   dn   0 {{cwire*cfac}}
cw6   dnb  0 {{cwire*cfac}}
cw7   inside 0 {{cwire*cfac}}
cin   inside 0 0.5f

* The operating point does not converge with the PFD's floating dynamic
* nodes at ff, so the run starts from zero with rst asserted.
.tran 1p {stop*1e12:.0f}p 0 1p uic
.control
run
{wrdata('pfd.txt', ['v(ref)', 'v(fb)', 'v(up)', 'v(dn)', 'v(inside)'])}
.endc
"""
    return deck_text(corner, "pfd reset pulse and lock window", body)


def measure_pfd(table, vdd):
    time = table["time"]
    half = 0.5 * vdd
    ref = crossings(time, table["v(ref)"], half)
    fb = crossings(time, table["v(fb)"], half)
    up_rise = crossings(time, table["v(up)"], half)
    up_fall = crossings(time, table["v(up)"], half, rising=False)
    down_rise = crossings(time, table["v(dn)"], half)
    down_fall = crossings(time, table["v(dn)"], half, rising=False)
    cycles = len(PFD_SKEWS_PS)
    if len(ref) < cycles or len(fb) < cycles:
        raise SimulationError(f"pfd: {len(ref)} reference and {len(fb)} feedback edges")
    pulses, lead, lag = [], 0.0, 0.0
    for k, edge in enumerate(ref[1:cycles], start=1):
        partner = fb[np.argmin(np.abs(fb - edge))]
        skew = partner - edge
        sample = ref[k + 1] - 30e-12
        inside = np.interp(sample, time, table["v(inside)"]) > half
        if inside and skew < 0:
            lead = max(lead, -skew)
        if inside and skew >= 0:
            lag = max(lag, skew)
        start = min(edge, partner) - 5e-12
        rises_up = up_rise[(up_rise > start) & (up_rise < start + 0.5 * PFD_PERIOD)]
        rises_down = down_rise[(down_rise > start) & (down_rise < start + 0.5 * PFD_PERIOD)]
        if abs(skew) <= 25e-12 and len(rises_up) and len(rises_down):
            up_end = up_fall[up_fall > rises_up[0]]
            down_end = down_fall[down_fall > rises_down[0]]
            if len(up_end) and len(down_end):
                pulses.append(min(up_end[0] - rises_up[0], down_end[0] - rises_down[0]))
    if not pulses:
        raise SimulationError("pfd: no up and dn pulse pair near zero skew")
    if lead == 0.0 or lag == 0.0:
        raise SimulationError("pfd: inside never high on one side of zero skew")
    widest = max(abs(skew) for skew in PFD_SKEWS_PS) * 1e-12
    if max(lead, lag) > widest - 1e-12:
        raise SimulationError("pfd: the window reaches the widest skew of the run")
    return {"reset_pulse": float(np.mean(pulses)), "window_lead": float(lead),
            "window_lag": float(lag)}


def run_pfd(corner):
    run_deck(corner, "pfd", pfd_deck(corner))
    table = read_table(corner.path("pfd.txt"),
                       ["time", "v(ref)", "v(fb)", "v(up)", "v(dn)", "v(inside)"], 100)
    return measure_pfd(table, corner.vdd)


# ------------------------------------------------------------------------------
# Divider chain
# ------------------------------------------------------------------------------
# As in vco and pll_core: div2_tspc, an inverter, then two div2_static.

DIVIDER_INPUT = 4e9
DIVIDER_CYCLES = 21

# At ss and -40 C the operating point fails at the clock inverter (ck1) with
# the divider nodes held by leakage alone. 1 Gohm on every node, as in
# div2_tb, is far slower than any clock period of the run.
DIVIDER_SHUNT = ".options rshunt=1e9"


def divider_deck(corner, shunt=False):
    period = 1 / DIVIDER_INPUT
    stop = 0.4e-9 + DIVIDER_CYCLES * period
    body = f"""
* Divider chain ratio and delay
{INVERTER}
{DIVIDER_SHUNT if shunt else ""}
vdd   vdd  0 {{vdd}}
vclk  ck0  0 pulse(0 {{vdd}} 0 {period*1e12/10:.1f}p {period*1e12/10:.1f}p {period*1e12*0.4:.1f}p {period*1e12:.1f}p)
xc1   ck0  ck1 vdd 0 bench_inv
xc2   ck1  clk vdd 0 bench_inv
vrst  rs0  0 pwl(0 {{vdd}} 0.2n {{vdd}} 0.21n 0)
xr1   rs0  rs1 vdd 0 bench_inv
xr2   rs1  rst vdd 0 bench_inv
xd1   clk  rst divclk divclkq vdd 0 div2_tspc
Ninvn divclkb divclk 0 0 nmos_lvt l=20n nfin=2
Ninvp divclkb divclk vdd vdd pmos_lvt l=20n nfin=3
xd2   divclkb rst div4 div4b vdd 0 div2_static
xd3   div4b rst fb fbb vdd 0 div2_static
cw1   clk  0 {{cwire*cfac}}
cw2   divclk 0 {{cwire*cfac}}
cw3   divclkb 0 {{cwire*cfac}}
cw4   div4 0 {{cwire*cfac}}
cw5   div4b 0 {{cwire*cfac}}
cw6   fb   0 {{cwire*cfac}}
* fb also drives the PFD and the controller's counter
cfb   fb   0 {{0.6f*cfac}}
.tran 1p {stop*1e12:.0f}p 0 1p
.control
run
{wrdata('divider.txt', ['v(clk)', 'v(fb)'])}
.endc
"""
    return deck_text(corner, "divider chain", body)


def measure_divider(table, vdd):
    time = table["time"]
    clock = crossings(time, table["v(clk)"], 0.5 * vdd)
    output = crossings(time, table["v(fb)"], 0.5 * vdd)
    if len(output) < 3:
        raise SimulationError(f"divider: {len(output)} output edges, 3 needed")
    ratios = [int(np.sum((clock > a) & (clock <= b))) for a, b in zip(output[:-1], output[1:])]
    if any(ratio != 8 for ratio in ratios):
        raise SimulationError(f"divider: ratios {ratios}, 8 expected")
    delays = [edge - clock[clock < edge][-1] for edge in output[1:]]
    return {"ratio": 8, "delay": float(np.mean(delays))}


def run_divider(corner):
    run_mended_on_stop(corner, [("divider", divider_deck(corner),
                                 divider_deck(corner, shunt=True))], "1 Gohm on every node")
    table = read_table(corner.path("divider.txt"), ["time", "v(clk)", "v(fb)"], 100)
    return measure_divider(table, corner.vdd)


# ------------------------------------------------------------------------------
# Comparators
# ------------------------------------------------------------------------------
# One decision a reference cycle. The input steps 0.3 ns after each rising
# clock edge, to the next overdrive of the list, and settles through 100 ohm
# and a 2 pF share of the loop capacitor well before the next decision.
#
# The first list places an offset only between -8 and +2 mV. Where a
# comparator decides the same way at every overdrive, a wide list from -8 to
# +8 mV runs in a second deck and both comparators take their figures from
# it. The first deck stays as it was, so that its figures do not move. The
# wide deck loads the bench nets ref1, clk, lh and ll, because without the
# load on the inverter outputs it stops with "timestep too small" at ff.
# The first deck stops that way at ff, -40 C and passives at 1.2, and the
# wide deck is run there as well.

COMPARATOR_PERIOD = 2.5e-9
COMPARATOR_OVERDRIVE_MV = (8, -8, 2, -2, 0.5, -0.5)
COMPARATOR_WIDE_OVERDRIVE_MV = (8, -8, 8, -6.5, 6.5, -5, 5, -3.5, 3.5, -2, 2, -0.5, 0.5)
COMPARATOR_COLUMNS = ["time", "v(clk)", "v(outh)", "v(outl)"]

BENCH_NET_LOADS = """
cwr1  ref1 0 {cwire*cfac}
cwclk clk  0 {cwire*cfac}
cwlh  lh   0 {cwire*cfac}
cwll  ll   0 {cwire*cfac}"""


class OffsetNotPlaced(SimulationError):
    """A comparator decided the same way at every overdrive of a list."""


def comparator_deck(corner, overdrives=COMPARATOR_OVERDRIVE_MV, name="comparator",
                    bench_loads=False):
    vdd = corner.vdd
    first_edge = 0.2e-9 + 0.02e-9
    high_points, low_points = [], []
    for index, overdrive in enumerate(overdrives):
        start = first_edge + (index - 1) * COMPARATOR_PERIOD + 0.3e-9 if index else 0.0
        high = 0.70 * vdd + overdrive * 1e-3
        low = 0.25 * vdd - overdrive * 1e-3
        if index:
            high_points.append(f"{start*1e12:.1f}p {previous_high:.5f}")
            low_points.append(f"{start*1e12:.1f}p {previous_low:.5f}")
        high_points.append(f"{(start*1e12 + 20 if index else 0):.1f}p {high:.5f}")
        low_points.append(f"{(start*1e12 + 20 if index else 0):.1f}p {low:.5f}")
        previous_high, previous_low = high, low
    stop = first_edge + len(overdrives) * COMPARATOR_PERIOD
    half = COMPARATOR_PERIOD / 2
    loads = BENCH_NET_LOADS if bench_loads else ""
    body = f"""
* Comparator offsets and decision delay
vdd   vdd  0 {{vdd}}
xth   vdd 0 vhigh vmid vlow thresholds
vref  ref0 0 pulse(0 {{vdd}} 0.2n 20p 20p {half*1e12 - 20:.1f}p {COMPARATOR_PERIOD*1e12:.1f}p)
Nd1p  ref1 ref0 vdd vdd pmos_lvt l=20n nfin=2
Nd1n  ref1 ref0 0   0   nmos_lvt l=20n nfin=2
Nd2p  clk  ref1 vdd vdd pmos_lvt l=20n nfin=4
Nd2n  clk  ref1 0   0   nmos_lvt l=20n nfin=4
vrh   rh 0 pwl({' '.join(high_points)})
rrh   rh vch {{100*rfac}}
cch   vch 0 {{2p*cfac}}
vrl   rl 0 pwl({' '.join(low_points)})
rrl   rl vcl {{100*rfac}}
ccl   vcl 0 {{2p*cfac}}
xhigh vch vhigh clk outh vdd 0 comparator
xlow  vlow vcl  clk outl vdd 0 comparator
Nlh   lh outh vdd vdd pmos_lvt l=20n nfin=2
Nln   lh outh 0   0   nmos_lvt l=20n nfin=2
Nll   ll outl vdd vdd pmos_lvt l=20n nfin=2
Nlm   ll outl 0   0   nmos_lvt l=20n nfin=2{loads}

* The comparators need tight charge and current tolerances at ff
.options chgtol=1e-16 abstol=1e-13
.tran 2p {stop*1e12:.0f}p
.control
run
{wrdata(name + '.txt', COMPARATOR_COLUMNS[1:])}
.endc
"""
    return deck_text(corner, "comparator offsets and decision delay", body)


def offset_from_decisions(overdrives, decisions, who="comparator", unit=""):
    """Offset (same unit as overdrives) from one decision per overdrive: the
    comparator says 1 where the overdrive exceeds its offset. A comparator
    that decides the same way at every overdrive raises OffsetNotPlaced."""
    ones = [d for d, decision in zip(overdrives, decisions) if decision]
    zeros = [d for d, decision in zip(overdrives, decisions) if not decision]
    if not ones or not zeros:
        said = 1 if ones else 0
        raise OffsetNotPlaced(f"{who} never decided both ways ({said} at every overdrive "
                              f"from {min(overdrives):g} to {max(overdrives):g}{unit})")
    low, high = max(zeros), min(ones)
    if low >= high:
        raise SimulationError(f"{who} decisions are not monotonic ({low} then {high})")
    return 0.5 * (low + high), 0.5 * (high - low)


def measure_comparator(table, vdd, overdrives=COMPARATOR_OVERDRIVE_MV):
    time = table["time"]
    clock = crossings(time, table["v(clk)"], 0.5 * vdd)
    needed = len(overdrives)
    if len(clock) < needed:
        raise SimulationError(f"comparator: {len(clock)} clock edges, {needed} needed")
    result = {}
    for name, column in (("high", "v(outh)"), ("low", "v(outl)")):
        # the decision at clock edge k is on the overdrive set after edge k-1,
        # and the first edge decides on the start-up state
        decisions = []
        for index in range(1, needed):
            sample = clock[index] + 0.9 * COMPARATOR_PERIOD
            decisions.append(np.interp(sample, time, table[column]) > 0.5 * vdd)
        offset, resolution = offset_from_decisions(overdrives[1:], decisions, f"comparator {name}", " mV")
        rises = crossings(time, table[column], 0.5 * vdd)
        after = rises[rises > clock[1]]
        if not len(after):
            raise SimulationError(f"comparator {name}: no decision edge")
        edge = clock[clock < after[0]][-1]
        result[name] = {"offset": offset * 1e-3, "resolution": resolution * 1e-3,
                        "delay": float(after[0] - edge)}
    return result


def run_comparator(corner):
    """Offsets, resolutions and decision delays of both comparators, from
    the first deck, or from the wide deck where the first stops or cannot
    place an offset."""
    try:
        run_deck(corner, "comparator", comparator_deck(corner))
    except SimulationError as error:
        print(f"model bench: {error}, so the wide deck is run", file=sys.stderr)
    else:
        table = read_table(corner.path("comparator.txt"), COMPARATOR_COLUMNS, 100)
        try:
            return measure_comparator(table, corner.vdd)
        except OffsetNotPlaced as error:
            print(f"model bench: {error} in the first deck, so the wide deck is run",
                  file=sys.stderr)
    name = "comparator_wide"
    run_deck(corner, name, comparator_deck(corner, COMPARATOR_WIDE_OVERDRIVE_MV, name,
                                           bench_loads=True))
    table = read_table(corner.path(name + ".txt"), COMPARATOR_COLUMNS, 100)
    try:
        result = measure_comparator(table, corner.vdd, COMPARATOR_WIDE_OVERDRIVE_MV)
    except OffsetNotPlaced as error:
        raise OffsetNotPlaced(f"{error} in the wide deck, so its offset lies outside "
                              f"the -8 to +8 mV that the fit can place") from None
    result["deck"] = name
    return result


# ------------------------------------------------------------------------------
# Bias start
# ------------------------------------------------------------------------------

BIAS_STOP = 1.2e-6


def bias_deck(corner):
    body = f"""
* Bias start from discharged nodes
vdd   vdd  0 {{vdd}}
vprob vddu 0 {{vdd}}
ven   en   0 pwl(0 0 20p 0 40p {{vdd}})
x1    vdd 0 en nbias pbias bias_cgm
vpd   pd   0 {{vdd/2}}
vnd   nd   0 {{vdd/2}}
Nup   pd   pbias vddu vddu pmos_lvt l=40n nfin=2
Nun   nd   nbias 0    0    nmos_lvt l=40n nfin=2
vld   ld   0 {{vdd/2}}
Nlp   ld   pbias vddu vddu pmos_lvt l=40n nfin=128
Nln   ld   nbias 0    0    nmos_lvt l=40n nfin=24
.ic v(x1.enb)=0 v(x1.pg)=0 v(x1.ng)=0 v(x1.s1)=0 v(x1.nr)=0 v(x1.sx)=0
+   v(x1.nbd)=0 v(x1.pbd)=0 v(nbias)=0 v(pbias)=0
.tran 0.1n {BIAS_STOP*1e9:.0f}n 0 0.1n
.control
run
{wrdata('bias.txt', ['v(en)', 'i(vpd)', 'i(vnd)'])}
.endc
"""
    return deck_text(corner, "bias start", body)


def measure_bias(table, vdd):
    time = table["time"]
    enable = crossings(time, table["v(en)"], 0.5 * vdd)
    if not len(enable):
        raise SimulationError("bias: no enable edge")
    late = time > 0.9 * time[-1]
    settled = True
    outside = np.zeros_like(time, dtype=bool)
    for column in ("i(vpd)", "i(vnd)"):
        final = table[column][-1]
        if abs(final) < 1e-7:
            raise SimulationError(f"bias: {column} ends at {final:.3g} A, the bias did not start")
        settled &= np.all(np.abs(table[column][late] - final) < 0.02 * abs(final))
        outside |= np.abs(table[column] - final) > 0.1 * abs(final)
    if not settled:
        raise SimulationError("bias: still moving at the end of the run")
    return {"start": float(time[outside][-1] - enable[0]),
            "current": float(abs(table["i(vpd)"][-1]))}


def run_bias(corner):
    run_deck(corner, "bias", bias_deck(corner))
    table = read_table(corner.path("bias.txt"), ["time", "v(en)", "i(vpd)", "i(vnd)"], 100)
    return measure_bias(table, corner.vdd)

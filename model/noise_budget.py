#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_budget.py: random jitter estimate from device noise
# ------------------------------------------------------------------------------
"""Integrated jitter of the locked loop, estimated from device noise.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the phase noise here is an estimate: timing sensitivities from
charge kicks in a transient, device noise from .noise at bias points of the
cycle, and the loop's transfer functions from the gains given.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from noise import decks, isf, loop, spice  # noqa: E402
from noise.spice import SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Band and thermometer nearest 3.2 GHz, from the ring bench at each corner
CODES = {"tt": (4, 19), "ss": (7, 20), "ff": (4, 9)}

# Kicks: ring output p1 and the starved supply vtop
KICK_CHARGE = {"p1": 0.3e-15, "vtop": 1.0e-15}
KICK_SPACING = {"p1": 2.0, "vtop": 3.5}
KICK_SETTLE = {"p1": 1.0, "vtop": 2.0}
KICK_FOLD = {"p1": 1.0, "vtop": 0.125}
KICK_ORDER = ["p1", "p1", "vtop"] * 6 + ["p1", "p1"]
KICK_WIDTH = decks.KICK_WIDTH
# The ring's period still moves by 0.5% at 3 ns at ss, so the kicks start later.
KICK_START = 5e-9
# The free run reaches this many cycles past KICK_START.
FREE_CYCLES = 12
# As scheduled the p1 kicks leave at most 0.11 of a cycle empty. Beyond 0.25 the
# interpolated p1 curve is not trusted, so the budget stops.
KICK_GAP_LIMIT = 0.25
BIAS_POINTS = 16

# Best figure of merit of a CMOS inverter ring at 300 K (Abidi, JSSC 2006)
RING_BOUND = -165.2

NOISE_SWEEP = (1e3, 1e9, 1)
SPECTRUM_SWEEP = (1e3, 1e10, 10)
FLICKER_AT = 1e3
WHITE_AT = 1e9

# Edge paths: (source, shaping, run, event direction, [(instance, node)])
# Each path ends at the edge that the next block or the output uses.
PATHS = [
    ("converters", "output", "ring", True,
     [("xconvi", "s1a"), ("xconvi", "s2a"), ("xconvi", "outb"), ("xconvi", "out")]),
    ("converters", "input", "ring", True,
     [("xconvi", "s1b"), ("xconvi", "s2b"), ("xconvi", "tap")]),
    ("divider", "input", "ring", False,
     [("xdivi", "n2"), ("xdivi", "st3"), ("xdivi", "q")]),
    ("divider", "input", "clock", True,
     [("", "divclkb"), ("xdiv4", "clkb"), ("xdiv4", "s1"), ("xdiv4", "q"),
      ("xdiv4", "qb"), ("xdiv8", "clkb"), ("xdiv8", "s1"), ("xdiv8", "q")]),
    ("pfd", "input", "clock", True,
     [("xpfd", "yu"), ("xpfd", "tu"), ("xpfd", "up")]),
    ("pfd", "input", "clock", True,
     [("xpfd", "yd"), ("xpfd", "td"), ("xpfd", "dn")]),
]

SOURCES = ["ring", "tail", "bias", "integral pump", "proportional pump",
           "divider", "pfd", "converters"]


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--header", required=True, help="corner header deck")
    parser.add_argument("--netlist", required=True, help="cell netlists")
    parser.add_argument("--kp", type=float, required=True, help="K_P (Hz)")
    parser.add_argument("--ki", type=float, help="K_I (Hz/s)")
    parser.add_argument("--kvv", type=float, help="K_VV (Hz/V), with --ii and --ci in place of --ki")
    parser.add_argument("--ii", type=float, help="I_I (A)")
    parser.add_argument("--ci", type=float, help="C_I (F)")
    parser.add_argument("--n", type=float, required=True, help="feedback division")
    parser.add_argument("--fout", type=float, required=True, help="output frequency (Hz)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", ""))
    parser.add_argument("--band", type=int)
    parser.add_argument("--therm", type=int)
    parser.add_argument("--pump", type=int, default=2, help="pump code")
    parser.add_argument("--low", type=float, default=100e3)
    parser.add_argument("--high", type=float, default=200e6)
    parser.add_argument("--power", type=float, help="loop power (mW), for the jitter figure of merit")
    parser.add_argument("--plot", help="PNG of L(f) by source")
    args = parser.parse_args(argv)
    if args.ki is None:
        if None in (args.kvv, args.ii, args.ci):
            parser.error("give --ki, or --kvv, --ii and --ci")
        args.ki = args.kvv * args.ii / args.ci
    if args.band is None or args.therm is None:
        if args.corner not in CODES:
            parser.error("give --band and --therm, or a corner of tt, ss or ff")
        band, therm = CODES[args.corner]
        args.band = band if args.band is None else args.band
        args.therm = therm if args.therm is None else args.therm
    for name in ("header", "netlist"):
        path = Path(getattr(args, name)).resolve()
        if not path.is_file():
            parser.error(f"missing {name} file {path}")
        setattr(args, name, str(path))
    return args


def supply(header):
    match = re.search(r"\bvdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not match:
        raise SimulationError(f"{header}: no vdd parameter")
    return float(match.group(1))


def temperature(header):
    match = re.search(r"(?im)^\s*\.temp\s+([0-9.eE+-]+)", Path(header).read_text())
    if not match:
        raise SimulationError(f"{header}: no .temp line")
    return float(match.group(1))


def instance(body, name):
    """Cell and port-to-net map of one instance line of a hand-written level."""
    for line in body:
        words = line.split()
        if words[0].lower() == name.lower():
            return words[-1], words[1:-1]
    raise SimulationError(f"no instance {name}")


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

def wave(vectors, node, prefix=""):
    key = f"v({prefix}.{node})" if prefix else f"v({node})"
    if key not in vectors:
        raise SimulationError(f"no waveform {key}")
    return vectors[key]


def at(vectors, key, time):
    return float(np.interp(time, vectors["time"], vectors[key]))


def last_crossing(time, signal, before, rising=None):
    """Last mid-swing crossing before a time: (time, slope, swing)."""
    level = 0.5 * (signal.max() + signal.min())
    found = []
    if rising in (None, True):
        found += list(isf.crossings(time, signal - level, True))
    if rising in (None, False):
        found += list(isf.crossings(time, signal - level, False))
    found = [t for t in found if t <= before]
    if not found:
        raise SimulationError("no crossing found on an edge path")
    crossing = max(found)
    index = np.searchsorted(time, crossing)
    slope = (signal[index] - signal[index - 1]) / (time[index] - time[index - 1])
    return crossing, abs(slope), signal.max() - signal.min()


# ------------------------------------------------------------------------------
# Noise readout
# ------------------------------------------------------------------------------

def device_noise(vectors):
    """{device: (flicker coefficient A^2, white A^2/Hz)} from a noise raw file."""
    f = vectors["frequency"]
    low = int(np.argmin(abs(np.log(f / FLICKER_AT))))
    high = int(np.argmin(abs(np.log(f / WHITE_AT))))
    out = {}
    for key, value in vectors.items():
        flicker = vectors.get(key + "_1overf")
        if not key.startswith("onoise_") or flicker is None:
            continue
        out[key[len("onoise_"):]] = (float(flicker[low] ** 2 * f[low]),
                                     float(max(value[high] ** 2 - flicker[high] ** 2, 0.0)))
    if not out:
        raise SimulationError("noise output holds no device contributions")
    return out


def spectrum(vectors, chosen, f):
    """Summed PSD (A^2/Hz) of the chosen devices at offsets f, and at WHITE_AT."""
    grid = vectors["frequency"]
    if grid[0] > f[0] * 1.001 or grid[-1] < WHITE_AT * 0.999:
        raise SimulationError("noise sweep does not cover the offsets")
    total = np.zeros_like(grid)
    found = False
    for key, value in vectors.items():
        if key.startswith("onoise_") and key + "_1overf" in vectors and chosen(key[7:]):
            total += value ** 2
            found = True
    if not found or np.any(total <= 0):
        raise SimulationError("no device noise in the chosen group")
    log_total = np.log(total)
    density = np.exp(np.interp(np.log(f), np.log(grid), log_total))
    white = float(np.exp(np.interp(np.log(WHITE_AT), np.log(grid), log_total)))
    return density, white


def op_current(vectors, index):
    key = f"i(vhold{index})"
    if key not in vectors:
        raise SimulationError(f"operating point has no {key}")
    return float(vectors[key][0])


# ------------------------------------------------------------------------------
# Ring and kicks
# ------------------------------------------------------------------------------

def ring_body(vco_body):
    return [line for line in vco_body
            if line.split()[0].lower() not in ("xdiv2", "xdivq", "xdiv4")]


def rising_edges(vectors, begin):
    """Rising crossings of the differential p1 and n1 after a time."""
    difference = wave(vectors, "p1") - wave(vectors, "n1")
    rising = isf.crossings(vectors["time"], difference, True)
    return rising[rising > begin]


def measured_period(vectors, start):
    """Median period from start on, and the first rising edge after start."""
    rising = rising_edges(vectors, start)
    if rising.size < 4:
        raise SimulationError(f"ring has {rising.size} rising edges after "
                              f"{start * 1e9:g} ns, too few for its period")
    return float(np.median(np.diff(rising))), float(rising[0])


def free_run(args, folder, vco_body, period_estimate):
    """The kick run's circuit without kicks, to time the kicks from the ring's own period."""
    stop = KICK_START + FREE_CYCLES * period_estimate
    text = decks.ring_transient(
        args.header, args.netlist, ring_body(vco_body), args.band, args.therm, stop,
        saves=["p1", "n1"], raw="free.raw", max_step=2e-12)
    spice.run(folder, "free.sp", text, expect=["free.raw"])
    return measured_period(spice.read_raw(Path(folder) / "free.raw"), KICK_START)


def ring_run(args, folder, vco_body, period, first_edge):
    kicks = isf.schedule(KICK_ORDER, first_edge, period, KICK_SPACING, KICK_FOLD)
    stop = kicks[-1][1] + 3.2 * period
    body = ring_body(vco_body)
    saves = decks.RING_NODES + ["vtop", "hold", "holdb", "tapi", "clki", "clkdiv2",
                                "divib", "oen", "rst", "vdd", "vss"]
    subckts = spice.read_subckts(Path(args.netlist).read_text())
    for name in ("xconvi", "xdivi"):
        cell, _ = instance(vco_body, name)
        ports = subckts[cell][0]
        saves += [f"{name}.{node}" for node in spice.cell_nodes(subckts, cell)
                  if node not in ports]
    text = decks.ring_transient(
        args.header, args.netlist, body, args.band, args.therm, stop,
        kicks=[(node, time, KICK_CHARGE[node]) for node, time in kicks],
        saves=saves, raw="ring.raw", max_step=2e-12)
    spice.run(folder, "ring.sp", text, expect=["ring.raw"])
    return spice.read_raw(Path(folder) / "ring.raw"), kicks


def sensitivities(vectors, kicks, start=KICK_START, charge=KICK_CHARGE, settle=KICK_SETTLE,
                  lead=1.2e-9):
    """Shift per unit charge of every kick, from the differential p1 and n1 crossings."""
    time = vectors["time"]
    difference = wave(vectors, "p1") - wave(vectors, "n1")
    rising = isf.crossings(time, difference, True)
    falling = isf.crossings(time, difference, False)
    begin = start - lead
    edges = sorted([(t, True) for t in rising if t > begin] +
                   [(t, False) for t in falling if t > begin])
    period = float(np.median(np.diff(rising[rising > begin])))
    waits = [settle[node] * period for node, _ in kicks]
    shifts, period, residual = isf.fit_shifts(edges, [t for _, t in kicks], waits,
                                              KICK_WIDTH, 3 * period)
    centres = [t + KICK_WIDTH / 2 for _, t in kicks]
    kick_phase = isf.phases(centres, rising, period)
    samples = {}
    for (node, _), phase, shift in zip(kicks, kick_phase, shifts):
        samples.setdefault(node, []).append((phase, shift / charge[node]))
    for node, points in samples.items():
        samples[node] = np.array(points)
    clean = rising[(rising > begin) & (rising < start - period)]
    if clean.size == 0:
        raise SimulationError("no clean cycle before the first kick")
    return samples, period, residual, float(clean[-1])


def node_lags(vectors, reference, period):
    """Delay of each ring output behind p1, in cycles."""
    time = vectors["time"]
    window = (time > reference - 2 * period) & (time < reference + 2 * period)
    lags = {}
    p1 = wave(vectors, "p1")[window]
    level = 0.5 * (p1.max() + p1.min())
    start = isf.crossings(time[window], p1 - level, True)
    start = start[np.argmin(abs(start - reference))]
    for node in decks.RING_NODES:
        signal = wave(vectors, node)[window]
        edges = isf.crossings(time[window], signal - level, True)
        lags[node] = float(((edges - start) / period % 1.0)[0])
    return lags


def ring_sensitivity(samples, lags, phase):
    """Timing sensitivity (s/C) of every ring node at the given phases."""
    points = samples["p1"]
    out = {}
    for node in decks.RING_NODES:
        out[node] = isf.periodic_interp(phase - lags[node], points[:, 0], points[:, 1])
    vtop = samples["vtop"]
    out["vtop"] = isf.periodic_interp(phase, vtop[:, 0], vtop[:, 1], KICK_FOLD["vtop"])
    return out


# ------------------------------------------------------------------------------
# Ring device noise at bias points
# ------------------------------------------------------------------------------

STAGES = [("n4", "p4", "p1", "n1"), ("p1", "n1", "p2", "n2"),
          ("p2", "n2", "p3", "n3"), ("p3", "n3", "p4", "n4")]


def terminals(line):
    """Nets between which a device's noise current flows: drain and source, or both ends."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "n":
        return words[1], words[3]
    if kind == "r":
        return words[1], words[2]
    return None


def held_rate(header, netlist, folder, name, cell, placements, voltages, sensitivity,
              outputs, f):
    """Timing-rate PSD (1/Hz) of copies of a cell, each held at the bias points.

    placements gives the nets of every copy in port order, voltages the
    voltage of every net at each bias point, and sensitivity the timing
    sensitivity (s/C) of a net at each point (zero where absent). The
    holding currents of the nets in outputs carry the noise out, so every
    device must have exactly one terminal on them. Returns the whole rate and
    the white rate of each device of the cell, summed over its copies.
    """
    subckts = spice.read_subckts(Path(netlist).read_text())
    if cell not in subckts:
        raise SimulationError(f"cell {cell} is not in the netlist")
    ports, body = subckts[cell]
    count = len(voltages)
    held, lines, output = {}, [], []
    for point, level in enumerate(voltages):
        tag = f"b{point}_"
        for net, volts in level.items():
            held[tag + net] = volts
        for copy, nets in enumerate(placements, start=1):
            lines.append(f"xs{point}_{copy} " + " ".join(tag + net for net in nets) + f" {cell}")
        output += [(tag + net, 1.0) for net in outputs]
    text = decks.held_noise(header, netlist, f"{cell} held at bias points",
                            lines, held, output, name, NOISE_SWEEP)
    spice.run(folder, f"{name}.sp", text, expect=[f"{name}_noise.raw"])
    noise = device_noise(spice.read_raw(Path(folder) / f"{name}_noise.raw"))

    zero = np.zeros(count)
    devices = {}
    for point in range(count):
        for copy, nets in enumerate(placements, start=1):
            mapping = dict(zip(ports, nets))
            for line in body:
                if line.split()[0][0].lower() == "x":
                    raise SimulationError(f"{cell} holds an instance, and only a flat cell "
                                          f"is held")
                ends = terminals(line)
                if ends is None:
                    continue
                device = line.split()[0].lower()
                key = f"{device[0]}.xs{point}_{copy}.{device}"
                if key not in noise:
                    raise SimulationError(f"no noise for {key}")
                start, end = mapping[ends[0]], mapping[ends[1]]
                if (start in outputs) == (end in outputs):
                    raise SimulationError(f"{cell} {device} has no single terminal on "
                                          f"{', '.join(outputs)}, so its noise is not seen")
                gain = sensitivity.get(end, zero)[point] - sensitivity.get(start, zero)[point]
                entry = devices.setdefault((copy, device), ([], [], []))
                entry[0].append(gain)
                entry[1].append(noise[key][0])
                entry[2].append(noise[key][1])
    rate = np.zeros_like(f)
    white = {}
    for (_, device), (gain, flicker, density) in devices.items():
        rate += loop.cyclostationary(gain, flicker, density, f)
        part = float(loop.cyclostationary(gain, np.zeros(count), density, [1.0])[0])
        white[device] = white.get(device, 0.0) + part
    return rate, white


STAGES = [("n4", "p4", "p1", "n1"), ("p1", "n1", "p2", "n2"),
          ("p2", "n2", "p3", "n3"), ("p3", "n3", "p4", "n4")]


def ring_noise(args, folder, vectors, reference, period, sensitivity_at, f):
    phase = np.arange(BIAS_POINTS) / BIAS_POINTS
    voltages = []
    for point in range(BIAS_POINTS):
        time = reference + phase[point] * period
        level = {node: at(vectors, f"v({node})", time)
                 for node in decks.RING_NODES + ["vtop", "hold", "holdb"]}
        level["vss"] = 0.0
        voltages.append(level)
    placements = [list(nodes) + ["vtop", "vss", "hold", "holdb"] for nodes in STAGES]
    return held_rate(args.header, args.netlist, folder, "ringnoise", "ring_stage", placements,
                     voltages, sensitivity_at(phase), ["vtop", "vss"], f)


# ------------------------------------------------------------------------------
# Tail, bias and pumps
# ------------------------------------------------------------------------------

TAIL_PORTS = (["vdd", "vss", "vtop"] + [f"band[{bit}]" for bit in range(3, -1, -1)]
              + [f"therm[{leg}]" for leg in range(30, -1, -1)]
              + ["ramp", "fast", "ref_en", "vctrl", "iprop", "pbias", "en", "hold", "holdb"])


def tail_noise(args, folder, vdd, vtop, f):
    ports = spice.read_subckts(Path(args.netlist).read_text())["ring_tail"][0]
    if ports != TAIL_PORTS:
        raise SimulationError("ring_tail ports are not those of the tail interface")
    lines = decks.codes(args.band, args.therm) + [
        "xbias vdd vss benable nbias pbias bias_cgm",
        "cnb nbias vss {cwire*cfac}",
        "xtail " + " ".join(TAIL_PORTS) + " ring_tail",
        "* At ff and -40 C Newton needs the bias cell's enable inverter started",
        "* at its logic level.",
        ".nodeset v(xbias.enb)=0",
    ]
    # Locked state: bypass of the reference filter open, reference enabled
    held = {"vdd": vdd, "vss": 0.0, "benable": vdd, "en": vdd, "ramp": vdd,
            "fast": 0.0, "ref_en": vdd, "vctrl": 0.475 * vdd, "vtop": vtop}
    text = decks.held_noise(args.header, args.netlist, "tail and bias at vtop",
                            lines, held, [("vtop", 1.0)], "tailnoise", SPECTRUM_SWEEP)
    spice.run(folder, "tailnoise.sp", text, expect=["tailnoise_noise.raw", "tailnoise_op.raw"])
    vectors = spice.read_raw(Path(folder) / "tailnoise_noise.raw")
    op = spice.read_raw(Path(folder) / "tailnoise_op.raw")
    groups = {"bias": spectrum(vectors, lambda name: ".xbias." in name, f),
              "tail": spectrum(vectors, lambda name: ".xbias." not in name, f)}
    return groups, float(op["v(iprop)"][0]), abs(op_current(op, list(held).index("vtop")))


def pump_noise(args, folder, vdd, iprop, f):
    bits = [(args.pump >> bit) & 1 for bit in (2, 1, 0)]
    code = " ".join("vdd" if bit else "vss" for bit in bits)
    lines = []
    held = {"vdd": vdd, "vss": 0.0, "on": vdd, "off": 0.0}
    output = []
    for cell, node, volts in (("cp_int", "vctrl", 0.475 * vdd), ("cp_prop", "iprop", iprop)):
        for case, (up, dn) in (("both", ("on", "on")), ("up", ("on", "off"))):
            tag = f"{cell}_{case}_"
            upb, dnb = ("off" if up == "on" else "on"), ("off" if dn == "on" else "on")
            lines += [f"xb{tag} vdd vss on {tag}nbias {tag}pbias bias_cgm",
                      f".nodeset v(xb{tag}.enb)=0",
                      f"x{tag} {up} {upb} {dn} {dnb} {tag}{node} on {code} "
                      f"{tag}pbias {tag}nbias vdd vss {cell}"]
            held[tag + node] = volts
        output.append((f"{cell}_both_{node}", 1.0))
    text = decks.held_noise(args.header, args.netlist, "pumps at lock", lines, held,
                            output, "pumpnoise", SPECTRUM_SWEEP)
    spice.run(folder, "pumpnoise.sp", text, expect=["pumpnoise_op.raw", "pumpnoise_noise.raw"])
    vectors = spice.read_raw(Path(folder) / "pumpnoise_noise.raw")
    op = spice.read_raw(Path(folder) / "pumpnoise_op.raw")
    names = list(held)
    out = {}
    for cell, node in (("cp_int", "vctrl"), ("cp_prop", "iprop")):
        density, white = spectrum(vectors, lambda name: f"{cell}_both_" in name, f)
        current = abs(op_current(op, names.index(f"{cell}_up_{node}")))
        if current < 1e-7:
            raise SimulationError(f"{cell} delivers no current with up on")
        out[cell] = (density, white, current)
    return out


# ------------------------------------------------------------------------------
# Divider and detector transient
# ------------------------------------------------------------------------------

def clock_run(args, folder, period):
    core = spice.read_subckts((ROOT / "spice" / "pll_core.sp").read_text())["pll_core"][1]
    inverter = [line for line in core if line.split()[0].lower().startswith("ndivinv")]
    if len(inverter) != 2:
        raise SimulationError("pll_core has no divider inverter")
    half = period
    lines = decks.preamble("dividers and detector at lock", args.header, args.netlist) + [
        "* The PFD's dynamic nodes float in the operating point, which fails at",
        "* -40 C without a shunt on every node.",
        ".options rshunt=1e9",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vrst rst 0 pwl(0 {vdd} 0.2n {vdd} 0.22n 0)",
        f"vclk drive 0 pulse(0 {{vdd}} 0.1n 8p 8p {half - 8e-12:.6e} {2 * half:.6e})",
        "* Real edges into the divider, as from the first divider",
        "rclk drive src 1k",
        "Nsi1p srcb src vdd vdd pmos_lvt l=20n nfin=2",
        "Nsi1n srcb src vss vss nmos_lvt l=20n nfin=2",
        "Nsi2p divclk srcb vdd vdd pmos_lvt l=20n nfin=2",
        "Nsi2n divclk srcb vss vss nmos_lvt l=20n nfin=2",
    ] + inverter + [
        "xdiv4 divclkb rst div4 div4b vdd vss div2_static",
        "xdiv8 div4b rst fb fbb vdd vss div2_static",
        "* Reference from the feedback through two inverters, so the loop is at lock",
        "Nri1p fbi fb vdd vdd pmos_lvt l=20n nfin=2",
        "Nri1n fbi fb vss vss nmos_lvt l=20n nfin=2",
        "Nri2p ref fbi vdd vdd pmos_lvt l=20n nfin=2",
        "Nri2n ref fbi vss vss nmos_lvt l=20n nfin=2",
        "xpfd ref fb rst up upb dn dnb inside vdd vss pfd",
        "* Switch gates of both pumps on the detector outputs, as inverters",
    ]
    for node, (pmos, nmos) in (("up", (20, 25)), ("upb", (20, 25)),
                               ("dn", (25, 20)), ("dnb", (25, 20))):
        lines += [f"Nload{node}p {node}x {node} vdd vdd pmos_lvt l=20n nfin={pmos}",
                  f"Nload{node}n {node}x {node} vss vss nmos_lvt l=20n nfin={nmos}"]
    for node in ("src", "srcb", "divclk", "divclkb", "div4", "div4b", "fbb", "up", "upb", "dn",
                 "dnb", "fbi", "ref"):
        lines.append(f"cw{node} {node} vss {{cwire*cfac}}")
    subckts = spice.read_subckts(Path(args.netlist).read_text())
    saves = ["divclk", "divclkb", "div4", "div4b", "fb", "fbb", "ref", "up", "upb", "dn", "dnb",
             "inside", "vdd", "vss", "rst"]
    for name, cell in (("xdiv4", "div2_static"), ("xdiv8", "div2_static"), ("xpfd", "pfd")):
        ports = subckts[cell][0]
        saves += [f"{name}.{node}" for node in spice.cell_nodes(subckts, cell) if node not in ports]
    vectors = " ".join(f"v({node})" for node in saves)
    stop = 0.22e-9 + 12 * 2 * half + 0.3e-9
    lines += [".control", "set noaskquit", "set filetype=ascii", f"save {vectors}",
              f"tran 1p {stop:g} 0 2p", f"write clock.raw {vectors}", ".endc", ".end"]
    spice.run(folder, "clock.sp", "\n".join(lines) + "\n", expect=["clock.raw"])
    return spice.read_raw(Path(folder) / "clock.raw"), inverter


def pulse_duty(vectors, fref):
    time = vectors["time"]
    widths = []
    for node in ("up", "dn"):
        signal = wave(vectors, node)
        level = 0.5 * (signal.max() + signal.min())
        rises = isf.crossings(time, signal - level, True)
        falls = isf.crossings(time, signal - level, False)
        rises = rises[rises > time[-1] - 2 / fref]
        if rises.size == 0:
            raise SimulationError(f"no {node} pulse at lock")
        after = falls[falls > rises[-1]]
        if after.size == 0:
            raise SimulationError(f"{node} pulse does not end")
        widths.append(after[0] - rises[-1])
    return float(np.mean(widths)) * fref, widths


# ------------------------------------------------------------------------------
# Edge jitter of the clock path
# ------------------------------------------------------------------------------

def net_key(subckts, cells, name, local):
    """Waveform name of a cell node: the net on a port, else the internal node."""
    if not name:
        return f"v({local})"
    cell, nets = cells[name]
    ports = subckts[cell][0]
    if local in ports:
        return f"v({nets[ports.index(local)]})"
    return f"v({name}.{local})"


def path_crossings(subckts, runs, cells, path, rising):
    """Crossing of every node on a path, walking back from the last edge."""
    run_name = path[0]
    vectors = runs[run_name]
    time = vectors["time"]
    steps = path[1]
    out = []
    before = time[-1]
    for position, (name, node) in enumerate(reversed(steps)):
        key = net_key(subckts, cells, name, node)
        if key not in vectors:
            raise SimulationError(f"no waveform {key}")
        signal = vectors[key]
        direction = rising if position == 0 else None
        crossing, slope, swing = last_crossing(time, signal, before, direction)
        out.append((name, node, crossing, slope, swing))
        before = crossing
    return list(reversed(out))


def edge_noise(args, folder, runs, cells):
    """Per path: white edge jitter (s rms) and flicker timing coefficient (s^2)."""
    subckts = spice.read_subckts(Path(args.netlist).read_text())
    held, lines, output, where = {}, [], [], []
    for index, (source, shaping, run_name, rising, steps) in enumerate(PATHS):
        vectors = runs[run_name]
        for step, (name, node, crossing, slope, swing) in enumerate(
                path_crossings(subckts, runs, cells, (run_name, steps), rising)):
            tag = f"c{index}_{step}_"
            if name:
                cell = cells[name][0]
                body = spice.flatten(subckts, cell, tag)
                for local in spice.cell_nodes(subckts, cell):
                    key = net_key(subckts, cells, name, local)
                    held[tag + local] = 0.0 if key == "v(0)" else at(vectors, key, crossing)
            else:
                body = []
                for line in cells[""]:
                    words = line.split()
                    words[0] = words[0][0] + tag + words[0][1:]
                    words[1:5] = [tag + word for word in words[1:5]]
                    body.append(" ".join(words))
                    for word in line.split()[1:5]:
                        held[tag + word] = at(vectors, f"v({word})", crossing)
            lines += body
            output.append((tag + node, 1.0))
            where.append((index, tag, tag + node, swing / 2 / slope))
    text = decks.held_noise(args.header, args.netlist, "clock path edges held at crossings",
                            lines, held, output, "edgenoise", NOISE_SWEEP)
    spice.run(folder, "edgenoise.sp", text, expect=["edgenoise_noise.raw", "edgenoise_op.raw"])
    noise = device_noise(spice.read_raw(Path(folder) / "edgenoise_noise.raw"))
    op = spice.read_raw(Path(folder) / "edgenoise_op.raw")
    names = list(held)
    result = [[0.0, 0.0] for _ in PATHS]
    for index, tag, node, window in where:
        own = [value for name, value in noise.items() if name[1:].startswith(tag)]
        if not own:
            raise SimulationError(f"no device noise at {node}")
        flicker = sum(value[0] for value in own)
        white = sum(value[1] for value in own)
        current = abs(op_current(op, names.index(node)))
        if current < 1e-7:
            raise SimulationError(f"no drive current at {node}")
        result[index][0] += white * window / (2 * current ** 2)
        result[index][1] += flicker * (window / current) ** 2
    return [(math.sqrt(white), flicker) for white, flicker in result]


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def budget(args):
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = supply(args.header)
    fref = args.fout / args.n
    f = np.logspace(4, 9, 101)
    vco_body = spice.read_subckts((ROOT / "spice" / "vco.sp").read_text())["vco"][1]
    cells = {name: instance(vco_body, name) for name in ("xconvi", "xdivi")}

    # Ring period without kicks
    free_period, first_edge = free_run(args, folder, vco_body, 1 / args.fout)
    if abs(1 / (free_period * args.fout) - 1) > 0.08:
        raise SimulationError(f"ring runs at {1e-9 / free_period:.3f} GHz, more than 8% "
                              f"from {args.fout / 1e9:.3f} GHz: set --band and --therm")

    # Ring sensitivities
    ring_vectors, kicks = ring_run(args, folder, vco_body, free_period, first_edge)
    samples, period, residual, reference = sensitivities(ring_vectors, kicks)
    f_ring = 1 / period
    gap = isf.largest_gap(samples["p1"][:, 0])
    if gap > KICK_GAP_LIMIT:
        raise SimulationError(f"p1 kicks leave {gap:.3f} of the cycle empty, "
                              f"more than {KICK_GAP_LIMIT}")
    lags = node_lags(ring_vectors, reference, period)
    vtop = at(ring_vectors, "v(vtop)", reference)

    def sensitivity_at(phase):
        return ring_sensitivity(samples, lags, phase)

    # Device noise
    ring_rate, ring_devices = ring_noise(args, folder, ring_vectors, reference, period,
                                         sensitivity_at, f)
    ring_white = sum(ring_devices.values())
    rate = {"ring": ring_rate}
    groups, iprop, ring_current = tail_noise(args, folder, vdd, vtop, f)
    vtop_sensitivity = sensitivity_at(np.arange(64) / 64)["vtop"]
    for name in ("tail", "bias"):
        rate[name] = loop.stationary(vtop_sensitivity, *groups[name])
    pumps = pump_noise(args, folder, vdd, iprop, f)

    clock_vectors, inverter = clock_run(args, folder, period)
    duty, widths = pulse_duty(clock_vectors, fref)
    cells.update({"xdiv4": ("div2_static", ["divclkb", "rst", "div4", "div4b", "vdd", "vss"]),
                  "xdiv8": ("div2_static", ["div4b", "rst", "fb", "fbb", "vdd", "vss"]),
                  "xpfd": ("pfd", ["ref", "fb", "rst", "up", "upb", "dn", "dnb", "inside",
                                   "vdd", "vss"]),
                  "": inverter})
    edges = edge_noise(args, folder, {"ring": ring_vectors, "clock": clock_vectors}, cells)

    # Timing PSDs, then the loop
    shape = loop.shaping(f, args.kp, args.ki, args.n)
    timing = {name: loop.free_running_timing(value, f) * shape["oscillator"]
              for name, value in rate.items()}
    for name, cell, path in (("integral pump", "cp_int", "integral"),
                             ("proportional pump", "cp_prop", "proportional")):
        density, white, current = pumps[cell]
        timing[name] = loop.gated(density, white, duty) / (current * fref) ** 2 * shape[path]
    for (source, shaping, _, _, _), (sigma, flicker) in zip(PATHS, edges):
        rate_of_edges = args.fout if shaping == "output" else fref
        part = loop.edge_timing(sigma, rate_of_edges, flicker, f) * shape[shaping]
        timing[source] = timing.get(source, 0) + part
    ssb = {name: loop.phase_noise(timing[name], args.fout) for name in SOURCES}
    ssb["total"] = sum(ssb[name] for name in SOURCES)
    contributions = {name: loop.jitter(f, ssb[name], args.fout, args.low, args.high)
                     for name in list(SOURCES) + ["total"]}

    ring_power = ring_current * vtop
    details = {
        "K_P (MHz)": args.kp / 1e6,
        "K_I (Hz/s)": args.ki,
        "C_I (pF)": args.ci * 1e12 if args.ci else "not given",
        "ring frequency (GHz)": f_ring / 1e9,
        "free-running ring frequency (GHz)": 1e-9 / free_period,
        "largest gap between p1 kicks (cycles)": gap,
        "band, thermometer": f"{args.band}, {args.therm}",
        "kick fit residual (fs)": residual * 1e15,
        "vtop (V)": vtop,
        "mean vtop sensitivity (s/C)": float(np.mean(vtop_sensitivity)),
        "mean p1 sensitivity (s/C)": float(np.mean(samples["p1"][:, 1])),
        "ring current from the tail (uA)": ring_current * 1e6,
        "ring power into vtop (mW)": ring_power * 1e3,
        "ring white timing rate (1/Hz)": ring_white,
        "ring L(1 MHz) on its 1/f^2 line (dBc/Hz)":
            10 * math.log10(ring_line(ring_white, args.fout, 1e6)),
        "ring figure of merit (dB)": ring_fom(ring_white, ring_power),
        "ring figure of merit at the supply (dB)": ring_fom(ring_white, ring_current * vdd),
        "oscillator figure of merit with tail and bias at the supply (dB)":
            ring_fom(ring_white + rate["tail"][-1] + rate["bias"][-1], ring_current * vdd),
        "inverter ring bound at the corner temperature (dB)":
            RING_BOUND + 10 * math.log10((temperature(args.header) + 273.15) / 300),
        "pump pulse widths (ps)": ", ".join(f"{w * 1e12:.1f}" for w in widths),
        "integral pump current (uA)": pumps["cp_int"][2] * 1e6,
        "proportional pump current (uA)": pumps["cp_prop"][2] * 1e6,
    }
    for (source, shaping, run_name, _, steps), (sigma, _) in zip(PATHS, edges):
        edge = f"{steps[-1][0]}.{steps[-1][1]}".strip(".")
        details[f"{source} edge {edge} white jitter (fs)"] = sigma * 1e15
    write_tables(folder, f, ssb, samples, details)
    return contributions, ssb, f, details


def ring_line(white, fout, offset):
    """L(offset) of a white timing rate, free running."""
    return float(loop.phase_noise(loop.free_running_timing(white, [offset]), fout)[0])


def ring_fom(white, power):
    """Oscillator figure of merit, L(df) (df/f0)^2 P / 1 mW in dB, of a white timing rate."""
    return 10 * math.log10(white / 2 * power / 1e-3)


def jitter_fom(jitter, power_mw):
    return 10 * math.log10(jitter ** 2 * power_mw)


def write_tables(folder, f, ssb, samples, details):
    names = list(SOURCES) + ["total"]
    with open(folder / "phase_noise.dat", "w") as handle:
        handle.write("# L(f) in dBc/Hz by source; offset in Hz\n")
        handle.write("offset_hz " + " ".join(name.replace(" ", "_") for name in names) + "\n")
        for index, offset in enumerate(f):
            values = " ".join(f"{10 * math.log10(ssb[name][index]):.2f}" for name in names)
            handle.write(f"{offset:.4e} {values}\n")
    with open(folder / "sensitivity.dat", "w") as handle:
        handle.write("# node phase_cycles sensitivity_s_per_c\n")
        for node, points in samples.items():
            for phase, value in sorted(points.tolist()):
                handle.write(f"{node} {phase:.4f} {value:.5e}\n")
    with open(folder / "details.txt", "w") as handle:
        for key, value in details.items():
            handle.write(f"{key}: {value}\n")


def plot(path, f, ssb, contributions, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name in list(SOURCES) + ["total"]:
        style = {"color": "black", "linewidth": 2} if name == "total" else {"linewidth": 1}
        label = f"{name} ({contributions[name] * 1e12:.2f} ps)"
        axes.semilogx(f, 10 * np.log10(ssb[name]), label=label, **style)
    axes.axvspan(100e3, 200e6, color="0.93", zorder=0)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-190, -80)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    args = arguments(argv)
    try:
        contributions, ssb, f, details = budget(args)
    except (SimulationError, ValueError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        return 1
    natural, damping, bandwidth = loop.loop_figures(args.kp, args.ki, args.n)
    print(f"loop: f_n {natural / 1e6:.2f} MHz, damping {damping:.2f}, "
          f"bandwidth {bandwidth / 1e6:.2f} MHz")
    for key, value in details.items():
        shown = f"{value:.4g}" if isinstance(value, float) else value
        print(f"detail {key}: {shown}")
    for name in SOURCES:
        print(f"source {name}: {contributions[name] * 1e12:.3f} ps rms")
    print(f"jitter_ps = {contributions['total'] * 1e12:.4f}")
    print(f"ring_fom_db = {details['ring figure of merit (dB)']:.2f}")
    print(f"oscillator_fom_db = "
          f"{details['oscillator figure of merit with tail and bias at the supply (dB)']:.2f}")
    if args.power:
        print(f"jitter_fom_db = {jitter_fom(contributions['total'], args.power):.2f}")
    else:
        print("detail jitter figure of merit: no loop power given (--power)")
    if args.plot:
        corner = args.corner or "given corner"
        title = (f"Phase noise by source, {corner}, {args.fout / 1e9:g} GHz, schematic netlists "
                 f"(noise_budget.py)\nestimate from simulated sensitivities and device noise")
        plot(args.plot, f, ssb, contributions, title)
    return 0


if __name__ == "__main__":
    sys.exit(main())

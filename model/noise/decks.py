# ------------------------------------------------------------------------------
# decks.py: transient and noise decks of the noise budget
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

import wire_load  # noqa: E402

RING_NODES = ["p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4"]
KICK_WIDTH = 4e-12


def preamble(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", wire_load.default_line(header)]


def codes(band, therm, supply="{vdd}"):
    lines = []
    for bit in range(4):
        level = supply if (band >> bit) & 1 else "0"
        lines.append(f"vband{bit} band[{bit}] 0 {level}")
    for leg in range(31):
        level = supply if leg < therm else "0"
        lines.append(f"vtherm{leg} therm[{leg}] 0 {level}")
    return lines


# ------------------------------------------------------------------------------
# Ring transient with charge kicks
# ------------------------------------------------------------------------------

def ring_transient(header, netlist, vco_body, band, therm, stop, kicks=(),
                   saves=(), raw="ring.raw", max_step=1e-12, extra=()):
    """vco at top level with its bias and output loads, kicked by charge pulses.

    kicks is a list of (node, time, charge); each kick is a 4 ps triangle of
    current into the node. fast and ref_en hold the tail in its locked state.
    """
    lines = preamble("ring transient with charge kicks", header, netlist)
    lines += [
        "",
        "* Ring bench conditions",
        "* A shunt on every node lets the operating point converge at -40 C. 10 Gohm",
        "* keeps the tail's reference filter (10 Mohm) within 0.4 mV of pbias.",
        ".options rshunt=1e10",
        "vground  vss      0 0",
        "vsupply  vdd      0 {vdd}",
        "vbiasen  benable  0 {vdd}",
        "ven      en       0 pwl(0 0 20p {vdd})",
        "voen     oen      0 {vdd}",
        "vrst     rst      0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)",
        "vramp    ramp     0 0",
        "vfast    fast     0 0",
        "vrefen   ref_en   0 {vdd}",
        "vctl     vset     0 {0.475*vdd}",
        "rctl     vset     vctrl 2k",
        "cctl     vctrl    0 50f",
        "xbias    vdd 0 benable nbias pbias bias_cgm",
        "cnb      nbias    0 {cwire*cfac}",
    ]
    lines += codes(band, therm)
    lines += ["", "* Oscillator, flattened so that its nodes can be kicked"]
    lines += vco_body
    lines += [
        "",
        "* Next-stage loads",
        "xloadi clki    vdd 0 ring_load",
        "xloadq clkq    vdd 0 ring_load",
        "xloadd clkdiv2 vdd 0 ring_load",
        ".subckt ring_load in vdd vss",
        "nlp out in vdd vdd pmos_lvt l=20n nfin=2",
        "nln out in vss vss nmos_lvt l=20n nfin=2",
        "cw  out vss {cwire*cfac}",
        ".ends ring_load",
    ]

    lines += kick_sources(kicks)
    lines += list(extra)
    lines += transient_control(saves, raw, stop, max_step)
    return "\n".join(lines) + "\n"


def kick_sources(kicks, width=KICK_WIDTH):
    """One PWL current source a node, a triangle of the given charge at every kick."""
    by_node = {}
    for node, time, charge in kicks:
        by_node.setdefault(node, []).append((time, charge))
    lines = ["", "* Charge kicks"] if by_node else []
    for index, (node, pulses) in enumerate(sorted(by_node.items())):
        points = ["0 0"]
        for time, charge in sorted(pulses):
            peak = 2 * charge / width
            points += [f"{time:.6e} 0", f"{time + width / 2:.6e} {peak:.6e}",
                       f"{time + width:.6e} 0"]
        lines.append(f"ikick{index} 0 {node} pwl(" + " ".join(points) + ")")
    return lines


def transient_control(saves, raw, stop, max_step):
    vectors = " ".join(f"v({name})" for name in saves)
    return [
        "",
        ".control",
        "set noaskquit",
        "set filetype=ascii",
        f"save {vectors}",
        f"tran {max_step / 2:g} {stop:g} 0 {max_step:g}",
        f"write {raw} {vectors}",
        ".endc",
        ".end",
    ]


def kicked_transient(title, header, netlist, body, stop, kicks, saves, raw, max_step):
    """Any circuit body kicked by charge pulses, for a test with a known answer."""
    lines = preamble(title, header, netlist) + [""] + list(body)
    lines += kick_sources(kicks)
    lines += transient_control(saves, raw, stop, max_step)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Held-node noise decks
# ------------------------------------------------------------------------------

def held_noise(header, netlist, title, body, held, output, raw, frequencies):
    """Noise of the currents into held nodes.

    held maps node to voltage, and output lists (node, weight) terms. The
    output is the weighted sum of the currents that the circuit sends into
    those nodes' holding sources, so copies of a circuit held at different
    bias points can share one analysis and be told apart by device name.
    """
    lines = preamble(title, header, netlist) + [
        "* KLU breaks .noise, so the sparse solver is forced.",
        ".options sparse", ""] + list(body)
    lines.append("")
    lines.append("* Held nodes")
    names = {}
    for index, (node, volts) in enumerate(held.items()):
        names[node] = f"vhold{index}"
        lines.append(f"vhold{index} {node} 0 dc {volts:.6g} ac 0")
    lines.append("* Current sum, noiseless")
    total = " + ".join(f"({weight:.6g})*i({names[node]})" for node, weight in output)
    lines.append(f"bsum sum 0 v = -({total})")
    first = names[next(iter(held))]
    start, stop, per_decade = frequencies
    lines += [".control", "set noaskquit", "set filetype=ascii", "op",
              f"write {raw}_op.raw all",
              f"alter {first} ac = 1",
              f"noise v(sum) {first} dec {per_decade} {start:g} {stop:g} 1",
              "setplot previous",
              f"write {raw}_noise.raw all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"

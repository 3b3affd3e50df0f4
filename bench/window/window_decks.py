# ------------------------------------------------------------------------------
# window_decks.py: comparator and oscillator decks of the window bench
# ------------------------------------------------------------------------------

import numpy as np

from spice import (BIAS_ENABLE_NODESET, SimulationError, crossings, deck_text, read_table,
                   run_deck, run_deck_or_klu)

import window_trips as trips

PERIOD = 2.5e-9
FIRST_EDGE = 0.1e-9
DECISION_READ = 2.0e-9
INPUT_SAMPLE = 0.3e-9
OUTPUT_SAMPLE = 2.4e-9
GRID = 50e-12
FIRST_STEP = 8e-3
DECISIONS = 6
HIGH_TAP = 0.70
LOW_TAP = 0.25


# ------------------------------------------------------------------------------
# Comparators
# ------------------------------------------------------------------------------
# Every copy is one window: its own ladder, a high and a low comparator with
# their own offsets, a logic input on each output, and the reference through
# two inverters. The high comparator's vctrl and the low comparator's vctrl
# are separate nodes, so that both can be searched at once. Each is held on
# the loop capacitor through 20 ohm, which settles a step within 0.5 ns and
# leaves the plate kick as small as on C_I alone.
#
# The trip of each comparator is found by successive approximation, one
# decision a reference cycle. The operating point is taken with the
# reference low, so the comparators start zeroed and the first edge already
# decides. Every node holds its operating point until that edge, so it comes
# after 0.1 ns. Each decision is read 2 ns after its edge, which leaves a
# decision near the trip time to resolve, and the next level is applied
# then, while both comparators are zeroing.

def edge_time(cycle):
    return FIRST_EDGE + PERIOD * np.asarray(cycle)


def search_control(copies, vdd):
    """Control lines that steer every comparator's input by its decisions."""
    lines = []
    for copy in copies:
        for side in ("h", "l"):
            lines.append(f"let x{side}{copy['tag']} = 0")
    for cycle in range(DECISIONS - 1):
        step = FIRST_STEP / 2 ** cycle
        now = edge_time(cycle) + DECISION_READ
        lines += ["", f"* decision {cycle + 1}"]
        if cycle:
            lines += ["delete all", f"stop when time gt {now:.6e}", "resume"]
        lines += ["let tnow = time[length(time)-1]", "let tnext = tnow + 100e-12"]
        for copy in copies:
            tag = copy["tag"]
            for side, tap, sign in (("h", HIGH_TAP, 1), ("l", LOW_TAP, -1)):
                name = f"x{side}{tag}"
                lines += [f"let before = {tap * vdd:.6f} + {sign}*{name}",
                          f"if v(o{side}{tag})[length(time)-1] gt {0.5 * vdd:.4f}",
                          f"  let {name} = {name} - {step:.6g}",
                          "else",
                          f"  let {name} = {name} + {step:.6g}",
                          "end",
                          f"let after = {tap * vdd:.6f} + {sign}*{name}",
                          f"alter @vs{side}{tag}[pwl] = [ 0 $&before $&tnow $&before $&tnext $&after 1 $&after ]"]
    return lines


def comparator_deck(corner, subckts, copies, shunt=False):
    """copies: dicts with tag and the names of the high and low subckts."""
    vdd = corner.vdd
    stop = edge_time(DECISIONS - 1) + OUTPUT_SAMPLE + GRID
    lines = ["* Reference, 400 MHz",
             f"vref ref0 0 pulse(0 {{vdd}} {FIRST_EDGE*1e9:.2f}n 20p 20p 1.23n 2.5n)",
             "vsup vdd 0 {vdd}", ""]
    saves = []
    for copy in copies:
        tag = copy["tag"]
        lines += [
            f"* Window {tag}",
            f"Nd1p{tag} r1{tag} ref0 vdd vdd pmos_lvt l=20n nfin=2",
            f"Nd1n{tag} r1{tag} ref0 0 0 nmos_lvt l=20n nfin=2",
            f"Nd2p{tag} ck{tag} r1{tag} vdd vdd pmos_lvt l=20n nfin=4",
            f"Nd2n{tag} ck{tag} r1{tag} 0 0 nmos_lvt l=20n nfin=4",
            f"xth{tag} vdd 0 vh{tag} vm{tag} vl{tag} thresholds",
            f"vsh{tag} sh{tag} 0 pwl(0 {HIGH_TAP * vdd:.6f} 1 {HIGH_TAP * vdd:.6f})",
            f"rsh{tag} sh{tag} ch{tag} {{20*rfac}}",
            f"cch{tag} ch{tag} 0 {{2.5p*cfac}}",
            f"vsl{tag} sl{tag} 0 pwl(0 {LOW_TAP * vdd:.6f} 1 {LOW_TAP * vdd:.6f})",
            f"rsl{tag} sl{tag} cl{tag} {{20*rfac}}",
            f"ccl{tag} cl{tag} 0 {{2.5p*cfac}}",
            f"xh{tag} ch{tag} vh{tag} ck{tag} oh{tag} vdd 0 {copy['high']}",
            f"xl{tag} vl{tag} cl{tag} ck{tag} ol{tag} vdd 0 {copy['low']}",
            f"Nlhp{tag} lh{tag} oh{tag} vdd vdd pmos_lvt l=20n nfin=2",
            f"Nlhn{tag} lh{tag} oh{tag} 0 0 nmos_lvt l=20n nfin=2",
            f"Nllp{tag} ll{tag} ol{tag} vdd vdd pmos_lvt l=20n nfin=2",
            f"Nlln{tag} ll{tag} ol{tag} 0 0 nmos_lvt l=20n nfin=2",
            f"cw1{tag} r1{tag} 0 {{cwire*cfac}}",
            f"cw2{tag} ck{tag} 0 {{cwire*cfac}}",
            f"cw3{tag} oh{tag} 0 {{cwire*cfac}}",
            f"cw4{tag} ol{tag} 0 {{cwire*cfac}}",
            f"cw5{tag} vh{tag} 0 {{cwire*cfac}}",
            f"cw6{tag} vl{tag} 0 {{cwire*cfac}}",
            f"cw7{tag} lh{tag} 0 {{cwire*cfac}}",
            f"cw8{tag} ll{tag} 0 {{cwire*cfac}}",
            ""]
        saves += [f"v(ch{tag})", f"v(vh{tag})", f"v(oh{tag})", f"v(cl{tag})", f"v(vl{tag})", f"v(ol{tag})"]
    first = edge_time(0) + DECISION_READ
    body = "\n".join(subckts) + "\n\n" + "\n".join(lines) + f"""
* The plate nodes need a shunt capacitance, without which the time step
* collapses at a decision. The tolerances are those of the comparator bench,
* and steps over 2 ps stall the device models' Newton loop.
.options cshunt=1e-17 chgtol=1e-16 abstol=1e-13 noopiter
""" + (SHUNT_LINES if shunt else "") + f"""
.control
save {' '.join(saves)}
stop when time gt {first:.6e}
tran {GRID*1e12:.0f}p {stop*1e12:.0f}p 0 2p
""" + "\n".join(search_control(copies, vdd)) + f"""

delete all
resume
linearize
set wr_singlescale
set wr_vecnames
wrdata comparators.txt {' '.join(saves)}
.endc
"""
    return deck_text(corner, "comparator trip points under mismatch", body), saves


# Where the operating point is lost (ss at -40 C, trouble at the reference
# inverter), the deck runs again with 10 Gohm on every node, as the ring
# decks have. The first deck keeps no shunt, so the CI corners do not move.
SHUNT_LINES = """* 10 Gohm on every node, for the operating point at ss and -40 C
.options rshunt=1e10
"""
LOST_OPERATING_POINT = "Transient op failed"


# Each stop of a paused transient prints "doAnalyses: pause requested". When
# the operating point needed gmin or source stepping, the first stop prints
# the last Newton failure of that stepping instead, as if the pause had
# failed. Both are dropped, once for each stop set, before the log is
# searched for failures.
PAUSE = "doAnalyses: pause requested\n"
STALE_PAUSE = "doAnalyses: Too many iterations without convergence\n"
STEPPING_DONE = ("Dynamic gmin stepping completed", "Source stepping completed")


def drop_pauses(output, stops):
    first = output.find("doAnalyses")
    if first >= 0 and output.startswith(STALE_PAUSE, first) and \
            any(done in output[:first] for done in STEPPING_DONE):
        output = output[:first] + PAUSE + output[first + len(STALE_PAUSE):]
    if output.count(PAUSE) != stops:
        raise SimulationError(f"{output.count(PAUSE)} pauses in the log, {stops} stops set")
    return output.replace(PAUSE, "")


def run_paused(corner, name, text, stops):
    return run_deck(corner, name, text, lambda output: drop_pauses(output, stops))


def run_comparators(corner, name, subckts, copies):
    """Levels and decisions of each comparator, keyed by copy tag.

    The decision kept is the output just before the next edge, which the
    controller would see. A decision that changed after the search read it
    only steered the search, and is counted as late."""
    text, saves = comparator_deck(corner, subckts, copies)
    try:
        run_paused(corner, name, text, DECISIONS - 1)
    except SimulationError as error:
        with open(corner.path(name + ".log"), errors="replace") as handle:
            if LOST_OPERATING_POINT not in handle.read():
                raise
        print(f"{name}: operating point lost ({error}), run again with 10 Gohm on every node")
        text, saves = comparator_deck(corner, subckts, copies, shunt=True)
        run_paused(corner, f"{name}_shunt", text, DECISIONS - 1)
    return read_comparators(corner, name, copies, saves)


def read_comparators(corner, name, copies, saves):
    table = read_table(corner.path("comparators.txt"), ["time"] + saves, 10)
    cycles = np.arange(DECISIONS)
    inputs = edge_time(cycles) + INPUT_SAMPLE
    reads = edge_time(cycles) + DECISION_READ + GRID
    outputs = edge_time(cycles) + OUTPUT_SAMPLE
    if table["time"][-1] < outputs[-1]:
        raise trips.MeasureError(f"{name}: the run ended before its last decision")
    result = {}
    for copy in copies:
        tag = copy["tag"]

        def at(node, times):
            return np.interp(times, table["time"], table[f"v({node}{tag})"])

        entry = {"vhigh": float(np.mean(at("vh", inputs))), "vlow": float(np.mean(at("vl", inputs)))}
        for side, difference in (("high", at("ch", inputs) - at("vh", inputs)),
                                 ("low", at("vl", inputs) - at("cl", inputs))):
            node = "oh" if side == "high" else "ol"
            read = trips.decisions(at(node, reads), corner.vdd)
            final = trips.decisions(at(node, outputs), corner.vdd)
            entry[f"{side}_difference"] = difference
            entry[f"{side}_decision"] = final
            entry[f"{side}_late"] = int(np.sum(read != final))
        result[tag] = entry
    return result


# ------------------------------------------------------------------------------
# Oscillator at the corner's codes
# ------------------------------------------------------------------------------
# The whole oscillator runs at the preset band and legs through four levels:
# vctrl at vmid, above and below it by the fine step, then one more leg at
# vmid. Each level settles, then its frequency is taken from an even number
# of I tap periods, since the divider on that tap makes odd and even
# periods differ by about 0.3%. The ring slows for about 4 ns after its
# start, so the first level settles longest.

VMID_TAP = 0.475
FINE_STEP = 0.03
RING_ENABLE = 20e-12
CODE_RAMP = 50e-12


def ring_levels(legs):
    """(legs, vctrl offset from vmid, settle, measure) of each level."""
    return ((legs, 0.0, 4.5e-9, 2e-9),
            (legs, FINE_STEP, 1e-9, 2e-9),
            (legs, -FINE_STEP, 1e-9, 2e-9),
            (legs + 1, 0.0, 3e-9, 2e-9))


# A code search trial is the first level alone, measured over 3 ns so that
# it holds enough edges with the ring down at 2 GHz.
def search_levels(legs):
    return ((legs, 0.0, 4.5e-9, 3e-9),)


def ring_plan(levels):
    starts, ends, settles = [], [], []
    now = 0.0
    for _, _, settle, length in levels:
        starts.append(now)
        settles.append(settle)
        now += settle + length
        ends.append(now)
    return starts, ends, settles


def stepped_pwl(starts, values):
    points = [f"0 {values[0]:.6g}"]
    for time, before, after in zip(starts[1:], values[:-1], values[1:]):
        points.append(f"{time*1e12:.1f}p {before:.6g}")
        points.append(f"{(time + CODE_RAMP)*1e12:.1f}p {after:.6g}")
    return " ".join(points)


def therm_nodes(legs):
    """therm[30] down to therm[0]: below the preset on, the preset bit
    stepped, the rest off."""
    return " ".join("ton" if bit < legs else "tstep" if bit == legs else "toff"
                    for bit in range(30, -1, -1))


def ring_deck(corner, band, legs, levels=None, name="ring"):
    vdd = corner.vdd
    levels = levels or ring_levels(legs)
    starts, ends, _ = ring_plan(levels)
    step = stepped_pwl(starts, [vdd if level[0] > legs else 0.0 for level in levels])
    vctrl = stepped_pwl(starts, [(VMID_TAP * vdd + level[1]) for level in levels])
    bands = " ".join(f"{vdd * ((band >> bit) & 1):.4f}" for bit in (3, 2, 1, 0))
    b3, b2, b1, b0 = bands.split()
    body = f"""
* Oscillator at its codes, vctrl and one leg stepped
.options rshunt=1e10
{BIAS_ENABLE_NODESET}
vdd     vdd     0 {{vdd}}
vbias   benable 0 {{vdd}}
xbias   vdd 0 benable nbias pbias bias_cgm
cnb     nbias   0 {{cwire*cfac}}
ven     en      0 pwl(0 0 10p 0 30p {{vdd}})
voen    oen     0 {{vdd}}
vrst    rst     0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.35n 0)
vramp   ramp    0 0
vb3     b3      0 {b3}
vb2     b2      0 {b2}
vb1     b1      0 {b1}
vb0     b0      0 {b0}
vton    ton     0 {{vdd}}
vtoff   toff    0 0
vtstep  tstep   0 pwl({step})
vctl    vctrl   0 pwl({vctrl})
cip     iprop   0 {{cwire*cfac}}
xvco    vdd 0 en oen b3 b2 b1 b0 {therm_nodes(legs)} ramp 0 benable vctrl iprop pbias rst
+       clki clkq clkdiv2 vco
ccli    clki    0 {{1f*cfac}}
cclq    clkq    0 {{1f*cfac}}
ccld    clkdiv2 0 {{1f*cfac}}

* The device models stall the Newton loop at steps above about 3 ps
.tran 2p {ends[-1]*1e12:.0f}p 0 2p
.control
save v(xvco.tapi) v(xvco.vtop)
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(xvco.tapi) v(xvco.vtop)
.endc
"""
    return deck_text(corner, "oscillator leg step and fine gain", body, vco=True), levels


def run_ring(corner, band, legs, levels=None, name="ring"):
    """Frequency and mean vtop of each level."""
    text, levels = ring_deck(corner, band, legs, levels, name)
    run_deck_or_klu(corner, name, text)
    table = read_table(corner.path(f"{name}.txt"), ["time", "v(xvco.tapi)", "v(xvco.vtop)"], 100)
    edges = crossings(table["time"], table["v(xvco.tapi)"], 0.5 * corner.vdd)
    starts, ends, settles = ring_plan(levels)
    result = []
    for start, end, settle in zip(starts, ends, settles):
        inside = edges[(edges >= start + settle) & (edges <= end)]
        if len(inside) % 2 == 0:
            inside = inside[:-1]
        frequency = trips.edge_frequency(inside, start + settle, end, least=5)
        window = (table["time"] >= inside[0]) & (table["time"] <= inside[-1])
        vtop = float(np.mean(table["v(xvco.vtop)"][window]))
        result.append({"frequency": frequency, "vtop": vtop})
    return result

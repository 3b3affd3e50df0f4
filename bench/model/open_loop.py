# ------------------------------------------------------------------------------
# open_loop.py: transistor ring of the loop deck at held codes and vctrl
# ------------------------------------------------------------------------------

import json
import os

import numpy as np

import measure
import start_state
import transistor
import wire_load
from spice import SimulationError, check_log

# Controller outputs in Locked: lock seen (ramp high, outputs open), the pumps
# enabled and idle under the PFD reset. The operating point takes the ring
# enabled, because with osc_en low the legs are off and the filtered leg node
# nramp would start near 0.1 V and climb for microseconds with ramp high. The
# runs still hold the ring until the first reference edge, so that it starts.
LOCKED_LEVELS = {"osc_en": 1, "out_en": 1, "ramp": 1, "locked": 1, "pfd_rst": 1, "pump_en": 1,
                 "park": 0, "cal_fail": 0, "bias_en": 1, "ref_lost": 0, "fast": 0, "ref_en": 1}

# osc_en follows the first reference edge at 200 ps as the co-simulated
# controller raises it, through the bridge's 30 ps edge
OSC_START_PS = (222.0, 252.0)

SECANT_RUNS = 5
SECANT_TOLERANCE = 2e-4
SECOND_POINT_V = 0.02

# The ring settles within its first nanoseconds, so 32 periods after 4 ns
# give the frequency of the locked cycles (drift under 0.001% over 25 ns at
# tt) at less than half the cost of running through them.
SECANT_WINDOW = (4e-9, 14e-9)


class OpenLoopError(transistor.LoopBenchError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def open_harness(text, codes, levels, vctrl, step_ps, stop_ns, saved=()):
    """The loop harness with the controller and its bridges replaced by
    sources at the levels, osc_en rising after the first reference edge, and
    vctrl held by a source, so that the pumps cannot move it."""
    nodes = start_state.driven_nodes(text)
    if not nodes:
        raise OpenLoopError("the harness drives no analog node through ctrl_dac")
    found = start_state.node_levels(nodes, codes, {**LOCKED_LEVELS, **levels})
    kept = start_state.analog_lines(text, ("tran", "model"))

    rise, top = OSC_START_PS
    sources = ["", "* Controller outputs held"]
    for node, level in found.items():
        if node == "osc_en":
            sources.append(f"vol_{node:<10} {node:<10} 0  pwl(0 0 {rise:g}p 0 {top:g}p {{vdd}})")
        else:
            sources.append(f"vol_{node:<10} {node:<10} 0  {{{level}*vdd}}")
    names = " ".join(recorded(saved))
    sources += ["", "* vctrl held", f"vol_vctrl  vctrl      0  {vctrl:.6f}", "",
                f".tran {step_ps:g}p {stop_ns:g}n 0 {step_ps:g}p uic",
                ".control", f"save {names}", "run", "set wr_singlescale", "set wr_vecnames",
                f"wrdata open.dat {names}", "rusage totcputime", ".endc"]
    return "\n".join(kept + sources) + "\n"


def recorded(saved):
    """The vectors an open-loop run writes: the ring's tap, vctrl, iprop and
    the nodes in saved, each once."""
    names = ["v(xvco.tapi)", "v(vctrl)", "v(iprop)"]
    return names + [f"v({node})" for node in saved if f"v({node})" not in names]


def step_ps(corner_name):
    import two_run

    return two_run.MAX_STEP_PS.get(corner_name, two_run.MAX_STEP_PS["default"])


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(corner, folder, codes, vctrl, stop_ns, levels=None, saved=()):
    """One open-loop run from the deck's operating point at the codes and
    vctrl; its waveforms and the operating point's node voltages."""
    import two_run

    levels = levels or {}
    os.makedirs(folder, exist_ok=True)
    deck = transistor.deck_text(corner, two_run.loop_body())
    harness = transistor.harness_text(two_run.harness_source(), folder)
    harness = wire_load.settle(harness, corner.header)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(transistor.spiceinit_text())
    before = start_state.cpu_seconds()
    try:
        voltages = start_state.solve(folder, deck, harness, codes,
                                     {**LOCKED_LEVELS, **levels}, vctrl, check_log,
                                     corner.name in start_state.SHUNT_FIRST)
        held = start_state.held_values(voltages)
    except start_state.StartStateError as error:
        raise OpenLoopError(f"open loop: {error}") from None
    text = open_harness(harness, codes, levels, vctrl, step_ps(corner.name), stop_ns, saved)
    text += start_state.ic_lines(held)
    with open(os.path.join(folder, "harness.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "loop.sp"), "w") as handle:
        handle.write(deck)
    data = os.path.join(folder, "open.dat")
    if os.path.exists(data):
        os.remove(data)

    log = os.path.join(folder, "run.log")
    returncode = start_state.run_ngspice(folder, "loop.sp", log)
    spent = start_state.cpu_seconds() - before
    name = os.path.basename(folder)
    with transistor.RECORDS:
        corner.cpu_seconds += spent
        corner.cpu_by_run[name] = spent
    with open(log, errors="replace") as handle:
        check_log(handle.read(), f"{name} run")
    if returncode != 0 or not os.path.exists(data):
        raise SimulationError(f"{name} run: ngspice exited with {returncode} "
                              "or wrote no open.dat")
    return measure.read_wrdata(data, recorded(saved)), voltages


def ring_edges(data, vdd):
    return measure.crossings(data["time"], data["v(xvco.tapi)"], 0.5 * vdd, "rise")


def frequency(edges, start, stop):
    """Mean ring frequency (Hz) over the whole periods between start and
    stop (s)."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise OpenLoopError(f"{inside.size} ring edges from {start * 1e9:.2f} to "
                            f"{stop * 1e9:.2f} ns, at least 3 needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def window_margin(voltages, vctrl):
    """Distance of vctrl from the nearer comparator threshold, as a share of
    the window from vlow to vhigh (%)."""
    high, low = voltages["xcore.vhigh"], voltages["xcore.vlow"]
    if not high > low:
        raise OpenLoopError(f"the window runs from {low:.4f} to {high:.4f} V")
    return min(high - vctrl, vctrl - low) / (high - low) * 100


def secant(corner, name, codes, target, window, first, slope, levels=None):
    """vctrl at which the transistor ring runs at target (Hz) over window (s),
    to SECANT_TOLERANCE, from a first guess and a slope (Hz/V), or without
    a slope from a second guess SECOND_POINT_V above the first; the vctrl
    found, the runs as (vctrl, frequency), and the last run's operating point
    and waveforms."""
    points = []
    vctrl = first
    for index in range(SECANT_RUNS):
        folder = corner.path(f"{name}{index}")
        data, voltages = run(corner, folder, codes, vctrl, window[1] * 1e9 + 0.3, levels)
        found = frequency(ring_edges(data, corner.vdd), *window)
        points.append((vctrl, found))
        if abs(found / target - 1) < SECANT_TOLERANCE:
            with open(corner.path(f"{name}.json"), "w") as handle:
                json.dump({"points": points, "target": target}, handle, indent=1)
            return vctrl, points, voltages, data
        if slope is None and len(points) == 1:
            vctrl += SECOND_POINT_V
            continue
        if len(points) >= 2 and points[-1][1] != points[-2][1]:
            (v0, f0), (v1, f1) = points[-2], points[-1]
            slope = (f1 - f0) / (v1 - v0)
        if slope is None or not slope > 0:
            raise OpenLoopError(f"the ring's frequency does not rise with vctrl "
                                f"({slope:.4g} Hz/V)")
        vctrl = vctrl + (target - found) / slope
    raise OpenLoopError(f"the ring is {(points[-1][1] / target - 1) * 100:+.4f}% from "
                        f"{target / 1e9:.4f} GHz after {SECANT_RUNS} runs")


# ------------------------------------------------------------------------------
# Bench mode
# ------------------------------------------------------------------------------

RECORD_NS = (10.0, 50.0, 100.0, 200.0, 300.0)
RECORD_WIDTH_NS = 5.0


def environment_number(name, kind, default):
    text = os.environ.get(name)
    if text is None or text == "":
        return default
    try:
        return kind(text)
    except ValueError:
        raise OpenLoopError(f"{name} is '{text}', not a number") from None


def open_mode(corner, fref):
    """The ring at the corner's preset band and pump code and the designed
    step's legs (OPEN_LEGS to choose others), at the vctrl where it runs at
    eight times the reference, or at OPEN_VCTRL, and optionally for
    OPEN_STOP_NS; its frequency over the locked cycles and over the run, and
    the window margin."""
    import two_run

    codes = transistor.presets(corner.name)
    codes["legs"] = environment_number("OPEN_LEGS", int, codes["legs"] + 1)
    held = environment_number("OPEN_VCTRL", float, None)
    period = 1 / fref
    locked_cycles = (two_run.START_CYCLES * period + 0.2e-9,
                     (two_run.START_CYCLES + two_run.CYCLES) * period + 0.2e-9)
    figures = {"open_band": codes["band"], "open_legs": codes["legs"], "open_pump": codes["pump"]}

    if held is None:
        # first guess at the middle of the window
        _, voltages = run(corner, corner.path("open_guess"), codes, 0.45, 1.0)
        vctrl, points, voltages, _ = secant(corner, "open_secant", codes, 8 * fref,
                                            SECANT_WINDOW, voltages["xcore.vmid"], None)
        figures.update({"open_vctrl": vctrl, "open_runs": len(points),
                        "open_error_pct": (points[-1][1] / (8 * fref) - 1) * 100})
    else:
        vctrl = held
    data, voltages = run(corner, corner.path("open_check"), codes, vctrl,
                         locked_cycles[1] * 1e9 + 0.3)
    edges = ring_edges(data, corner.vdd)
    stop_ns = environment_number("OPEN_STOP_NS", float, None)
    saved = os.environ.get("OPEN_SAVE", "").split()
    if stop_ns is not None:
        data, voltages = run(corner, corner.path("open_long"), codes, vctrl, stop_ns, saved=saved)
        edges = ring_edges(data, corner.vdd)
        for time in RECORD_NS:
            if time > stop_ns:
                break
            start = max(time - RECORD_WIDTH_NS, 2.0) * 1e-9
            figures[f"open_ghz_at_{time:g}ns"] = frequency(edges, start, time * 1e-9) * 1e-9
        for node in saved:
            values = data[f"v({node})"]
            figures[f"open_{node}_drift_mv"] = float(values[-1] - values[0]) * 1e3
    # drift over the locked cycles, and their error at the vctrl found
    middle = 0.5 * (locked_cycles[0] + locked_cycles[1])
    figures["open_drift_pct"] = (frequency(edges, middle, locked_cycles[1])
                                 / frequency(edges, locked_cycles[0], middle) - 1) * 100
    figures["open_cycles_error_pct"] = (frequency(edges, *locked_cycles) / (8 * fref) - 1) * 100
    figures["open_vhigh"] = voltages["xcore.vhigh"]
    figures["open_vlow"] = voltages["xcore.vlow"]
    figures["open_window_margin_pct"] = window_margin(voltages, vctrl)
    return figures

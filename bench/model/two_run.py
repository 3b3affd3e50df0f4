# ------------------------------------------------------------------------------
# two_run.py: settling run and ten transistor cycles of the loop bench
# ------------------------------------------------------------------------------

import math
import os
import re

import numpy as np

import measure
import transistor
from spice import LOOP_STEP_PS

SETTLING_STOP_NS = 600.0
CYCLES = 10
STEP_PS = 100.0
START_CYCLES = 3
STEP_EDGE = 14
SIGN_CYCLES = 3
PREDICTION_EDGES = 8
PROBE_SHIFT_PS = -70.0
STEP_TAIL_CYCLES = 36.5
SMALLEST_OFFSET_PS = 8.0
LOCK_PS = 20.0
START_WIDTH_NS = 0.003
START_STOP_NS = 4.5
SHIFT_LIMITS_PS = (-100.0, 1100.0)

# The whole run steps its reference at edge 240 (600.2 ns). Its slowest start
# (ss) entered the 20 ps band at 441 ns in the earlier 600 ns runs, so the ten
# cycles before the step are measured on the same settled loop as those runs.
WHOLE_STEP_EDGE = 240
BOOST_NS = 0.05

VIEWS = os.path.join(transistor.ROOT, "bench", "loop", "views")
CORE = os.path.join(transistor.ROOT, "spice", "pll_core.sp")
DIVIDER_LINES = re.compile(r"^(Ndivinv[np]\s|x\S+\s.*\sdiv2_static\s*$)")
DIVIDER_NODES = {"div4", "div4b", "fbb", "divclkb"}


class TwoRunError(transistor.LoopBenchError):
    pass


# ------------------------------------------------------------------------------
# Fitted views
# ------------------------------------------------------------------------------

def view_parameters(fitted, prop_table):
    """Parameters of ring_fitted and divider_fitted from the block fit.
    prop_table holds the tail bench's iprop sweep (i-sweep, i(vvtop),
    v(iprop)), from which the diode and the proportional gain are taken
    against the iprop voltage."""
    ring = fitted["ring"]
    tail = fitted["tail"]
    pull = np.asarray(prop_table["i-sweep"], dtype=float)
    current = np.asarray(prop_table["i(vvtop)"], dtype=float)
    voltage = np.asarray(prop_table["v(iprop)"], dtype=float)
    if pull.size < 3 or not (pull.size == current.size == voltage.size):
        raise TwoRunError("the iprop sweep is short or its columns differ in length")
    if not np.all(np.diff(voltage) < 0):
        raise TwoRunError("the iprop voltage does not fall as more current is drawn")
    idle = float(np.interp(0.0, pull, current))
    order = np.argsort(voltage)
    counts = sorted(int(count) for count in tail["legs"])
    legs = {int(count): value for count, value in tail["legs"].items()}
    restart = float(fitted["ring_run"]["restart"]) * 1e9
    return {
        "coefficients": [float(value) for value in ring["log_coefficients"]],
        "log_low": math.log(ring["current_min"] / 1e-3),
        "log_high": math.log(ring["current_max"] / 1e-3),
        "reference": tail["reference"] * 1e3,
        "band_gain": [band["gain"] for band in tail["bands"]],
        "leg_delta": [(count, legs[count] * 1e3) for count in counts],
        "fine_delta": [(v, delta * 1e3) for v, delta in zip(tail["fine_vctrl"], tail["fine_delta"])],
        "prop_delta": [(voltage[index], (current[index] - idle) * 1e3) for index in order],
        "diode": [(voltage[index], pull[index]) for index in order],
        "start_late": max(restart, 0.0) + START_WIDTH_NS,
        "start_early": max(-restart, 0.0),
        "ramp_tau": 1 / (2 * math.pi * tail["ramp_pole_hz"]),
        "divider_delay": float(fitted["divider"]["delay"]),
    }


def table(points):
    return np.array([point[0] for point in points]), np.array([point[1] for point in points])


def view_frequency(parameters, band, legs, vctrl, viprop):
    """Ring frequency (Hz) of ring_fitted at fixed inputs, as its sources
    compute it."""
    gain = np.interp(band, np.arange(len(parameters["band_gain"])), parameters["band_gain"])
    current = parameters["reference"]
    for key, value in (("leg_delta", legs), ("fine_delta", vctrl), ("prop_delta", viprop)):
        x, y = table(parameters[key])
        current += np.interp(value, x, y)
    current *= gain
    logi = math.log(max(current, 1e-6))
    clipped = min(max(logi, parameters["log_low"]), parameters["log_high"])
    c0, c1, c2, c3 = parameters["coefficients"]
    value = c0 + clipped * (c1 + clipped * (c2 + clipped * c3))
    value += (c1 + clipped * (2 * c2 + 3 * c3 * clipped)) * (logi - clipped)
    return math.exp(value) * 1e9


def locked_vctrl(parameters, band, legs, viprop, target):
    """vctrl at which the fitted ring runs at target (Hz) at fixed codes and
    iprop voltage."""
    low, high = parameters["fine_delta"][0][0], parameters["fine_delta"][-1][0]
    below = view_frequency(parameters, band, legs, low, viprop) - target
    above = view_frequency(parameters, band, legs, high, viprop) - target
    if below * above > 0:
        raise TwoRunError(f"the fitted ring does not reach {target / 1e9:.4f} GHz at band {band}, "
                          f"{legs} legs from vctrl {low:.3f} to {high:.3f} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        error = view_frequency(parameters, band, legs, middle, viprop) - target
        if (error < 0) == (below < 0):
            low, below = middle, error
        else:
            high = middle
    return 0.5 * (low + high)


def pwl_function(name, points, clamp=True):
    x, y = table(points)
    if np.any(np.diff(x) <= 0):
        raise TwoRunError(f"{name}: its table does not rise in x")
    argument = f"min(max(x, {x[0]:.9g}), {x[-1]:.9g})" if clamp else "x"
    pairs = ", ".join(f"{a:.9g}, {b:.9g}" for a, b in zip(x, y))
    return f".func {name}(x) {{pwl({argument}, {pairs})}}"


def views_text(parameters, corner_name):
    c0, c1, c2, c3 = parameters["coefficients"]
    scalars = [("ring_c0", c0), ("ring_c1", c1), ("ring_c2", c2), ("ring_c3", c3),
               ("ring_log_low", parameters["log_low"]), ("ring_log_high", parameters["log_high"]),
               ("ring_reference", parameters["reference"]),
               ("ring_start_late", parameters["start_late"]),
               ("ring_start_early", parameters["start_early"]),
               ("ring_boost", BOOST_NS),
               ("ring_ramp_tau", parameters["ramp_tau"]),
               ("divider_delay", parameters["divider_delay"])]
    width = max(len(name) for name, _ in scalars)
    lines = ["* " + "-" * 78,
             f"* fitted_views.sp: view parameters from the block fit at {corner_name}",
             "* " + "-" * 78, ""]
    lines += [f".param {name:<{width}} = {value:.9g}" for name, value in scalars]
    lines.append("")
    bands = [(index, gain) for index, gain in enumerate(parameters["band_gain"])]
    lines.append(pwl_function("ring_band_gain", bands))
    lines.append(pwl_function("ring_leg_delta", parameters["leg_delta"]))
    lines.append(pwl_function("ring_fine_delta", parameters["fine_delta"]))
    lines.append(pwl_function("ring_prop_delta", parameters["prop_delta"]))
    # the diode runs on along its end slopes, past the currents of the sweep
    lines.append(pwl_function("ring_diode", parameters["diode"], clamp=False))
    return "\n".join(lines) + "\n"


def core_text(text):
    """pll_core with its divider chain replaced by divider_fitted."""
    kept, removed, inserted = [], 0, False
    for line in text.splitlines():
        if DIVIDER_LINES.match(line):
            removed += 1
            if not inserted:
                kept.append("xdivider   rst fb vdd vss                                  divider_fitted")
                inserted = True
            continue
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("cw") and fields[1] in DIVIDER_NODES:
            continue
        kept.append(line)
    if removed != 4:
        raise TwoRunError(f"pll_core: {removed} divider lines found, 4 expected "
                          "(two inverter devices and two div2_static)")
    return "\n".join(kept) + "\n"


def settling_deck_text(deck):
    """The transistor deck with vco and pll_core swapped for the views."""
    swaps = {os.path.join(transistor.ROOT, "spice", "vco.sp"):
             [".include fitted_views.sp", f".include {os.path.join(VIEWS, 'ring_fitted.sp')}"],
             CORE: [f".include {os.path.join(VIEWS, 'divider_fitted.sp')}",
                    ".include settling_core.sp"]}
    lines, found = [], 0
    for line in deck.splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line)
        if match and match.group(1) in swaps:
            lines += swaps[match.group(1)]
            found += 1
        else:
            lines.append(line)
    if found != 2:
        raise TwoRunError(f"the loop deck includes {found} of vco.sp and pll_core.sp, 2 expected")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Harness variants
# ------------------------------------------------------------------------------

def replace_once(text, pattern, replacement, what):
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise TwoRunError(f"the harness holds {count} {what}, one expected")
    return text


def record_pump_nodes(text):
    """Saves and writes v(iprop) and v(pump_en) beside v(vctrl)."""
    text, count = re.subn(r" v\(vctrl\) ", " v(vctrl) v(iprop) v(pump_en) ", text)
    if count != 2:
        raise TwoRunError(f"the harness names v(vctrl) {count} times in its output lines, 2 expected")
    return text


def shift_first_edge(text, shift_ps):
    """Moves the first rising reference edge by shift_ps and keeps the later
    edges. The ring starts on that edge (osc_en), so the first feedback edge
    moves against the reference by the same time."""
    if not SHIFT_LIMITS_PS[0] <= shift_ps <= SHIFT_LIMITS_PS[1]:
        raise TwoRunError(f"a first-edge shift of {shift_ps:.1f} ps lies outside "
                          f"{SHIFT_LIMITS_PS[0]:g} to {SHIFT_LIMITS_PS[1]:g} ps")
    # The regular edges start one period late and a series source adds the
    # first high pulse.
    first = (f"vreffirst  reffirst 0  pwl(0 0 {200 + shift_ps:.3f}p 0 {220 + shift_ps:.3f}p {{vdd}}"
             f" {{200p+tref/2}} {{vdd}} {{220p+tref/2}} 0)")
    return replace_once(text, r"^vrefsrc\s+refsrc\s+0\s+pulse\(0 \{vdd\} 200p (.*)$",
                        "vrefsrc    refsrc   reffirst  pulse(0 {vdd} {200p+tref} \\1\n" + first,
                        "reference sources")


def set_stop(text, stop_ns):
    return replace_once(text, r"^\.param\s+tstop\s*=.*$", f".param tstop   = {stop_ns:g}n",
                        "tstop parameters")


def start_harness(text, shift_ps, stop_ns):
    """Harness started in lock, with the first rising reference edge moved
    by shift_ps. vctrl and iprop are set by the run's start overrides."""
    return shift_first_edge(set_stop(record_pump_nodes(text), stop_ns), shift_ps)


def reference_edges(shift_ps, fref, step_edge=STEP_EDGE, step_ps=STEP_PS):
    """Rising edges (ps) of the ten-cycle run's reference: the first moved by
    shift_ps, the grid of the harness after it, and every edge from
    step_edge on step_ps early."""
    if not SHIFT_LIMITS_PS[0] <= shift_ps <= SHIFT_LIMITS_PS[1]:
        raise TwoRunError(f"a first-edge shift of {shift_ps:.1f} ps lies outside "
                          f"{SHIFT_LIMITS_PS[0]:g} to {SHIFT_LIMITS_PS[1]:g} ps")
    period = 1e12 / fref
    edges = [200.0 + shift_ps]
    edges += [200.0 + index * period - (step_ps if index >= step_edge else 0.0)
              for index in range(1, step_edge + int(STEP_TAIL_CYCLES) + 3)]
    return edges, period


def reference_pwl(shift_ps, fref, step_edge=STEP_EDGE):
    edges, period = reference_edges(shift_ps, fref, step_edge)
    points = ["0 0"]
    for index, edge in enumerate(edges):
        # the first pulse falls on the grid, as shift_first_edge leaves it
        fall = 200.0 + 0.5 * period if index == 0 else edge + 0.5 * period
        points.append(f"{edge:.3f}p 0 {edge + 20:.3f}p {{vdd}} {fall:.3f}p {{vdd}} {fall + 20:.3f}p 0")
    return "pwl(" + " ".join(points) + ")"


def cycles_stop_ns(fref):
    edges, period = reference_edges(0.0, fref)
    return (edges[STEP_EDGE] + STEP_TAIL_CYCLES * period) * 1e-3


def prediction_stop_ns(fref):
    edges, period = reference_edges(0.0, fref)
    return (edges[PREDICTION_EDGES] + 0.6 * period) * 1e-3


def whole_stop_ns(fref, step_edge=WHOLE_STEP_EDGE):
    edges, period = reference_edges(0.0, fref, step_edge)
    return (edges[step_edge] + STEP_TAIL_CYCLES * period) * 1e-3


def whole_harness(text, fref, step_edge=WHOLE_STEP_EDGE, stop_ns=None):
    """Harness of the whole run, with the reference stepped STEP_PS early at
    step_edge and the pump nodes recorded."""
    stop_ns = whole_stop_ns(fref, step_edge) if stop_ns is None else stop_ns
    text = set_stop(record_pump_nodes(text), stop_ns)
    return replace_once(text, r"^vrefsrc\s+refsrc\s+0\s+pulse\(0 \{vdd\} 200p .*$",
                        "vrefsrc    refsrc   0  " + reference_pwl(0.0, fref, step_edge),
                        "reference sources")


def cycles_harness(text, shift_ps, fref, stop_ns=None):
    """Harness of the ten-cycle run, with the first reference edge moved by
    shift_ps, the reference stepped STEP_PS early at edge STEP_EDGE and ramp
    held high. The controller starts in Locked, so the output gate is open
    throughout."""
    stop_ns = cycles_stop_ns(fref) if stop_ns is None else stop_ns
    text = set_stop(record_pump_nodes(text), stop_ns)
    text = replace_once(text, r"^vrefsrc\s+refsrc\s+0\s+pulse\(0 \{vdd\} 200p .*$",
                        "vrefsrc    refsrc   0  " + reference_pwl(shift_ps, fref),
                        "reference sources")
    # The bridges start every output at 0 V and reach their levels 30 ps
    # later. A low ramp for that time would close the bypass onto nramp while
    # the legs are off, and nramp, once ramp is high, keeps the error for
    # microseconds. The bench holds ramp high, as Locked does, and the
    # controller's ramp drives a spare node.
    text = replace_once(text, r"^(\+.*\spump0\s+)ramp(\s*)$", r"\1ramp_ctrl\2",
                        "controller ramp outputs")
    return text + "\n* ramp held high in Locked\nvramphold  ramp     0  {vdd}\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# At tt the views deck started from its operating point stops with
# "timestep too small" at 1.8 ns with 6 ps and runs with 5 ps, so every run
# at tt takes 5 ps.
MAX_STEP_PS = {**LOOP_STEP_PS, "tt": 5.0}


def limit_step(text, corner_name):
    """Every run at a corner listed in MAX_STEP_PS takes that maximum step."""
    if corner_name not in MAX_STEP_PS:
        return text
    return replace_once(text, r"^(\.tran \{tstep\} \{tstop\} 0 )\{tstep\}( uic)$",
                        f"\\g<1>{MAX_STEP_PS[corner_name]:g}p\\2", "transient lines")


def run_ngspice(corner, folder, name, deck, harness, codes, start=None):
    return transistor.run_loop_deck(corner, folder, name, deck,
                                    limit_step(harness, corner.name), codes, start)


def locked_start(vctrl, solved=None):
    """Start of a run in Locked: the controller in that state and every node
    from the deck's operating point in it, at the locked vctrl, or at solved
    with vctrl then set apart."""
    import open_loop

    start = {"vctrl": vctrl if solved is None else solved,
             "levels": {**open_loop.LOCKED_LEVELS, "ramp_ctrl": 1}, "locked": True}
    if solved is not None:
        start["overrides"] = {"vctrl": vctrl}
    return start


def loop_body():
    with open(os.path.join(transistor.ROOT, "bench", "loop.sp")) as handle:
        return handle.read()


def harness_source():
    with open(os.path.join(transistor.ROOT, "bench", "loop", "harness.sp")) as handle:
        return handle.read()


def write_views(corner, fitted, folder):
    """fitted_views.sp and settling_core.sp in a run folder; the view
    parameters."""
    os.makedirs(folder, exist_ok=True)
    prop = measure.read_wrdata(corner.path("tail_prop.txt"), ["i-sweep", "i(vvtop)", "v(iprop)"])
    parameters = view_parameters(fitted, prop)
    with open(os.path.join(folder, "fitted_views.sp"), "w") as handle:
        handle.write(views_text(parameters, corner.name))
    with open(CORE) as handle:
        core = core_text(handle.read())
    with open(os.path.join(folder, "settling_core.sp"), "w") as handle:
        handle.write(core)
    return parameters


def views_deck(corner, legs):
    deck = settling_deck_text(transistor.deck_text(corner, loop_body()))
    # the legs of the view start at the preset, as the thermometer does
    if not deck.endswith("\n.end\n"):
        raise TwoRunError("the loop deck does not end with .end")
    return deck[:-len(".end\n")] + f".ic v(xvco.legs)={legs}\n.end\n"


def run_start(corner, codes, fitted=None):
    """The first few nanoseconds of the whole run's start, on transistors or,
    given the fit, on the views; the first feedback edge's offset (s)."""
    name = "start_transistors" if fitted is None else "start_views"
    folder = corner.path(name)
    if fitted is None:
        os.makedirs(folder, exist_ok=True)
        deck = transistor.deck_text(corner, loop_body())
    else:
        write_views(corner, fitted, folder)
        deck = views_deck(corner, codes["legs"])
    harness = transistor.harness_text(harness_source(), folder, START_STOP_NS)
    run_ngspice(corner, folder, name, deck, harness, codes)
    return first_error(folder, corner.vdd)


def run_settling(corner, codes, fitted, shift_ps, stop_ns=SETTLING_STOP_NS):
    folder = corner.path("settling")
    parameters = write_views(corner, fitted, folder)
    harness = record_pump_nodes(transistor.harness_text(harness_source(), folder, stop_ns))
    harness = shift_first_edge(harness, shift_ps)
    run_ngspice(corner, folder, "settling", views_deck(corner, codes["legs"]), harness, codes)
    return folder, parameters


def run_cycles(corner, codes, vctrl, shift_ps, fref, name="cycles", stop_ns=None, solved=None):
    """The whole transistor deck started in Locked; its folder. The
    prediction run is its first cycles with the first reference edge
    unmoved."""
    folder = corner.path(name)
    os.makedirs(folder, exist_ok=True)
    deck = transistor.deck_text(corner, loop_body())
    harness = cycles_harness(transistor.harness_text(harness_source(), folder), shift_ps, fref,
                             stop_ns)
    run_ngspice(corner, folder, name, deck, harness, codes, locked_start(vctrl, solved))
    return folder


def locked_owners(reference, feedback, fref):
    """The ten reference edges held in lock: from the first feedback edge
    on, after the ring's start cycles."""
    period = 1 / fref
    return reference[reference > feedback[0] - 0.5 * period][START_CYCLES:START_CYCLES + CYCLES]


def rising_edges(data, vdd):
    """Rising reference edges of a run, and the feedback edges after the
    first of them."""
    time = data["time"]
    reference = measure.crossings(time, data["v(ref)"], 0.5 * vdd, "rise")
    feedback = measure.crossings(time, data["v(fb)"], 0.5 * vdd, "rise")
    return reference, feedback[feedback > reference[0]]


def predicted_error(folder, vdd, fref):
    """Error of the first locked cycle in the prediction run (s)."""
    data = read_run(folder)
    reference, feedback = rising_edges(data, vdd)
    if feedback.size == 0:
        raise ValueError("no feedback edge in the prediction run")
    owners = locked_owners(reference, feedback, fref)
    if owners.size == 0 or owners[0] > data["time"][-1] - 0.5 / fref:
        raise ValueError("the prediction run ends before its first locked cycle")
    return float(measure.edge_offsets(owners[:1], feedback)[0])


def cycle_states(folder, vdd, fref):
    """Error at each reference edge from the first feedback edge on, and
    vctrl a quarter period before each of those edges, skipping the first
    compare of the PFD."""
    data = read_run(folder)
    reference, feedback = rising_edges(data, vdd)
    period = 1 / fref
    owners = reference[(reference > feedback[0] - 0.5 * period)
                       & (reference <= data["time"][-1] - 0.5 * period)][1:]
    if owners.size < 4:
        raise ValueError(f"{owners.size} cycles in {os.path.basename(folder)}, at least 4 needed")
    return (measure.edge_offsets(owners, feedback),
            np.interp(owners - 0.25 * period, data["time"], data["v(vctrl)"]))


def closed_loop_fit(runs, vctrl, cycle_gain):
    """Steady state of the closed loop from short runs at one vctrl.

    Each run gives, cycle by cycle, the error e and vctrl v. The error moves
    by e[n+1] - e[n] = a - k e[n] + g (v[n] - vctrl), where g (s/V) is the
    ring's change of the feedback period with vctrl, known from the open
    loop, and k is the proportional path's pull. The integral pump moves
    vctrl by v[n+1] - v[n] = c (e[n] - balance). The loop holds still at
    the error balance, where the ring must run at vctrl - (a - k balance)/g."""
    steps, errors, moves = [], [], []
    for error, level in runs:
        error, level = np.asarray(error, dtype=float), np.asarray(level, dtype=float)
        steps += list(np.diff(error) - cycle_gain * (level[:-1] - vctrl))
        errors += list(error[:-1])
        moves += list(np.diff(level))
    errors = np.array(errors)
    if errors.size < 4 or np.ptp(errors) < 10e-12:
        raise ValueError("the runs do not spread the error by 10 ps, so the loop cannot be fitted")
    slope, offset = np.polyfit(errors, steps, 1)
    pull = -slope
    charge, intercept = np.polyfit(errors, moves, 1)
    if not pull > 0 or not charge > 0:
        raise ValueError(f"the proportional pull ({pull:.3g}) and the integral rate "
                         f"({charge:.3g} V/s) must both be positive")
    balance = -intercept / charge
    return {"vctrl": vctrl - (offset - pull * balance) / cycle_gain, "balance": balance,
            "pull": pull, "rate": charge, "drift": offset}


def first_error(folder, vdd):
    data = measure.read_wrdata(os.path.join(folder, "loop.dat"), ["v(ref)", "v(fb)"])
    reference, feedback = rising_edges(data, vdd)
    if feedback.size == 0:
        raise ValueError("no feedback edge after the first reference edge")
    return -float(measure.edge_offsets(feedback[:1], reference)[0])


# ------------------------------------------------------------------------------
# Settling run figures
# ------------------------------------------------------------------------------

THERM_NAMES = [f"v(therm{bit})" for bit in range(31)]


def read_run(folder, extra=()):
    names = ["v(ref)", "v(fb)", "v(vctrl)", "v(iprop)"] + list(extra)
    return measure.read_wrdata(os.path.join(folder, "loop.dat"), names)


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than three samples from {start:g} to {stop:g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settling_figures(data, vdd, fref):
    """Figures, phase error record and end state of the settling run."""
    time = data["time"]
    stop = float(time[-1])
    reference = measure.crossings(time, data["v(ref)"], 0.5 * vdd, "rise")
    feedback = measure.crossings(time, data["v(fb)"], 0.5 * vdd, "rise")
    if reference.size < 3:
        raise ValueError(f"{reference.size} reference edges in the settling run")
    # the first edge may be moved, so the record counts from the grid
    reference[0] = reference[1] - (reference[2] - reference[1])
    record = transistor.phase_errors(reference, feedback, stop)
    changes = measure.code_changes(time, [data[name] for name in THERM_NAMES], vdd)
    legs = int(np.sum(np.array([data[name][-1] for name in THERM_NAMES]) > 0.5 * vdd))
    period = 1 / fref
    figures = {"lock_error_ps": measure.lock_error(reference, feedback, CYCLES, stop) * 1e12,
               "therm_steps": len(changes),
               "settling_first_error_ps": record[1][0] * 1e12}
    state = {"legs": legs,
             "vctrl": window_mean(time, data["v(vctrl)"], stop - period, stop),
             "iprop": window_mean(time, data["v(iprop)"], stop - period, stop),
             "first_error": float(record[1][0]),
             "final_error": float(np.median(record[1][-CYCLES:])),
             "reference_start": float(reference[0])}
    return figures, record, state, changes


# ------------------------------------------------------------------------------
# Ten transistor cycles
# ------------------------------------------------------------------------------

def count_errors(reference, feedback, taps, cycles=CYCLES):
    """Reference cycles without exactly one feedback edge, and feedback
    periods without exactly eight ring cycles, over the first cycles
    reference edges from the first feedback edge on. Each reference edge owns
    the feedback edges within half a period of it."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    taps = np.asarray(taps, dtype=float)
    for name, edges in (("reference", reference), ("feedback", feedback), ("tap", taps)):
        if edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise ValueError(f"{name} edges are too few, not finite or not increasing")
    period = float(np.median(np.diff(reference)))
    owners = reference[reference > feedback[0] - 0.5 * period]
    if owners.size < cycles:
        raise ValueError(f"{owners.size} reference cycles after the first feedback edge, "
                         f"{cycles} needed")
    owners = owners[:cycles]
    errors = 0
    for edge in owners:
        errors += int(np.count_nonzero(np.abs(feedback - edge) < 0.5 * period) != 1)
    used = feedback[(feedback > owners[0] - 0.5 * period) & (feedback < owners[-1] + 0.5 * period)]
    if used.size and taps[-1] < used[-1]:
        raise ValueError("the tap edges end before the last feedback edge")
    for start, end in zip(used[:-1], used[1:]):
        errors += int(np.count_nonzero((taps > start) & (taps <= end)) != 8)
    return errors


def correction_signs(time, vctrl, iprop, pump_en, reference, feedback, iprop_slope, vdd,
                     cycles=CYCLES, smallest=SMALLEST_OFFSET_PS * 1e-12, start=None):
    """Whether the pumps move vctrl and iprop the way that reduces the phase
    error, from the first reference edge a period after pump_en rises (or
    the first at or after start), for as long as the error keeps its sign
    there (at least three cycles).

    A late feedback edge (positive error) must raise vctrl and draw a net
    charge out of iprop, which speeds the ring up. The charge of each cycle
    is the integral of v(iprop) from a quarter period before its reference
    edge to a quarter after, less the straight line between those two
    points, divided by the iprop voltage's slope against the current drawn
    (negative)."""
    time = np.asarray(time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if not iprop_slope < 0:
        raise ValueError(f"an iprop slope of {iprop_slope:g} V/A is not that of a diode")
    enabled = measure.crossings(time, pump_en, 0.5 * vdd, "rise")
    if enabled.size == 0:
        raise ValueError("pump_en never rises")
    period = float(np.median(np.diff(reference)))
    first_edge = enabled[0] + period if start is None else max(start, enabled[0] + period)
    edges = reference[(reference > feedback[0] - 0.5 * period)
                      & (reference >= first_edge)][:cycles + 1]
    if edges.size < 4:
        raise ValueError(f"{edges.size} reference edges once the pumps run, at least 4 needed")
    errors = measure.edge_offsets(edges, feedback)
    first = float(errors[0])
    if abs(first) < smallest:
        raise ValueError(f"a first error of {first * 1e12:.1f} ps is too small to show a sign")
    same = np.sign(errors) == np.sign(first)
    held = int(np.argmin(same)) if not np.all(same) else min(edges.size - 1, cycles)
    if held < 3:
        raise ValueError(f"the error keeps its sign for {held} cycles, at least 3 needed")
    quarter = 0.25 * period
    before = np.interp([edges[0] - quarter, edges[held] - quarter], time, vctrl)
    charge = 0.0
    for edge in edges[:held]:
        start, stop = edge - quarter, edge + quarter
        inside = (time >= start) & (time <= stop)
        ends = np.interp([start, stop], time, iprop)
        line = ends[0] + (ends[1] - ends[0]) * (time[inside] - start) / (stop - start)
        charge += np.trapezoid(iprop[inside] - line, time[inside]) / iprop_slope
    vctrl_change = float(before[1] - before[0])
    wrong = int(np.sign(vctrl_change) != np.sign(first)) + int(np.sign(charge) != np.sign(first))
    return {"first_error": first, "last_error": float(errors[held - 1]), "cycles": held,
            "vctrl_change": vctrl_change, "prop_charge": float(charge), "sign_errors": wrong}


def cycles_figures(data, vdd, fref, iprop_slope):
    """Count, lock error, spur and power over the ten cycles held in lock,
    the sign of the correction after the reference step, and the record of
    the error from the step on (step_record)."""
    time = data["time"]
    stop = float(time[-1])
    level = 0.5 * vdd
    reference = measure.crossings(time, data["v(ref)"], level, "rise")
    feedback = measure.crossings(time, data["v(fb)"], level, "rise")
    feedback = feedback[feedback > reference[0]]
    taps = measure.crossings(time, data["v(xvco.tapi)"], level, "rise")
    reference = reference[reference <= stop - 0.5 / fref]
    if reference.size <= STEP_EDGE + SIGN_CYCLES or feedback.size == 0:
        raise ValueError(f"{reference.size} reference edges in the ten-cycle run, "
                         f"more than {STEP_EDGE + SIGN_CYCLES} needed")
    step = float(reference[STEP_EDGE])
    period = 1 / fref
    owners = locked_owners(reference, feedback, fref)
    if owners.size < CYCLES or owners[-1] + 0.5 * period > step:
        raise ValueError("the ten locked cycles do not end before the reference step")
    counted = (reference > owners[0] - 0.5 * period) & (reference < step)
    figures = {"count_errors": count_errors(reference[counted],
                                            feedback[feedback > owners[0] - 0.5 * period], taps)}
    errors = measure.edge_offsets(owners, feedback)
    figures["cycles_lock_error_ps"] = float(np.max(np.abs(errors))) * 1e12
    figures["cycles_first_error_ps"] = float(errors[0]) * 1e12
    figures["cycles_drift_ps"] = float(errors[-1] - errors[0]) * 1e12

    window = (float(owners[0]) + 0.5 * period, float(owners[0]) + (CYCLES + 0.5) * period)
    opened = measure.high_since(time, data["v(out_en)"], level)
    if opened > window[0]:
        raise ValueError(f"out_en rose at {opened * 1e9:.2f} ns, inside the spur window")
    edges = measure.crossings(time, data["v(clki)"], level, "rise")
    edges = edges[(edges >= window[0]) & (edges < window[1])]
    figures["spur_dbc"] = measure.reference_spur(edges, fref)
    figures["power_mw"] = measure.average_power(time, data["i(vdd)"], vdd, *window) * 1e3

    signs = correction_signs(time, data["v(vctrl)"], data["v(iprop)"], data["v(pump_en)"],
                             reference, feedback, iprop_slope, vdd, start=step - 0.25 * period)
    if signs["cycles"] < SIGN_CYCLES:
        raise ValueError(f"{signs['cycles']} cycles after the reference step, "
                         f"{SIGN_CYCLES} needed")
    figures["step_record"] = transistor.step_record(reference, feedback, step, stop)
    figures.update({"sign_errors": signs["sign_errors"],
                    "cycles_step_error_ps": signs["first_error"] * 1e12,
                    "cycles_sign_window": signs["cycles"],
                    "cycles_vctrl_change_mv": signs["vctrl_change"] * 1e3,
                    "cycles_prop_charge_fc": signs["prop_charge"] * 1e15})
    return figures

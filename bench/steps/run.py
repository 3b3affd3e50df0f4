#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py: steps bench, code steps, standby and restarts
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import pulses  # noqa: E402
import replay  # noqa: E402
import wire_load  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# At 4 ps the ff standby run stops with "Timestep too small".
STEP             = "3p"

# Every wait longer than GAP_PS between two controller changes is cut to it,
# and a run starts LEAD_PS before its first change. The leg and band runs end
# 700 ps after their last change, which still judges the pulse in progress
# and the next one against both their periods with the ring down to 2.2 GHz.
# The first band_up run ends 1.5 ns after its release instead, because its
# last point is the snapshot that every band_down run starts from.
GAP_PS           = 3000
LEAD_PS          = 1000
BAND_LEAD_PS     = 700
BAND_TAIL_PS     = 700
SNAPSHOT_TAIL_PS = 1500
STEP_TAIL_PS     = 700
START_TAIL_PS    = 4000
EDGE_PS          = 30
SNAPSHOT_PS      = 50
RESTART_WAIT     = 20e-9
BAND_RESET       = {"upper": 8, "lower": 7}

# Each band step is run at four phases of the ring, in periods. With clkq a
# quarter period after clki, the outputs see the step at eighths of a period.
BAND_PHASES      = (0.0, 0.125, 0.5, 0.625)

PULSE_FIGURES   = ("standby_pulse_pct", "therm_pulse_pct", "band_up_pulse_pct", "band_down_pulse_pct")
RESTART_FIGURES = ("restart_discharged_ns", "restart_short_ns", "restart_latched_ns")

FAILURE_MARKS = ("aborted", "Timestep too small", "timestep too small", "doAnalyses",
                 "Error", "error:", "Fatal")

LINES = (["osc_en", "out_en", "ramp", "pfd_rst"] + [f"band{bit}" for bit in range(3, -1, -1)]
         + [f"therm{bit}" for bit in range(30, -1, -1)])

# Nodes left out of a snapshot and solved again in the operating point: the
# bench's own lines and drivers, and the ramp switch drive, whose line may
# differ.
SNAPSHOT_SKIP = re.compile(r"^(vdd|vbench|bias_on|vset|osc_en|out_en|ramp|pfd_rst|band\d|therm\d+"
                           r"|source_.*|xdriver_.*|xvco\.xtail\.rampb)$")

# Divider nodes are held to the snapshot where a run starts with pfd_rst at
# the snapshot's level, because a running divider left to the operating point
# has its clocks frozen mid-cycle and its dynamic nodes on the shunt alone,
# where gmin and source stepping can fail. Where the reset differs it sets
# them, and the operating point solves them.
DIVIDER_NODES = re.compile(r"^(clkdiv2|divclkb|div4b?|fbb?|fbload|xdiv[48]\..*|xvco\.xdiv.*|xvco\.div.*)$")

RING_NODES = ["xvco.p1", "xvco.n1", "xvco.p2", "xvco.n2", "xvco.p3", "xvco.n3",
              "xvco.p4", "xvco.n4"]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner and runs
# ------------------------------------------------------------------------------

class Corner:
    def __init__(self):
        def need(key):
            value = os.environ.get(key)
            if not value:
                raise BenchError(f"{key} is not set")
            return value

        self.run_dir = need("SIGNOFF_DIR")
        self.header = need("SIGNOFF_HEADER")
        self.netlist = need("SIGNOFF_NETLIST")
        self.name = need("SIGNOFF_CORNER")
        self.vdd = float(need("SIGNOFF_VDD"))
        self.cpu = {}

    def path(self, name):
        return os.path.join(self.run_dir, name)


def run_logged(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} exited with {result.returncode}, see {log}")


def record_controller(corner):
    """Icarus runs of the controller sequence, one for each reset band."""
    records = {}
    for name, band in BAND_RESET.items():
        other = BAND_RESET["lower"] if name == "upper" else BAND_RESET["upper"]
        image = corner.path(f"steps_{name}.vvp")
        record = corner.path(f"record_{name}.txt")
        if os.path.exists(record):
            os.remove(record)
        run_logged(["iverilog", "-g2012", "-Wall", "-s", "steps_tb",
                    "-P", f"steps_tb.BAND_RESET={band}", "-P", f"steps_tb.BAND_BRINGUP={other}",
                    "-o", image, os.path.join(HERE, "steps_tb.sv")]
                   + sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl"))
                            if name.endswith(".sv")),
                   corner.path(f"steps_{name}_build.log"), corner.run_dir)
        run_logged(["vvp", "-n", image, f"+record={record}"], corner.path(f"steps_{name}.log"),
                   corner.run_dir)
        records[name] = replay.read_record(record)
    return records


def write_spiceinit(corner):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(corner.path(".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        handle.write("set norefvalue\n")
        handle.write(f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def run_deck(corner, name, text):
    deck, log = corner.path(name + ".sp"), corner.path(name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=corner.run_dir,
                                stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    corner.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(log, errors="replace") as handle:
        output = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    for mark in FAILURE_MARKS:
        if mark in output:
            line = next(line for line in output.splitlines() if mark in line)
            raise BenchError(f"{name}: ngspice reported '{line.strip()[:160]}'")


def read_raw(path):
    """Names and values of a binary ngspice raw file with one real plot."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: missing")
    with open(path, "rb") as handle:
        content = handle.read()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: no binary section")
    header = content[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise BenchError(f"{path}: garbled header")
    names = [line.split()[1].lower() for line in header[start:start + count]]
    data = np.frombuffer(content, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if len(data) != count * points or points < 2:
        raise BenchError(f"{path}: {len(data)} values for {count} vectors of {points} points")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: values that are not finite")
    waves = {}
    for index, name in enumerate(names):
        if name == "time":
            waves[name] = data[:, index]
        elif name.startswith("v(") and name.endswith(")"):
            waves[name[2:-1]] = data[:, index]
    return waves


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def line_levels(state, forced):
    levels = {"osc_en": state["osc_en"], "out_en": state["out_en"], "ramp": state["ramp"],
              "pfd_rst": state["pfd_rst"]}
    for bit in range(4):
        levels[f"band{bit}"] = (state["band"] >> bit) & 1
    for bit in range(31):
        levels[f"therm{bit}"] = (state["therm"] >> bit) & 1
    levels.update(forced)
    return levels


def line_sources(initial, events, forced):
    """A tie for every line that holds still, and a PWL source with its
    driver for every line that moves."""
    start = line_levels(initial, forced)
    history = {line: [(0, start[line])] for line in LINES}
    for bench_ps, _, state in events:
        levels = line_levels(state, forced)
        for line in LINES:
            if levels[line] != history[line][-1][1]:
                history[line].append((bench_ps, levels[line]))
    text = []
    for line in LINES:
        steps = history[line]
        if len(steps) == 1:
            text.append(f"vtie_{line:<8s} {line:<8s} 0 {{{steps[0][1]}*vdd}}")
            continue
        points = [f"0 {{{steps[0][1]}*vdd}}"]
        for (time, level), (_, before) in zip(steps[1:], steps):
            points.append(f"{time}p {{{before}*vdd}} {time + EDGE_PS}p {{{level}*vdd}}")
        text.append(f"vsource_{line} source_{line} 0 pwl(" + " ".join(points) + ")")
        text.append(f"xdriver_{line} source_{line} {line} vbench 0 line_driver")
    return "\n".join(text)


def initial_conditions(values):
    return "\n".join(f".ic v({node})={value:.6g}" for node, value in sorted(values.items()))


# At ff and -40 C with the passives at 1.2, Newton needs the bias cell's
# enable inverter started at its logic level in a run from standby, as in the
# model bench's standby deck. The node is still solved. The runs from a
# snapshot hold it by .ic instead.
BIAS_NODESET = ".nodeset v(xbias.enb)=0"


def deck_text(corner, name, title, sources, conditions, stop_ps):
    return f"""steps bench: {title}
.include {corner.header}
{wire_load.default_line(corner.header)}
.include {corner.netlist}
.include {os.path.join(ROOT, 'spice', 'vco.sp')}
.include {os.path.join(HERE, 'clock_path.sp')}

{sources}

{conditions}

.tran {STEP} {stop_ps}p 0 {STEP}
.control
run
write {name}.raw
.endc
.end
"""


def snapshot(waves, time):
    index = int(np.searchsorted(waves["time"], time, side="right")) - 1
    if index < 0:
        raise BenchError("snapshot before the run")
    values = {}
    for name, vector in waves.items():
        if name == "time" or "#" in name or SNAPSHOT_SKIP.match(name):
            continue
        values[name] = float(vector[index])
    if not all(node in values for node in RING_NODES):
        raise BenchError("snapshot lacks the ring nodes")
    return values


def held_nodes(values, taken, starting):
    """The snapshot values to hold in a run that starts in controller state
    starting, from a snapshot taken in state taken."""
    if taken["pfd_rst"] == starting["pfd_rst"]:
        return dict(values)
    return {node: value for node, value in values.items() if not DIVIDER_NODES.match(node)}


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def simulate(corner, name, rows, start, stop, forced, conditions, title):
    initial, events, end = replay.cut(rows, start, stop, GAP_PS, 0)
    text = deck_text(corner, name, title, line_sources(initial, events, forced), conditions, end)
    run_deck(corner, name, text)
    raw = corner.path(name + ".raw")
    waves = read_raw(raw)
    os.remove(raw)
    for needed in ("time", "clki", "clkq", "xvco.tapi", "osc_en"):
        if needed not in waves:
            raise BenchError(f"{name}: no vector {needed}")
    keep = ["time", "clki", "clkq", "xvco.tapi", "xvco.tapq", "osc_en", "out_en", "fb"]
    np.savetxt(corner.path(name + ".waves.txt"), np.column_stack([waves[key] for key in keep]),
               header=" ".join(keep), fmt="%.6e")
    times = {time: bench * 1e-12 for bench, time, _ in events}
    return waves, times, end * 1e-12


def output_pulse(corner, name, waves, end):
    found = []
    partial = 0
    for output in ("clki", "clkq"):
        edges, directions, runts = pulses.clock_edges(waves["time"], waves[output], corner.vdd)
        share, time, direction = pulses.narrowest_pulse(edges, directions, 0.0, end)
        found.append((share, output, time, direction))
        partial += runts
    share, output, time, direction = pulses.worst(found)
    kind = "high" if direction == 1 else "low"
    print(f"{name}: narrowest {kind} pulse {share:.2f}% of the period at {output}, "
          f"{time*1e9:.3f} ns, {partial} partial")
    return share, partial


def settle_limit(rows, times, enable, limit):
    """End of a restart's window, for the osc_en rise recorded at enable."""
    # A restart is judged at the codes it started with. The ramp release at a
    # standby entry stretches one period by 2.2% at ff, which the 2% criterion
    # read as the ring still settling 12 ns after osc_en.
    change = replay.code_change(rows, enable)
    if change is None or change not in times:
        return limit
    return min(limit, times[change])


def ring_restart(corner, name, waves, enable, limit):
    edges, directions, _ = pulses.clock_edges(waves["time"], waves["xvco.tapi"], corner.vdd)
    delay, frequency = pulses.restart_time(edges, directions, enable, limit)
    print(f"{name}: tap settled {delay*1e9:.3f} ns after osc_en, {frequency/1e9:.3f} GHz, "
          f"window {(limit - enable)*1e9:.3f} ns")
    if delay >= RESTART_WAIT:
        raise BenchError(f"{name}: the ring settled {delay*1e9:.2f} ns after osc_en, "
                         f"beyond the {RESTART_WAIT*1e9:.0f} ns restart wait")
    return delay, frequency


def enable_time(waves, rising, after):
    edges, directions, _ = pulses.clock_edges(waves["time"], waves["osc_en"], float(np.max(waves["osc_en"])))
    wanted = edges[(directions == (1 if rising else -1)) & (edges > after)]
    if not len(wanted):
        raise BenchError("osc_en edge missing")
    return float(wanted[0])


def standby_case(corner, upper, figures):
    """Exit from discharged nodes, outputs reopening at Locked, a ramped leg
    and the shortest standby. Returns the snapshot taken before the ramped
    leg, the controller state it stands for and the ring's period."""
    exit_time, ramped, short_stop, short_start = replay.standby_windows(upper)
    discharged = {node: 0.0 for node in RING_NODES + ["xvco.vtop"]}
    waves, times, end = simulate(corner, "standby", upper, exit_time - LEAD_PS,
                                 short_start + START_TAIL_PS, {},
                                 initial_conditions(discharged) + "\n" + BIAS_NODESET,
                                 "standby exit and entry")
    figures["standby_pulse_pct"] = output_pulse(corner, "standby", waves, end)
    first = enable_time(waves, True, 0.0)
    stop = enable_time(waves, False, first)
    delay, frequency = ring_restart(corner, "discharged restart", waves, first,
                                    settle_limit(upper, times, exit_time, stop))
    figures["restart_discharged_ns"] = delay * 1e9

    second = enable_time(waves, True, stop)
    figures["restart_short_ns"] = ring_restart(corner, "short standby restart", waves, second,
                                               settle_limit(upper, times, short_start, end))[0] * 1e9
    return (snapshot(waves, times[ramped] - SNAPSHOT_PS * 1e-12), replay.state_at(upper, ramped - 1),
            1.0 / frequency)


def thermometer_case(corner, upper, settled, settled_state, figures):
    """One leg up and one down, switched at once."""
    first, second = replay.thermometer_window(upper)
    state = replay.state_at(upper, first - 1)
    if (state["band"], replay.legs(state)) != (settled_state["band"], replay.legs(settled_state)):
        raise BenchError("the leg steps start from other codes than the snapshot")
    held = held_nodes(settled, settled_state, replay.state_at(upper, first - LEAD_PS))
    waves, _, end = simulate(corner, "therm", upper, first - LEAD_PS, second + STEP_TAIL_PS,
                             {"out_en": 1}, initial_conditions(held), "legs at once")
    figures["therm_pulse_pct"] = output_pulse(corner, "therm", waves, end)


def band_cases(corner, lower, upper, settled, settled_state, period, figures):
    """Band 0111 to 1000, then 1000 to 0111 from the state the first run
    leaves, each at every phase."""
    step, release = replay.band_step_window(lower)
    if replay.state_at(lower, step - 1)["band"] != settled_state["band"]:
        raise BenchError("the upward band step starts from another band than the snapshot")
    found = []
    for index, phase in enumerate(BAND_PHASES):
        lead = BAND_LEAD_PS + round(phase * period * 1e12)
        tail = SNAPSHOT_TAIL_PS if index == 0 else BAND_TAIL_PS
        held = held_nodes(settled, settled_state, replay.state_at(lower, step - lead))
        waves, _, end = simulate(corner, f"band_up_{index}", lower, step - lead, release + tail,
                                 {"out_en": 1}, initial_conditions(held), "band 0111 to 1000")
        found.append(output_pulse(corner, f"band_up_{index}", waves, end))
        if index == 0:
            stepped = snapshot(waves, end)
            stepped_state = replay.state_at(lower, release + tail)
    figures["band_up_pulse_pct"] = (pulses.worst(found)[0], sum(runts for _, runts in found))

    step, release = replay.band_step_window(upper)
    if replay.state_at(upper, step - 1)["band"] != replay.state_at(lower, release)["band"]:
        raise BenchError("the downward band step starts from another band than the snapshot")
    found = []
    for index, phase in enumerate(BAND_PHASES):
        lead = BAND_LEAD_PS + round(phase * period * 1e12)
        held = held_nodes(stepped, stepped_state, replay.state_at(upper, step - lead))
        waves, _, end = simulate(corner, f"band_down_{index}", upper, step - lead, release + BAND_TAIL_PS,
                                 {"out_en": 1}, initial_conditions(held), "band 1000 to 0111")
        found.append(output_pulse(corner, f"band_down_{index}", waves, end))
    figures["band_down_pulse_pct"] = (pulses.worst(found)[0], sum(runts for _, runts in found))


def latched_case(corner, upper, figures):
    """Equal outputs in every stage, alternate stages opposite, held until
    the shortest standby."""
    _, _, short_stop, short_start = replay.standby_windows(upper)
    latched = {node: (0.0 if node[-1] in "13" else 0.5 * corner.vdd) for node in RING_NODES}
    waves, times, end = simulate(corner, "latched", upper, short_stop - LEAD_PS, short_start + START_TAIL_PS,
                                 {}, initial_conditions(latched) + "\n" + BIAS_NODESET,
                                 "restart from equal outputs")
    stop = enable_time(waves, False, 0.0)
    index = int(np.searchsorted(waves["time"], stop)) - 1
    for stage in range(1, 5):
        spread = abs(waves[f"xvco.p{stage}"][index] - waves[f"xvco.n{stage}"][index])
        if spread > 0.1 * corner.vdd:
            raise BenchError(f"latched: stage {stage} outputs {spread*1e3:.0f} mV apart at the "
                             f"standby, so the ring was not latched")
    start = enable_time(waves, True, stop)
    figures["restart_latched_ns"] = ring_restart(corner, "latched restart", waves, start,
                                                 settle_limit(upper, times, short_start, end))[0] * 1e9


def main():
    corner = Corner()
    write_spiceinit(corner)
    records = record_controller(corner)
    figures = {}

    settled, settled_state, period = standby_case(corner, records["upper"], figures)
    thermometer_case(corner, records["upper"], settled, settled_state, figures)
    band_cases(corner, records["lower"], records["upper"], settled, settled_state, period, figures)
    latched_case(corner, records["upper"], figures)

    # a partial pulse at an output counts as no pulse at all
    shares = [figures[name] for name in PULSE_FIGURES]
    figures["partial_pulses"] = sum(share[1] for share in shares)
    figures["min_pulse_pct"] = 0.0 if figures["partial_pulses"] else pulses.worst(share[0] for share in shares)
    for name in PULSE_FIGURES:
        figures[name] = figures[name][0]
    figures["restart_ns"] = max(figures[name] for name in RESTART_FIGURES)
    figures["cpu_s"] = sum(corner.cpu.values())
    for name, seconds in corner.cpu.items():
        print(f"{name}: {seconds:.0f} s of CPU")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, pulses.MeasurementError, replay.RecordError) as error:
        print(f"steps bench failed: {error}", file=sys.stderr)
        sys.exit(1)

# ------------------------------------------------------------------------------
# start_state.py: loop deck start from its operating point
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import threading

START_RISE = 0.015
PARKED = "parked"
FILTER_TOLERANCE = 0.1e-3
FILTER_NODE = "xvco.xtail.pbf"
PIN_RUNS = 4
PIN_TOLERANCE = 1e-6
PIN_SETTLED = ("vctrl", "pbias", "xcore.nbias", "xcore.vhigh", "xcore.vmid", "xcore.vlow",
               FILTER_NODE)

# Controller outputs at the start of a run: the controller is in reset, the
# bias is held on by the bench, and the codes are the run's presets. park is
# held low, because the park switch would tie the held vctrl to vmid and drag
# the thresholds ladder away from its own solution.
RESET_LEVELS = {"osc_en": 0, "out_en": 0, "ramp": 0, "locked": 0, "pfd_rst": 1, "pump_en": 0,
                "park": 0, "cal_fail": 0, "bias_en": 1, "ref_lost": 0, "fast": 0, "ref_en": 1}

# Nodes that hold charge for longer than a run: C_I, the thresholds ladder,
# the bias cell and its filters, both pumps, and the tail's reference and
# leg-ramp filters.
HELD_NODES = re.compile(r"^(vctrl|pbias|xcore\.nbias|xcore\.(vhigh|vmid|vlow)"
                        r"|xcore\.xbias\..+|xcore\.xcp(int|prop)\..+"
                        r"|xvco\.xtail\.(pbf|nramp))$")

# At ff the plain operating point of every loop deck fails after gmin
# stepping, source stepping and the transient op, which costs 40 to 100 s of
# CPU a deck, so the solve starts with rshunt there.
SHUNT_FIRST = ("ff",)

XSPICE_LINE = re.compile(r"^a\S*(\s|$)")
CODE_NODE = re.compile(r"^(band|therm|pump)(\d+)$")


class StartStateError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Operating point deck
# ------------------------------------------------------------------------------

def statements(text):
    """Lines of a deck grouped with their + continuations."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1].append(line)
        else:
            joined.append([line])
    return joined


def driven_nodes(text):
    """Analog nodes driven through ctrl_dac bridges, in order."""
    nodes = []
    for lines in statements(text):
        if not XSPICE_LINE.match(lines[0]):
            continue
        statement = " ".join(line.lstrip("+") for line in lines)
        groups = re.findall(r"\[([^\]]*)\]", statement)
        if statement.split()[-1] == "ctrl_dac" and groups:
            nodes += groups[-1].split()
    return nodes


def code_level(node, codes):
    match = CODE_NODE.match(node)
    if match is None:
        return None
    kind, bit = match.group(1), int(match.group(2))
    if kind == "band":
        return (codes["band"] >> bit) & 1
    if kind == "therm":
        return int(bit < codes["legs"])
    return (codes["pump"] >> bit) & 1


def node_levels(nodes, codes, levels):
    """Level (0 or 1) of every driven node at the run's start."""
    found = {}
    for node in nodes:
        level = code_level(node, codes)
        if level is None:
            if node not in levels:
                raise StartStateError(f"no start level for the controller output {node}")
            level = levels[node]
        found[node] = level
    return found


def analog_lines(text, dropped):
    """The harness's lines without its XSPICE parts, its control section and
    the dot statements named in dropped."""
    pattern = re.compile(r"^\.(" + "|".join(dropped) + r")\b")
    kept, control = [], False
    for lines in statements(text):
        first = lines[0]
        if re.match(r"^\.control\b", first):
            control = True
        if control:
            if re.match(r"^\.endc\b", first):
                control = False
            continue
        if XSPICE_LINE.match(first) or pattern.match(first):
            continue
        kept += lines
    return kept


def op_harness(text, codes, levels, vctrl=None):
    """The harness with every XSPICE part replaced by sources at the start
    levels, vctrl held at its start, and an operating point for a control
    section. With vctrl None it follows the start rule, vhigh plus
    START_RISE, and with vctrl PARKED the park switch, which must then be
    high, holds it at vmid."""
    nodes = driven_nodes(text)
    if not nodes:
        raise StartStateError("the harness drives no analog node through ctrl_dac")
    found = node_levels(nodes, codes, {**RESET_LEVELS, **levels})
    kept = analog_lines(text, ("ic", "tran", "model"))

    sources = ["", "* Controller outputs at their start levels"]
    for node, level in found.items():
        sources.append(f"vop_{node:<10} {node:<10} 0  {{{level}*vdd}}")
    sources.append("")
    if vctrl is None:
        sources += ["* vctrl on the start rule above vhigh",
                    f"vop_rise   op_rise    0  {START_RISE:g}",
                    "eop_vctrl  vctrl      op_rise  xcore.vhigh 0  1"]
    elif vctrl == PARKED:
        if found.get("park") != 1:
            raise StartStateError("a start with vctrl parked needs park high")
        sources += ["* vctrl parked at vmid by the park switch"]
    else:
        sources += ["* vctrl at the run's start", f"vop_vctrl  vctrl      0  {vctrl:.6f}"]
    sources += ["", ".control", "op", "set filetype=ascii", "write start_op.raw", ".endc"]
    return "\n".join(kept + sources) + "\n"


# ------------------------------------------------------------------------------
# Solution and initial conditions
# ------------------------------------------------------------------------------

def read_op(path):
    """Node voltages of an ascii raw file written after an operating point."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise StartStateError(f"{path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise StartStateError(f"{path}: not an ascii raw file") from None
    if points != 1:
        raise StartStateError(f"{path}: {points} points, one operating point expected")
    names = []
    for line in lines[names_at:names_at + count]:
        fields = line.split()
        if len(fields) < 3:
            raise StartStateError(f"{path}: garbled variable line '{line.strip()}'")
        names.append((fields[1].lower(), fields[2]))
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != count + 1:
        raise StartStateError(f"{path}: {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise StartStateError(f"{path}: a value is not a number") from None
    voltages = {}
    for (name, kind), value in zip(names, values):
        if kind != "voltage":
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        voltages[name] = value
    if not voltages:
        raise StartStateError(f"{path}: no node voltages")
    return voltages


def held_values(voltages, pattern=HELD_NODES):
    held = {node: value for node, value in voltages.items() if pattern.match(node)}
    for needed in ("vctrl", "pbias", "xcore.vhigh"):
        if needed not in held:
            raise StartStateError(f"the operating point has no node {needed}")
    return held


def filter_offset(voltages, node=FILTER_NODE):
    """Offset (V) of the tail's reference filter from pbias at the start, or
    None for a tail without that filter."""
    # Only the tail with a filtered reference has pbf, so a deck on the
    # earlier tail or on the views has no offset to check.
    if node not in voltages:
        return None
    return voltages[node] - voltages["pbias"]


def filter_check(voltages, node=FILTER_NODE, tolerance=FILTER_TOLERANCE):
    """filter_offset, failing when it is over the tolerance."""
    offset = filter_offset(voltages, node)
    if offset is not None and abs(offset) > tolerance:
        raise StartStateError(f"{node} starts {offset * 1e3:+.3f} mV from pbias, more than "
                              f"{tolerance * 1e3:g} mV")
    return offset


def ic_lines(held, overrides=None):
    """The start section of a run: one .ic for every held node, with the
    nodes of overrides taken from another run's state."""
    values = dict(held)
    values.update(overrides or {})
    lines = ["", "* Start from the operating point of this deck"]
    lines += [f".ic v({node})={value:.6g}" for node, value in sorted(values.items())]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

_spent = threading.local()


def cpu_seconds():
    """CPU seconds of the ngspice runs made so far by this thread."""
    return getattr(_spent, "seconds", 0.0)


# Loop decks form the longest serial chains of the CI run (the loop bench at
# ff, the acquire bench), so they run ahead of the short benches beside them
# where the machine lets a process raise its priority. Figures do not change.
LOOP_NICE = -5
_priority_note = threading.Lock()
_priority_noted = []


def raise_priority(pid):
    try:
        os.setpriority(os.PRIO_PROCESS, pid, LOOP_NICE)
    except (PermissionError, ProcessLookupError) as error:
        with _priority_note:
            if not _priority_noted:
                _priority_noted.append(error)
                print(f"loop decks run at normal priority: {error}", file=sys.stderr)


def run_ngspice(folder, deck, log):
    """ngspice in batch on deck in folder, its output in log; the exit code.
    The process's own CPU time is added to this thread's count, which stays
    right while other runs go on at the same time."""
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        raise_priority(process.pid)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    _spent.seconds = cpu_seconds() + usage.ru_utime + usage.ru_stime
    return process.returncode


def run_op(folder, name, deck, harness, log_check):
    """One operating point run in folder; its node voltages, or None when
    ngspice reports that the operating point failed."""
    with open(os.path.join(folder, name + "_harness.sp"), "w") as handle:
        handle.write(harness.replace("write start_op.raw", f"write {name}.raw"))
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(deck.replace(".include harness.sp", f".include {name}_harness.sp"))
    raw = os.path.join(folder, name + ".raw")
    if os.path.exists(raw):
        os.remove(raw)
    log = os.path.join(folder, name + ".log")
    returncode = run_ngspice(folder, name + ".sp", log)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if "op simulation(s) aborted" in text and not os.path.exists(raw):
        return None
    if log_check is not None:
        log_check(text, f"{name} operating point")
    if returncode != 0:
        raise StartStateError(f"{name} operating point: ngspice exited with {returncode}")
    return read_op(raw)


# At ff and -40 C an operating point that the sparse solver loses with
# rshunt can be found by KLU, as on the open loop's second secant deck with
# the ramp chain of the present ring_tail, so such a run is made again with
# KLU before the solve gives up.
KLU_OPTION = ".options klu\n"


def run_op_or_klu(folder, name, deck, harness, log_check):
    """run_op, and where it finds no solution the same run with KLU."""
    voltages = run_op(folder, name, deck, harness, log_check)
    if voltages is None:
        voltages = run_op(folder, name + "_klu", deck,
                          harness.replace(".control", KLU_OPTION + ".control", 1), log_check)
    return voltages


def pin_lines(voltages):
    """1 Gohm from every node to a source at its voltage in voltages, so the
    shunts carry no current where the solution has not moved."""
    nodes = sorted(node for node in voltages if "#" not in node and node != "vdd")
    lines = []
    for index, node in enumerate(nodes):
        lines.append(f"rop_{index} {node} op_pin_{index} 1e9")
        lines.append(f"vop_pin_{index} op_pin_{index} 0 {voltages[node]:.9g}")
    return "\n".join(lines) + "\n"


def solve(folder, deck, harness, codes, levels=None, vctrl=None, log_check=None,
          shunt_first=False):
    """Operating point of a loop deck in folder at the codes; its node
    voltages. deck includes harness.sp, which is replaced by the operating
    point's own harness. shunt_first skips the plain solve."""
    if ".include harness.sp" not in deck:
        raise StartStateError("the loop deck does not include harness.sp")
    os.makedirs(folder, exist_ok=True)
    text = op_harness(harness, codes, levels or {}, vctrl)
    if not shunt_first:
        voltages = run_op(folder, "start_op", deck, text, log_check)
        if voltages is not None:
            return voltages

    # At ff the disabled ring and dividers leave nodes on leakage alone, and
    # Newton diverges in the kit's models. rshunt finds a solution, but its
    # 1 Gohm to ground holds pbf 0.8 mV below pbias through the 1 Mohm
    # filter. Each later run ties every node through 1 Gohm to its voltage in
    # the run before, which cuts the shunts' error about a thousandfold a run
    # on a node that the circuit holds. Weaker pins do not converge at ff.
    named = run_op_or_klu(folder, "start_op_named", deck,
                          text.replace(".control", ".options rshunt=1e9\n.control", 1), log_check)
    if named is None:
        raise StartStateError("start operating point: no solution, even with rshunt")
    previous, moved, runs = named, None, 0
    for run in range(1, PIN_RUNS + 1):
        pinned = run_op_or_klu(folder, f"start_op_pinned{run}", deck,
                               text.replace(".control", pin_lines(previous) + ".control", 1),
                               log_check)
        if pinned is None:
            # A later pinned run can lose Newton at ff, and the run before
            # then stands if its settled nodes had stopped moving.
            if moved is None:
                raise StartStateError(f"start operating point: pinned run {run} has no solution")
            break
        moved = {node: abs(pinned[node] - previous[node]) for node in held_values(pinned)}
        previous, runs = pinned, run
        if max(moved.values()) < PIN_TOLERANCE:
            return pinned

    # Nodes that only leakage defines (the disabled pumps' amplifier nodes,
    # for one) lose their error slowly under the pins. The start takes the
    # last run where the nodes that set the ring and the checks have settled.
    unsettled = [node for node in PIN_SETTLED if node in moved and moved[node] >= PIN_TOLERANCE]
    if unsettled:
        raise StartStateError(f"start operating point: {', '.join(unsettled)} still move by "
                              f"{max(moved[node] for node in unsettled) * 1e6:.1f} uV after "
                              f"{runs} pinned runs")
    worst = max(moved, key=moved.get)
    print(f"start operating point: {worst} still moves by {moved[worst] * 1e6:.1f} uV after "
          f"{runs} pinned runs, the nodes that set the ring and the checks by less than "
          f"{PIN_TOLERANCE * 1e6:g} uV", file=sys.stderr)
    return previous

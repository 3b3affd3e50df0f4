# ------------------------------------------------------------------------------
# spice.py: ngspice runs and waveform reading for the model bench
# ------------------------------------------------------------------------------

import concurrent.futures
import os
import subprocess
import sys
import threading

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__)))), "tools"))

import wire_load  # noqa: E402


class SimulationError(RuntimeError):
    pass


# Maximum transient step of the loop decks (tstep of bench/loop/harness.sp).
# At ff an edge that ends inside one 6 ps step makes the first Newton solve
# run away in the kit's BSIM-CMG, which has no voltage limiting, and ngspice
# retries from the diverged iterate, so the run stops with "timestep too
# small". 3 ps carries the whole and settling decks through.
LOOP_STEP_PS = {"default": 6.0, "ff": 3.0}


# ngspice can stop a run and still exit 0, so its log is searched as well.
# A singular matrix met during gmin stepping is not listed, since the
# stepping goes on, and a run that then fails is caught by the marks below.
FAILURE_MARKS = ("aborted", "Timestep too small", "doAnalyses", "Error:", "error:", "Fatal")


class Corner:
    """Run folder and corner settings of one bench run."""

    def __init__(self, run_dir, header, netlist, root, name, vdd, temp, rfac, cfac):
        self.run_dir = run_dir
        self.header = header
        self.netlist = netlist
        self.root = root
        self.name = name
        self.vdd = vdd
        self.temp = temp
        self.rfac = rfac
        self.cfac = cfac
        self.cpu_seconds = 0.0
        self.cpu_by_run = {}

    @classmethod
    def from_environment(cls, root):
        def need(key):
            value = os.environ.get(key)
            if not value:
                raise SimulationError(f"{key} is not set")
            return value

        return cls(run_dir=need("SIGNOFF_DIR"), header=need("SIGNOFF_HEADER"),
                   netlist=need("SIGNOFF_NETLIST"), root=root,
                   name=need("SIGNOFF_CORNER"), vdd=float(need("SIGNOFF_VDD")),
                   temp=float(need("SIGNOFF_TEMP")), rfac=float(need("SIGNOFF_RFAC")),
                   cfac=float(need("SIGNOFF_CFAC")))

    def path(self, name):
        return os.path.join(self.run_dir, name)


# Processes of the bench at once, however its side-by-side calls nest
PROCESS_LIMIT = 4
PROCESSES = threading.BoundedSemaphore(PROCESS_LIMIT)

# Runs made at the same time share the corner's records
RECORDS = threading.Lock()


def side_by_side(*calls):
    """The calls at once, one thread each; their results in order. Every
    call ends before the first error in that order is raised, as if they
    had run one after the other."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def run_process(command, cwd, stdout, stderr=subprocess.STDOUT):
    """command in cwd within the process limit; its exit code and its own
    resource usage, which stays right while other runs go on."""
    with PROCESSES:
        process = subprocess.Popen(command, cwd=cwd, stdout=stdout, stderr=stderr)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage


def record_cpu(corner, name, seconds):
    with RECORDS:
        corner.cpu_seconds += seconds
        corner.cpu_by_run[name] = seconds


def write_spiceinit(corner):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(corner.path(".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        handle.write(f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def deck_text(corner, title, body, vco=False):
    lines = [title,
             f".include {corner.header}",
             wire_load.default_line(corner.header),
             f".include {corner.netlist}"]
    if vco:
        lines.append(f".include {os.path.join(corner.root, 'spice', 'vco.sp')}")
    lines.append(body.strip("\n"))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def check_log(text, name):
    for mark in FAILURE_MARKS:
        if mark in text:
            line = next(l for l in text.splitlines() if mark in l)
            raise SimulationError(f"{name}: ngspice reported '{line.strip()[:160]}'")


def run_deck(corner, name, text, log_filter=None):
    """ngspice on one deck in the corner's folder; its log. log_filter takes
    out of the log, before it is checked, lines the deck prints on purpose."""
    deck = corner.path(name + ".sp")
    log = corner.path(name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        returncode, usage = run_process(["ngspice", "-b", deck], corner.run_dir, handle)
    record_cpu(corner, name, usage.ru_utime + usage.ru_stime)
    with open(log, errors="replace") as handle:
        output = handle.read()
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}")
    check_log(log_filter(output) if log_filter else output, name)
    return output


# At -40 C Newton can lose the operating point at the bias cell's enable
# inverter, so decks that meet it start that node at its logic level. A
# nodeset only guides Newton, and the node is still solved.
BIAS_ENABLE_NODESET = ".nodeset v(xbias.enb)=0"


# A deck from standby at -40 C can lose its operating point with the sparse
# solver and find it with KLU, or the other way round, so such a deck runs
# again with KLU before anything else is changed. One deck at ff and 125 C
# also ran through with KLU after a time step collapse at its last point.
# The first deck is kept as it was, so that the corners where it runs do not
# move.
SOLVER_STOPS = ("Transient op failed", "Timestep too small")
KLU_LINE = ".options klu"


def run_deck_or_klu(corner, name, text, log_filter=None):
    """run_deck, and where the solver stops, the same deck with KLU under
    name_klu; the log of the run that stood."""
    try:
        return run_deck(corner, name, text, log_filter)
    except SimulationError as error:
        with open(corner.path(name + ".log"), errors="replace") as handle:
            log = handle.read()
        if not any(stop in log for stop in SOLVER_STOPS):
            raise
        print(f"{name}: the sparse solver stopped ({error}), run again with KLU")
    lines = text.rstrip("\n").split("\n")
    if lines[-1].strip().lower() != ".end":
        raise SimulationError(f"{name}: the deck does not end with .end")
    lines[-1:] = ["* run again with KLU, since the sparse solver stopped", KLU_LINE, ".end"]
    return run_deck(corner, f"{name}_klu", "\n".join(lines) + "\n", log_filter)


def read_table(path, columns, min_rows=1):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise SimulationError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise SimulationError(f"{path}: empty")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise SimulationError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number")
    if len(rows) < min_rows:
        raise SimulationError(f"{path}: {len(rows)} rows, at least {min_rows} expected")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: values that are not finite")
    table = {}
    for wanted in columns:
        matches = [index for index, name in enumerate(names) if name.lower() == wanted.lower()]
        if not matches:
            raise SimulationError(f"{path}: no column {wanted}")
        table[wanted] = data[:, matches[0]]
    return table


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level."""
    time = np.asarray(time)
    value = np.asarray(value)
    if rising:
        index = np.where((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        index = np.where((value[:-1] > level) & (value[1:] <= level))[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])

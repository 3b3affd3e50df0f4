#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py: block benches at the corner crossings
# ------------------------------------------------------------------------------

import argparse
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import wire_load

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: float
    kind: str


CROSSINGS = [
    #        name            process  vdd     temp   rfac, cfac  kind
    Crossing("ss_cold_low",  "ss",    0.665,  -40,   1.0,        "slow and cold"),
    Crossing("ss_cold_high", "ss",    0.735,  -40,   1.0,        "slow and cold"),
    Crossing("ff_hot_low",   "ff",    0.665,  125,   1.0,        "fast and hot at low supply"),
    Crossing("ss_rc_low",    "ss",    0.665,  125,   0.8,        "passives against transistors"),
    Crossing("ff_rc_high",   "ff",    0.735,  -40,   1.2,        "passives against transistors"),
    Crossing("tt_rc_low",    "tt",    0.700,  25,    0.8,        "passives alone"),
    Crossing("tt_rc_high",   "tt",    0.700,  25,    1.2,        "passives alone"),
]

LIMITS = ROOT / "signoff" / "devon_quad.limits.toml"


def ci_corners(limits=LIMITS):
    """The locked CI corners as crossings, to run a changed deck through the
    same assembly and compare it with the figures it gave before."""
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise CrossingError(f"{limits}: no [[corner]]")
    listed = []
    for corner in corners:
        passives = corner["params"]["rfac"]
        if corner["params"]["cfac"] != passives:
            raise CrossingError(f"{limits}: corner {corner['name']} has rfac and cfac apart")
        listed.append(Crossing(corner["name"], corner["process"], corner["vdd"],
                               corner["temp"], passives, "CI corner"))
    return listed


# ------------------------------------------------------------------------------
# Benches and their checks
# ------------------------------------------------------------------------------
# A limit is a number or a figure of another bench at the same crossing
# ("ring.fmax_ghz", optionally "*0.5"). A binding check fails the target when
# missed, a nominal one is only marked.

@dataclass(frozen=True)
class Check:
    figure: str
    low: object = None
    high: object = None
    basis: str = ""
    binding: bool = True
    magnitude: bool = False


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    checks: tuple
    command: tuple = ()
    reported: tuple = ()
    temperature: float = None
    substitutions: tuple = ()
    derived: tuple = ()


def window_legs(figures, crossing):
    """Fine window in thermometer legs, less two 20 mV comparator offsets."""
    window_v = (0.70 - 0.25) * crossing.vdd - 2 * 0.020
    return figures["kvv_mhz_per_v"] * window_v / figures["therm_step_mhz"]


BENCHES = [
    Bench("ring", "bench/ring.sp",
          checks=(Check("fmin_ghz", high=2.0, basis="specification, range"),
                  Check("fmax_ghz", low=4.0, basis="specification, range"),
                  Check("overlap_pct", low=10.0, basis="specification, band overlap"),
                  Check("window_legs", low=1.5, basis="plan, fine window")),
          reported=("preset_band", "f_preset_ghz", "kvv_mhz_per_v", "therm_step_mhz",
                    "band_step_mhz", "kick_mhz", "ring_current_ua", "vtop_preset_v"),
          derived=(("window_legs", window_legs),)),
    Bench("ring_drift", "bench/ring_drift.sp",
          checks=(Check("drift_3g2_pct", high=8.0, basis="plan, drift of ±4%"),
                  Check("drift_4g0_pct", high=8.0, basis="plan, drift of ±4%")),
          reported=("band_3g2", "band_4g0", "f_3g2_cold_ghz", "f_3g2_room_ghz",
                    "f_3g2_hot_ghz", "f_4g0_cold_ghz", "f_4g0_room_ghz", "f_4g0_hot_ghz"),
          temperature=25.0,
          substitutions=((r"let vdd_v = 0\.70\b", "let vdd_v = {vdd}"),)),
    Bench("ring_start", "bench/ring_start.sp",
          checks=(Check("third_edge_latched_ns", high=20.0, basis="plan, restart 20 ns"),
                  Check("third_edge_discharged_ns", high=20.0, basis="plan, restart 20 ns")),
          reported=("latched_tap_swing_v", "f_latched_ghz", "f_discharged_ghz",
                    "swing_discharged_v", "edge_mv_per_ps")),
    Bench("bias", "bench/bias.sp",
          checks=(Check("startup_ns", high=1000.0, basis="plan, start 1 us"),
                  Check("wake_ns", high=1000.0, basis="plan, start 1 us")),
          reported=("ibias_ua", "ibias_n_ua", "idd_ua", "ibias_m40_ua", "ibias_125_ua",
                    "drift_pct")),
    Bench("comparator", "bench/blocks/comparator_tb.sp",
          checks=(Check("offset_high_mv", high=20.0, magnitude=True, basis="plan, offset"),
                  Check("offset_low_mv", high=20.0, magnitude=True, basis="plan, offset"),
                  Check("decision_high_ps", high=1000.0, basis="half a 500 MHz cycle"),
                  Check("decision_low_ps", high=1000.0, basis="half a 500 MHz cycle")),
          reported=("hyst_high_mv", "hyst_low_mv")),
    Bench("cp_int", "bench/blocks/cp_int_tb.sp",
          checks=(Check("mismatch_pct", high=10.0, basis="plan, up and dn matched"),),
          reported=("ii_ua", "off_na")),
    Bench("cp_prop", "bench/blocks/cp_prop_tb.sp",
          checks=(),
          reported=("ip_ua", "mismatch_pct", "mismatch_nom_pct", "off_na")),
    Bench("pfd", "bench/blocks/pfd_tb.sp",
          checks=(Check("gain_slope", low=0.9, basis="plan, no dead zone"),
                  Check("reset_pulse_ps", low=30.0, high=60.0, basis="plan nominal",
                        binding=False),
                  Check("inside_lead_ps", high=100.0, basis="plan nominal, window",
                        binding=False),
                  Check("inside_lag_ps", high=100.0, basis="plan nominal, window",
                        binding=False),
                  Check("slow_inside_0", low=0.5, basis="window at 250 MHz"),
                  Check("slow_inside_75", low=0.5, basis="window at 250 MHz"),
                  Check("slow_inside_150", high=0.5, basis="window at 250 MHz")),
          reported=("fit_dev_ps", "offset_ps", "reset_leak_pct", "slow_pulse_ps")),
    Bench("div2", "bench/blocks/div2_tb.sp",
          checks=(Check("max_toggle_ghz", low="ring.fmax_ghz", basis="plan, above the ring"),
                  Check("static_max_ghz", low="ring.fmax_ghz*0.5", basis="plan, above the ring")),
          reported=("reset_leak_pct", "first_edge_ps")),
    Bench("d2c", "bench/blocks/d2c_tb.sp",
          checks=(Check("duty_pct", low=48.0, high=52.0, basis="plan, duty cycle"),
                  Check("min_pulse_pct", low=45.0, basis="specification, narrowest pulse")),
          reported=("tap_duty_pct", "edge_mvps", "pulses_counted")),
    Bench("d2c_gate", "bench/blocks/d2c_gate_tb.sp",
          checks=(Check("min_pulse_pct", low=45.0, basis="specification, narrowest pulse"),
                  Check("partial_pulses", high=0.0, basis="no partial pulse")),
          reported=("pulses_counted", "max_pulse_pct", "closed_out_max_mv",
                    "tap_longest_period_pct")),

    # Command benches, run as signoff runs them, with the crossing's process
    # as the corner name, so that they take that process's preset codes.
    Bench("quadrature", "bench/quadrature/run.py",
          command=("python3", "bench/quadrature/run.py"),
          checks=(Check("error_deg", high=3.0, basis="specification, quadrature"),)),
    Bench("steps", "bench/steps/run.py",
          command=("python3", "bench/steps/run.py"),
          checks=(Check("min_pulse_pct", low=45.0, basis="specification, narrowest pulse"),)),
    Bench("window", "bench/window/run.py",
          command=("python3", "bench/window/run.py"),
          checks=(Check("window_steps", low=1.5, basis="plan, window in legs"),),
          reported=("nominal_steps", "leg_shift_mv", "fine_gain_mhz_per_v", "leg_step_mhz")),

    # Block fits, loop model and noise budget, fitted at the crossing
    Bench("model", "bench/model/run.py",
          command=("python3", "bench/model/run.py", "model"),
          checks=(Check("jitter_ps", high=4.0, basis="specification, jitter"),),
          reported=("ring_fom_db", "nominal_band", "kick_mhz", "cold_lock_us",
                    "blocks_cpu_s", "model_cpu_s")),
]


# ------------------------------------------------------------------------------
# Figures and logs
# ------------------------------------------------------------------------------

class CrossingError(RuntimeError):
    pass


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# Lower-case marks. A stop set by the deck itself reports "doAnalyses: pause
# requested", which is no failure. The drift deck's first stop in each fresh
# transient reports "Too many iterations without convergence" at every
# corner, tt included, and the run goes on from that stop, so a doAnalyses
# line straight after a met stop condition is not taken as a failure either.
FAILURE_MARKS = ("aborted", "timestep too small", "doanalyses", "fatal",
                 "did not oscillate", "no oscillation", "has no period",
                 "measurement failed", "stopped before", "no closed window",
                 "does not run", "no such vector", "measure failed")
BENIGN_LINES = ("doanalyses: pause requested",)
STOP_MET = "condition met: stop"


def parse_figures(text):
    """Every "name = value" line of a log, as name -> list of text values."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def read_figure(figures, name):
    """Last value printed for a figure, which must be a finite number."""
    if name not in figures:
        raise CrossingError(f"{name}: not printed")
    text = figures[name][-1]
    if not NUMBER.match(text):
        raise CrossingError(f"{name}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise CrossingError(f"{name}: not finite")
    return value


def log_failure(text):
    """First line of a log that marks a failed run, or None."""
    previous = ""
    for line in text.splitlines():
        lower = line.strip().lower()
        if not lower:
            continue
        benign = any(lower.startswith(start) for start in BENIGN_LINES) or \
            (lower.startswith("doanalyses:") and STOP_MET in previous)
        previous = lower
        if benign:
            continue
        for mark in FAILURE_MARKS:
            if mark in lower:
                return line.strip()[:160]
    return None


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
TEMP = re.compile(r"^\s*\.temp\b", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\b", re.IGNORECASE)
CORNER_PARAM = re.compile(r"(?<![\w.])(vdd|rfac|cfac)\s*=\s*[^\s=]+", re.IGNORECASE)


def model_card(process):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f"{pdk}/asap7/models/ngspice/7nm_{process.upper()}.pm"


def header_text(crossing, temperature):
    rfac = crossing.passives
    return "\n".join([
        f"* crossing {crossing.name}: {crossing.process}, {crossing.vdd} V, "
        f"{temperature:g} C, rfac = cfac = {rfac}",
        f".include {model_card(crossing.process)}",
        ".option seed=1 method=trap",
        f".temp {temperature:g}",
        f".param vdd={crossing.vdd}",
        f".param rfac={rfac}",
        f".param cfac={rfac}",
        wire_load.DEFAULT_LINE,
        "",
    ])


def prepare_deck(text, deck_path, root, header_name, cells_name, substitutions=(),
                 vdd=None):
    """The deck with its own corner lines taken out and its includes resolved.

    The title line stays first. The corner header and the cell netlists are
    included after it, and every include of a model card or of a cell netlist
    in build/cells is dropped in their favour.
    """
    lines = text.splitlines()
    if not lines:
        raise CrossingError(f"{deck_path}: empty deck")
    cells_dir = (Path(root) / "build" / "cells").resolve()
    body = [lines[0], f".include {header_name}", f".include {cells_name}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            target = match.group(1).strip("'\"")
            if target.endswith(".pm"):
                continue
            candidates = [Path(target)] if os.path.isabs(target) else \
                [Path(deck_path).parent / target, Path(root) / target]
            found = next((path for path in candidates if path.exists()), None)
            if found is None:
                raise CrossingError(f"{deck_path}: include {target} not found")
            found = found.resolve()
            if found.parent == cells_dir:
                continue
            body.append(f".include {found}")
            continue
        if TEMP.match(line):
            continue
        if PARAM.match(line) and CORNER_PARAM.search(line):
            rest = CORNER_PARAM.sub("", line).split()
            if len(rest) > 1:
                body.append(" ".join(rest))
            continue
        body.append(line)
    deck = "\n".join(body) + "\n"
    for pattern, replacement in substitutions:
        deck, count = re.subn(pattern, replacement.format(vdd=vdd), deck)
        if count == 0:
            raise CrossingError(f"{deck_path}: no line matches {pattern}")
    return deck


def command_environment(folder, crossing, temperature):
    return {"SIGNOFF_DIR": str(folder.resolve()),
            "SIGNOFF_HEADER": str((folder / "header.sp").resolve()),
            "SIGNOFF_NETLIST": str((folder / "cells.spice").resolve()),
            "SIGNOFF_CORNER": crossing.process,
            "SIGNOFF_VDD": f"{crossing.vdd}",
            "SIGNOFF_TEMP": f"{temperature:g}",
            "SIGNOFF_RFAC": f"{crossing.passives}",
            "SIGNOFF_CFAC": f"{crossing.passives}"}


def spiceinit_text():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return ("set num_threads=1\n"
            "set ng_nomodcheck\n"
            "set numdgt=10\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def cells_text(root):
    netlists = sorted((Path(root) / "build" / "cells").glob("*.spice"))
    if not netlists:
        raise CrossingError("build/cells holds no netlist (make netlist)")
    return "".join(path.read_text() for path in netlists)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    crossing: Crossing
    bench: Bench
    folder: Path = None
    error: str = None
    cpu_s: float = 0.0
    figures: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)


def run_one(run, root, out, cells, lock):
    bench = run.bench
    crossing = run.crossing
    run.folder = out / crossing.name / bench.name
    run.folder.mkdir(parents=True, exist_ok=True)
    temperature = crossing.temp if bench.temperature is None else bench.temperature
    try:
        deck_path = Path(root) / bench.deck
        if not deck_path.exists():
            raise CrossingError(f"{bench.deck}: missing")
        (run.folder / ".spiceinit").write_text(spiceinit_text())
        (run.folder / "header.sp").write_text(header_text(crossing, temperature))
        (run.folder / "cells.spice").write_text(cells)
        if bench.command:
            arguments, cwd = list(bench.command), root
            environment = dict(os.environ, **command_environment(run.folder, crossing,
                                                                 temperature))
        else:
            deck = prepare_deck(deck_path.read_text(), deck_path, root, "header.sp",
                                "cells.spice", bench.substitutions, crossing.vdd)
            (run.folder / "deck.sp").write_text(deck)
            arguments, cwd, environment = ["ngspice", "-b", "deck.sp"], run.folder, None
        with lock:
            print(f"start {crossing.name} {bench.name}", flush=True)
        with open(run.folder / "run.log", "w") as log:
            process = subprocess.Popen(arguments, cwd=cwd, env=environment,
                                       stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        run.cpu_s = usage.ru_utime + usage.ru_stime
        record = {"returncode": os.waitstatus_to_exitcode(status), "cpu_s": run.cpu_s}
        (run.folder / "run.json").write_text(json.dumps(record) + "\n")
        read_run(run)
    except CrossingError as error:
        run.error = str(error)
    with lock:
        state = run.error or "ran"
        print(f"done  {crossing.name} {bench.name}: {state} ({run.cpu_s:.0f} s CPU)",
              flush=True)
    return run


def read_run(run):
    """Exit code, CPU time and figures of a finished run from its folder."""
    record_path = run.folder / "run.json"
    log_path = run.folder / "run.log"
    if not record_path.exists() or not log_path.exists():
        raise CrossingError("not run")
    try:
        record = json.loads(record_path.read_text())
        returncode = int(record["returncode"])
        run.cpu_s = float(record["cpu_s"])
    except (ValueError, KeyError, TypeError):
        raise CrossingError("run.json is garbled")
    text = log_path.read_text(errors="replace")
    # A command bench reads its own logs, and its output may quote them.
    failure = None if run.bench.command else log_failure(text)
    program = "the bench" if run.bench.command else "ngspice"
    if returncode != 0:
        raise CrossingError(f"{program} exited with {returncode}"
                            + (f" ({failure})" if failure else ""))
    if failure:
        raise CrossingError(failure)
    run.figures = parse_figures(text)


def reread(run, out):
    run.folder = out / run.crossing.name / run.bench.name
    try:
        read_run(run)
    except CrossingError as error:
        run.error = str(error)
    return run


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

@dataclass
class Row:
    crossing: str
    bench: str
    figure: str
    value: float = None
    limit: str = ""
    basis: str = ""
    status: str = ""


def limit_value(limit, values):
    """A number, or "bench.figure" or "bench.figure*factor" from values."""
    if limit is None or isinstance(limit, (int, float)):
        return limit
    name, _, factor = limit.partition("*")
    if name not in values:
        raise CrossingError(f"limit {name} has no figure")
    return values[name] * (float(factor) if factor else 1.0)


def judge(runs, crossing):
    """Rows of one crossing: every check and every reported figure."""
    rows = []
    values = {}
    mine = [run for run in runs if run.crossing == crossing]
    for run in mine:
        if run.error:
            rows.append(Row(crossing.name, run.bench.name, "run", status=f"failed: {run.error}"))
            continue
        names = [check.figure for check in run.bench.checks] + list(run.bench.reported)
        derived = dict(run.bench.derived)
        local = {}
        for name in names:
            if name in derived:
                continue
            try:
                local[name] = read_figure(run.figures, name)
            except CrossingError as error:
                rows.append(Row(crossing.name, run.bench.name, name,
                                status=f"failed: {error}"))
        for name, function in run.bench.derived:
            try:
                local[name] = function(local, crossing)
            except (KeyError, ZeroDivisionError) as error:
                rows.append(Row(crossing.name, run.bench.name, name,
                                status=f"failed: cannot derive ({error})"))
        for name, value in local.items():
            values[f"{run.bench.name}.{name}"] = value
        run.values = local

    for run in mine:
        if run.error:
            continue
        for check in run.bench.checks:
            if check.figure not in run.values:
                continue
            value = run.values[check.figure]
            row = Row(crossing.name, run.bench.name, check.figure, value, basis=check.basis)
            try:
                low = limit_value(check.low, values)
                high = limit_value(check.high, values)
            except CrossingError as error:
                row.status = f"failed: {error}"
                rows.append(row)
                continue
            measured = abs(value) if check.magnitude else value
            parts = []
            if low is not None:
                parts.append(f">= {low:.4g}")
            if high is not None:
                parts.append(f"<= {high:.4g}")
            row.limit = ("|x| " if check.magnitude else "") + " and ".join(parts)
            inside = (low is None or measured >= low) and (high is None or measured <= high)
            if inside:
                row.status = "met" if check.binding else "inside nominal"
            else:
                row.status = "missed" if check.binding else "outside nominal"
            rows.append(row)
        for name in run.bench.reported:
            if name in run.values:
                rows.append(Row(crossing.name, run.bench.name, name, run.values[name],
                                status="reported"))
    return rows


def failed(row):
    return row.status.startswith("failed") or row.status == "missed"


# ------------------------------------------------------------------------------
# Results table
# ------------------------------------------------------------------------------

def table_text(rows, runs, elapsed_s, digest="", listed=CROSSINGS):
    headings = ("Crossing", "Bench", "Figure", "Value", "Limit", "Status")
    cells = [(row.crossing, row.bench, row.figure,
              "" if row.value is None else f"{row.value:.4g}", row.limit, row.status)
             for row in rows]
    widths = [max(len(text) for text in column) for column in zip(headings, *cells)]
    rule = "  ".join("=" * width for width in widths)

    def line(texts):
        return "  ".join(text.ljust(width) for text, width in zip(texts, widths)).rstrip()

    out = ["Crossings", "=========", "",
           "The crossings were run as below (rfac and cfac are equal).", ""]
    crossing_rule = "============  =======  =======  ========  ========"
    out += [crossing_rule,
            "Crossing      Process  vdd (V)  Temp (C)  Passives",
            crossing_rule]
    for crossing in listed:
        out.append(f"{crossing.name:<12}  {crossing.process:<7}  {crossing.vdd:<7.3f}  "
                   f"{crossing.temp:<8g}  {crossing.passives:g}")
    out += [crossing_rule, "", "Each figure and its check are listed below.", "",
            rule, line(headings), rule]
    out += [line(texts) for texts in cells]
    out += [rule, ""]
    cpu = sum(run.cpu_s for run in runs)
    spent = "judged again from the logs" if elapsed_s is None else f"{elapsed_s:.0f} s elapsed"
    out.append(f"CPU time {cpu:.0f} s over {len(runs)} runs, {spent}, "
               f"schematic netlists {digest}.")
    out.append("")
    cpu_rule = "============  ============  ========"
    out += ["The CPU time of each run is listed below.", "",
            cpu_rule, "Crossing      Bench         CPU (s)", cpu_rule]
    for run in runs:
        out.append(f"{run.crossing.name:<12}  {run.bench.name:<12}  {run.cpu_s:.0f}")
    out += [cpu_rule, ""]
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the corner crossings")
    parser.add_argument("--crossing", action="append", help="run only this crossing")
    parser.add_argument("--bench", action="append", help="run only this bench")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--out", default=str(OUT), help="run folder")
    parser.add_argument("--results", default="results.rst", help="table, in the run folder")
    parser.add_argument("--judge-only", action="store_true",
                        help="judge the logs already in the run folder, run nothing")
    parser.add_argument("--ci", action="store_true",
                        help="run the CI corners in place of the crossings")
    args = parser.parse_args(argv)

    listed = ci_corners() if args.ci else CROSSINGS
    crossings = [c for c in listed if not args.crossing or c.name in args.crossing]
    benches = [b for b in BENCHES if not args.bench or b.name in args.bench]
    if not crossings or not benches:
        parser.error("no crossing or bench selected")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Longest benches first, so that two processes end together.
    order = {name: index for index, name in enumerate(
        ("quadrature", "steps", "window", "model", "ring", "ring_drift", "pfd", "div2", "comparator",
         "ring_start", "d2c", "bias", "d2c_gate", "cp_int", "cp_prop"))}
    runs = [Run(crossing, bench) for bench in benches for crossing in crossings]
    runs.sort(key=lambda run: order.get(run.bench.name, len(order)))
    lock = threading.Lock()
    start = time.monotonic()
    if args.judge_only:
        cells = (out / "cells.spice").read_text() if (out / "cells.spice").exists() else ""
        runs = [reread(run, out) for run in runs]
        elapsed = None
    else:
        # One copy of the netlists serves every run, so that a rebuild during
        # the target cannot mix two versions of a cell.
        cells = cells_text(ROOT)
        (out / "cells.spice").write_text(cells)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            list(pool.map(lambda run: run_one(run, ROOT, out, cells, lock), runs))
        elapsed = time.monotonic() - start
    digest = hashlib.sha1(cells.encode()).hexdigest()[:12]

    runs.sort(key=lambda run: (listed.index(run.crossing), BENCHES.index(run.bench)))
    rows = []
    for crossing in crossings:
        rows += judge(runs, crossing)
    text = table_text(rows, runs, elapsed, digest, listed)
    (out / args.results).write_text(text)
    print(text)

    bad = [row for row in rows if failed(row)]
    for row in bad:
        print(f"{row.crossing} {row.bench} {row.figure}: {row.status}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

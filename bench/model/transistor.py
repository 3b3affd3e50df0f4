#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# transistor.py: loop bench, transistor loop against the model
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import glob
import json
import os
import re
import shutil
import subprocess
import sys
import threading

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import measure  # noqa: E402
import run as model_bench  # noqa: E402
import start_state  # noqa: E402
import wire_load  # noqa: E402
from spice import Corner, SimulationError, check_log  # noqa: E402

BAND_PS = 20.0
SETTLED_CYCLES = 10
FINAL_CYCLES = 10
ALIGN_TOLERANCE_PS = 2.0
FREF_MHZ = 400
RESET_PS = 60.0
LOCKED_FIGURES = ("count_errors", "sign_errors", "spur_dbc", "power_mw")


class LoopBenchError(RuntimeError):
    pass


class NotSettledError(ValueError):
    """A phase error record that does not stay inside the band at its end."""


# ------------------------------------------------------------------------------
# Start of the run
# ------------------------------------------------------------------------------

PRESETS = os.path.join(ROOT, "bench", "loop", "presets.csv")
PRESET_RANGES = {"band": 15, "legs": 31, "pump": 7}


def presets(corner, table=PRESETS):
    """Start codes of the closed-loop run at a corner, from its row of the
    presets table (columns corner, band, legs, pump)."""
    try:
        with open(table, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise LoopBenchError(f"presets table: {error}") from None
    if not rows or set(rows[0]) != {"corner", *PRESET_RANGES}:
        raise LoopBenchError(f"{table}: columns corner, band, legs, pump expected")
    found = [row for row in rows if row["corner"].strip() == corner]
    if len(found) != 1:
        raise LoopBenchError(f"{table}: {len(found)} rows for corner {corner}, one expected")
    codes = {}
    for key, top in PRESET_RANGES.items():
        text = (found[0][key] or "").strip()
        if not text.isdigit() or int(text) > top:
            raise LoopBenchError(f"{table}: {key} of {corner} is '{text}', not 0 to {top}")
        codes[key] = int(text)
    return codes


def start_vctrl(folder):
    """vctrl at the start of a run, from the operating point it started
    from."""
    path = os.path.join(folder, "start_state.json")
    try:
        with open(path) as handle:
            return float(json.load(handle)["vctrl"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise LoopBenchError(f"{path}: no start of vctrl ({error})") from None


# ------------------------------------------------------------------------------
# Transistor deck
# ------------------------------------------------------------------------------

COSIM_PATH = "$ROOT/build/rtl/ctrl_cosim.vvp"


def harness_text(text, folder, tstop_ns=None):
    """The harness with the project's paths written in and the controller
    compiled in the run folder."""
    if COSIM_PATH not in text:
        raise LoopBenchError(f"the harness does not load {COSIM_PATH}")
    text = text.replace(COSIM_PATH, os.path.join(folder, "ctrl_cosim.vvp"))
    text = text.replace("$ROOT", ROOT)
    if tstop_ns is not None:
        text, count = re.subn(r"^\.param\s+tstop\s*=.*$", f".param tstop   = {tstop_ns:g}n",
                              text, flags=re.MULTILINE)
        if count != 1:
            raise LoopBenchError("the harness sets no single tstop")
    return text


def deck_text(corner, body):
    """Run deck from the body of bench/loop.sp, with absolute includes."""
    lines = body.splitlines()[1:]
    deck = [f"* loop bench at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
            f".include {corner.header}",
            f".include {corner.netlist}"]
    for line in lines:
        match = re.match(r"^\.include\s+(\S+)\s*$", line)
        if match:
            path = match.group(1)
            if path == "bench/loop/harness.sp":
                line = ".include harness.sp"
            elif not os.path.isabs(path):
                line = f".include {os.path.join(ROOT, path)}"
        deck.append(line.replace("$ROOT", ROOT))
    return "\n".join(deck) + "\n"


def spiceinit_text():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    # XSPICE parts cut the truncation tolerance to 1 unless it is set, and a
    # command bench does not get the configuration's init lines.
    return ("set num_threads=1\n"
            "set xtrtol=7\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def compile_controller(folder, codes, locked=False):
    program = os.path.join(folder, "ctrl_cosim.vvp")
    command = ["iverilog", "-g2012", "-s", "ctrl_cosim",
               "-P", f"ctrl_cosim.BAND_PRESET={codes['band']}",
               "-P", f"ctrl_cosim.PUMP_PRESET={codes['pump']}",
               "-P", f"ctrl_cosim.THERM_PRESET={codes['legs']}",
               "-P", f"ctrl_cosim.FREF_MHZ={FREF_MHZ}",
               "-P", f"ctrl_cosim.START_LOCKED={int(locked)}",
               "-o", program, os.path.join(ROOT, "bench", "loop", "ctrl_cosim.sv")]
    command += sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(program):
        raise LoopBenchError("iverilog failed on the controller:\n" + result.stdout + result.stderr)


def run_transistors(corner, codes, tstop_ns=None, step_edge=None):
    """Whole loop on transistors at the corner's step, with the reference
    stepped at step_edge and iprop and pump_en recorded for the correction's
    sign; its folder."""
    import two_run

    folder = corner.path("transistor")
    step_edge = two_run.WHOLE_STEP_EDGE if step_edge is None else step_edge
    with open(os.path.join(ROOT, "bench", "loop", "harness.sp")) as handle:
        harness = two_run.whole_harness(harness_text(handle.read(), folder), FREF_MHZ * 1e6,
                                        step_edge, tstop_ns)
    with open(os.path.join(ROOT, "bench", "loop.sp")) as handle:
        deck = deck_text(corner, handle.read())
    run_loop_deck(corner, folder, "transistor", deck, two_run.limit_step(harness, corner.name),
                  codes)
    return folder


def iprop_slope(corner):
    """Slope (V/A) of the iprop voltage against the current drawn, from the
    tail deck's sweep."""
    prop = measure.read_wrdata(corner.path("tail_prop.txt"), ["i-sweep", "v(iprop)"])
    return float(np.polyfit(prop["i-sweep"], prop["v(iprop)"], 1)[0])


def whole_cycles(corner, data, end):
    """Count errors over the whole run's last ten cycles before end, and sign
    errors of the pumps' first correction of the start error."""
    import two_run

    time = data["time"]
    level = 0.5 * corner.vdd
    fref = FREF_MHZ * 1e6
    reference = measure.crossings(time, data["v(ref)"], level, "rise")
    feedback = measure.crossings(time, data["v(fb)"], level, "rise")
    feedback = feedback[feedback > reference[0]]
    taps = measure.crossings(time, data["v(xvco.tapi)"], level, "rise")
    last = reference[reference <= end - 0.5 / fref][-two_run.CYCLES:]
    figures = {"count_errors": two_run.count_errors(last, feedback[feedback > last[0] - 0.5 / fref],
                                                    taps)}
    signs = two_run.correction_signs(time, data["v(vctrl)"], data["v(iprop)"], data["v(pump_en)"],
                                     reference, feedback, iprop_slope(corner), corner.vdd)
    figures.update({"sign_errors": signs["sign_errors"],
                    "whole_sign_first_error_ps": signs["first_error"] * 1e12,
                    "whole_sign_window": signs["cycles"]})
    return figures


def whole_step_state(corner, data, codes, step):
    """Codes and vctrl of the whole run at its step edge, and the time from
    which the controller has held locked high up to that edge."""
    import two_run

    time = data["time"]
    level = 0.5 * corner.vdd
    before = time <= step
    try:
        locked = measure.high_since(time[before], data["v(locked)"][before], level)
    except ValueError:
        raise LoopBenchError(f"the controller is not in Locked at the step, "
                             f"{step * 1e9:.2f} ns") from None
    legs = sum(int(np.interp(step, time, data[name]) > level) for name in two_run.THERM_NAMES)
    period = 1e-6 / FREF_MHZ
    vctrl = two_run.window_mean(time, data["v(vctrl)"], step - period, step)
    return {"band": codes["band"], "legs": legs, "pump": codes["pump"]}, vctrl, locked


def run_loop_deck(corner, folder, name, deck, harness, codes, start=None):
    """One loop deck with its controller and harness in folder, started from
    the operating point of the same deck; its CPU seconds, also added to the
    corner under name. start may give the op's levels (controller outputs
    other than the reset levels), its vctrl (else the start rule) and
    overrides (nodes whose .ic comes from another run); locked starts the
    controller in Locked."""
    start = start or {}
    os.makedirs(folder, exist_ok=True)
    compile_controller(folder, codes, start.get("locked", False))
    harness = wire_load.settle(harness, corner.header)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit_text())
    for stale in ("loop.dat", "run.log"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    before = start_state.cpu_seconds()

    # start state from the operating point
    try:
        voltages = start_state.solve(folder, deck, harness, codes, start.get("levels"),
                                     start.get("vctrl"), check_log,
                                     corner.name in start_state.SHUNT_FIRST)
        held = start_state.held_values(voltages)
    except start_state.StartStateError as error:
        raise LoopBenchError(f"{name} loop: {error}") from None

    # A filter far from pbias fails the bench once every run has printed
    # its figures, so that the loop's figures on that tail are still seen.
    offset = start_state.filter_offset(voltages)
    try:
        start_state.filter_check(voltages)
    except start_state.StartStateError as error:
        with RECORDS:
            start_failures(corner).append(f"{name} loop: {error}")
    if offset is not None:
        with RECORDS:
            corner.filter_offsets = {**getattr(corner, "filter_offsets", {}), name: offset}
    overrides = start.get("overrides", {})
    held_start = {**held, **overrides}
    with open(os.path.join(folder, "start_state.json"), "w") as handle:
        json.dump({"vctrl": held_start["vctrl"], "filter_offset": offset,
                   "nodes": held_start}, handle, indent=1)
    harness += start_state.ic_lines(held, overrides)
    for file_name, text in (("harness.sp", harness), ("loop.sp", deck)):
        with open(os.path.join(folder, file_name), "w") as handle:
            handle.write(text)

    log = os.path.join(folder, "run.log")
    returncode = start_state.run_ngspice(folder, "loop.sp", log)
    spent = start_state.cpu_seconds() - before
    with RECORDS:
        corner.cpu_seconds += spent
        corner.cpu_by_run[name] = spent
    with open(log, errors="replace") as handle:
        check_log(handle.read(), f"{name} loop")
    if returncode != 0:
        raise SimulationError(f"{name} loop: ngspice exited with {returncode}")
    if not os.path.exists(os.path.join(folder, "loop.dat")):
        raise SimulationError(f"{name} loop: no loop.dat")
    return spent


# Runs made at the same time share the corner's records
RECORDS = threading.Lock()


def run_together(corner, runs):
    """(name, call) pairs run at once, one thread each; their results in
    order. The corner's records then list the runs in the order given, as
    if they had run one after the other."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = [pool.submit(call) for _, call in runs]
        results = [future.result() for future in futures]
    for record in (corner.cpu_by_run, getattr(corner, "filter_offsets", {})):
        for name, _ in runs:
            if name in record:
                record[name] = record.pop(name)
    return results


def start_failures(corner):
    if not hasattr(corner, "start_failures"):
        corner.start_failures = []
    return corner.start_failures


def check_start(corner):
    """Prints the filter offsets of the runs and fails on any start check
    that failed."""
    for name, offset in getattr(corner, "filter_offsets", {}).items():
        print(f"{name}_filter_offset_mv = {offset * 1e3:.6g}")
    failures = start_failures(corner)
    if failures:
        raise LoopBenchError("; ".join(failures))


def post(corner, folder, end=None):
    """Figure lines of bench/loop/post.py on the transistor run, with its
    windows ending at end (s) where given."""
    environment = dict(os.environ, SIGNOFF_VDD=f"{corner.vdd:g}")
    command = [sys.executable, os.path.join(ROOT, "bench", "loop", "post.py"), folder]
    if end is not None:
        command.append(f"{end * 1e9:.6f}")
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise LoopBenchError(f"post.py exited with {result.returncode}: {result.stderr.strip()}")
    return result.stdout.splitlines()


def transistor_edges(path, vdd):
    """Rising reference and feedback edges (s) of a transistor run's loop.dat,
    and the run's end."""
    try:
        data = measure.read_wrdata(path, ["v(ref)", "v(fb)"])
        reference = measure.crossings(data["time"], data["v(ref)"], 0.5 * vdd, "rise")
        feedback = measure.crossings(data["time"], data["v(fb)"], 0.5 * vdd, "rise")
    except ValueError as error:
        raise LoopBenchError(f"transistor waveforms: {error}") from None
    return reference, feedback, float(data["time"][-1])


# ------------------------------------------------------------------------------
# Phase error and settling
# ------------------------------------------------------------------------------

def phase_errors(reference, feedback, stop):
    """Times from the first reference edge and feedback-minus-reference
    offsets (s), one for each reference edge from the first feedback edge on.

    Reference edges less than half a period before stop are left out, since
    their feedback edge may fall after the run."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 3 or not np.all(np.isfinite(reference)):
        raise ValueError(f"{reference.size} reference edges, or values that are not finite")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise ValueError("edge times are not increasing")
    start = reference[0]
    period = float(np.median(np.diff(reference)))
    # the divider's reset can leave an edge before the first reference edge
    feedback = feedback[feedback > start]
    if feedback.size < 3 or not np.all(np.isfinite(feedback)):
        raise ValueError(f"{feedback.size} feedback edges after the first reference edge")
    reference = reference[reference <= stop - 0.5 * period]
    first = int(np.argmin(np.abs(reference - feedback[0])))
    reference = reference[first:]
    if reference.size < 3:
        raise ValueError("fewer than three reference edges after the first feedback edge")
    offsets = measure.edge_offsets(reference, feedback)
    return reference - start, offsets


def band_settling(times, errors, band=BAND_PS * 1e-12, settled=SETTLED_CYCLES):
    """Time at which |error| last leaves the band, interpolated between the
    last sample outside and the next one, or 0 when it never leaves."""
    times = np.asarray(times, dtype=float)
    size = np.abs(np.asarray(errors, dtype=float))
    if times.size != size.size or times.size < 2 or not np.all(np.isfinite(size)):
        raise ValueError("phase error record is empty, garbled or not finite")
    outside = np.nonzero(size > band)[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    inside = times.size - 1 - last
    if inside < settled:
        raise NotSettledError(f"the error is inside {band * 1e12:.0f} ps for only {inside} cycles "
                         f"at the end of the run, {settled} needed")
    share = (size[last] - band) / (size[last] - size[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]))


def decay_time(times, errors, final=FINAL_CYCLES):
    """Time from the peak of |error - final value| to the moment it last
    leaves 1/e of that peak, interpolated as in band_settling. An exponential
    decay gives its own time constant. The final value is the median of the
    last cycles, so a steady offset in lock does not count."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size != errors.size or times.size < final + 3 or not np.all(np.isfinite(errors)):
        raise ValueError("phase error record is too short, garbled or not finite")
    deviation = np.abs(errors - np.median(errors[-final:]))
    peak = int(np.argmax(deviation))
    level = deviation[peak] / np.e
    last = peak + int(np.nonzero(deviation[peak:] > level)[0][-1])
    if deviation[peak] <= 0 or times.size - 1 - last < final:
        raise ValueError("the error does not fall to 1/e of its peak well before the end")
    share = (deviation[last] - level) / (deviation[last] - deviation[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - times[peak])


def mismatch(model, transistors):
    if not transistors > 0:
        raise ValueError(f"a transistor settling of {transistors} cannot be compared")
    return abs(model - transistors) / transistors * 100


def compare(transistor, model):
    """Settling figures of two (times, errors) records, transistors first."""
    figures = {}
    for name, (times, errors) in (("transistor", transistor), ("model", model)):
        figures[f"settling_{name}_ns"] = band_settling(times, errors) * 1e9
        figures[f"decay_{name}_ns"] = decay_time(times, errors) * 1e9
    band = mismatch(figures["settling_model_ns"], figures["settling_transistor_ns"])
    decay = mismatch(figures["decay_model_ns"], figures["decay_transistor_ns"])
    figures["settling_mismatch_pct"] = max(band, decay)
    return figures


def compare_named(name, transistor, model):
    """compare, with the figures named after the stimulus."""
    figures = compare(transistor, model)
    return {f"{name}_mismatch_pct": figures["settling_mismatch_pct"],
            f"{name}_settling_run_ns": figures["settling_transistor_ns"],
            f"{name}_settling_model_ns": figures["settling_model_ns"],
            f"{name}_decay_run_ns": figures["decay_transistor_ns"],
            f"{name}_decay_model_ns": figures["decay_model_ns"]}


# ------------------------------------------------------------------------------
# Model from the same start
# ------------------------------------------------------------------------------

def build_start(corner):
    """start_tb around the loop model, with the parameters build_model wrote."""
    params = corner.path("model_params.svh")
    if not os.path.exists(params):
        raise LoopBenchError("model_params.svh is missing")
    sources = [params] + sorted(glob.glob(os.path.join(ROOT, "model", "*.sv"))) \
        + sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))) + [os.path.join(HERE, "start_tb.sv")]
    program = corner.path("start_model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-s", "start_tb", "-o", program] + sources,
                            cwd=corner.run_dir, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(program):
        raise LoopBenchError("iverilog failed on start_tb:\n" + result.stdout + result.stderr)
    return program


def start_edges(results):
    edges = {"ref": [], "fb": []}
    for fields in results:
        if fields[0] == "edge":
            if len(fields) != 3 or fields[1] not in edges:
                raise LoopBenchError(f"garbled edge line: {' '.join(fields)}")
            edges[fields[1]].append(float(fields[2]) * 1e-12)
    return np.array(edges["ref"]), np.array(edges["fb"])


def leg_steps(results, after):
    """Thermometer changes after a time (s); the bring-up load at the first
    reference edge is not a step."""
    steps = 0
    for fields in results:
        if fields[0] == "legs":
            if len(fields) != 3:
                raise LoopBenchError(f"garbled legs line: {' '.join(fields)}")
            steps += float(fields[2]) * 1e-12 > after
    return steps


def run_start(corner, program, name, settings):
    arguments = [f"+{key}={value}" for key, value in settings.items()]
    results, _ = model_bench.run_model(corner, program, name, arguments)
    reference, feedback = start_edges(results)
    if reference.size == 0:
        raise LoopBenchError(f"{name}: no reference edge recorded")
    return reference, feedback, {
        "model_assertion_failures": int(model_bench.single(results, "errors", name)[1]),
        "model_therm_steps": leg_steps(results, reference[0])}


def start_settings(codes, start, first_edge, stop, release=0.0):
    """start_tb plusargs for a run from the whole deck's start (times in s)."""
    return {"band": codes["band"], "legs": codes["legs"], "pump": codes["pump"],
            "fref": FREF_MHZ, "vctrl": f"{start:.6f}",
            "first_edge_ps": f"{first_edge * 1e12:.4f}", "reset_ps": f"{RESET_PS:g}",
            "stop_ns": f"{stop * 1e9:.4f}", "release_ps": f"{release * 1e12:.4f}"}


def model_from_start(corner, codes, start, first_edge, stop, target_error):
    """Model run from the transistor deck's start (vctrl at start). The first
    run shows the model's own first phase error, and the second moves its
    first feedback edge so that it meets the reference as the transistors'
    did."""
    program = build_start(corner)
    settings = start_settings(codes, start, first_edge, stop)
    reference, feedback, _ = run_start(corner, program, "start_free", settings)
    own_error = phase_errors(reference, feedback, stop)[1][0]

    settings["release_ps"] = f"{(target_error - own_error) * 1e12:.4f}"
    reference, feedback, figures = run_start(corner, program, "start", settings)
    record = phase_errors(reference, feedback, stop)
    if abs(record[1][0] - target_error) > ALIGN_TOLERANCE_PS * 1e-12:
        raise LoopBenchError(f"the model's first error is {record[1][0] * 1e12:.1f} ps after "
                             f"alignment, the transistors' {target_error * 1e12:.1f} ps")
    figures["model_first_error_ps"] = own_error * 1e12
    return record, figures


# Model cycles before its phase step, from the fitted locked vctrl: the slow
# tail of the model's own start dies away within them, and they end far
# inside the hold-off
MODEL_STEP_EDGE = 400
CYCLES_BEFORE = 10


def step_record(reference, feedback, step, stop):
    """Times from the step edge and feedback-minus-reference offsets (s) of
    every reference edge from the step edge on."""
    reference = np.asarray(reference, dtype=float)
    period = float(np.median(np.diff(reference)))
    owners = reference[(reference >= step - 1e-12) & (reference <= stop - 0.5 * period)]
    if owners.size < 3:
        raise ValueError(f"{owners.size} reference edges after the phase step")
    return owners - owners[0], measure.edge_offsets(owners, np.asarray(feedback, dtype=float))


def model_phase_step(corner, codes, vctrl, step_ps, cycles):
    """Loop model started in Locked at the codes and the fitted locked vctrl,
    with the reference stepped step_ps early after MODEL_STEP_EDGE cycles;
    its record from the step edge on, and its error before the step."""
    program = build_start(corner)
    period_ps = 1e6 / FREF_MHZ
    first_ps = 200.0
    stop = (first_ps + (MODEL_STEP_EDGE + cycles + 0.5) * period_ps) * 1e-12
    settings = {"band": codes["band"], "legs": codes["legs"], "pump": codes["pump"],
                "fref": FREF_MHZ, "vctrl": f"{vctrl:.6f}", "first_edge_ps": f"{first_ps:g}",
                "reset_ps": f"{RESET_PS:g}", "stop_ns": f"{stop * 1e9:.4f}", "release_ps": "0",
                "locked": 1, "step_edge": MODEL_STEP_EDGE, "step_ps": f"{step_ps:g}"}
    reference, feedback, figures = run_start(corner, program, "step_model", settings)
    if reference.size <= MODEL_STEP_EDGE:
        raise LoopBenchError(f"the model's step run has {reference.size} reference edges")
    step = reference[MODEL_STEP_EDGE]
    before = measure.edge_offsets(reference[MODEL_STEP_EDGE - CYCLES_BEFORE:MODEL_STEP_EDGE],
                                  feedback)
    figures["step_model_before_ps"] = float(np.max(np.abs(before))) * 1e12
    return step_record(reference, feedback, step, stop), figures


# ------------------------------------------------------------------------------
# Loop mode
# ------------------------------------------------------------------------------

def model_step_from_start(corner, codes, start, first_edge, stop, release, step_edge, step_ps):
    """The model from the whole run's start with its first feedback edge
    released as model_from_start aligns it (release, s), and every reference
    edge from step_edge on step_ps early; its record from the step edge on,
    and its error over the ten cycles before the step (s)."""
    program = build_start(corner)
    settings = start_settings(codes, start, first_edge, stop, release)
    settings.update({"step_edge": step_edge, "step_ps": f"{step_ps:g}"})
    reference, feedback, _ = run_start(corner, program, "start_step", settings)
    if reference.size <= step_edge:
        raise LoopBenchError(f"the model's run from the start has {reference.size} reference edges")
    before = measure.edge_offsets(reference[step_edge - CYCLES_BEFORE:step_edge], feedback)
    return step_record(reference, feedback, reference[step_edge], stop), before


def whole_mode(corner, tstop_ns=None, waveforms=None, params=None, step_edge=None):
    """Block fits, whole transistor loop, model from the same start and the
    comparison of both, then the reference phase step on transistors against
    the model stepped at the same edge. waveforms takes the transistor
    run from an earlier folder and params the model parameters from an
    earlier model_params.svh; both are for developing the comparison only."""
    import two_run

    codes = presets(corner.name)
    step_edge = two_run.WHOLE_STEP_EDGE if step_edge is None else step_edge
    if params is None:
        fitted = model_bench.simulate_blocks(corner)
        model_bench.build_model(corner, fitted)
    else:
        shutil.copyfile(params, corner.path("model_params.svh"))
    blocks_cpu = corner.cpu_seconds

    if waveforms is None:
        waveforms = run_transistors(corner, codes, tstop_ns, step_edge)
    transistor_cpu = corner.cpu_seconds - blocks_cpu
    data = two_run.read_run(waveforms, ["v(xvco.tapi)", "v(pump_en)", "v(locked)"]
                            + two_run.THERM_NAMES)
    reference, feedback, stop = transistor_edges(os.path.join(waveforms, "loop.dat"), corner.vdd)
    if reference.size <= step_edge + two_run.SIGN_CYCLES:
        raise LoopBenchError(f"{reference.size} reference edges in the whole run, more than "
                             f"{step_edge + two_run.SIGN_CYCLES} needed for its step")
    step = float(reference[step_edge])

    # lock, spur and power over the cycles before the step
    for line in post(corner, waveforms, step):
        print(line)
    figures = whole_cycles(corner, data, step)
    figures["whole_step_ns"] = step * 1e9
    model_bench.print_figures(figures)
    sys.stdout.flush()

    # start transient against the model up to the step, printed only
    start_cpu = corner.cpu_seconds
    release = None
    try:
        transistor = phase_errors(reference, feedback, step)
        model, extra = model_from_start(corner, codes, start_vctrl(waveforms), reference[0],
                                        step, transistor[1][0])
        with open(corner.path("settling.json"), "w") as handle:
            json.dump({"transistor": [list(transistor[0]), list(transistor[1])],
                       "model": [list(model[0]), list(model[1])]}, handle)
        release = transistor[1][0] - extra["model_first_error_ps"] * 1e-12
        figures = compare_named("start", transistor, model)
        figures.update(extra)
        model_bench.print_figures(figures)
        sys.stdout.flush()
    except (LoopBenchError, ValueError, model_bench.ModelError) as error:
        print(f"loop bench: no start_mismatch_pct, {error}", file=sys.stderr)

    # The phase step on transistors against the model run from the same start
    # with the same step edge. At ss the transistors still carry about 12 ps
    # of the start transient at edge 240, which a model started in its own
    # steady state lacks, so that comparison is printed only
    # (locked_step_mismatch_pct).
    failure = None
    figures = {}
    try:
        locked_codes, vctrl, locked = whole_step_state(corner, data, codes, step)
        figures.update({"whole_locked_ns": locked * 1e9, "whole_step_legs": locked_codes["legs"],
                        "whole_step_vctrl": vctrl})
        step_run = step_record(reference, feedback, step, stop)
        figures["whole_before_step_ps"] = measure.edge_offsets(
            reference[step_edge - CYCLES_BEFORE:step_edge], feedback)[-1] * 1e12
        if release is None:
            raise LoopBenchError("the model has no aligned start to step from")
        step_model, before = model_step_from_start(corner, codes, start_vctrl(waveforms),
                                                   reference[0], stop, release, step_edge,
                                                   two_run.STEP_PS)
        figures["model_before_step_ps"] = before[-1] * 1e12
        comparison = compare_named("step", step_run, step_model)
        comparison["settling_mismatch_pct"] = comparison.pop("step_mismatch_pct")
        figures.update(comparison)
        with open(corner.path("step.json"), "w") as handle:
            json.dump({"transistors": [list(step_run[0]), list(step_run[1])],
                       "model": [list(step_model[0]), list(step_model[1])]}, handle)
        steady_model, extra = model_phase_step(corner, locked_codes, vctrl, two_run.STEP_PS,
                                               len(step_run[0]))
        figures.update(extra)
        try:
            figures["locked_step_mismatch_pct"] = compare_named(
                "step", step_run, steady_model)["step_mismatch_pct"]
        except ValueError as error:
            print(f"loop bench: no locked_step_mismatch_pct, {error}", file=sys.stderr)
    except NotSettledError as error:
        print(f"loop bench: no settling_mismatch_pct, {error}", file=sys.stderr)
    except (LoopBenchError, ValueError, model_bench.ModelError) as error:
        failure = error
        print(f"loop bench: phase step against the model: {error}", file=sys.stderr)
    model_bench.print_figures(figures)

    spent = {"blocks_cpu_s": blocks_cpu, "transistor_cpu_s": transistor_cpu,
             "model_cpu_s": corner.cpu_seconds - start_cpu}
    with open(corner.path("cpu.json"), "w") as handle:
        json.dump(corner.cpu_by_run, handle, indent=1)
    model_bench.print_figures(spent)
    check_start(corner)
    if failure is not None:
        raise failure


def two_run_mode(corner):
    """Block fits, the settling run on fitted views of the oscillator and
    dividers, the model from its start, and ten reference cycles on
    transistors started in lock."""
    import two_run

    codes = presets(corner.name)
    fitted = model_bench.simulate_blocks(corner)
    model_bench.build_model(corner, fitted)
    spent = {"blocks_cpu_s": corner.cpu_seconds}

    # start on transistors and on the views, then the settling run with the
    # transistors' first error
    started, viewed = run_together(corner, [
        ("start_transistors", lambda: two_run.run_start(corner, codes)),
        ("start_views", lambda: two_run.run_start(corner, codes, fitted))])
    offset = started - viewed
    folder, parameters = two_run.run_settling(corner, codes, fitted, offset * 1e12)
    data = two_run.read_run(folder, two_run.THERM_NAMES)
    figures, record, state, changes = two_run.settling_figures(data, corner.vdd, FREF_MHZ * 1e6)
    figures["start_transistors_error_ps"] = started * 1e12
    figures["start_views_error_ps"] = viewed * 1e12
    for time, old, new in changes:
        print(f"settling run: thermometer step from {old} to {new} legs at {time * 1e9:.2f} ns",
              file=sys.stderr)
    model_bench.print_figures(figures)
    sys.stdout.flush()
    stop = float(data["time"][-1])
    before = corner.cpu_seconds
    with open(corner.path("settling.json"), "w") as handle:
        json.dump({"settling": [list(record[0]), list(record[1])], "state": state}, handle)

    # The start transient against the model from the same start is printed
    # only, since the model is compared on a phase step in lock below.
    failure = None
    try:
        model, extra = model_from_start(corner, codes, start_vctrl(folder),
                                        state["reference_start"], stop, state["first_error"])
        with open(corner.path("model_settling.json"), "w") as handle:
            json.dump([list(model[0]), list(model[1])], handle)
        figures = compare_named("start", record, model)
        figures.update(extra)
        model_bench.print_figures(figures)
        sys.stdout.flush()
    except (LoopBenchError, ValueError, model_bench.ModelError) as error:
        print(f"loop bench: no start_mismatch_pct, {error}", file=sys.stderr)
    spent["model_cpu_s"] = corner.cpu_seconds - before

    # Ten cycles on transistors in Locked at the settled codes, with vctrl
    # from an open-loop secant on the transistor ring over those cycles, and
    # the first locked cycle at the settled phase. The ring takes its first
    # cycles to start, so a short run of the same deck gives the first
    # edge's shift.
    import open_loop

    fref = FREF_MHZ * 1e6
    locked = {"band": codes["band"], "legs": state["legs"], "pump": codes["pump"]}
    guess = two_run.locked_vctrl(parameters, codes["band"], state["legs"], state["iprop"], 8 * fref)
    gain = (two_run.view_frequency(parameters, codes["band"], state["legs"], guess + 0.005,
                                   state["iprop"])
            - two_run.view_frequency(parameters, codes["band"], state["legs"], guess - 0.005,
                                     state["iprop"])) / 0.01
    opened, points, voltages, _ = open_loop.secant(corner, "secant", locked, 8 * fref,
                                                   open_loop.SECANT_WINDOW, guess, gain)

    # Two short runs at the secant's vctrl, one with the first edge moved,
    # give the error at which the integral pump balances and what is left of
    # the ring's drift once the pumps and dividers run. A secant met at its
    # first run keeps the fitted ring's gain.
    if len(points) > 1:
        gain = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
    cycle_gain = -8 * gain / (8 * fref) ** 2
    stop_ns = two_run.prediction_stop_ns(fref)
    shifts = {"prediction": 0.0, "probe": two_run.PROBE_SHIFT_PS}
    run_together(corner, [(name, lambda name=name, shift=shift: two_run.run_cycles(
        corner, locked, opened, shift, fref, name, stop_ns)) for name, shift in shifts.items()])
    runs = [two_run.cycle_states(corner.path(name), corner.vdd, fref) for name in shifts]
    fit = two_run.closed_loop_fit(runs, opened, cycle_gain)
    vctrl = fit["vctrl"]

    # the first locked cycle at the loop's balance, with the ring's start
    # moved by the new vctrl over the cycles before it
    predicted = two_run.predicted_error(corner.path("prediction"), corner.vdd, fref)
    predicted += cycle_gain * (vctrl - opened) * (two_run.START_CYCLES + 1)
    shift = (fit["balance"] - predicted) * 1e12
    # At ff Newton can miss the operating point at one vctrl and find it a
    # few millivolts away, so the run starts from the operating point of
    # the short runs, which converged, with vctrl set to its own value.
    folder = two_run.run_cycles(corner, locked, vctrl, shift, fref, solved=opened)
    data = two_run.read_run(folder, ["v(xvco.tapi)", "v(clki)", "v(out_en)", "v(pump_en)", "i(vdd)"])
    cycles = two_run.cycles_figures(data, corner.vdd, fref, iprop_slope(corner))
    cycles["cycles_predicted_error_ps"] = predicted * 1e12
    cycles["cycles_settled_error_ps"] = state["final_error"] * 1e12
    cycles["cycles_settled_vctrl"] = state["vctrl"]
    cycles["cycles_vctrl_guess"] = guess
    cycles["cycles_vctrl_open"] = opened
    cycles["cycles_secant_runs"] = len(points)
    cycles["cycles_secant_error_pct"] = (points[-1][1] / (8 * fref) - 1) * 100
    cycles["cycles_vctrl_start"] = vctrl
    cycles["cycles_balance_ps"] = fit["balance"] * 1e12
    cycles["cycles_pull"] = fit["pull"]
    cycles["cycles_open_drift_ps"] = fit["drift"] * 1e12
    cycles["cycles_window_margin_pct"] = open_loop.window_margin(voltages, vctrl)

    # The phase step on transistors against the model from Locked at the same
    # codes, each from its own locked vctrl
    step_run = cycles.pop("step_record")
    try:
        step_model, extra = model_phase_step(corner, locked, guess, two_run.STEP_PS,
                                             len(step_run[0]))
        with open(corner.path("step.json"), "w") as handle:
            json.dump({"transistors": [list(step_run[0]), list(step_run[1])],
                       "model": [list(step_model[0]), list(step_model[1])]}, handle)
        comparison = compare_named("step", step_run, step_model)
        comparison["settling_mismatch_pct"] = comparison.pop("step_mismatch_pct")
        cycles.update(comparison)
        cycles.update(extra)
    except NotSettledError as error:
        # A record that does not settle has no settling time, so the bench
        # prints no mismatch and the row reads as missed.
        print(f"loop bench: no settling_mismatch_pct, {error}", file=sys.stderr)
    except (LoopBenchError, ValueError, model_bench.ModelError) as error:
        failure = error
        print(f"loop bench: phase step against the model: {error}", file=sys.stderr)

    # Out of lock, the count, sign, spur and power of the run are not those
    # of a locked loop, so their rows get no figure from it.
    if cycles["cycles_lock_error_ps"] > two_run.LOCK_PS:
        print(f"loop bench: the ten-cycle run leaves lock, error up to "
              f"{cycles['cycles_lock_error_ps']:.1f} ps against {two_run.LOCK_PS:g} ps, so "
              "count_errors, sign_errors, spur_dbc and power_mw are not given", file=sys.stderr)
        for name in LOCKED_FIGURES:
            cycles[f"unlocked_{name}"] = cycles.pop(name)
    model_bench.print_figures(cycles)
    spent["secant_cpu_s"] = sum(value for key, value in corner.cpu_by_run.items()
                                if key.startswith("secant"))
    for name in ("start_transistors", "start_views", "settling", "prediction", "probe", "cycles"):
        spent[f"{name}_cpu_s"] = corner.cpu_by_run[name]
    with open(corner.path("cpu.json"), "w") as handle:
        json.dump(corner.cpu_by_run, handle, indent=1)
    model_bench.print_figures(spent)
    check_start(corner)
    if failure is not None:
        raise failure


def loop_mode(corner, tstop_ns=None, waveforms=None, params=None, step_edge=None):
    """The two-run form, the whole transistor run where LOOP_RUN is 'whole'
    or an argument of the whole run is given, or the open-loop ring where
    LOOP_RUN is 'open'."""
    run = os.environ.get("LOOP_RUN", "two")
    if run not in ("two", "whole", "open"):
        raise LoopBenchError(f"LOOP_RUN is '{run}', not 'two', 'whole' or 'open'")
    if run == "open":
        import open_loop

        model_bench.print_figures(open_loop.open_mode(corner, FREF_MHZ * 1e6))
    elif run == "whole" or any(value is not None for value in (tstop_ns, waveforms, params,
                                                                step_edge)):
        whole_mode(corner, tstop_ns, waveforms, params, step_edge)
    else:
        two_run_mode(corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop bench: two-run form or whole transistor loop")
    parser.add_argument("--tstop-ns", type=float, help="shorter whole transistor run, for a test")
    parser.add_argument("--waveforms", help="folder of an earlier whole transistor run")
    parser.add_argument("--params", help="model_params.svh of an earlier block run")
    parser.add_argument("--step-edge", type=int,
                        help="reference edge of the whole run's phase step, for a test")
    arguments = parser.parse_args(argv)
    try:
        corner = Corner.from_environment(ROOT)
        loop_mode(corner, arguments.tstop_ns, arguments.waveforms, arguments.params,
                  arguments.step_edge)
    except (SimulationError, LoopBenchError, ValueError, model_bench.ModelError,
            model_bench.fit.np.linalg.LinAlgError, model_bench.loop.LoopError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

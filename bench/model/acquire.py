#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# acquire.py: cold-start tracking on transistors, from the search's codes
# ------------------------------------------------------------------------------

import argparse
import json
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import measure  # noqa: E402
import run as model_bench  # noqa: E402
import transistor  # noqa: E402
import two_run  # noqa: E402
from spice import Corner, SimulationError  # noqa: E402

# The whole run covers four pre-lock leg steps (128 reference cycles each),
# the settling and lock count after the last, and WHOLE_HOLD_NS of Locked
# after it. It takes about three hours of CPU at tt, so it runs outside CI
# (ACQUIRE_RUN=whole).
WHOLE_STOP_NS = 1700.0
WHOLE_HOLD_NS = 400.0

# Two-run form for CI: the leg walk in the loop model from the search's
# codes, then transistors from the walk's last legs with vctrl parked at
# vmid, through the first Locked and HELD_HOLD_NS of Locked after it
HELD_STOP_NS = 300.0
HELD_HOLD_NS = 150.0
WALK_STOP_NS = 3000.0
RUN_FORMS = ("two-run", "whole")

SPUR_DELAY_NS = 10.0
FREF = transistor.FREF_MHZ * 1e6
FIRST_EDGE_PS = 200.0
LOAD_PS = 1.0
THERM_NAMES = [f"v(therm{bit})" for bit in range(31)]
WAVES = ["v(ref)", "v(fb)", "v(clki)", "v(out_en)", "v(locked)", "v(vctrl)",
         "v(above)", "v(below)"] + THERM_NAMES


class AcquireError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Start codes
# ------------------------------------------------------------------------------

def search_codes(corner, program):
    """Codes that the band search and calibration leave at the entry into
    tracking, and the time from reset to that entry (s), from the loop
    model's cold start at the corner."""
    name = f"cold{transistor.FREF_MHZ}"
    results, _ = model_bench.run_model(corner, program, name,
                                       [f"+fref={transistor.FREF_MHZ}", "+scenario=cold"])
    return track_entry(results, name)


def track_entry(results, name):
    """Codes and time (s) of the model's 'track' result line."""
    fields = model_bench.single(results, "track", name)
    codes = model_bench.codes_of(fields)
    named = dict(zip(fields[1::2], fields[2::2]))
    try:
        entry = float(named["time_ns"]) * 1e-9
    except (KeyError, ValueError):
        raise AcquireError(f"{name}: no time in the track line: {' '.join(fields)}") from None
    if codes["cal_fail"]:
        raise AcquireError(f"{name}: calibration failed before tracking")
    return codes, entry


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def lock_edges(time, locked, level):
    """Rising and falling times of Locked."""
    return (measure.crossings(time, locked, level, "rise"),
            measure.crossings(time, locked, level, "fall"))


def held_lock(rises, falls, end, hold=WHOLE_HOLD_NS * 1e-9):
    """Time of the Locked that holds: the last rise, where Locked stays high
    from it to the end and the end is at least hold after it."""
    if rises.size == 0:
        raise ValueError("Locked never rises")
    last = float(rises[-1])
    if falls.size and falls[-1] > last:
        raise ValueError(f"Locked falls at {falls[-1] * 1e9:.2f} ns and does not rise again")
    if end - last < hold:
        raise ValueError(f"Locked rises last at {last * 1e9:.2f} ns, less than "
                         f"{hold * 1e9:g} ns before the end")
    return last


def drops_after(rises, falls):
    """Falls of Locked after its first rise."""
    if rises.size == 0:
        raise ValueError("Locked never rises")
    return int(np.count_nonzero(falls > rises[0]))


def open_spur(time, clock, level, start, end):
    """Reference spur (dBc) of the clock edges from start to end."""
    edges = measure.crossings(time, clock, level, "rise")
    edges = edges[(edges >= start) & (edges <= end)]
    if edges.size < 4 * (end - start) * FREF:
        raise ValueError(f"clki rose {edges.size} times from {start * 1e9:.1f} to "
                         f"{end * 1e9:.1f} ns")
    return measure.reference_spur(edges, FREF)


def legs_at(time, data, moment, level):
    return sum(int(np.interp(moment, time, data[name]) > level) for name in THERM_NAMES)


def figures_of(data, vdd, before, hold):
    """Figures of the transistor run, with before (s) the time from reset to
    its start and hold (s) the Locked that the held lock needs; a figure that
    the run cannot give is left out with its reason printed."""
    time = data["time"]
    level = 0.5 * vdd
    end = float(time[-1])
    reference = measure.crossings(time, data["v(ref)"], level, "rise")
    if reference.size == 0:
        raise AcquireError("no reference edge in the run")
    start = float(reference[0])
    rises, falls = lock_edges(time, data["v(locked)"], level)
    figures = {}

    for change_time, old, new in measure.code_changes(time, [data[name] for name in THERM_NAMES],
                                                      vdd):
        print(f"thermometer step from {old} to {new} legs at {change_time * 1e9:.2f} ns")
    for rise in rises:
        print(f"Locked rises at {rise * 1e9:.2f} ns")
    for fall in falls:
        print(f"Locked falls at {fall * 1e9:.2f} ns")

    try:
        figures["locked_drops"] = drops_after(rises, falls)
        first = float(rises[0])
        figures["first_lock_ns"] = (first - start) * 1e9
        figures["first_lock_legs"] = legs_at(time, data, first, level)
        figures["first_lock_vctrl"] = float(np.interp(first, time, data["v(vctrl)"]))
    except ValueError as error:
        print(f"locked_drops not measured: {error}")
        return figures

    try:
        figures["open_spur_dbc"] = open_spur(time, data["v(clki)"], level,
                                             first + SPUR_DELAY_NS * 1e-9, end)
    except ValueError as error:
        print(f"open_spur_dbc not measured: {error}")

    try:
        held = held_lock(rises, falls, end, hold)
        figures["held_lock_ns"] = (held - start) * 1e9
        figures["cold_lock_us"] = (before + held - start) * 1e6
    except ValueError as error:
        print(f"held_lock_ns not measured: {error}")

    figures["end_legs"] = legs_at(time, data, end, level)
    figures["end_vctrl"] = float(data["v(vctrl)"][-1])
    try:
        figures["end_lock_error_ps"] = measure.lock_error(
            reference, measure.crossings(time, data["v(fb)"], level, "rise"), cycles=10,
            t_stop=end) * 1e12
    except ValueError as error:
        print(f"end_lock_error_ps not measured: {error}")
    return figures


# ------------------------------------------------------------------------------
# Leg walk in the model
# ------------------------------------------------------------------------------

def walk_events(results):
    """Leg changes and Locked edges (s) of a start_tb run."""
    legs, rises, falls = [], [], []
    for fields in results:
        try:
            if fields[0] == "legs":
                legs.append((float(fields[2]) * 1e-12, int(fields[1])))
            elif fields[0] == "locked":
                rises.append(float(fields[1]) * 1e-12)
            elif fields[0] == "unlocked":
                falls.append(float(fields[1]) * 1e-12)
        except (IndexError, ValueError):
            raise AcquireError(f"garbled model line: {' '.join(fields)}") from None
    return legs, np.array(rises), np.array(falls)


def walk_of(legs, rises, falls, start, end, first_legs):
    """Legs at the model's Locked that holds and its last leg change before
    that Locked (s after start); first_legs where the legs never change."""
    held = held_lock(rises, falls, end, WHOLE_HOLD_NS * 1e-9)
    # the bring-up load on the first reference edge is no step
    steps = [(moment, count) for moment, count in legs if start + LOAD_PS * 1e-12 < moment <= held]
    last_step, final_legs = steps[-1] if steps else (start, first_legs)
    return {"walk_legs": final_legs, "walk_steps": len(steps),
            "walk_ns": (last_step - start) * 1e9, "walk_held_lock_ns": (held - start) * 1e9,
            "walk_locked_drops": drops_after(rises, falls)}


def model_walk(corner, codes, vmid):
    """The model tracking from the search's codes with vctrl at vmid, as the
    whole transistor run does."""
    program = transistor.build_start(corner)
    settings = transistor.start_settings(codes, vmid, FIRST_EDGE_PS * 1e-12, WALK_STOP_NS * 1e-9)
    results, _ = model_bench.run_model(corner, program, "walk",
                                       [f"+{key}={value}" for key, value in settings.items()])
    legs, rises, falls = walk_events(results)
    for moment, count in legs:
        print(f"model: {count} legs at {moment * 1e9:.2f} ns")
    try:
        return walk_of(legs, rises, falls, FIRST_EDGE_PS * 1e-12, WALK_STOP_NS * 1e-9,
                       codes["legs"])
    except ValueError as error:
        raise AcquireError(f"model walk: {error}") from None


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_tracking(corner, codes, stop_ns):
    """The whole transistor deck tracking from codes with vctrl parked at
    vmid; its waveforms and start vctrl."""
    folder = corner.path("acquire")
    with open(os.path.join(ROOT, "bench", "loop", "harness.sp")) as handle:
        harness = transistor.harness_text(handle.read(), folder, stop_ns)
    with open(os.path.join(ROOT, "bench", "loop.sp")) as handle:
        deck = transistor.deck_text(corner, handle.read())
    transistor.run_loop_deck(corner, folder, "acquire", deck,
                             two_run.limit_step(harness, corner.name), codes,
                             {"vctrl": "parked", "levels": {"park": 1}})
    transistor.check_start(corner)
    return (measure.read_wrdata(os.path.join(folder, "loop.dat"), WAVES),
            transistor.start_vctrl(folder))


def acquire_mode(corner, form, stop_ns=None):
    if form not in RUN_FORMS:
        raise AcquireError(f"ACQUIRE_RUN '{form}' is not one of {', '.join(RUN_FORMS)}")
    fitted = model_bench.simulate_blocks(corner)
    program = model_bench.build_model(corner, fitted)
    blocks_cpu = corner.cpu_seconds
    codes, entry = search_codes(corner, program)
    print(f"search codes: band {codes['band']}, {codes['legs']} legs, pump code "
          f"{codes['pump']}, tracking {entry * 1e6:.3f} us after reset")
    figures = {"track_entry_us": entry * 1e6}

    # whole run from the search's codes
    if form == "whole":
        data, start_vctrl = run_tracking(corner, codes, stop_ns or WHOLE_STOP_NS)
        figures["start_vctrl"] = start_vctrl
        figures.update(figures_of(data, corner.vdd, entry, WHOLE_HOLD_NS * 1e-9))

    # leg walk in the model, then transistors from its last legs
    else:
        walk = model_walk(corner, codes, fitted["standby"]["vmid"])
        figures.update(walk)
        start_codes = {**codes, "legs": walk["walk_legs"]}
        print(f"transistors from band {start_codes['band']}, {start_codes['legs']} legs, "
              f"{walk['walk_ns']:.2f} ns after the entry into tracking")
        data, start_vctrl = run_tracking(corner, start_codes, stop_ns or HELD_STOP_NS)
        figures["start_vctrl"] = start_vctrl
        figures.update(figures_of(data, corner.vdd, entry + walk["walk_ns"] * 1e-9,
                                  HELD_HOLD_NS * 1e-9))
        # a drop in the model's walk counts against the row as well
        if "locked_drops" in figures:
            figures["transistor_locked_drops"] = figures["locked_drops"]
            figures["locked_drops"] += walk["walk_locked_drops"]

    figures["blocks_cpu_s"] = blocks_cpu
    figures["transistor_cpu_s"] = corner.cpu_seconds - blocks_cpu
    with open(corner.path("cpu.json"), "w") as handle:
        json.dump(corner.cpu_by_run, handle, indent=1)
    model_bench.print_figures(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description="cold-start tracking on transistors")
    parser.add_argument("--stop-ns", type=float,
                        help="shorter transistor run, for a test")
    arguments = parser.parse_args(argv)
    try:
        acquire_mode(Corner.from_environment(ROOT), os.environ.get("ACQUIRE_RUN", "two-run"),
                     arguments.stop_ns)
    except (SimulationError, AcquireError, transistor.LoopBenchError, ValueError,
            model_bench.ModelError, model_bench.fit.np.linalg.LinAlgError,
            model_bench.loop.LoopError) as error:
        print(f"acquire bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

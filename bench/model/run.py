#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py: model bench, block fits and loop model runs
# ------------------------------------------------------------------------------

import argparse
import glob
import json
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)

import blocks  # noqa: E402
import drift  # noqa: E402
import fit  # noqa: E402
import loop  # noqa: E402
from spice import (Corner, SimulationError, record_cpu, run_process, side_by_side,  # noqa: E402
                   write_spiceinit)

REFERENCES_MHZ = (250, 300, 350, 400, 450, 500)
RELOCK_REFERENCES_MHZ = (250, 500)
STEP_REFERENCE_MHZ = 400
STEP_PS = 20.0
HOLD_US = 1000.0
RELOCK_PHASES = 8
# Relock with vctrl near a threshold at standby entry: the share of the supply
# that vctrl is held at, the standby and the phases in sixteenths of a period
NEAR_SHARES = {"vhigh": 0.69, "vlow": 0.26}
NEAR_HOLD_NS = 1500.0
NEAR_PHASES = 16
NEAR_TOLERANCE = 1e-3
TARGET = 3.2e9

# Temperature sweep
SWEEP_REFERENCE_MHZ = 400
SWEEP_LOW = -40.0
SWEEP_HIGH = 125.0
SWEEP_MARGIN = 5.0
CONTROLLER = os.path.join(ROOT, "rtl", "pll_ctrl.sv")


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Block simulations and fit
# ------------------------------------------------------------------------------

def simulate_blocks(corner):
    """Every block simulation at the corner, as one dictionary."""
    # transistor.py imports this module, so it is loaded only here
    import transistor

    write_spiceinit(corner)

    def ring_tail_pumps():
        ring_run = blocks.run_ring_current(corner)
        ring = blocks.fit_ring(ring_run["levels"])

        # The tail's own sweeps are taken at the corner's preset band, the
        # band nearest 3.2 GHz at which the closed loop runs. The band sweeps
        # come from the same tail run, so they cannot choose it. The pumps
        # need the ring's vtop alone.
        presets = transistor.presets(corner.name)
        tail, pumps = side_by_side(
            lambda: blocks.run_tail(corner, ring, presets["band"], TARGET),
            lambda: blocks.run_pumps(corner, blocks.nominal_vtop(ring), presets["pump"]))
        return {"ring_run": ring_run, "ring": ring, "tail": tail, "pumps": pumps}

    # the other blocks need nothing from the ring
    found = side_by_side(ring_tail_pumps,
                         lambda: blocks.run_standby(corner),
                         lambda: blocks.run_pfd(corner),
                         lambda: blocks.run_divider(corner),
                         lambda: blocks.run_comparator(corner),
                         lambda: blocks.run_bias(corner))
    fitted = {"corner": corner.name, "vdd": corner.vdd, "cfac": corner.cfac, **found[0]}
    for name, result in zip(("standby", "pfd", "divider", "comparator", "bias"), found[1:]):
        fitted[name] = result
    with open(corner.path("fitted.json"), "w") as handle:
        json.dump(fitted, handle, indent=1)
    return fitted


def nearest_band(fitted, target, legs, vctrl):
    errors = [abs(fit.frequency_at(fitted, band, legs, vctrl) - target) for band in range(16)]
    return errors.index(min(errors))


def block_figures(fitted):
    pumps = fitted["pumps"]
    standby = fitted["standby"]
    vmid, vlow, vhigh = standby["vmid"], standby["vlow"], standby["vhigh"]
    nominal = nearest_band(fitted, TARGET, 16, vmid)
    gains = fit.loop_gains(fitted, nominal, 16, 2)
    # the check leaves out levels that draw more from iprop than the tail's
    # table covers, which exist only to extend the ring's curve
    check_errors = []
    reach = max(abs(pull) for pull in fitted["tail"]["prop_pull"])
    for level in fitted["ring_run"]["levels"]:
        if abs(level["pull"]) > reach * (1 + 1e-6):
            continue
        model = fit.frequency_at(fitted, level["band"], level["legs"], level["vctrl"], level["pull"])
        check_errors.append(abs(model / level["frequency"] - 1) * 100)
    leak_at_mid = float(fit.np.interp(vmid, standby["vctrl"], standby["leak"]))
    up = fit.np.interp(vmid, pumps["vctrl"], pumps["codes"][2]["up"])
    down = fit.np.interp(vmid, pumps["vctrl"], pumps["codes"][2]["down"])
    return {
        "fmin_band0_ghz": fit.frequency_at(fitted, 0, 0, vlow) / 1e9,
        "fmax_band15_ghz": fit.frequency_at(fitted, 15, 31, vhigh) / 1e9,
        "nominal_band": nominal,
        "kvv_mhz_per_v": gains["kvv"] / 1e6,
        "leg_step_mhz": (fit.frequency_at(fitted, nominal, 17, vmid)
                         - fit.frequency_at(fitted, nominal, 16, vmid)) / 1e6,
        "kick_mhz": gains["kick"] / 1e6,
        "ii_code2_ua": gains["integral"] * 1e6,
        "pump_mismatch_pct": 200 * abs(up - down) / (up + down),
        "ring_fit_error_pct": fitted["ring"]["fit_error_pct"],
        "ring_check_error_pct": max(check_errors),
        "restart_ns": fitted["ring_run"]["restart"] * 1e9,
        "pfd_reset_ps": fitted["pfd"]["reset_pulse"] * 1e12,
        "window_lead_ps": fitted["pfd"]["window_lead"] * 1e12,
        "window_lag_ps": fitted["pfd"]["window_lag"] * 1e12,
        "divider_delay_ps": fitted["divider"]["delay"] * 1e12,
        "offset_high_mv": fitted["comparator"]["high"]["offset"] * 1e3,
        "offset_low_mv": fitted["comparator"]["low"]["offset"] * 1e3,
        "leak_vmid_na": leak_at_mid * 1e9,
        "park_kohm": standby["park_resistance"] / 1e3,
        "ramp_tau_ns": 1e9 / (2 * 3.141592653589793 * fitted["tail"]["ramp_pole_hz"]),
        "ramp_rise_ua": fitted["tail"]["ramp_rise"][16] * 1e6,
        "ramp_rise_mhz": fit.ramp_rise_frequency(fitted, nominal, 16, vmid) / 1e6,
        "prop_pole_ghz": fitted["tail"]["prop_pole_hz"] / 1e9,
        "bias_start_ns": fitted["bias"]["start"] * 1e9,
    }


# ------------------------------------------------------------------------------
# Loop model in Icarus
# ------------------------------------------------------------------------------

def build_model(corner, fitted):
    params = corner.path("model_params.svh")
    fit.write_params(params, fitted)
    sources = [params] + sorted(glob.glob(os.path.join(ROOT, "model", "*.sv"))) \
        + sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))) + [os.path.join(HERE, "loop_tb.sv")]
    program = corner.path("loop_model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", program] + sources,
                            cwd=corner.run_dir, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(program):
        raise ModelError("iverilog failed:\n" + result.stdout + result.stderr)
    return program


def run_model(corner, program, name, arguments):
    """One Icarus run; its 'result' lines as lists of fields."""
    log = corner.path(f"model_{name}.log")
    with open(log, "w") as handle:
        returncode, usage = run_process(["vvp", "-n", program] + arguments, corner.run_dir,
                                        handle)
    record_cpu(corner, name, usage.ru_utime)
    if returncode != 0:
        raise ModelError(f"{name}: vvp exited with {returncode}")
    with open(log) as handle:
        return parse_model_log(handle.read().splitlines(), name)


def parse_model_log(lines, name):
    if not any("$finish called" in line for line in lines):
        raise ModelError(f"{name}: the testbench did not finish")
    results = [line.split()[1:] for line in lines if line.startswith("result ")]
    if not results:
        raise ModelError(f"{name}: no results")
    return results, [line for line in lines if line.startswith("assertion")]


def single(results, key, name):
    values = [fields for fields in results if fields[0] == key]
    if len(values) != 1:
        raise ModelError(f"{name}: {len(values)} '{key}' results, one expected")
    return values[0]


def codes_of(fields):
    """band, legs, pump, vctrl from a 'lock'-style result line."""
    named = dict(zip(fields[1::2], fields[2::2]))
    try:
        return {"band": int(named["band"]), "legs": int(named["legs"]),
                "pump": int(named["pump"]), "vctrl": float(named["vctrl"]),
                "cal_fail": int(named["cal_fail"])}
    except (KeyError, ValueError):
        raise ModelError(f"garbled codes: {' '.join(fields)}")


def cold_lock_of(results, name):
    """First Locked, held lock and end of the watch (ns) and the Locked drops
    between them, from a cold run. A run that ends unlocked fails."""
    first = single(results, "first_lock_ns", name)
    held = single(results, "cold_lock_ns", name)
    named = dict(zip(held[2::2], held[3::2]))
    try:
        lock = {"first_lock_ns": float(first[1]), "lock_ns": float(held[1]),
                "drops": int(named["drops"]), "watch_ns": float(named["watch_ns"])}
    except (IndexError, KeyError, ValueError):
        raise ModelError(f"{name}: garbled lock lines: {' '.join(first)}; {' '.join(held)}")
    if lock["first_lock_ns"] < 0:
        raise ModelError(f"{name}: no lock within the run")
    if lock["lock_ns"] < 0:
        raise ModelError(f"{name}: Locked is low at the end of the watch, "
                         f"{lock['drops']} drops after the first Locked")
    if (lock["drops"] < 0 or lock["lock_ns"] < lock["first_lock_ns"]
            or lock["watch_ns"] < lock["lock_ns"]
            or (lock["drops"] == 0) != (lock["lock_ns"] == lock["first_lock_ns"])):
        raise ModelError(f"{name}: lock lines that disagree: {' '.join(first)}; {' '.join(held)}")
    return lock


def cold_record(results, name):
    """Cold lock at a reference, with the codes after settling."""
    return {**cold_lock_of(results, name), "codes": codes_of(single(results, "settled", name))}


def relock_record(results, name):
    """Relocks after a standby of HOLD_US at each phase."""
    times = [float(fields[2]) for fields in results if fields[0] == "relock_ns"]
    if len(times) != RELOCK_PHASES:
        raise ModelError(f"{name}: {len(times)} relocks, {RELOCK_PHASES} expected")
    if min(times) < 0:
        raise ModelError(f"{name}: a relock did not lock within its run")
    exits = [float(fields[3]) for fields in results if fields[0] == "standby"]
    return {"times_ns": times, "vctrl_at_exit": exits}


def near_record(target):
    """Relocks after a standby entered with vctrl held at target, at each
    phase: the first Locked, the Locked that holds and the drops between
    them, and the vctrl and legs at each standby entry. A run that breaks
    the row's premise or misses a relock gives its reason in place of the
    times, so that only the figure of its row is withheld."""
    def record(results, name):
        held = [dict(zip(fields[2::2], fields[3::2])) for fields in results
                if fields[0] == "near_held"]
        entries = [dict(zip(fields[2::2], fields[3::2])) for fields in results
                   if fields[0] == "near_entry"]
        if len(held) != NEAR_PHASES or len(entries) != NEAR_PHASES:
            return {"error": f"{name}: {len(held)} relocks and {len(entries)} standby "
                             f"entries, {NEAR_PHASES} expected"}
        try:
            first = [float(line["first_ns"]) for line in held]
            times = [float(line["held_ns"]) for line in held]
            drops = sum(int(line["drops"]) for line in held)
            means = [float(entry["mean"]) for entry in entries]
            legs = [int(entry["legs"]) for entry in entries]
            locked = [int(entry["locked"]) for entry in entries]
        except (KeyError, ValueError):
            return {"error": f"{name}: garbled relock or standby entry lines"}
        if min(first) < 0 or min(times) < 0:
            return {"error": f"{name}: a relock did not lock, or did not hold Locked, "
                             "within its run"}
        # the row's premise: every standby starts locked with vctrl at target
        worst = max(abs(mean - target) for mean in means)
        if worst > NEAR_TOLERANCE or min(locked) != 1:
            return {"error": f"{name}: a standby entered {worst * 1e3:.2f} mV from "
                             f"{target:.4f} V, or unlocked"}
        return {"times_ns": times, "first_ns": first, "drops": drops,
                "vctrl_at_entry": means, "legs_at_entry": legs, "target": target}
    return record


def step_record(results, name):
    """Reference and feedback edges around a reference phase step."""
    edges = {"ref": [], "fb": []}
    for fields in results:
        if fields[0] == "edge":
            edges[fields[1]].append(float(fields[2]) * 1e-12)
    if len(edges["ref"]) < 100 or len(edges["fb"]) < 100:
        raise ModelError(f"{name}: {len(edges['ref'])} reference and {len(edges['fb'])} "
                         "feedback edges recorded")
    return {"reference": edges["ref"], "feedback": edges["fb"],
            "codes": codes_of(single(results, "settled", name))}


def counted_run(corner, program, name, arguments, record):
    """One Icarus run: its count of failed assertions, their lines, and
    the record that record() makes of its results."""
    results, assertions = run_model(corner, program, name, arguments)
    return int(single(results, "errors", name)[1]), assertions, record(results, name)


def model_runs(corner, fitted, program):
    scenarios = [(f"cold{fref}", [f"+fref={fref}", "+scenario=cold"], cold_record)
                 for fref in REFERENCES_MHZ]
    scenarios += [(f"relock{fref}", [f"+fref={fref}", "+scenario=relock", f"+hold_us={HOLD_US}",
                                     f"+phases={RELOCK_PHASES}"], relock_record)
                  for fref in RELOCK_REFERENCES_MHZ]
    scenarios += [(f"step{STEP_REFERENCE_MHZ}", [f"+fref={STEP_REFERENCE_MHZ}", "+scenario=step",
                                                 f"+step_ps={STEP_PS}"], step_record)]

    # every run side by side, gathered in the order of the scenarios
    done = side_by_side(*[lambda scenario=scenario: counted_run(corner, program, *scenario)
                          for scenario in scenarios])
    records = [record for _, _, record in done]
    relocks = len(REFERENCES_MHZ) + len(RELOCK_REFERENCES_MHZ)
    return {"cold": dict(zip(REFERENCES_MHZ, records[:len(REFERENCES_MHZ)])),
            "relock": dict(zip(RELOCK_REFERENCES_MHZ, records[len(REFERENCES_MHZ):relocks])),
            "errors": sum(errors for errors, _, _ in done),
            "assertions": [line for _, assertions, _ in done for line in assertions],
            "step": records[relocks]}


def near_runs(corner, fitted, program):
    """Relocks with vctrl held next to each threshold, at both relock
    references, side by side: their records by side and reference, and
    their assertion counts and lines."""
    near = [(side, fref) for side in NEAR_SHARES for fref in RELOCK_REFERENCES_MHZ]

    def one(side, fref):
        return counted_run(corner, program, f"near_{side}{fref}", [
            f"+fref={fref}", "+scenario=relock_near", f"+share={NEAR_SHARES[side]}",
            f"+hold_ns={NEAR_HOLD_NS}", f"+phases={NEAR_PHASES}"],
            near_record(NEAR_SHARES[side] * fitted["vdd"]))

    done = side_by_side(*[lambda side=side, fref=fref: one(side, fref) for side, fref in near])
    return {"near": {f"{side}{fref}": record for (side, fref), (_, _, record) in zip(near, done)},
            "errors": sum(errors for errors, _, _ in done),
            "assertions": [line for _, assertions, _ in done for line in assertions]}


# ------------------------------------------------------------------------------
# Temperature sweep
# ------------------------------------------------------------------------------
# The whole sweep locks at -40 C and runs to 125 C and back. The ci part locks
# at the end where the drift is steepest and runs into the range by the drift
# of CI_LEGS leg steps, and back. MODEL_SWEEP chooses the part, and
# MODEL_DRIFT ("T:f,T:f,T:f", in C and Hz) replaces the drift run, to sweep
# with another corner's drift.

SWEEP_PARTS = ("ci", "whole")
CI_LEGS = 3


def locked_holdoff(path=CONTROLLER):
    """The controller's locked hold-off at reset (s), from pll_ctrl."""
    with open(path) as handle:
        values = re.findall(r"parameter\s+int\s+HOLDOFF_RESET\s*=\s*(\d+)", handle.read())
    if len(values) != 1:
        raise ModelError(f"{path}: {len(values)} HOLDOFF_RESET defaults, one expected")
    return int(values[0]) * 1e-9


def given_drift(text, corner_temperature):
    """Drift fitted to the points of MODEL_DRIFT."""
    try:
        points = [tuple(float(value) for value in item.split(":")) for item in text.split(",")]
    except ValueError:
        raise ModelError(f"MODEL_DRIFT '{text}' is not T:f,T:f,T:f")
    if len(points) < 3 or any(len(point) != 2 for point in points):
        raise ModelError(f"MODEL_DRIFT '{text}' is not T:f,T:f,T:f")
    temperatures, frequencies = zip(*sorted(points))
    fitted = drift.fit_drift(temperatures, frequencies, corner_temperature)
    fitted.update({"temperatures": list(temperatures), "frequencies": list(frequencies),
                   "given": text})
    return fitted


def leg_shares(fitted, band):
    """Each leg step of the thermometer at vmid, as a share of the frequency
    below it."""
    vmid = fitted["standby"]["vmid"]
    frequencies = [fit.frequency_at(fitted, band, legs, vmid) for legs in range(32)]
    return [upper / lower - 1 for lower, upper in zip(frequencies, frequencies[1:])]


def sweep_rate(fitted, shares):
    """Sweep rate (C/us) and the rate that one smallest leg step a hold-off
    follows at the steepest drift."""
    leg = min(shares)
    slope, _ = drift.steepest_slope(fitted["drift"], SWEEP_LOW, SWEEP_HIGH)
    if leg <= 0 or slope <= 0:
        raise ModelError(f"no sweep rate from a leg step of {leg:.3g} and a drift of {slope:.3g}/C")
    followable = leg / (locked_holdoff() * slope) * 1e-6
    return followable / SWEEP_MARGIN, followable


def sweep_span(fitted, shares, part):
    """Start, far end and return of a part of the sweep. The ci part's span
    is counted in legs from 16 to 17, where tracking starts."""
    if part == "whole":
        return SWEEP_LOW, SWEEP_HIGH, 1
    slope, steepest = drift.steepest_slope(fitted["drift"], SWEEP_LOW, SWEEP_HIGH)
    span = min(CI_LEGS * shares[16] / slope, SWEEP_HIGH - SWEEP_LOW)
    if steepest - SWEEP_LOW <= SWEEP_HIGH - steepest:
        return SWEEP_LOW, SWEEP_LOW + span, 1
    return SWEEP_HIGH, SWEEP_HIGH - span, 1


def sweep_run(corner, program, rate, span, part):
    start, end, back = span
    name = f"sweep{SWEEP_REFERENCE_MHZ}"
    results, assertions = run_model(corner, program, name,
                                    [f"+fref={SWEEP_REFERENCE_MHZ}", "+scenario=sweep",
                                     f"+sweep_from={start:g}", f"+sweep_to={end:g}",
                                     f"+sweep_back={back}", f"+rate_c_per_us={rate:.6g}"])
    fields = single(results, "sweep", name)
    named = dict(zip(fields[1::2], fields[2::2]))
    try:
        sweep = {key: float(named[key]) for key in
                 ("locked_drops", "leg_steps", "legs_low", "legs_high", "vctrl_low",
                  "vctrl_high", "sweep_us")}
    except (KeyError, ValueError):
        raise ModelError(f"{name}: garbled sweep line: {' '.join(fields)}")
    sweep["trace"] = [[float(value) for value in fields[1:]]
                      for fields in results if fields[0] == "trace"]
    sweep["settled"] = codes_of(single(results, "settled", name))
    sweep["errors"] = int(single(results, "errors", name)[1])
    sweep["assertions"] = assertions
    sweep.update({"part": part, "from": start, "to": end, "back": back, "rate": rate})
    return sweep


def sweep_figures(fitted, sweep, followable, leg):
    ratio = drift.drift_ratio(fitted["drift"], [SWEEP_LOW, 25.0, SWEEP_HIGH])
    vmid = fitted["standby"]["vmid"]
    return {
        "drift_cold_pct": 100 * (ratio[0] - 1),
        "drift_hot_pct": 100 * (ratio[2] - 1),
        "drift_span_pct": 100 * (max(ratio) - min(ratio)) / ratio[1],
        "leg_share_min_pct": 100 * leg,
        "sweep_followable_c_per_us": followable,
        "sweep_rate_c_per_us": sweep["rate"],
        "sweep_from_c": sweep["from"],
        "sweep_to_c": sweep["to"],
        "sweep_us": sweep["sweep_us"],
        "sweep_locked_drops": sweep["locked_drops"],
        "sweep_leg_steps": sweep["leg_steps"],
        "sweep_legs_low": sweep["legs_low"],
        "sweep_legs_high": sweep["legs_high"],
        "sweep_vctrl_low_v": sweep["vctrl_low"],
        "sweep_vctrl_high_v": sweep["vctrl_high"],
        "sweep_vctrl_excursion_mv": 1e3 * max(sweep["vctrl_high"] - vmid, vmid - sweep["vctrl_low"]),
    }


def temperature_sweep(corner, fitted, program, band):
    """Figures of the sweep part chosen by MODEL_SWEEP, and its record."""
    part = os.environ.get("MODEL_SWEEP", "ci")
    if part not in SWEEP_PARTS:
        raise ModelError(f"MODEL_SWEEP '{part}' is not one of {', '.join(SWEEP_PARTS)}")
    shares = leg_shares(fitted, band)
    rate, followable = sweep_rate(fitted, shares)
    sweep = sweep_run(corner, program, rate, sweep_span(fitted, shares, part), part)
    with open(corner.path("sweep.json"), "w") as handle:
        json.dump({"drift": fitted["drift"], **sweep}, handle, indent=1)
    figures = sweep_figures(fitted, sweep, followable, min(shares))
    return figures, sweep


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def summarize(lock_ns, relock_ns, bandwidths, peakings):
    """Worst figures over references and phases."""
    if not lock_ns or not relock_ns or not bandwidths or not peakings:
        raise ModelError("a figure has no runs behind it")
    return {"cold_lock_us": max(lock_ns) / 1e3,
            "relock_ns": max(relock_ns),
            "bandwidth_min_mhz": min(bandwidths) / 1e6,
            "bandwidth_max_mhz": max(bandwidths) / 1e6,
            "peaking_db": max(peakings)}


def cold_figures(cold):
    """Latest first Locked, drops after it over every reference, and the
    held lock at each reference."""
    if not cold:
        raise ModelError("no cold runs")
    figures = {"cold_first_lock_us": max(run["first_lock_ns"] for run in cold.values()) / 1e3,
               "cold_locked_drops": sum(run["drops"] for run in cold.values())}
    for fref in sorted(cold):
        figures[f"cold_lock_{fref}_us"] = cold[fref]["lock_ns"] / 1e3
    return figures


def near_figures(near):
    """Worst relock to a Locked that holds, and to the first Locked, over
    references and phases with vctrl held near each threshold at standby
    entry, and the drops between them. A side with a failed run has no
    figures, so that its row fails as unmeasured while the others stand."""
    figures = {}
    for side in NEAR_SHARES:
        runs = [record for name, record in near.items() if name.startswith(side)]
        failed = [run["error"] for run in runs if "error" in run]
        if not runs or failed:
            print(f"model bench: relock_{side}_ns not printed: "
                  f"{'; '.join(failed) or 'no runs'}", file=sys.stderr)
            continue
        figures[f"relock_{side}_ns"] = max(max(run["times_ns"]) for run in runs)
        figures[f"relock_{side}_first_ns"] = max(max(run["first_ns"]) for run in runs)
        figures[f"relock_{side}_drops"] = sum(run["drops"] for run in runs)
    return figures


def loop_figures(fitted, runs):
    bandwidths, peakings = [], []
    for cold in runs["cold"].values():
        codes = cold["codes"]
        gains = fit.loop_gains(fitted, codes["band"], codes["legs"], codes["pump"], codes["vctrl"])
        bandwidth, peaking = loop.bandwidth_and_peaking(gains["kick"], gains["ki"], fit.DIVIDE)
        cold.update({"gains": gains, "bandwidth": bandwidth, "peaking": peaking})
        bandwidths.append(bandwidth)
        peakings.append(peaking)
    worst = summarize([cold["lock_ns"] for cold in runs["cold"].values()],
                      [time for relock in runs["relock"].values() for time in relock["times_ns"]],
                      bandwidths, peakings)
    figures = {"cold_lock_us": worst.pop("cold_lock_us"), **cold_figures(runs["cold"]), **worst}
    figures["cal_fail_count"] = sum(cold["codes"]["cal_fail"] for cold in runs["cold"].values())

    codes = runs["step"]["codes"]
    gains = fit.loop_gains(fitted, codes["band"], codes["legs"], codes["pump"], codes["vctrl"])
    # the step moves the 21st recorded reference edge
    figures["step_mismatch_pct"] = loop.step_mismatch(runs["step"]["reference"],
                                                      runs["step"]["feedback"], STEP_PS * 1e-12,
                                                      gains["kick"], gains["ki"], fit.DIVIDE,
                                                      first=20)
    figures["assertion_failures"] = runs["errors"]
    return figures


def noise_budget(corner, fitted, runs):
    """jitter_ps and ring_fom_db of the noise budget at the 400 MHz codes, or
    None where the budget is not in the tree."""
    script = os.path.join(ROOT, "model", "noise_budget.py")
    if not os.path.exists(script):
        return None
    codes = runs["cold"][400]["codes"]
    gains = runs["cold"][400]["gains"]
    folder = corner.path("noise")
    os.makedirs(folder, exist_ok=True)
    command = [sys.executable, script, "--dir", folder, "--header", corner.header,
               "--netlist", corner.netlist, "--kp", f"{gains['kick']:.6e}",
               "--kvv", f"{gains['kvv']:.6e}", "--ii", f"{gains['integral']:.6e}",
               "--ci", f"{fit.LOOP_CAPACITOR * fitted['cfac']:.6e}", "--n", str(fit.DIVIDE),
               "--fout", f"{8 * 400e6:.6e}", "--corner", corner.name,
               "--band", str(codes["band"]), "--therm", str(codes["legs"]),
               "--pump", str(codes["pump"])]
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        returncode, usage = run_process(command, ROOT, out, err)
        out.seek(0)
        err.seek(0)
        stdout, stderr = out.read(), err.read()
    record_cpu(corner, "noise_budget", usage.ru_utime)
    with open(corner.path("noise_budget.log"), "w") as handle:
        handle.write(stdout + stderr)
    if returncode != 0:
        raise ModelError(f"noise budget exited with {returncode}")
    found = {}
    for name in ("jitter_ps", "ring_fom_db"):
        lines = [line for line in stdout.splitlines() if line.startswith(f"{name} = ")]
        if len(lines) != 1:
            raise ModelError(f"noise budget printed no single {name} line")
        found[name] = float(lines[0].split("=")[1])
    return found


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------

def model_mode(corner):
    import transistor

    fitted = simulate_blocks(corner)
    figures = block_figures(fitted)

    # Fixed-code drift at the tail's band. A drift run that fails leaves the
    # ring without drift and the sweep out, while the other rows stand.
    given = os.environ.get("MODEL_DRIFT")
    band = transistor.presets(corner.name)["band"]
    try:
        if given:
            fitted["drift"] = given_drift(given, corner.temp)
        else:
            estimate = fit.frequency_at(fitted, band, drift.DRIFT_LEGS, fitted["standby"]["vmid"])
            fitted["drift"] = drift.run_drift(corner, band, estimate)
    except SimulationError as error:
        print(f"model bench: {error}, no drift and no sweep", file=sys.stderr)
    with open(corner.path("fitted.json"), "w") as handle:
        json.dump(fitted, handle, indent=1)
    blocks_cpu = corner.cpu_seconds

    program = build_model(corner, fitted)
    runs = model_runs(corner, fitted, program)
    figures.update(loop_figures(fitted, runs))
    model_cpu = corner.cpu_seconds - blocks_cpu

    # The sweep, the noise budget and the relocks next to a threshold run
    # side by side. Each hands back the ModelError that stopped it, so that
    # the messages below keep their order.
    def sweep_part():
        try:
            if "drift" in fitted:
                return temperature_sweep(corner, fitted, program, figures["nominal_band"])
        except ModelError as error:
            return error

    def noise_part():
        try:
            return noise_budget(corner, fitted, runs)
        except ModelError as error:
            return error

    def near_part():
        try:
            return near_runs(corner, fitted, program)
        except ModelError as error:
            return error

    swept, jitter, near = side_by_side(sweep_part, noise_part, near_part)

    # A relock run that stops leaves the figures of both near rows unprinted.
    if isinstance(near, ModelError):
        print(f"model bench: {near}, relock_vhigh_ns and relock_vlow_ns not printed",
              file=sys.stderr)
    else:
        runs["near"] = near["near"]
        runs["errors"] += near["errors"]
        runs["assertions"] += near["assertions"]
        figures["assertion_failures"] = runs["errors"]
        figures.update(near_figures(near["near"]))

    # A sweep that stops leaves its figures unprinted, so that its row fails
    # as unmeasured while the other rows stand.
    if isinstance(swept, ModelError):
        print(f"model bench: {swept}, sweep figures not printed", file=sys.stderr)
    elif swept is not None:
        found, sweep = swept
        runs["errors"] += sweep["errors"]
        runs["assertions"] += sweep["assertions"]
        figures["assertion_failures"] = runs["errors"]
        figures.update(found)
    figures["blocks_cpu_s"] = blocks_cpu
    figures["model_cpu_s"] = model_cpu
    figures["sweep_cpu_s"] = corner.cpu_by_run.get(f"sweep{SWEEP_REFERENCE_MHZ}", 0.0)
    with open(corner.path("runs.json"), "w") as handle:
        json.dump(runs, handle, indent=1)

    # A failed noise budget leaves jitter_ps unprinted, so that its row fails
    # as unmeasured while the rows from the model's own runs stand.
    if isinstance(jitter, ModelError):
        print(f"model bench: {jitter}, jitter_ps not printed", file=sys.stderr)
    elif jitter is not None:
        figures.update(jitter)
    with open(corner.path("cpu.json"), "w") as handle:
        json.dump(corner.cpu_by_run, handle, indent=1)
    print_figures(figures)
    for line in runs["assertions"]:
        print(line)


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop model bench")
    parser.add_argument("mode", choices=["model", "loop", "acquire"])
    arguments, rest = parser.parse_known_args(argv)
    if rest and arguments.mode != "acquire":
        parser.error(f"unknown arguments {' '.join(rest)}")
    # transistor.py and acquire.py import this module, so they are loaded
    # only here
    if arguments.mode == "loop":
        import transistor
        return transistor.main([])
    if arguments.mode == "acquire":
        import acquire
        return acquire.main(rest)
    try:
        corner = Corner.from_environment(ROOT)
        if arguments.mode == "model":
            model_mode(corner)
    except (SimulationError, ModelError, fit.np.linalg.LinAlgError, loop.LoopError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

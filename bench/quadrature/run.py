#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py: quadrature bench, twenty seeds of threshold mismatch
# ------------------------------------------------------------------------------

import argparse
import csv
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "bench", "model"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import code_search  # noqa: E402
import spacing  # noqa: E402
from spacing import AnalysisError  # noqa: E402
import wire_load  # noqa: E402
from spice import Corner, SimulationError, run_deck, run_deck_or_klu, write_spiceinit  # noqa: E402

TARGET = 3.2e9
PRESETS = os.path.join(ROOT, "bench", "loop", "presets.csv")
DECK = os.path.join(HERE, "quadrature.sp")

# Start from standby: frequency at two vctrl levels, then the state is saved
START_STOP = 4.6e-9
START_KEEP = 2.2e-9
FIRST_WINDOW = (2.2e-9, 3.2e-9)
VCTRL_STEP = 3.2e-9
SECOND_WINDOW = (3.7e-9, 4.6e-9)
VCTRL_FIRST = 0.475
VCTRL_SECOND = 0.60
WINDOW_LOW = 0.25
WINDOW_HIGH = 0.70

# Code search, used only where the preset codes cannot reach 3.2 GHz inside
# the fine window. Each trial runs from standby at vmid.
SEARCH_STOP = 4.6e-9
SEARCH_WINDOW = (2.2e-9, 4.6e-9)

# Nominal run, restarted from the start at the vctrl for 3.2 GHz
NOMINAL_STOP = 4.4e-9
NOMINAL_KEEP = 2.0e-9
NOMINAL_HALVES = ((2.0e-9, 3.2e-9), (3.2e-9, 4.4e-9))
SETTLED_DEG = 0.05
NOMINAL_ROUNDS = 4

# Each seed, restarted from the nominal run's last point
SEED_STOP = 1.9e-9
SEED_WINDOW = (0.3e-9, 1.9e-9)
RESTART_DEG = 0.05
CALIBRATION_SEED = 1
CALIBRATION_WINDOW = (0.3e-9, 2.2e-9)

# Check of the restart: one seed run from standby
STANDBY_STOP = 12e-9

# The seeds are skipped when the nominal error alone is past the limit of the
# quadrature_error row. That row is then left without a figure and fails, and
# the planted Q converter fault is caught in the nominal stage.
ROW_LIMIT_DEG = 3.0

# Known offset that must move the error
PROBE_DEVICE = "n.xvco.xconvq.ni1an"
PROBE_OFFSET = 0.030
PROBE_MOVE_DEG = 0.2

# Input inverters of the converters, whose bias follows their own offset
CONVERTERS = ("xconvi", "xconv2", "xconvq", "xconv4")
INPUT_GATES = {"g1a": ("ni1an", "ni1ap"), "g1b": ("ni1bn", "ni1bp")}
TRIP_PROBE = 0.015

# Nodes left out of the saved state. vctrl is set by its source, since the
# nominal run moves it from where the start run left it.
SOURCE_NODES = ("vdd", "en", "rst", "gate", "ramp", "high", "low", "vset", "vctrl")


class BenchError(RuntimeError):
    pass


class OutOfReach(BenchError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def preset(corner_name):
    try:
        with open(PRESETS) as handle:
            rows = [row for row in csv.DictReader(handle) if row.get("corner") == corner_name]
    except OSError as error:
        raise BenchError(f"{PRESETS}: {error.strerror}")
    if len(rows) != 1:
        raise BenchError(f"{PRESETS}: {len(rows)} rows for corner {corner_name}, one needed")
    try:
        band, legs = int(rows[0]["band"]), int(rows[0]["legs"])
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"{PRESETS}: band or legs of {corner_name} is not a whole number")
    if not (0 <= band <= 15 and 0 <= legs <= 31):
        raise BenchError(f"{PRESETS}: band {band} or legs {legs} out of range")
    return band, legs


def code_nodes(band, legs):
    bits = ["high" if (band >> bit) & 1 else "low" for bit in (3, 2, 1, 0)]
    therm = ["high" if bit < legs else "low" for bit in range(30, -1, -1)]
    return " ".join(bits + therm)


def deck(corner, codes, params, initial, control):
    with open(DECK) as handle:
        text = handle.read()
    values = " ".join(f"{name}={value:.6g}" for name, value in params.items())
    lines = [f".ic v({node})={value:.6g}" for node, value in sorted(initial.items())]
    for marker, value in (("@HEADER@", corner.header), ("@NETLIST@", corner.netlist),
                          ("@ROOT@", ROOT), ("@PARAMS@", f".param {values}"),
                          ("@CODES@", codes), ("@INITIAL@", "\n".join(lines)),
                          ("@CONTROL@", control.strip("\n"))):
        text = text.replace(marker, value)
    return wire_load.settle(text, corner.header)


def standby_params(corner, first, second):
    return {"en_start": 0.0, "rst_start": corner.vdd, "vctrl_first": first,
            "vctrl_step": VCTRL_STEP, "vctrl_second": second}


def restart_params(corner, vctrl):
    return {"en_start": corner.vdd, "rst_start": 0.0, "vctrl_first": vctrl,
            "vctrl_step": VCTRL_STEP, "vctrl_second": vctrl}


def alter_lines(offsets):
    return "\n".join(f"alter {name} delvtrand = {value:.6g}"
                     for name, value in sorted(offsets.items()))


def tran_line(stop, keep=0.0):
    # The device models stall the Newton loop at steps above about 3 ps
    return f"tran 2p {stop*1e12:.0f}p {keep*1e12:.0f}p 2p"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_start(corner, codes):
    """From standby, with the input inverters' trip points probed first."""
    gate = f"v(xvco.{CONVERTERS[0]}.g1a)"
    device_n, device_p = (f"n.xvco.{CONVERTERS[0]}.{name}" for name in INPUT_GATES["g1a"])
    control = f"""
set filetype=binary
listing e > devices.lst
op
print {gate}
alter {device_n} delvtrand = {TRIP_PROBE}
op
print {gate}
alter {device_n} delvtrand = 0
alter {device_p} delvtrand = {TRIP_PROBE}
op
print {gate}
alter {device_p} delvtrand = 0
{tran_line(START_STOP, START_KEEP)}
write start.raw
"""
    params = standby_params(corner, VCTRL_FIRST * corner.vdd, VCTRL_SECOND * corner.vdd)

    # The listing goes to its own file, because in the log the notes of gmin
    # stepping can land inside one of its lines and drop that transistor.
    listing = corner.path("devices.lst")
    if os.path.exists(listing):
        os.remove(listing)
    log = run_deck_or_klu(corner, "start", deck(corner, codes, params, {}, control))
    if not os.path.exists(listing):
        raise BenchError("start: no device listing written")
    with open(listing) as handle:
        devices = spacing.parse_devices(handle.read())
    trips = spacing.printed_values(log, gate)
    if len(trips) != 3:
        raise BenchError(f"start: {len(trips)} trip points printed, 3 expected")
    slopes = {"n": (trips[1] - trips[0]) / TRIP_PROBE, "p": (trips[2] - trips[0]) / TRIP_PROBE}
    names, data = spacing.read_raw(corner.path("start.raw"))
    return devices, slopes, names, data


def column(names, data, vector):
    for index, (name, _) in enumerate(names):
        if name == vector or name == f"v({vector})":
            return data[:, index]
    raise BenchError(f"no vector {vector} in the saved run")


def vctrl_for_target(corner, names, data):
    time = column(names, data, "time")
    clock = column(names, data, "clki")
    level = corner.vdd / 2
    first = spacing.frequency(time, clock, level, *FIRST_WINDOW)
    second = spacing.frequency(time, clock, level, *SECOND_WINDOW)
    low, high = VCTRL_FIRST * corner.vdd, VCTRL_SECOND * corner.vdd
    if abs(second - first) < 1e6:
        raise BenchError(f"vctrl moves the frequency by {abs(second - first)/1e6:.2f} MHz only")
    vctrl = low + (TARGET - first) * (high - low) / (second - first)
    if not WINDOW_LOW * corner.vdd <= vctrl <= WINDOW_HIGH * corner.vdd:
        raise OutOfReach(f"3.2 GHz needs vctrl {vctrl:.3f} V, outside the fine window "
                         f"({first/1e9:.4f} GHz at {low:.3f} V, {second/1e9:.4f} GHz at {high:.3f} V)")
    return vctrl, first, second


def ring_frequency(corner, band, legs):
    """Frequency at vmid from standby, at the given codes."""
    name = f"search_b{band}_l{legs}"
    vmid = VCTRL_FIRST * corner.vdd
    control = f"""
save v(clki)
{tran_line(SEARCH_STOP)}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(clki)
"""
    run_deck_or_klu(corner, name, deck(corner, code_nodes(band, legs),
                                       standby_params(corner, vmid, vmid), {}, control))
    table = spacing.read_columns(corner.path(f"{name}.txt"), ["time", "v(clki)"])
    hertz = spacing.frequency(table["time"], table["v(clki)"], corner.vdd / 2, *SEARCH_WINDOW)
    print(f"search: band {band}, {legs} legs, {hertz/1e9:.4f} GHz at vmid")
    return hertz


def saved_state(names, data):
    return spacing.node_voltages(names, data[-1], SOURCE_NODES)


def run_nominal(corner, codes, state, vctrl):
    """Restarted rounds at the vctrl for 3.2 GHz until the error holds still
    between the two halves of a round's window."""
    control = f"""
set filetype=binary
{tran_line(NOMINAL_STOP, NOMINAL_KEEP)}
write nominal.raw
"""
    level = corner.vdd / 2
    for round_number in range(1, NOMINAL_ROUNDS + 1):
        run_deck(corner, f"nominal{round_number}",
                 deck(corner, codes, restart_params(corner, vctrl), state, control))
        names, data = spacing.read_raw(corner.path("nominal.raw"))
        time = column(names, data, "time")
        clock_i, clock_q = column(names, data, "clki"), column(names, data, "clkq")
        halves = [spacing.quadrature_error(time, clock_i, clock_q, level, *window)
                  for window in NOMINAL_HALVES]
        state = saved_state(names, data)
        print(f"nominal round {round_number}: {halves[0]:+.3f} then {halves[1]:+.3f} deg")
        if abs(halves[1] - halves[0]) <= SETTLED_DEG:
            hertz = spacing.frequency(time, clock_i, level, *NOMINAL_HALVES[1])
            return halves[1], hertz, state
    raise BenchError(f"nominal run not settled after {NOMINAL_ROUNDS} rounds")


def trip_shifts(offsets, slopes):
    """Held trip point shift of each converter input from its own inverter's
    offsets."""
    shifts = {}
    for converter in CONVERTERS:
        for gate, (device_n, device_p) in INPUT_GATES.items():
            shift = (slopes["n"] * offsets.get(f"n.xvco.{converter}.{device_n}", 0.0) +
                     slopes["p"] * offsets.get(f"n.xvco.{converter}.{device_p}", 0.0))
            shifts[f"xvco.{converter}.{gate}"] = shift
    return shifts


def run_restart(corner, codes, name, state, vctrl, offsets, shifts, stop=SEED_STOP):
    """The saved state with the offsets, and the converter input bias moved
    by shifts, since it settles over nanoseconds through the 400 kohm
    feedback."""
    initial = dict(state)
    for node, shift in shifts.items():
        if node not in initial:
            raise BenchError(f"node {node} is not in the saved state")
        initial[node] += shift
    control = f"""
{alter_lines(offsets)}
save v(clki) v(clkq)
{tran_line(stop)}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(clki) v(clkq)
"""
    run_deck(corner, name, deck(corner, codes, restart_params(corner, vctrl), initial, control))
    return spacing.read_columns(corner.path(f"{name}.txt"), ["time", "v(clki)", "v(clkq)"])


def restart_error(corner, table):
    return spacing.quadrature_error(table["time"], table["v(clki)"], table["v(clkq)"],
                                     corner.vdd / 2, *SEED_WINDOW)


def follow_share(corner, codes, state, vctrl, devices, slopes):
    """Share of the held trip shift that the running input bias follows.

    The calibration seed is restarted twice, with none of the shift and with
    all of it. The error drifts one way in the first run and the other way in
    the second while the bias settles, and it is linear in the share, so the
    share that leaves no drift is found from the two slopes."""
    offsets = spacing.draw_offsets(devices, CALIBRATION_SEED)
    held = trip_shifts(offsets, slopes)
    drifts = []
    for share in (0.0, 1.0):
        shifts = {node: share * shift for node, shift in held.items()}
        table = run_restart(corner, codes, f"calibration{share:.0f}", state, vctrl, offsets,
                            shifts, CALIBRATION_WINDOW[1])
        drifts.append(spacing.phase_drift(table["time"], table["v(clki)"], table["v(clkq)"],
                                           corner.vdd / 2, *CALIBRATION_WINDOW))
    if abs(drifts[0] - drifts[1]) < 1e-3:
        raise BenchError("calibration: the bias shift does not change the drift")
    share = drifts[0] / (drifts[0] - drifts[1])
    if not 0.0 < share < 1.5:
        raise BenchError(f"calibration: share of the trip shift {share:.3f} is out of range")
    return share, drifts


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench(corner):
    write_spiceinit(corner)
    band, legs = preset(corner.name)
    codes = code_nodes(band, legs)
    print(f"preset at {corner.name}: band {band}, {legs} legs")

    devices, slopes, names, data = run_start(corner, codes)
    try:
        vctrl, first, second = vctrl_for_target(corner, names, data)
    except (OutOfReach, AnalysisError) as error:
        print(f"preset codes: {error}")
        try:
            band, legs = code_search.search_codes(
                band, legs, lambda b, l: ring_frequency(corner, b, l), TARGET)
        except code_search.CodeSearchError as error:
            raise BenchError(f"code search: {error}")
        codes = code_nodes(band, legs)
        print(f"codes for 3.2 GHz at {corner.name}: band {band}, {legs} legs")
        devices, slopes, names, data = run_start(corner, codes)
        vctrl, first, second = vctrl_for_target(corner, names, data)
    print(f"start: {first/1e9:.4f} GHz at vctrl {VCTRL_FIRST*corner.vdd:.3f} V, "
          f"{second/1e9:.4f} GHz at {VCTRL_SECOND*corner.vdd:.3f} V; "
          f"{len(devices)} transistors")
    print(f"input inverter trip shift: {slopes['n']:+.3f} V/V (nmos), {slopes['p']:+.3f} V/V (pmos)")

    nominal, hertz, state = run_nominal(corner, codes, saved_state(names, data), vctrl)
    print(f"vctrl {vctrl:.4f} V gives {hertz/1e9:.4f} GHz, {(hertz - TARGET)/1e6:+.1f} MHz from 3.2 GHz")
    print(f"nominal, no mismatch: {nominal:+.3f} deg")
    print(f"nominal_deg = {abs(nominal):.4f}")
    if abs(nominal) > ROW_LIMIT_DEG:
        print(f"nominal error past {ROW_LIMIT_DEG:.0f} deg: no seed is run, and error_deg is not given")
        print(f"ngspice CPU {corner.cpu_seconds:.0f} s")
        return

    table = run_restart(corner, codes, "restart", state, vctrl, {}, {})
    restarted = restart_error(corner, table)
    print(f"nominal restarted from the saved state: {restarted:+.3f} deg")
    if abs(restarted - nominal) > RESTART_DEG:
        raise BenchError(f"the restart moves the nominal error by {restarted - nominal:+.3f} deg")

    share, drifts = follow_share(corner, codes, state, vctrl, devices, slopes)
    print(f"running input bias follows {share:.3f} of the held trip shift "
          f"(seed {CALIBRATION_SEED} drifts {drifts[0]:+.3f} and {drifts[1]:+.3f} deg/ns)")

    probe_offsets = {PROBE_DEVICE: PROBE_OFFSET}
    shifts = {node: share * shift for node, shift in trip_shifts(probe_offsets, slopes).items()}
    table = run_restart(corner, codes, "probe", state, vctrl, probe_offsets, shifts)
    probe = restart_error(corner, table)
    print(f"probe, {PROBE_OFFSET*1e3:.0f} mV on {PROBE_DEVICE}: {probe:+.3f} deg")
    if abs(probe - restarted) < PROBE_MOVE_DEG:
        raise BenchError("the probe offset did not move the error: delvtrand does not reach the devices")

    errors = {}
    for seed in spacing.SEEDS:
        offsets = spacing.draw_offsets(devices, seed)
        shifts = {node: share * shift for node, shift in trip_shifts(offsets, slopes).items()}
        table = run_restart(corner, codes, f"seed{seed:02d}", state, vctrl, offsets, shifts)
        errors[seed] = restart_error(corner, table)
        print(f"seed {seed:2d}: {errors[seed]:+.3f} deg")
    seed, error = spacing.worst(errors)
    nominal_cpu = sum(spent for name, spent in corner.cpu_by_run.items()
                      if name.startswith("nominal"))
    seeds_cpu = sum(corner.cpu_by_run[f"seed{number:02d}"] for number in spacing.SEEDS)
    print(f"worst seed {seed}: {error:+.3f} deg")
    print(f"ngspice CPU {corner.cpu_seconds:.0f} s: start {corner.cpu_by_run['start']:.0f}, "
          f"nominal {nominal_cpu:.0f}, seeds {seeds_cpu:.0f}")
    print(f"error_deg = {abs(error):.4f}")


def standby_check(corner, seed):
    """One seed from standby at the vctrl for 3.2 GHz, long enough for the
    converter inputs to settle, to compare with the bench's restart."""
    write_spiceinit(corner)
    codes = code_nodes(*preset(corner.name))
    devices, _, names, data = run_start(corner, codes)
    vctrl, _, _ = vctrl_for_target(corner, names, data)
    offsets = spacing.draw_offsets(devices, seed)
    control = f"""
{alter_lines(offsets)}
save v(clki) v(clkq)
{tran_line(STANDBY_STOP)}
set wr_singlescale
set wr_vecnames
wrdata standby{seed:02d}.txt v(clki) v(clkq)
"""
    params = standby_params(corner, vctrl, vctrl)
    run_deck(corner, f"standby{seed:02d}", deck(corner, codes, params, {}, control))
    table = spacing.read_columns(corner.path(f"standby{seed:02d}.txt"), ["time", "v(clki)", "v(clkq)"])
    for start in range(2, int(STANDBY_STOP * 1e9), 2):
        error = spacing.quadrature_error(table["time"], table["v(clki)"], table["v(clkq)"],
                                          corner.vdd / 2, start * 1e-9, (start + 2) * 1e-9)
        print(f"seed {seed} from standby, {start} to {start + 2} ns: {error:+.3f} deg")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--standby", type=int, metavar="SEED",
                        help="run one seed from standby instead of the bench")
    arguments = parser.parse_args()
    try:
        corner = Corner.from_environment(ROOT)
        if arguments.standby is not None:
            standby_check(corner, arguments.standby)
        else:
            bench(corner)
    except (SimulationError, AnalysisError, BenchError) as error:
        print(f"quadrature bench failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

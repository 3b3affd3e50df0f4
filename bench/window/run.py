#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py: comparator window bench under mismatch
# ------------------------------------------------------------------------------

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "bench", "model"))

sys.path.insert(0, os.path.join(ROOT, "tools"))

import code_search  # noqa: E402
import window_decks as decks  # noqa: E402
import window_trips as trips  # noqa: E402
from spice import Corner, SimulationError, write_spiceinit  # noqa: E402

SEEDS = tuple(range(1, 21))
PRESETS = os.path.join(ROOT, "bench", "loop", "presets.csv")
TARGET = 3.2e9

# A shift on the first stage's zeroing nmos is not cancelled by the zeroing,
# since it changes the charge that the switch leaves on the stage input. A
# device that the offset did not reach would repeat the nominal decisions
# exactly, so one step of the search is enough to tell them apart.
CHECK_DEVICE = "Nz1n"
CHECK_OFFSET = 0.1
CHECK_LEAST = 0.5e-3


def comparator_copies(body, devices):
    """Subckts and copies: nominal, the delvtrand check, then every seed.

    Seed s draws the high comparator's offsets from s and the low
    comparator's from s + 1000, each in netlist order."""
    subckts = [trips.with_offsets(body, "comparator_nominal", {}),
               trips.with_offsets(body, "comparator_check", {CHECK_DEVICE: CHECK_OFFSET})]
    copies = [{"tag": "nom", "high": "comparator_nominal", "low": "comparator_nominal"},
              {"tag": "chk", "high": "comparator_check", "low": "comparator_check"}]
    for seed in SEEDS:
        high = f"comparator_s{seed}h"
        low = f"comparator_s{seed}l"
        subckts.append(trips.with_offsets(body, high, trips.draw_offsets(seed, devices)))
        subckts.append(trips.with_offsets(body, low, trips.draw_offsets(seed + 1000, devices)))
        copies.append({"tag": f"s{seed}", "high": high, "low": low})
    return subckts, copies


def check_reach(corner, levels):
    """Fails where 3.2 GHz needs a vctrl outside the fine window."""
    middle, above, below, _ = (level["frequency"] for level in levels)
    gain = (above - below) / (2 * decks.FINE_STEP)
    if gain <= 0:
        raise trips.MeasureError(f"fine gain {gain:.4g} Hz/V is not positive")
    vctrl = decks.VMID_TAP * corner.vdd + (TARGET - middle) / gain
    if not decks.LOW_TAP * corner.vdd <= vctrl <= decks.HIGH_TAP * corner.vdd:
        raise trips.MeasureError(f"3.2 GHz needs vctrl {vctrl:.3f} V, outside the fine window "
                                 f"({middle/1e9:.4f} GHz at vmid)")


def search_frequency(corner, band, legs):
    levels = decks.run_ring(corner, band, legs, decks.search_levels(legs),
                            f"search_b{band}_l{legs}")
    print(f"search: band {band}, {legs} legs, {levels[0]['frequency']/1e9:.4f} GHz at vmid")
    return levels[0]["frequency"]


def ring_at_target(corner, band, legs):
    """Ring levels at the preset codes, or at the codes found for 3.2 GHz
    where the preset codes cannot reach it inside the fine window."""
    try:
        levels = decks.run_ring(corner, band, legs)
        check_reach(corner, levels)
        return levels, band, legs
    except trips.MeasureError as error:
        print(f"preset codes: {error}")
    try:
        band, legs = code_search.search_codes(
            band, legs, lambda b, l: search_frequency(corner, b, l), TARGET)
    except code_search.CodeSearchError as error:
        raise trips.MeasureError(f"code search: {error}")
    if legs > 30:
        raise trips.MeasureError("the code search chose all 31 legs, so no leg can be added")
    print(f"codes for 3.2 GHz at {corner.name}: band {band}, {legs} legs")
    levels = decks.run_ring(corner, band, legs)
    check_reach(corner, levels)
    return levels, band, legs


def window_of(entry):
    high = trips.trip_offset(entry["high_difference"], entry["high_decision"])
    low = trips.trip_offset(entry["low_difference"], entry["low_decision"])
    window = trips.effective_window(entry["vhigh"], entry["vlow"], high, low)
    return window, high, low


def main():
    corner = Corner.from_environment(ROOT)
    write_spiceinit(corner)

    # codes
    band, legs, pump, row = trips.read_presets(PRESETS, corner.name)
    print(f"presets: band {band}, legs {legs}, pump code {pump} from the {row} row")
    if row != corner.name:
        print(f"note: {corner.name} has no row in bench/loop/presets.csv, so the tt codes are used")

    # leg shift
    levels, band, legs = ring_at_target(corner, band, legs)
    middle, above, below, next_leg = (level["frequency"] for level in levels)
    gain, leg, shift = trips.leg_shift(middle, next_leg, below, above, decks.FINE_STEP)
    print(f"ring at vmid: {middle/1e9:.4f} GHz, fine gain {gain/1e6:.1f} MHz/V, "
          f"leg step {leg/1e6:.2f} MHz, leg shift {shift*1e3:.1f} mV")

    # comparators
    with open(corner.netlist) as handle:
        body = trips.subckt_body(handle.read(), "comparator")
    devices = trips.transistors(body)
    subckts, copies = comparator_copies(body, devices)
    results = decks.run_comparators(corner, "comparators", subckts, copies)

    nominal, nominal_high, nominal_low = window_of(results["nom"])
    _, check_high, check_low = window_of(results["chk"])
    print(f"nominal: window {nominal*1e3:.1f} mV, trips {nominal_high*1e3:+.2f} mV high, "
          f"{nominal_low*1e3:+.2f} mV low")
    print(f"check: {CHECK_OFFSET*1e3:.0f} mV delvtrand on {CHECK_DEVICE} moves the trips by "
          f"{(check_high - nominal_high)*1e3:+.2f} mV high and {(check_low - nominal_low)*1e3:+.2f} mV low")
    if min(abs(check_high - nominal_high), abs(check_low - nominal_low)) < CHECK_LEAST:
        raise trips.MeasureError("delvtrand on the check device does not move the trip points")

    windows = []
    for seed in SEEDS:
        window, high, low = window_of(results[f"s{seed}"])
        windows.append(window)
        print(f"seed {seed:2d}: trips {high*1e3:+.2f} mV high, {low*1e3:+.2f} mV low, "
              f"window {window*1e3:.1f} mV, {window/shift:.3f} legs")
    late = sum(entry["high_late"] + entry["low_late"] for entry in results.values())
    if late:
        print(f"note: {late} decisions changed after the search read them")
    index, narrowest = trips.worst(windows)
    seed = SEEDS[index]
    _, high, low = window_of(results[f"s{seed}"])
    print(f"worst: seed {seed}, window {narrowest*1e3:.1f} mV with offsets "
          f"{high*1e3:+.2f} mV high and {low*1e3:+.2f} mV low")

    # figures
    print(f"window_steps = {narrowest / shift:.4f}")
    print(f"nominal_steps = {nominal / shift:.4f}")
    print(f"leg_shift_mv = {shift * 1e3:.2f}")
    print(f"fine_gain_mhz_per_v = {gain / 1e6:.2f}")
    print(f"leg_step_mhz = {leg / 1e6:.3f}")
    print(f"cpu_s = {corner.cpu_seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trips.MeasureError) as error:
        print(f"window bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py: leg ramp bench, phase error of a ramped leg
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "bench", "window"))
sys.path.insert(0, os.path.join(ROOT, "bench", "model"))

import window_decks as decks  # noqa: E402
import window_trips as trips  # noqa: E402
import ramp_response as response  # noqa: E402
from spice import (BIAS_ENABLE_NODESET, Corner, SimulationError, deck_text, read_table,  # noqa: E402
                   run_deck, write_spiceinit)

PRESETS = os.path.join(ROOT, "bench", "loop", "presets.csv")
LOOP_CAPACITANCE = 2.5e-12
RAMP_TAU = 1.5e-6

# ------------------------------------------------------------------------------
# Tail and pumps
# ------------------------------------------------------------------------------
# The tail runs alone with vtop held at the ring's own mean vtop, ramp high
# throughout as once locked. The proportional pump pulls its iprop, the
# integral pump works into a source at vmid. Times in seconds.

SETTLE = 40e-9
PUMP_ON = 100e-9
LEG_ON = 300e-9
HOLDOFF = 6000e-9
TAIL_STEP = 0.5e-9
EDGE = 50e-12


def pulse(start, end, vdd, inverted=False):
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    return (f"pwl(0 {low} {start*1e12:.0f}p {low} {(start + EDGE)*1e12:.0f}p {high} "
            f"{end*1e12:.0f}p {high} {(end + EDGE)*1e12:.0f}p {low})")


def tail_plan(corner, second=None):
    """Pump windows, leg time, ramp length and the end of the run. second is
    the time of a second leg, or None."""
    kick = (SETTLE, SETTLE + PUMP_ON)
    down = (kick[1], kick[1] + PUMP_ON)
    length = 6 * RAMP_TAU * corner.rfac * corner.cfac
    bypass = (second if second else LEG_ON) + length
    return {"kick": kick, "down": down, "bypass": bypass, "end": bypass + 50e-9,
            "second": second}


def therm_nodes(legs, second):
    """As the window bench's, with the bit above the stepped one on at the
    second leg's time."""
    nodes = decks.therm_nodes(legs).split()
    if second:
        nodes[30 - (legs + 1)] = "tstep2"
    return " ".join(nodes)


def tail_deck(corner, band, legs, pump, vtop, second=None):
    vdd = corner.vdd
    plan = tail_plan(corner, second)
    second_source = (f"vtstep2 tstep2  0 {pulse(second, 1.0, vdd)}" if second
                     else "* one leg only")
    kick, down = plan["kick"], plan["down"]
    bands = [vdd * ((band >> bit) & 1) for bit in (3, 2, 1, 0)]
    pumps = [vdd * ((pump >> bit) & 1) for bit in (2, 1, 0)]
    vmid = decks.VMID_TAP * vdd
    body = f"""
* Tail alone through a ramped leg, with both pumps on its inputs
{BIAS_ENABLE_NODESET}
vdd     vdd     0 {{vdd}}
vbias   benable 0 {{vdd}}
xbias   vdd 0 benable nbias pbias bias_cgm
ven     en      0 {{vdd}}
vramp   ramp    0 pwl(0 {vdd} {plan['bypass']*1e12:.0f}p {vdd} {(plan['bypass'] + EDGE)*1e12:.0f}p 0)
vb3     b3      0 {bands[0]:.4f}
vb2     b2      0 {bands[1]:.4f}
vb1     b1      0 {bands[2]:.4f}
vb0     b0      0 {bands[3]:.4f}
vton    ton     0 {{vdd}}
vtoff   toff    0 0
vtstep  tstep   0 {pulse(LEG_ON, 1.0, vdd)}
{second_source}
vctl    vctrl   0 {vmid:.6f}
vvtop   vtop    0 {vtop:.6f}
xtail   vdd 0 vtop b3 b2 b1 b0 {therm_nodes(legs, second)} ramp 0 benable vctrl iprop pbias en hold holdb
+       ring_tail

* Pumps, code from the presets
vpen    pen     0 {{vdd}}
vp2     p2      0 {pumps[0]:.4f}
vp1     p1      0 {pumps[1]:.4f}
vp0     p0      0 {pumps[2]:.4f}
vpu     pu      0 {pulse(*kick, vdd)}
vpub    pub     0 {pulse(*kick, vdd, inverted=True)}
voff    poff    0 0
von     pon     0 {{vdd}}
xprop   pu pub poff pon iprop pen p2 p1 p0 pbias nbias vdd 0 cp_prop
viu     iu      0 {pulse(*kick, vdd)}
viub    iub     0 {pulse(*kick, vdd, inverted=True)}
vid     id      0 {pulse(*down, vdd)}
vidb    idb     0 {pulse(*down, vdd, inverted=True)}
vci     vci     0 {vmid:.6f}
xint    iu iub id idb vci pen p2 p1 p0 pbias nbias vdd 0 cp_int

* Wire loads
cw1     nbias   0 {{cwire*cfac}}
cw2     iprop   0 {{cwire*cfac}}
cw3     hold    0 {{cwire*cfac}}
cw4     holdb   0 {{cwire*cfac}}

.tran {TAIL_STEP*1e12:.0f}p {plan['end']*1e12:.0f}p
.control
save i(vvtop) i(vci)
run
set wr_singlescale
set wr_vecnames
wrdata tail.txt i(vvtop) i(vci)
.endc
"""
    return deck_text(corner, "tail through a ramped leg", body), plan


def run_tail(corner, band, legs, pump, vtop, second=None):
    name = "tail_two" if second else "tail"
    text, plan = tail_deck(corner, band, legs, pump, vtop, second)
    run_deck(corner, name, text.replace("tail.txt", f"{name}.txt"))
    table = read_table(corner.path(f"{name}.txt"), ["time", "i(vvtop)", "i(vci)"], 100)
    time = table["time"]
    current = np.abs(table["i(vvtop)"])
    pump_current = table["i(vci)"]
    kick, down = plan["kick"], plan["down"]

    def settled(value, end):
        return response.window_mean(time, value, end - 10e-9, end)

    return {
        "time": time, "current": current, "plan": plan,
        "base": settled(current, kick[0]),
        "kick": settled(current, kick[1]),
        "integral_up": abs(settled(pump_current, kick[1])),
        "integral_down": abs(settled(pump_current, down[1])),
        "before": settled(current, LEG_ON),
        "after": settled(current, plan["end"]),
    }


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main():
    corner = Corner.from_environment(ROOT)
    write_spiceinit(corner)
    band, legs, pump, row = trips.read_presets(PRESETS, corner.name)
    print(f"presets: band {band}, legs {legs}, pump code {pump} from the {row} row")
    if row != corner.name:
        print(f"note: {corner.name} has no row in bench/loop/presets.csv, so the tt codes are used")

    # oscillator
    levels = decks.run_ring(corner, band, legs)
    middle, above, below, next_leg = (level["frequency"] for level in levels)
    gain, leg, shift = trips.leg_shift(middle, next_leg, below, above, decks.FINE_STEP)
    vtop = levels[0]["vtop"]

    # tail and pumps
    tail = run_tail(corner, band, legs, pump, vtop)
    step = tail["after"] - tail["before"]
    hertz_per_amp = leg / step
    kick = hertz_per_amp * (tail["kick"] - tail["base"])
    integral = 0.5 * (tail["integral_up"] + tail["integral_down"])
    capacitance = LOOP_CAPACITANCE * corner.cfac
    integral_gain, kick = response.loop_gains(gain, integral, capacitance, kick)
    natural_hz, damping = response.natural(integral_gain, kick)

    # ring frequency through the ramp, then the loop
    ramp_time, share = response.ramp_shape(tail["time"], tail["current"], LEG_ON,
                                           tail["before"], tail["after"])
    ramping = ramp_time <= tail["plan"]["bypass"] - LEG_ON
    ramp_time, share = ramp_time[ramping], share[ramping]
    rise = response.crossing_time(ramp_time, share, 0.9) - response.crossing_time(ramp_time, share, 0.1)
    grid, ramped = response.phase_error(ramp_time, leg * share, integral_gain, kick)
    at_peak, ramp_ui = response.largest(ramped)
    instant = np.ones_like(ramp_time)
    instant[0] = 0.0
    _, stepped = response.phase_error(ramp_time, leg * instant, integral_gain, kick)
    _, step_ui = response.largest(stepped)
    print(f"ring at vmid: {middle/1e9:.4f} GHz, vtop {vtop:.4f} V, leg step {leg/1e6:.2f} MHz, "
          f"fine gain {gain/1e6:.1f} MHz/V")
    print(f"tail: leg {step*1e6:.3f} uA, 10-90% over {rise*1e6:.2f} us, proportional kick "
          f"{kick/1e6:.0f} MHz, integral pump {integral*1e6:.2f} uA")
    print(f"loop: natural frequency {natural_hz/1e6:.2f} MHz, damping {damping:.2f}, "
          f"largest error {ramp_ui:.4f} UI at {grid[at_peak]*1e9:.0f} ns into the ramp, "
          f"{step_ui:.3f} UI for the same leg unramped")

    # two legs once locked, the second one default hold-off after the first
    two = run_tail(corner, band, legs, pump, vtop, second=LEG_ON + HOLDOFF)
    two_time = two["time"][two["time"] >= LEG_ON] - LEG_ON
    two_share = (two["current"][two["time"] >= LEG_ON] - two["before"]) / step
    ramping = two_time <= two["plan"]["bypass"] - LEG_ON
    two_grid, two_error = response.phase_error(two_time[ramping], leg * two_share[ramping],
                                               integral_gain, kick)
    two_peak, two_ui = response.largest(two_error)
    print(f"two legs {HOLDOFF*1e9:.0f} ns apart: largest error {two_ui:.4f} UI at "
          f"{two_grid[two_peak]*1e9:.0f} ns after the first, legs {step*1e6:.3f} and "
          f"{(two['after'] - two['before'] - step)*1e6:.3f} uA")

    print(f"ramp_phase_ui = {ramp_ui:.5f}")
    print(f"ramp_two_steps_ui = {two_ui:.5f}")
    print(f"unramped_phase_ui = {step_ui:.4f}")
    print(f"ramp_rise_us = {rise*1e6:.3f}")
    print(f"leg_step_mhz = {leg/1e6:.3f}")
    print(f"fine_gain_mhz_per_v = {gain/1e6:.2f}")
    print(f"kick_mhz = {kick/1e6:.1f}")
    print(f"integral_pump_ua = {integral*1e6:.3f}")
    print(f"natural_mhz = {natural_hz/1e6:.3f}")
    print(f"damping = {damping:.3f}")
    print(f"cpu_s = {corner.cpu_seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trips.MeasureError, response.ResponseError) as error:
        print(f"ramp bench failed: {error}", file=sys.stderr)
        sys.exit(1)

# ------------------------------------------------------------------------------
# test_noise_budget.py: known-answer tests of the jitter estimate
# ------------------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES.parents[1] / "model"))

import noise_budget  # noqa: E402
from noise import decks, isf, loop, spice  # noqa: E402

FOUT = 3.2e9
LOW, HIGH = 100e3, 200e6

# Plan values: f_n 2.9 MHz, damping 1.1, bandwidth 7.7 MHz
PLAN_KP = 320e6
PLAN_KI = 130e6 * 40e-6 / 2e-12


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_flat_phase_noise_gives_known_jitter():
    f = np.logspace(4, 9, 11)
    ssb = np.full_like(f, 1e-12)
    expected = math.sqrt(2 * 1e-12 * (HIGH - LOW)) / (2 * math.pi * FOUT)
    assert loop.jitter(f, ssb, FOUT, LOW, HIGH) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.9945e-12, rel=1e-3)


def test_inverse_square_slope_is_exact_on_a_coarse_grid():
    f = np.array([1e4, 1e6, 1e9])
    ssb = 1e-2 / f ** 2
    area = 1e-2 * (1 / LOW - 1 / HIGH)
    expected = math.sqrt(2 * area) / (2 * math.pi * FOUT)
    assert loop.jitter(f, ssb, FOUT, LOW, HIGH) == pytest.approx(expected, rel=1e-9)


def test_doubled_noise_raises_jitter_by_root_two():
    f = np.logspace(4, 9, 51)
    ssb = 1e-6 / f ** 1.5
    single = loop.jitter(f, ssb, FOUT, LOW, HIGH)
    assert loop.jitter(f, 2 * ssb, FOUT, LOW, HIGH) == pytest.approx(math.sqrt(2) * single)


@pytest.mark.parametrize("low, high", [(1e3, 200e6), (100e3, 2e9), (200e6, 100e3)])
def test_band_outside_table_fails(low, high):
    f = np.logspace(4, 9, 11)
    with pytest.raises(ValueError):
        loop.jitter(f, np.full_like(f, 1e-12), FOUT, low, high)


def test_bad_density_fails():
    f = np.logspace(4, 9, 11)
    ssb = np.full_like(f, 1e-12)
    ssb[3] = np.nan
    with pytest.raises(ValueError):
        loop.jitter(f, ssb, FOUT, LOW, HIGH)
    with pytest.raises(ValueError):
        loop.jitter(f[::-1], np.full_like(f, 1e-12), FOUT, LOW, HIGH)


# ------------------------------------------------------------------------------
# Loop shaping
# ------------------------------------------------------------------------------

def test_plan_loop_figures():
    natural, damping, bandwidth = loop.loop_figures(PLAN_KP, PLAN_KI, 8)
    assert natural == pytest.approx(2.87e6, rel=0.01)
    assert damping == pytest.approx(1.11, rel=0.01)
    assert bandwidth == pytest.approx(7.7e6, rel=0.05)


def test_proportional_crossover():
    # a 50 MHz kick with N = 8 crosses over near 0.99 MHz
    gain, _, _ = loop.open_loop([0.995e6], 50e6, 1e-3, 8)
    assert abs(gain[0]) == pytest.approx(1.0, rel=0.01)


def test_oscillator_noise_is_high_passed():
    f = np.array([1e4, 1e5, 1e9])
    shape = loop.shaping(f, PLAN_KP, PLAN_KI, 8)
    assert shape["oscillator"][0] < 1e-4
    assert shape["oscillator"][1] < shape["oscillator"][2]
    assert shape["oscillator"][2] == pytest.approx(1.0, abs=1e-3)
    assert shape["input"][0] == pytest.approx(1.0, abs=1e-3)
    assert shape["input"][2] < 1e-3


def test_loop_suppresses_free_running_ring():
    f = np.logspace(4, 9, 201)
    free = 1e-2 / f ** 2
    locked = free * loop.shaping(f, PLAN_KP, PLAN_KI, 8)["oscillator"]
    assert loop.jitter(f, locked, FOUT, LOW, HIGH) < 0.2 * loop.jitter(f, free, FOUT, LOW, HIGH)
    # above the bandwidth the ring passes unchanged
    assert locked[-1] == pytest.approx(free[-1], rel=1e-3)


def test_pump_paths_add_up_to_the_whole_loop():
    f = np.logspace(4, 9, 21)
    gain, proportional, integral = loop.open_loop(f, PLAN_KP, PLAN_KI, 8)
    assert np.allclose(proportional + integral, gain)
    # the integral path falls 20 dB a decade faster than the proportional one
    shape = loop.shaping(np.array([1e8, 1e9]), PLAN_KP, PLAN_KI, 8)
    assert shape["integral"][0] / shape["integral"][1] == pytest.approx(1e4, rel=0.02)
    assert shape["proportional"][0] / shape["proportional"][1] == pytest.approx(1e2, rel=0.02)


def test_negative_gain_fails():
    with pytest.raises(ValueError):
        loop.shaping([1e6], -PLAN_KP, PLAN_KI, 8)


# ------------------------------------------------------------------------------
# Noise through sensitivities
# ------------------------------------------------------------------------------

def test_cyclostationary_white_and_flicker():
    f = np.array([1e5, 1e7])
    gain = np.array([2e3, 2e3, 2e3, 2e3])
    rate = loop.cyclostationary(gain, np.full(4, 1e-18), np.full(4, 1e-22), f)
    assert rate == pytest.approx(4e6 * (1e-18 / f + 1e-22))


def test_flicker_cancels_through_a_balanced_sensitivity():
    f = np.array([1e5])
    gain = np.array([3e3, -3e3, 1e3, -1e3])
    rate = loop.cyclostationary(gain, np.full(4, 1e-18), np.zeros(4), f)
    assert rate[0] == pytest.approx(0.0, abs=1e-30)
    # the sign of the sensitivity counts for flicker
    uneven = loop.cyclostationary(np.array([3e3, 1e3]), np.array([1e-18, 4e-18]), np.zeros(2), f)
    flipped = loop.cyclostationary(np.array([3e3, -1e3]), np.array([1e-18, 4e-18]), np.zeros(2), f)
    assert uneven[0] == pytest.approx((2.5e3 * 1e-9) ** 2 / 1e5)
    assert flipped[0] == pytest.approx((0.5e3 * 1e-9) ** 2 / 1e5)


def test_stationary_noise_through_sensitivity():
    density = np.array([2e-21, 1e-21])
    steady = loop.stationary(np.full(8, -1.5e3), density, 1e-21)
    assert steady == pytest.approx(2.25e6 * density)
    balanced = loop.stationary(np.array([1e3, -1e3]), density, 1e-21)
    assert balanced == pytest.approx([1e6 * 1e-21] * 2)


def test_gated_noise():
    assert loop.gated(np.array([1e-20]), 1e-22, 0.1)[0] == pytest.approx(1e-22 + 0.09 * 1e-22)
    assert loop.gated(np.array([1e-22]), 1e-22, 1.0)[0] == pytest.approx(1e-22)
    with pytest.raises(ValueError):
        loop.gated(np.array([1e-22]), 1e-22, 0.0)


def test_free_running_phase_noise():
    # timing rate 1e-20 /Hz: S_x = 1e-20/(2 pi f)^2, L = (2 pi f0)^2 S_x / 2
    f = np.array([1e6])
    ssb = loop.phase_noise(loop.free_running_timing(1e-20, f), FOUT)
    assert ssb[0] == pytest.approx(0.5 * 1e-20 * (FOUT / 1e6) ** 2)


def test_edge_jitter_density():
    density = loop.edge_timing(1e-12, 400e6, 0.0, np.array([1e6]))
    assert density[0] == pytest.approx(2e-24 / 400e6)
    with pytest.raises(ValueError):
        loop.edge_timing(1e-12, 0.0, 0.0, np.array([1e6]))


def test_figures_of_merit():
    # -90.6 dBc/Hz at 1 MHz from 3.2 GHz with 0.163 mW is -168.6 dB
    white = 2 * 10 ** (-9.06) * (1e6 / 3.2e9) ** 2
    assert noise_budget.ring_line(white, 3.2e9, 1e6) == pytest.approx(10 ** (-9.06))
    assert noise_budget.ring_fom(white, 0.163e-3) == pytest.approx(-168.58, abs=0.01)
    assert noise_budget.jitter_fom(2.5e-12, 0.85) == pytest.approx(-232.75, abs=0.01)


# ------------------------------------------------------------------------------
# Kick fit
# ------------------------------------------------------------------------------

def synthetic_edges(period, kicks, shifts, count=120, start=1e-9, drift=0.0):
    """Differential crossings with kicked shifts and a period that drifts linearly."""
    edges = []
    for index in range(count):
        half = index / 2
        time = start + half * period * (1 + drift * half / count) + (3e-13 if index % 2 else 0.0)
        time += sum(shift for kick, shift in zip(kicks, shifts) if kick + 4e-12 < time)
        edges.append((time, index % 2 == 0))
    return edges


@pytest.mark.parametrize("shifts", [[-5e-13, 2e-13, -1e-13, 4e-13],
                                    [4e-13, -1e-13, 2e-13, -5e-13]])
def test_fit_recovers_known_shifts(shifts):
    period = 312.5e-12
    kicks = [3e-9 + index * 4 * period + 0.3 * period for index in range(4)]
    edges = synthetic_edges(period, kicks, shifts)
    found, fitted, residual = isf.fit_shifts(edges, kicks, [period] * 4, 4e-12, 3 * period)
    assert found == pytest.approx(shifts, abs=1e-18)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert residual < 1e-18


def test_fit_ignores_slow_drift():
    # 0.2% of period drift over the run would be 0.6 ps over two cycles
    period = 312.5e-12
    kicks = [3e-9 + index * 4 * period + 0.3 * period for index in range(4)]
    shifts = [-5e-13, 2e-13, -1e-13, 4e-13]
    edges = synthetic_edges(period, kicks, shifts, drift=0.002)
    found, _, _ = isf.fit_shifts(edges, kicks, [period] * 4, 4e-12, 3 * period)
    assert found == pytest.approx(shifts, abs=5e-15)


def test_fit_rejects_kicks_without_settled_edges():
    period = 312.5e-12
    kicks = [3e-9, 3e-9 + 0.6 * period]
    edges = synthetic_edges(period, kicks, [1e-13, 1e-13])
    with pytest.raises(ValueError):
        isf.fit_shifts(edges, kicks, [period, period], 4e-12, 3 * period)


def test_schedule_keeps_spacing_and_spreads_phases():
    period = 312.5e-12
    kicks = isf.schedule(["p1", "p1", "vtop"] * 4, 2e-9, period,
                         {"p1": 2.0, "vtop": 3.5}, {"p1": 1.0, "vtop": 0.125})
    times = np.array([time for _, time in kicks])
    gaps = np.diff(times) / period
    needed = np.array([2.0 if node == "p1" else 3.5 for node, _ in kicks[:-1]])
    assert np.all(gaps >= needed - 1e-9)
    p1 = np.sort(((times[[n == "p1" for n, _ in kicks]] - 2e-9) / period) % 1)
    assert np.max(np.diff(p1)) < 0.3


def test_largest_gap_wraps_around_the_cycle():
    assert isf.largest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert isf.largest_gap([0.95, 0.05, 0.5]) == pytest.approx(0.45)
    assert isf.largest_gap([0.3]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        isf.largest_gap([])


# ------------------------------------------------------------------------------
# Kick timing from the measured period
# ------------------------------------------------------------------------------
# The ring of the ff_rc_high crossing ran 1.4% faster than 3.2 GHz, and kicks
# timed from 1/fout bunched into less than half of its cycle.

def ring_waves(frequency, stop=25e-9, offset=0.37):
    time = np.arange(0.0, stop, 0.5e-12)
    p1 = np.sin(2 * np.pi * (frequency * time - offset))
    return {"time": time, "v(p1)": p1, "v(n1)": -p1}


def p1_phases(vectors, kicks, period):
    rising = noise_budget.rising_edges(vectors, 0.0)
    centres = [time + noise_budget.KICK_WIDTH / 2 for node, time in kicks if node == "p1"]
    return isf.phases(centres, rising, period)


def test_measured_period_and_first_edge():
    frequency = 3.245e9
    period, first = noise_budget.measured_period(ring_waves(frequency), noise_budget.KICK_START)
    assert period == pytest.approx(1 / frequency, rel=1e-5)
    expected = (math.ceil(noise_budget.KICK_START * frequency - 0.37) + 0.37) / frequency
    assert first == pytest.approx(expected, abs=1e-15)


def test_measured_period_needs_edges():
    with pytest.raises(spice.SimulationError):
        noise_budget.measured_period(ring_waves(3.2e9, stop=5.5e-9), noise_budget.KICK_START)


@pytest.mark.parametrize("frequency", [3.245e9, 3.181e9, 3.2e9])
def test_kicks_cover_the_cycle_at_the_measured_period(frequency):
    vectors = ring_waves(frequency)
    period, first = noise_budget.measured_period(vectors, noise_budget.KICK_START)
    kicks = isf.schedule(noise_budget.KICK_ORDER, first, period, noise_budget.KICK_SPACING,
                         noise_budget.KICK_FOLD)
    found = p1_phases(vectors, kicks, period)
    index = [n for n, (node, _) in enumerate(kicks) if node == "p1"]
    designed = (np.array(index) * isf.GOLDEN) % 1.0 + noise_budget.KICK_WIDTH / 2 / period
    assert found == pytest.approx(designed, abs=1e-3)
    assert isf.largest_gap(found) < 0.12


def test_kicks_from_the_target_period_bunch():
    vectors = ring_waves(3.245e9)
    kicks = isf.schedule(noise_budget.KICK_ORDER, noise_budget.KICK_START, 1 / 3.2e9,
                         noise_budget.KICK_SPACING, noise_budget.KICK_FOLD)
    found = p1_phases(vectors, kicks, 1 / 3.245e9)
    assert isf.largest_gap(found) > noise_budget.KICK_GAP_LIMIT


def test_periodic_interpolation_wraps():
    value = isf.periodic_interp([0.95, 0.05], [0.1, 0.9], [1.0, 3.0])
    assert value == pytest.approx([2.5, 1.5])


def test_crossings_known_times():
    time = np.linspace(0, 1e-9, 1001)
    signal = np.sin(2 * np.pi * 3e9 * time)
    rising = isf.crossings(time, signal, True)
    assert rising[1] - rising[0] == pytest.approx(1 / 3e9, rel=1e-4)
    falling = isf.crossings(time, signal, False)
    assert falling[0] == pytest.approx(0.5 / 3e9, rel=1e-3)


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def test_device_noise_from_raw():
    noise = noise_budget.device_noise(spice.read_raw(CASES / "noise_device.raw"))
    flicker, white = noise["n.xs0_1.nn1"]
    assert flicker == pytest.approx(1e-18, rel=1e-6)
    assert white == pytest.approx(1e-22, rel=1e-6)


@pytest.mark.parametrize("name", ["noise_truncated.raw", "noise_garbled.raw", "missing.raw"])
def test_bad_raw_fails(name):
    with pytest.raises(spice.SimulationError):
        spice.read_raw(CASES / name)


def test_raw_without_devices_fails():
    with pytest.raises(spice.SimulationError):
        noise_budget.device_noise(spice.read_raw(CASES / "noise_no_devices.raw"))


def test_failed_simulation_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "broken deck\nx1 a b nosuchcell\n.tran 1p 1n\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "broken.sp", deck, expect=["never.raw"])


def test_missing_output_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "quiet deck\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "quiet.sp", deck, expect=["never.raw"])


def test_missing_header_exits_nonzero(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(SystemExit) as stop:
        noise_budget.main(["--dir", str(tmp_path), "--header", str(tmp_path / "none.sp"),
                           "--netlist", str(netlist), "--kp", "328e6", "--ki", "3.8e15",
                           "--n", "8", "--fout", "3.2e9", "--corner", "tt"])
    assert stop.value.code != 0


# ------------------------------------------------------------------------------
# Known answer: ideal LC oscillator
# ------------------------------------------------------------------------------
# For v = A sin(2 pi phase), a charge q on the tank's capacitor C moves the
# edges by -q cos(2 pi phase) / (w C A), and the loss resistor's white noise
# 4kT/R gives a timing rate of 4kT/R / (2 (w C A)^2).

TANK_L = 63.326e-9
TANK_C = 100e-15
TANK_R = 80e3
KT = 1.380649e-23 * 300.15
TANK_W = 1 / math.sqrt(TANK_L * TANK_C)
TANK_START = 100e-9
TANK_KICKS = 20


@pytest.fixture(scope="module")
def tank(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("tank")
    header, netlist = str(CASES / "lc_header.spice"), str(CASES / "lc_tank.spice")
    period = 2 * math.pi / TANK_W
    charge, settle = {"p1": 0.3e-15}, {"p1": 1.0}
    kicks = isf.schedule(["p1"] * TANK_KICKS, TANK_START, period, {"p1": 2.0}, {"p1": 1.0})
    body = ["xtank p1 vss lc_tank",
            "vground vss 0 0",
            "vn1 n1 0 0",
            "istart 0 p1 pulse(0 10u 100p 10p 10p 100p)"]
    text = decks.kicked_transient("LC oscillator with charge kicks", header, netlist, body,
                                  kicks[-1][1] + 3.2 * period,
                                  [(node, time, charge[node]) for node, time in kicks],
                                  ["p1", "n1"], "tank.raw", 1e-12)
    spice.run(folder, "tank.sp", text, expect=["tank.raw"])
    vectors = spice.read_raw(folder / "tank.raw")
    samples, period, residual, reference = noise_budget.sensitivities(
        vectors, kicks, start=TANK_START, charge=charge, settle=settle)

    time, p1 = vectors["time"], vectors["v(p1)"]
    window = time > TANK_START - 1e-9
    amplitude = 0.5 * (p1[window].max() - p1[window].min())

    phase = np.arange(noise_budget.BIAS_POINTS) / noise_budget.BIAS_POINTS
    voltages = [{"p1": noise_budget.at(vectors, "v(p1)", reference + point * period),
                 "vss": 0.0} for point in phase]
    points = samples["p1"]
    sensitivity = {"p1": isf.periodic_interp(phase, points[:, 0], points[:, 1])}
    f = np.logspace(4, 9, 11)
    rate, devices = noise_budget.held_rate(header, netlist, folder, "tanknoise", "tank_loss",
                                           [["p1", "vss"]], voltages, sensitivity, ["vss"], f)
    white = devices["rloss"]
    return {"samples": points, "period": period, "residual": residual,
            "amplitude": amplitude, "rate": rate, "white": white, "f": f}


def test_tank_runs_at_its_resonance(tank):
    assert 1 / tank["period"] == pytest.approx(TANK_W / (2 * math.pi), rel=2e-3)
    # 4 I R / pi of a hard limiter
    assert tank["amplitude"] == pytest.approx(4 * 2.95e-6 * TANK_R / math.pi, rel=0.03)


def test_tank_sensitivity_matches_closed_form(tank):
    peak = 1 / (TANK_W * TANK_C * tank["amplitude"])
    phase, found = tank["samples"][:, 0], tank["samples"][:, 1]
    expected = -peak * np.cos(2 * np.pi * phase)
    assert np.max(np.abs(found - expected)) < 0.03 * peak
    assert tank["residual"] < 20e-15


def test_tank_noise_matches_closed_form(tank):
    rate = 4 * KT / TANK_R / (2 * (TANK_W * TANK_C * tank["amplitude"]) ** 2)
    assert tank["white"] == pytest.approx(rate, rel=0.03)
    assert tank["rate"] == pytest.approx(np.full(tank["f"].size, rate), rel=0.03)
    # L(f) = kT / (R C^2 A^2 (2 pi f)^2), Leeson's tank-only line
    fout = TANK_W / (2 * math.pi)
    ssb = loop.phase_noise(loop.free_running_timing(tank["rate"], tank["f"]), fout)
    line = KT / (TANK_R * (TANK_C * tank["amplitude"] * 2 * math.pi * tank["f"]) ** 2)
    assert ssb == pytest.approx(line, rel=0.03)

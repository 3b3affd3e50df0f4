# ------------------------------------------------------------------------------
# test_model_loop.py: linear loop figures of the model bench
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "model"))

import loop  # noqa: E402
import run  # noqa: E402

MHZ = 1e6


def type_two_bandwidth(kick, ki, divide):
    """-3 dB frequency of a type-2 loop from its natural frequency and damping."""
    natural = math.sqrt(ki / divide)
    damping = kick / (2 * math.sqrt(divide * ki))
    share = 1 + 2 * damping ** 2
    return natural * math.sqrt(share + math.sqrt(share ** 2 + 1)) / (2 * math.pi)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_proportional_path_alone_crosses_near_one_megahertz():
    # 50 MHz kick and N = 8 correct 1/64 of an edge error per cycle
    assert loop.crossover(50 * MHZ, 0.0, 8) == pytest.approx(0.995 * MHZ, rel=2e-3)
    bandwidth, peaking = loop.bandwidth_and_peaking(50 * MHZ, 0.0, 8)
    assert bandwidth == pytest.approx(50 * MHZ / 8 / (2 * math.pi), rel=2e-3)
    assert peaking == pytest.approx(0.0, abs=1e-6)


def test_plan_gains_give_the_plan_bandwidth():
    kick, ki = 320 * MHZ, 130 * MHZ * 40e-6 / 2e-12
    bandwidth, peaking = loop.bandwidth_and_peaking(kick, ki, 8)
    assert bandwidth == pytest.approx(type_two_bandwidth(kick, ki, 8), rel=2e-3)
    assert bandwidth == pytest.approx(7.6 * MHZ, rel=0.02)
    assert peaking == pytest.approx(1.06, abs=0.03)


def test_divide_ratio_scales_the_bandwidth():
    narrow, _ = loop.bandwidth_and_peaking(50 * MHZ, 0.0, 16)
    wide, _ = loop.bandwidth_and_peaking(50 * MHZ, 0.0, 8)
    assert wide / narrow == pytest.approx(2.0, rel=2e-3)


def test_step_error_decays_as_the_proportional_path_says():
    a = 50 * MHZ / 8
    time = np.array([0.0, 1 / a, 2 / a])
    error = loop.step_error(time, 50 * MHZ, 0.0, 8)
    assert error == pytest.approx(np.exp(-np.array([0.0, 1.0, 2.0])), rel=1e-6)


def test_step_error_of_a_damped_loop_overshoots_and_returns():
    time = np.linspace(0, 2e-6, 2001)
    error = loop.step_error(time, 320 * MHZ, 130 * MHZ * 40e-6 / 2e-12, 8)
    assert error[0] == pytest.approx(1.0)
    assert error.min() < 0
    assert abs(error[-1]) < 0.01


def test_no_loop_is_refused():
    with pytest.raises(loop.LoopError):
        loop.bandwidth_and_peaking(0.0, 0.0, 8)
    with pytest.raises(loop.LoopError):
        loop.crossover(50 * MHZ, 0.0, 0)


# ------------------------------------------------------------------------------
# Step comparison
# ------------------------------------------------------------------------------

def edges_after_step(step, kick, ki, divide, sign=1.0, cycles=300, period=2.5e-9, first=20):
    reference = np.arange(cycles) * period
    reference[first:] += step
    error = np.zeros(cycles)
    time = reference[first:] - reference[first]
    error[first:] = -sign * step * loop.step_error(time, kick, ki, divide)
    return reference, reference + error


def test_edge_errors_pair_nearest_edges_in_both_orders():
    reference = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    late = reference + 20e-12
    early = reference - 30e-12
    assert loop.edge_errors(reference, late) == pytest.approx(20e-12)
    assert loop.edge_errors(reference, early) == pytest.approx(-30e-12)


def test_linear_loop_matches_itself():
    kick, ki = 320 * MHZ, 130 * MHZ * 40e-6 / 2e-12
    reference, feedback = edges_after_step(20e-12, kick, ki, 8)
    assert loop.step_mismatch(reference, feedback, 20e-12, kick, ki, 8, first=20) < 0.1


def test_swapped_sign_or_doubled_gain_is_caught():
    kick, ki = 320 * MHZ, 130 * MHZ * 40e-6 / 2e-12
    reference, feedback = edges_after_step(20e-12, kick, ki, 8, sign=-1.0)
    assert loop.step_mismatch(reference, feedback, 20e-12, kick, ki, 8, first=20) > 150
    reference, feedback = edges_after_step(20e-12, 2 * kick, 2 * ki, 8)
    assert loop.step_mismatch(reference, feedback, 20e-12, kick, ki, 8, first=20) > 10


def test_short_step_record_fails():
    with pytest.raises(loop.LoopError):
        loop.step_mismatch([0.0, 1e-9], [0.0, 1e-9], 20e-12, 50 * MHZ, 0.0, 8, first=1)


# ------------------------------------------------------------------------------
# Worst figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_figures_in_both_orders(order):
    lock = [7400.0, 4200.0, 6000.0][::order]
    relock = [163.0, 415.0, 92.0][::order]
    bandwidth = [8.0e6, 9.2e6, 7.1e6][::order]
    peaking = [1.4, 0.9, 1.7][::order]
    figures = run.summarize(lock, relock, bandwidth, peaking)
    assert figures["cold_lock_us"] == pytest.approx(7.4)
    assert figures["relock_ns"] == 415.0
    assert figures["bandwidth_min_mhz"] == pytest.approx(7.1)
    assert figures["bandwidth_max_mhz"] == pytest.approx(9.2)
    assert figures["peaking_db"] == 1.7


@pytest.mark.parametrize("order", [1, -1])
def test_cold_figures_in_both_orders(order):
    runs = [(250, 9100.0, 10400.0, 1), (400, 10900.0, 10900.0, 0), (500, 8200.0, 8300.0, 2)]
    cold = {fref: {"first_lock_ns": first, "lock_ns": held, "drops": drops}
            for fref, first, held, drops in runs[::order]}
    figures = run.cold_figures(cold)
    assert figures["cold_first_lock_us"] == pytest.approx(10.9)
    assert figures["cold_locked_drops"] == 3
    assert figures["cold_lock_250_us"] == pytest.approx(10.4)
    assert figures["cold_lock_500_us"] == pytest.approx(8.3)
    assert list(figures)[2:] == ["cold_lock_250_us", "cold_lock_400_us", "cold_lock_500_us"]


def test_cold_figures_need_runs():
    with pytest.raises(run.ModelError):
        run.cold_figures({})


def test_worst_figures_need_runs():
    with pytest.raises(run.ModelError):
        run.summarize([], [100.0], [8e6], [1.0])


# ------------------------------------------------------------------------------
# Relock with vctrl next to a threshold
# ------------------------------------------------------------------------------

def near_results(times, means, locked=1, drops=0, first=None):
    """Result fields of a relock_near run, as run_model returns them."""
    first = times if first is None else first
    results = []
    for k, (time, start, mean) in enumerate(zip(times, first, means)):
        results.append(["near_entry", str(k), "vctrl", f"{mean:.5f}", "mean", f"{mean:.5f}",
                        "shift", "-0.011280", "legs", "12", "locked", str(locked)])
        results.append(["near_held", str(k), "first_ns", f"{start:.3f}", "held_ns", f"{time:.3f}",
                        "drops", str(drops)])
    return results


def test_near_record_keeps_every_relock():
    times = [179.0 + 4 * k for k in range(run.NEAR_PHASES)]
    first = [time - 100.0 for time in times]
    record = run.near_record(0.45885)(near_results(times, [0.4589] * run.NEAR_PHASES, drops=1,
                                                   first=first), "near_vhigh250")
    assert record["times_ns"] == times
    assert record["first_ns"] == first
    assert record["drops"] == run.NEAR_PHASES


def test_near_record_refuses_a_standby_away_from_the_target():
    means = [0.4589] * run.NEAR_PHASES
    means[5] = 0.4589 - 2 * run.NEAR_TOLERANCE
    record = run.near_record(0.4589)(near_results([200.0] * run.NEAR_PHASES, means), "near")
    assert "error" in record


def test_near_record_refuses_an_unlocked_entry_and_a_missed_relock():
    record = run.near_record(0.4589)(near_results([200.0] * run.NEAR_PHASES,
                                                  [0.4589] * run.NEAR_PHASES, locked=0), "near")
    assert "error" in record
    times = [200.0] * run.NEAR_PHASES
    times[3] = -1.0
    record = run.near_record(0.4589)(near_results(times, [0.4589] * run.NEAR_PHASES), "near")
    assert "error" in record
    # a relock whose Locked was low again at the next standby entry
    record = run.near_record(0.4589)(near_results(times, [0.4589] * run.NEAR_PHASES,
                                                  first=[200.0] * run.NEAR_PHASES), "near")
    assert "error" in record


def test_near_record_counts_its_phases():
    results = near_results([200.0] * (run.NEAR_PHASES - 1), [0.4589] * (run.NEAR_PHASES - 1))
    assert "error" in run.near_record(0.4589)(results, "near")


def test_near_figures_take_the_worst_and_withhold_a_failed_side(capsys):
    near = {"vhigh250": {"times_ns": [163.0, 247.0], "first_ns": [163.0, 247.0], "drops": 0},
            "vhigh500": {"times_ns": [91.0, 237.5], "first_ns": [91.0, 141.5], "drops": 1},
            "vlow250": {"times_ns": [423.0], "first_ns": [423.0], "drops": 0},
            "vlow500": {"error": "near_vlow500: a relock did not lock within its run"}}
    figures = run.near_figures(near)
    assert figures == {"relock_vhigh_ns": 247.0, "relock_vhigh_first_ns": 247.0,
                       "relock_vhigh_drops": 1}
    assert "relock_vlow_ns not printed" in capsys.readouterr().err

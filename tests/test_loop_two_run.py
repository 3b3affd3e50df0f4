# ------------------------------------------------------------------------------
# test_loop_two_run.py: fitted views, count and sign of the loop bench
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import fit  # noqa: E402
import two_run  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = 2.5 * NS


# ------------------------------------------------------------------------------
# Fitted views
# ------------------------------------------------------------------------------

def block_fit():
    """A fit with round numbers: the ring runs at 3 GHz times the square root
    of its current in mA, and every tail table is linear."""
    vctrl = np.linspace(0.0, 0.7, 15)
    pull = np.linspace(-100e-6, 100e-6, 21)
    fitted = {
        "ring": {"log_coefficients": [math.log(3.0), 0.5, 0.0, 0.0],
                 "current_min": 0.1e-3, "current_max": 2e-3},
        "tail": {"reference": 0.4e-3,
                 "bands": [{"gain": 0.5 + 0.1 * band} for band in range(16)],
                 "legs": {0: -0.1e-3, 8: -0.05e-3, 16: 0.0, 24: 0.05e-3, 31: 0.09e-3},
                 "fine_vctrl": vctrl.tolist(),
                 "fine_delta": (0.2e-3 * (vctrl - 0.3325)).tolist(),
                 "prop_pull": pull.tolist(),
                 "prop_delta": (1.6 * pull).tolist(),
                 "ramp_pole_hz": 1e6},
        "ring_run": {"restart": 0.5e-9},
        "divider": {"delay": 70e-12},
    }
    # the diode's voltage falls by 350 ohm times the current drawn
    prop = {"i-sweep": pull, "i(vvtop)": 0.44e-3 + 1.6 * pull, "v(iprop)": 0.32 - 350 * pull}
    return fitted, prop


@pytest.mark.parametrize("band, legs, vctrl, pull", [(4, 16, 0.3325, 0.0), (9, 24, 0.5, 40e-6),
                                                     (2, 8, 0.2, -60e-6)])
def test_view_frequency_matches_the_fit(band, legs, vctrl, pull):
    fitted, prop = block_fit()
    parameters = two_run.view_parameters(fitted, prop)
    view = two_run.view_frequency(parameters, band, legs, vctrl, 0.32 - 350 * pull)
    assert view == pytest.approx(fit.frequency_at(fitted, band, legs, vctrl, pull), rel=1e-6)


def test_view_frequency_known_answer():
    fitted, prop = block_fit()
    parameters = two_run.view_parameters(fitted, prop)
    # band 5 has gain 1.0, so 0.4 mA gives 3 GHz times the root of 0.4
    assert two_run.view_frequency(parameters, 5, 16, 0.3325, 0.32) == pytest.approx(
        3e9 * math.sqrt(0.4), rel=1e-6)
    # drawing 50 uA from iprop adds 80 uA to the tail
    assert two_run.view_frequency(parameters, 5, 16, 0.3325, 0.32 - 350 * 50e-6) == pytest.approx(
        3e9 * math.sqrt(0.48), rel=1e-6)


def test_view_scalars_and_text():
    fitted, prop = block_fit()
    parameters = two_run.view_parameters(fitted, prop)
    assert parameters["reference"] == pytest.approx(0.4)
    assert parameters["start_late"] == pytest.approx(0.5 + two_run.START_WIDTH_NS)
    assert parameters["start_early"] == 0.0
    assert parameters["ramp_tau"] == pytest.approx(1 / (2 * math.pi * 1e6))
    assert parameters["diode"][0][0] < parameters["diode"][-1][0]
    assert parameters["diode"][0][1] == pytest.approx(100e-6)
    text = two_run.views_text(parameters, "tt")
    for name in ("ring_band_gain", "ring_leg_delta", "ring_fine_delta", "ring_prop_delta",
                 "ring_diode"):
        assert text.count(f".func {name}(x)") == 1
    assert ".param divider_delay" in text and "7e-11" in text


def test_negative_restart_runs_the_ring_early():
    fitted, prop = block_fit()
    fitted["ring_run"]["restart"] = -0.3e-9
    parameters = two_run.view_parameters(fitted, prop)
    assert parameters["start_early"] == pytest.approx(0.3)
    assert parameters["start_late"] == pytest.approx(two_run.START_WIDTH_NS)


def test_iprop_sweep_that_rises_fails():
    fitted, prop = block_fit()
    prop["v(iprop)"] = 0.32 + 350 * prop["i-sweep"]
    with pytest.raises(two_run.TwoRunError):
        two_run.view_parameters(fitted, prop)


def test_core_gets_the_divider_view():
    text = (ROOT / "spice" / "pll_core.sp").read_text()
    core = two_run.core_text(text)
    assert core.count("divider_fitted") == 1
    assert not any(line.split()[-1:] == ["div2_static"] for line in core.splitlines())
    assert not any(line.startswith("Ndivinv") for line in core.splitlines())
    assert "xpfd" in core and "xcmphigh" in core


def test_core_without_its_divider_fails():
    text = (ROOT / "spice" / "pll_core.sp").read_text()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("xdiv8"))
    with pytest.raises(two_run.TwoRunError):
        two_run.core_text(broken)


# ------------------------------------------------------------------------------
# Harness of the ten-cycle run
# ------------------------------------------------------------------------------

def test_cycles_harness_moves_the_first_edge_and_steps_the_phase():
    text = (ROOT / "bench" / "loop" / "harness.sp").read_text()
    harness = two_run.cycles_harness(text, 12.5, 400e6)
    assert ".ic v(vctrl)" not in harness
    assert "out_en_ctrl" not in harness and "gate_open" not in harness
    # first edge moved by 12.5 ps, the edges from the fourteenth on 100 ps early
    assert "212.500p 0 232.500p {vdd} 1450.000p" in harness
    assert "2700.000p 0 2720.000p {vdd}" in harness
    assert "32700.000p 0 32720.000p {vdd}" in harness
    assert "35100.000p 0 35120.000p {vdd}" in harness
    assert ".param tstop   = 126.35n" in harness


def test_reference_edges_step_once():
    edges, period = two_run.reference_edges(-8.0, 400e6)
    assert period == pytest.approx(2500.0)
    steps = np.diff(edges)
    assert edges[0] == pytest.approx(192.0)
    assert steps[0] == pytest.approx(2508.0)
    assert steps[two_run.STEP_EDGE - 1] == pytest.approx(2500.0 - two_run.STEP_PS)
    assert np.delete(steps, [0, two_run.STEP_EDGE - 1]) == pytest.approx(2500.0)
    with pytest.raises(two_run.TwoRunError, match="outside"):
        two_run.reference_edges(-150.0, 400e6)


def test_whole_harness_steps_the_reference_at_edge_240():
    text = (ROOT / "bench" / "loop" / "harness.sp").read_text()
    harness = two_run.whole_harness(text, 400e6)
    assert "pulse(0 {vdd} 200p" not in harness
    assert " v(vctrl) v(iprop) v(pump_en) " in harness
    # edge 239 on the grid, edge 240 100 ps early, the run 36.5 cycles longer
    assert "597700.000p 0 597720.000p {vdd}" in harness
    assert "600100.000p 0 600120.000p {vdd} 601350.000p {vdd}" in harness
    assert ".param tstop   = 691.35n" in harness
    short = two_run.whole_harness(text, 400e6, step_edge=48, stop_ns=150.0)
    assert "120100.000p 0 120120.000p {vdd}" in short
    assert ".param tstop   = 150n" in short


def test_cycles_harness_without_its_reference_fails():
    text = (ROOT / "bench" / "loop" / "harness.sp").read_text()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("vrefsrc"))
    with pytest.raises(two_run.TwoRunError):
        two_run.cycles_harness(broken, 0.0, 400e6)


def test_locked_vctrl_known_answer():
    fitted, prop = block_fit()
    parameters = two_run.view_parameters(fitted, prop)
    # band 5, 16 legs, no pull: 2 GHz needs (2/3)^2 mA, so the fine path
    # adds 44.4 uA at 0.2 mA/V above 0.3325 V
    target = 2.0e9
    current = (target / 3e9) ** 2 * 1e-3
    expected = 0.3325 + (current - 0.4e-3) / 0.2e-3
    vctrl = two_run.locked_vctrl(parameters, 5, 16, 0.32, target)
    assert vctrl == pytest.approx(expected, abs=1e-6)
    with pytest.raises(two_run.TwoRunError):
        two_run.locked_vctrl(parameters, 5, 16, 0.32, 6e9)


# ------------------------------------------------------------------------------
# Count
# ------------------------------------------------------------------------------

def locked_edges(cycles=12, offset=20 * PS):
    reference = 0.2 * NS + PERIOD * np.arange(cycles + 1)
    feedback = reference[1:] + offset
    taps = reference[0] + PERIOD / 16 + (PERIOD / 8) * np.arange(8 * (cycles + 2))
    return reference, feedback, taps


def test_locked_loop_counts_right():
    reference, feedback, taps = locked_edges()
    assert two_run.count_errors(reference, feedback, taps) == 0


def test_missing_tap_and_missing_feedback_edge_count():
    reference, feedback, taps = locked_edges()
    assert two_run.count_errors(reference, feedback, np.delete(taps, 30)) == 1
    assert two_run.count_errors(reference, np.delete(feedback, 4), taps) >= 1


def test_divide_by_seven_counts_wrong():
    reference, feedback, taps = locked_edges()
    feedback = taps[6::7][:12] + 20 * PS
    assert two_run.count_errors(reference, feedback, taps) >= 5


def test_short_record_fails():
    reference, feedback, taps = locked_edges(cycles=6)
    with pytest.raises(ValueError):
        two_run.count_errors(reference, feedback, taps)


# ------------------------------------------------------------------------------
# Sign
# ------------------------------------------------------------------------------

def correction(first_ps, vctrl_slope, charge_sign, slope=-350.0, decay=8.0):
    """Waveforms of a run whose first error is first_ps and decays over decay
    cycles, whose vctrl moves by vctrl_slope (V/s), and whose iprop dips
    (charge_sign +1, current drawn out) or rises during a 50 ps pulse at
    each reference edge, on a slow drift that must not count. pump_en rises
    at 1 ns."""
    reference = 0.2 * NS + PERIOD * np.arange(13)
    errors = first_ps * PS * np.exp(-np.arange(12) / decay)
    feedback = reference[1:] + errors
    time = np.arange(0.0, 32 * NS, 1 * PS)
    vctrl = 0.4 + vctrl_slope * time
    iprop = 0.32 - 2e-3 * time / (32 * NS)
    for edge in reference[1:]:
        iprop[(time >= edge) & (time < edge + 50 * PS)] += slope * charge_sign * 40e-6
    pump_en = np.where(time > 1 * NS, 0.7, 0.0)
    return time, vctrl, iprop, pump_en, reference, feedback


def test_late_feedback_corrected_upwards_has_no_sign_error():
    signs = two_run.correction_signs(*correction(30.0, 1e5, +1), -350.0, 0.7)
    assert signs["sign_errors"] == 0
    assert signs["first_error"] == pytest.approx(30 * PS * np.exp(-1 / 8))
    assert signs["cycles"] == 10
    assert signs["prop_charge"] == pytest.approx(10 * 40e-6 * 50 * PS, rel=0.05)
    assert signs["vctrl_change"] == pytest.approx(1e5 * 10 * PERIOD, rel=1e-3)


def test_early_feedback_corrected_downwards_has_no_sign_error():
    signs = two_run.correction_signs(*correction(-30.0, -1e5, -1), -350.0, 0.7)
    assert signs["sign_errors"] == 0
    assert signs["prop_charge"] == pytest.approx(-10 * 40e-6 * 50 * PS, rel=0.05)


def test_swapped_pumps_give_sign_errors():
    assert two_run.correction_signs(*correction(30.0, -1e5, -1), -350.0, 0.7)["sign_errors"] == 2
    assert two_run.correction_signs(*correction(-30.0, 1e5, +1), -350.0, 0.7)["sign_errors"] == 2
    assert two_run.correction_signs(*correction(30.0, 1e5, -1), -350.0, 0.7)["sign_errors"] == 1


def test_window_ends_where_the_error_changes_sign():
    time, vctrl, iprop, pump_en, reference, feedback = correction(30.0, 1e5, +1)
    feedback[6:] = reference[7:] - 10 * PS
    signs = two_run.correction_signs(time, vctrl, iprop, pump_en, reference, feedback, -350.0, 0.7)
    assert signs["cycles"] == 5
    assert signs["prop_charge"] == pytest.approx(5 * 40e-6 * 50 * PS, rel=0.05)


def test_pumps_that_start_late_move_the_window():
    time, vctrl, iprop, pump_en, reference, feedback = correction(30.0, 1e5, +1, decay=100.0)
    pump_en = np.where(time > 6 * NS, 0.7, 0.0)
    signs = two_run.correction_signs(time, vctrl, iprop, pump_en, reference, feedback, -350.0, 0.7)
    assert signs["cycles"] == 8


def test_too_small_a_first_error_a_rising_diode_or_no_pumps_fails():
    with pytest.raises(ValueError):
        two_run.correction_signs(*correction(2.0, 1e5, +1), -350.0, 0.7)
    with pytest.raises(ValueError):
        two_run.correction_signs(*correction(30.0, 1e5, +1), 350.0, 0.7)
    time, vctrl, iprop, pump_en, reference, feedback = correction(30.0, 1e5, +1)
    with pytest.raises(ValueError):
        two_run.correction_signs(time, vctrl, iprop, 0 * pump_en, reference, feedback, -350.0, 0.7)


def test_fast_and_typical_corners_get_shorter_steps():
    text = (ROOT / "bench" / "loop" / "harness.sp").read_text()
    assert ".tran {tstep} {tstop} 0 3p uic" in two_run.limit_step(text, "ff")
    assert ".tran {tstep} {tstop} 0 5p uic" in two_run.limit_step(text, "tt")
    assert two_run.limit_step(text, "ss") == text
    broken = text.replace(".tran {tstep} {tstop} 0 {tstep} uic", ".tran 6p 300n uic")
    with pytest.raises(two_run.TwoRunError):
        two_run.limit_step(broken, "ff")


def test_first_edge_shift_out_of_range_fails():
    text = (ROOT / "bench" / "loop" / "harness.sp").read_text()
    assert "{200p+tref}" in two_run.shift_first_edge(text, -50.0)
    with pytest.raises(two_run.TwoRunError):
        two_run.shift_first_edge(text, -150.0)
    with pytest.raises(two_run.TwoRunError):
        two_run.shift_first_edge(text, 1500.0)


# ------------------------------------------------------------------------------
# Steady state of the closed loop from two short runs
# ------------------------------------------------------------------------------

def linear_loop(start_error, vctrl, drift, pull, gain, rate, balance, cycles=7):
    errors, levels = [start_error], [vctrl]
    for _ in range(cycles - 1):
        error, level = errors[-1], levels[-1]
        errors.append(error + drift - pull * error + gain * (level - vctrl))
        levels.append(level + rate * (error - balance))
    return np.array(errors), np.array(levels)


def test_closed_loop_fit_known_answer():
    # ring slow by 5 ps a cycle at zero error, pulled back by a tenth of the
    # error a cycle, integral pump balanced at -3 ps
    gain = -0.151e-9
    runs = [linear_loop(40e-12, 0.36, 5e-12, 0.1, gain, 1.7e7, -3e-12),
            linear_loop(-25e-12, 0.36, 5e-12, 0.1, gain, 1.7e7, -3e-12)]
    fit = two_run.closed_loop_fit(runs, 0.36, gain)
    assert fit["balance"] == pytest.approx(-3e-12, abs=1e-14)
    assert fit["pull"] == pytest.approx(0.1, rel=1e-6)
    # steady at the balance: 5 ps - 0.1 x (-3 ps) + gain x (v - 0.36) = 0
    assert fit["vctrl"] == pytest.approx(0.36 + 5.3e-12 / 0.151e-9, rel=1e-6)


def test_closed_loop_fit_of_a_fast_ring_lowers_vctrl():
    gain = -0.151e-9
    runs = [linear_loop(30e-12, 0.40, -4e-12, 0.1, gain, 1.7e7, 2e-12),
            linear_loop(-30e-12, 0.40, -4e-12, 0.1, gain, 1.7e7, 2e-12)]
    assert two_run.closed_loop_fit(runs, 0.40, gain)["vctrl"] < 0.40


def test_closed_loop_fit_without_spread_or_with_a_wrong_pull_fails():
    gain = -0.151e-9
    flat = linear_loop(10e-12, 0.36, 0.0, 0.1, gain, 1.7e7, 10e-12)
    with pytest.raises(ValueError, match="spread"):
        two_run.closed_loop_fit([flat, flat], 0.36, gain)
    pushed = [linear_loop(40e-12, 0.36, 5e-12, -0.1, gain, 1.7e7, -3e-12),
              linear_loop(-25e-12, 0.36, 5e-12, -0.1, gain, 1.7e7, -3e-12)]
    with pytest.raises(ValueError, match="positive"):
        two_run.closed_loop_fit(pushed, 0.36, gain)

# ------------------------------------------------------------------------------
# test_ramp.py: leg ramp shape and loop phase error
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "ramp"))

import ramp_response as response  # noqa: E402

US = 1e-6
NS = 1e-9


def gains(natural_hz, damping):
    """K_I and K_P that give a natural frequency and damping with N = 8."""
    omega = 2 * math.pi * natural_hz
    integral = omega ** 2 * response.DIVIDE
    return integral, damping * 2 * math.sqrt(response.DIVIDE * integral)


def test_gains_round_trip():
    integral, kick = gains(3e6, 1.05)
    natural, damping = response.natural(integral, kick)
    assert natural == pytest.approx(3e6)
    assert damping == pytest.approx(1.05)


def test_loop_gains_known_answer():
    integral, kick = response.loop_gains(130e6, 40e-6, 2e-12, 320e6)
    assert integral == pytest.approx(2.6e15)
    assert kick == 320e6
    with pytest.raises(response.ResponseError):
        response.loop_gains(-130e6, 40e-6, 2e-12, 320e6)


def test_steady_ramp_gives_its_known_error():
    # a frequency ramp R leaves R * N / K_I output cycles once settled
    integral, kick = gains(3e6, 1.0)
    time = np.linspace(0, 2 * US, 2001)
    rate = 25e6 / US
    _, phase = response.phase_error(time, rate * time, integral, kick)
    expected = rate * response.DIVIDE / integral
    assert phase[-1] == pytest.approx(expected, rel=0.01)
    _, falling = response.phase_error(time, -rate * time, integral, kick)
    assert falling[-1] == pytest.approx(-expected, rel=0.01)


def test_frequency_step_matches_the_second_order_answer():
    # theta = df / omega_d * exp(-zeta omega t) sin(omega_d t) for zeta < 1
    natural_hz, damping, step = 3e6, 0.5, 25e6
    integral, kick = gains(natural_hz, damping)
    time = np.array([0.0, 0.05 * NS, 2 * US])
    _, phase = response.phase_error(time, np.array([0.0, step, step]), integral, kick,
                                    step=0.05 * NS)
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - damping ** 2)
    peak_time = math.atan(math.sqrt(1 - damping ** 2) / damping) / damped
    expected = step / damped * math.exp(-damping * omega * peak_time) * math.sin(damped * peak_time)
    _, largest = response.largest(phase)
    assert largest == pytest.approx(expected, rel=0.01)


def test_slower_ramp_gives_a_smaller_error():
    integral, kick = gains(3e6, 1.0)
    time = np.linspace(0, 5 * US, 5001)
    fast = 25e6 * (1 - np.exp(-time / (0.5 * US)))
    slow = 25e6 * (1 - np.exp(-time / (1.0 * US)))
    _, fast_phase = response.phase_error(time, fast, integral, kick)
    _, slow_phase = response.phase_error(time, slow, integral, kick)
    fast_ui = response.largest(fast_phase)[1]
    slow_ui = response.largest(slow_phase)[1]
    # twice the rate, a little less than twice the error, since the loop
    # follows part of the faster ramp's decay
    assert 1.6 * slow_ui < fast_ui < 2 * slow_ui


def test_largest_in_both_orders_and_signs():
    assert response.largest([0.01, -0.03, 0.02]) == (1, 0.03)
    assert response.largest([0.02, 0.03, -0.01]) == (1, 0.03)
    assert response.largest([-0.01, 0.0, 0.04]) == (2, 0.04)


def test_garbled_inputs_fail():
    with pytest.raises(response.ResponseError):
        response.phase_error([0.0, 1 * NS, 1 * NS], [0.0, 1.0, 1.0], 1e15, 3e8)
    with pytest.raises(response.ResponseError):
        response.phase_error([0.0, 1 * NS], [0.0, math.nan], 1e15, 3e8)
    with pytest.raises(response.ResponseError):
        response.largest([])
    with pytest.raises(response.ResponseError):
        response.ramp_shape(np.array([0.0, 1.0]), np.array([1e-6, 1e-6]), 0.0, 1e-6, 1e-6)


def test_ramp_shape_and_its_rise():
    time = np.linspace(0, 10 * US, 100001)
    current = 200e-6 + np.where(time >= 1 * US, 4e-6 * (1 - np.exp(-(time - 1 * US) / US)), 0.0)
    since, share = response.ramp_shape(time, current, 1 * US, 200e-6, 204e-6)
    rise = response.crossing_time(since, share, 0.9) - response.crossing_time(since, share, 0.1)
    assert rise == pytest.approx(math.log(9) * US, rel=1e-3)
    with pytest.raises(response.ResponseError):
        response.crossing_time(since, share, 1.5)

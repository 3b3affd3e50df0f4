# ------------------------------------------------------------------------------
# loop.py: linear loop response, bandwidth and step comparison
# ------------------------------------------------------------------------------

import math

import numpy as np


class LoopError(ValueError):
    pass


def coefficients(kick, ki, divide):
    """a and b of 1 + G(s) = (s^2 + a s + b) / s^2 for
    G(s) = (1/N) (K_P/s + K_I/s^2), K_P in Hz and K_I in Hz/s."""
    if divide <= 0 or kick < 0 or ki < 0 or kick == 0 and ki == 0:
        raise LoopError(f"no loop with K_P {kick}, K_I {ki}, N {divide}")
    return kick / divide, ki / divide


def closed_loop(frequency, kick, ki, divide):
    """|H(j 2 pi f)| of H = G / (1 + G)."""
    a, b = coefficients(kick, ki, divide)
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return np.abs((a * s + b) / (s * s + a * s + b))


def bandwidth_and_peaking(kick, ki, divide, low=1e3, high=1e10, points=4000):
    """-3 dB frequency (Hz) and peaking (dB) of the closed loop."""
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    magnitude = closed_loop(frequency, kick, ki, divide)
    peaking = float(20 * np.log10(np.max(magnitude)))
    below = np.where(magnitude < 1 / math.sqrt(2))[0]
    below = below[frequency[below] > frequency[np.argmax(magnitude)]]
    if not len(below):
        raise LoopError("closed loop does not fall 3 dB within the sweep")
    k = below[0]
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = magnitude[k - 1], magnitude[k]
    target = 1 / math.sqrt(2)
    return float(math.exp(x0 + (target - y0) / (y1 - y0) * (x1 - x0))), max(peaking, 0.0)


def crossover(kick, ki, divide):
    """Frequency (Hz) at which |G| is 1."""
    a, b = coefficients(kick, ki, divide)
    # |a s + b|^2 = |s|^4 with w = |s|: w^4 - a^2 w^2 - b^2 = 0
    w2 = 0.5 * (a * a + math.sqrt(a ** 4 + 4 * b * b))
    return math.sqrt(w2) / (2 * math.pi)


def step_error(time, kick, ki, divide):
    """Phase error after a unit reference phase step, E(s) = s/(s^2 + a s + b)."""
    a, b = coefficients(kick, ki, divide)
    time = np.asarray(time, dtype=float)
    roots = np.roots([1.0, a, b])
    if abs(roots[0] - roots[1]) < 1e-9 * abs(roots[0]):
        r = roots[0].real
        return np.exp(r * time) * (1 + r * time)
    r1, r2 = roots
    # residues of s / ((s - r1)(s - r2))
    value = (r1 * np.exp(r1 * time) - r2 * np.exp(r2 * time)) / (r1 - r2)
    return np.real(value)


def edge_errors(reference, feedback):
    """Feedback minus reference for each reference edge, against the
    feedback edge nearest to it."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if len(reference) < 3 or len(feedback) < 3:
        raise LoopError("too few edges")
    index = np.clip(np.searchsorted(feedback, reference), 1, len(feedback) - 1)
    before, after = feedback[index - 1], feedback[index]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    return nearest - reference


def step_mismatch(reference, feedback, step, kick, ki, divide, first):
    """Largest difference, in percent of the step, between the phase error
    after a reference phase step and that of the linear loop.

    reference and feedback are edge times (s), first is the index of the
    first reference edge moved later by step (s). The error (feedback minus
    reference) then steps by -step and decays as the loop answers."""
    reference = np.asarray(reference, dtype=float)
    if step == 0 or first < 2 or first > len(reference) - 3:
        raise LoopError("step record too short or step of zero")
    errors = edge_errors(reference, feedback)
    baseline = float(np.mean(errors[max(0, first - 10):first]))
    measured = errors[first:] - baseline
    time = reference[first:] - reference[first]
    predicted = -step * step_error(time, kick, ki, divide)
    return float(100 * np.max(np.abs(measured - predicted)) / abs(step))

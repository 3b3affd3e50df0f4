# ------------------------------------------------------------------------------
# loop.py: loop shaping, noise combination and jitter integration
# ------------------------------------------------------------------------------

import math

import numpy as np


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value}")
    return value


# ------------------------------------------------------------------------------
# Loop transfer functions
# ------------------------------------------------------------------------------

def open_loop(f, kp, ki, n):
    """G, its proportional part and its integral part at offsets f (Hz)."""
    kp, ki, n = _positive("K_P", kp), _positive("K_I", ki), _positive("N", n)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    proportional = kp / (n * s)
    integral = ki / (n * s ** 2)
    return proportional + integral, proportional, integral


def shaping(f, kp, ki, n):
    """|H|^2, |1-H|^2 and the squared gains from each pump's own path."""
    gain, proportional, integral = open_loop(f, kp, ki, n)
    return {
        "input": np.abs(gain / (1 + gain)) ** 2,
        "oscillator": np.abs(1 / (1 + gain)) ** 2,
        "proportional": np.abs(proportional / (1 + gain)) ** 2,
        "integral": np.abs(integral / (1 + gain)) ** 2,
        "output": np.ones_like(np.asarray(f, dtype=float)),
    }


def loop_figures(kp, ki, n):
    """Natural frequency (Hz), damping and -3 dB bandwidth (Hz)."""
    kp, ki, n = _positive("K_P", kp), _positive("K_I", ki), _positive("N", n)
    natural = math.sqrt(ki / n) / (2 * math.pi)
    damping = kp / (2 * math.sqrt(n * ki))
    f = np.logspace(4, 10, 6001)
    response = shaping(f, kp, ki, n)["input"]
    above = np.where(response >= 0.5)[0]
    return natural, damping, float(f[above[-1]])


# ------------------------------------------------------------------------------
# Timing noise
# ------------------------------------------------------------------------------

def cyclostationary(gain, flicker, white, f):
    """Timing-rate PSD (1/Hz) of one device whose noise is modulated over the cycle.

    gain is the timing sensitivity (s/C) that the device's current sees at
    each bias point, flicker the flicker coefficient (A^2, S = K/f) and white
    the white PSD (A^2/Hz) at the same points. Flicker passes through the
    mean of the sensitivity-weighted amplitude, white through the mean square.
    """
    gain = np.asarray(gain, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    white = np.asarray(white, dtype=float)
    if gain.shape != flicker.shape or gain.shape != white.shape or gain.size == 0:
        raise ValueError("sensitivity and noise need one value per bias point")
    if np.any(flicker < 0) or np.any(white < 0):
        raise ValueError("a noise density is negative")
    low = np.mean(gain * np.sqrt(flicker)) ** 2
    return low / np.asarray(f, dtype=float) + np.mean(gain ** 2 * white)


def stationary(sensitivity, density, white):
    """Timing-rate PSD of a steady noise current through a sensitivity over the cycle.

    density is the current's PSD (A^2/Hz) at the offsets, white its PSD near
    the harmonics of the oscillator, which the sensitivity's ripple folds down.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    mean = np.mean(sensitivity)
    square = np.mean(sensitivity ** 2)
    return mean ** 2 * np.asarray(density, dtype=float) + (square - mean ** 2) * white


def gated(density, white, duty):
    """Low-frequency PSD of a noise current that flows for a share duty of each cycle."""
    if not 0 < duty <= 1:
        raise ValueError(f"duty must be in (0, 1], got {duty}")
    return duty ** 2 * np.asarray(density, dtype=float) + (duty - duty ** 2) * white


def free_running_timing(rate_psd, f):
    """Timing PSD (s^2/Hz) of an oscillator from its timing-rate PSD."""
    return np.asarray(rate_psd, dtype=float) / (2 * np.pi * np.asarray(f, dtype=float)) ** 2


def edge_timing(sigma, rate, flicker_timing, f):
    """Timing PSD of edges with white jitter sigma at a rate, plus flicker (s^2, S = A/f)."""
    if sigma < 0 or rate <= 0:
        raise ValueError("edge jitter needs sigma >= 0 and a positive rate")
    f = np.asarray(f, dtype=float)
    return 2 * sigma ** 2 / rate + flicker_timing / f


def phase_noise(timing_psd, fout):
    """Single-sideband phase noise L(f) (1/Hz) from a timing PSD."""
    return (2 * np.pi * fout) ** 2 * np.asarray(timing_psd, dtype=float) / 2


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def integrate(f, density, low, high):
    """Integral of a density over [low, high], exact for a power law between points."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.size < 2 or f.size != density.size:
        raise ValueError("frequency and density must be equal columns of 2 or more")
    if np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError("density must be positive and finite")
    if low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9) or low >= high:
        raise ValueError("band outside the tabulated frequencies")
    grid = np.unique(np.concatenate([[low, high], f[(f > low) & (f < high)]]))
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(density)))
    total = 0.0
    for f1, f2, d1, d2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(d2 / d1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += d1 * f1 * math.log(f2 / f1)
        else:
            total += d1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter(f, ssb, fout, low, high):
    """rms jitter (s) from L(f) integrated over a band, both sidebands."""
    fout = _positive("output frequency", fout)
    return math.sqrt(2 * integrate(f, ssb, low, high)) / (2 * math.pi * fout)

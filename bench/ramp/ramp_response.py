# ------------------------------------------------------------------------------
# ramp_response.py: leg ramp shape and the loop's phase error
# ------------------------------------------------------------------------------

import numpy as np

DIVIDE = 8


class ResponseError(RuntimeError):
    pass


def window_mean(time, value, start, end):
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise ResponseError(f"fewer than two points from {start*1e9:.1f} to {end*1e9:.1f} ns")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def ramp_shape(time, current, start, before, after):
    """Share of the leg's current reached at each time from start on.

    before and after are the settled currents with the leg off and on."""
    if not np.all(np.isfinite(current)):
        raise ResponseError("current that is not finite")
    step = after - before
    if abs(step) < 1e-12:
        raise ResponseError("the leg does not change the current")
    inside = time >= start
    return time[inside] - start, (current[inside] - before) / step


def crossing_time(time, share, level):
    above = np.nonzero(share >= level)[0]
    if not above.size:
        raise ResponseError(f"the ramp never reaches {level:.0%}")
    index = above[0]
    if index == 0:
        return float(time[0])
    fraction = (level - share[index - 1]) / (share[index] - share[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def loop_gains(fine_gain, integral_current, capacitance, kick):
    """K_I (Hz/s per reference cycle of error) and K_P (Hz per cycle)."""
    if min(fine_gain, integral_current, capacitance, kick) <= 0:
        raise ResponseError("loop gains must be positive")
    return fine_gain * integral_current / capacitance, kick


def natural(integral_gain, kick):
    """Natural frequency (Hz) and damping of the loop."""
    omega = np.sqrt(integral_gain / DIVIDE)
    return omega / (2 * np.pi), kick / (2 * np.sqrt(DIVIDE * integral_gain))


def phase_error(time, offset, integral_gain, kick, step=0.1e-9):
    """Output phase error (output cycles) of the closed loop when the
    oscillator's free-running frequency moves by offset(time) (Hz).

    The detector and pumps are taken as their averages over a reference
    cycle: the error is -phase/DIVIDE reference cycles, the integral path
    ramps the frequency at integral_gain times it and the proportional
    path adds kick times it."""
    time = np.asarray(time, dtype=float)
    offset = np.asarray(offset, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ResponseError("times must rise")
    if not np.all(np.isfinite(offset)):
        raise ResponseError("frequency offset that is not finite")
    grid = np.arange(time[0], time[-1], step)
    drive = np.interp(grid, time, offset)
    middle = np.interp(grid + step / 2, time, offset)
    a = kick / DIVIDE
    b = integral_gain / DIVIDE

    def slope(phase, integral, disturbance):
        return integral - a * phase + disturbance, -b * phase

    phase, integral = 0.0, 0.0
    result = np.empty(grid.size)
    for index in range(grid.size):
        result[index] = phase
        now = drive[index]
        half = middle[index]
        later = drive[index + 1] if index + 1 < grid.size else now
        k1 = slope(phase, integral, now)
        k2 = slope(phase + step / 2 * k1[0], integral + step / 2 * k1[1], half)
        k3 = slope(phase + step / 2 * k2[0], integral + step / 2 * k2[1], half)
        k4 = slope(phase + step * k3[0], integral + step * k3[1], later)
        phase += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        integral += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
    return grid, result


def largest(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ResponseError("no finite phase error")
    index = int(np.argmax(np.abs(values)))
    return index, float(abs(values[index]))

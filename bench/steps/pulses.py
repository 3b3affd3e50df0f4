# ------------------------------------------------------------------------------
# pulses.py: clock edges, narrowest pulse and restart time
# ------------------------------------------------------------------------------

import math

import numpy as np


class MeasurementError(RuntimeError):
    pass


LOW_SHARE  = 0.1
MID_SHARE  = 0.5
HIGH_SHARE = 0.9


def _check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value differ in shape")
    if len(time) < 3:
        raise MeasurementError(f"{len(time)} samples, at least 3 needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("samples that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise at every sample")
    return time, value


def clock_edges(time, value, vdd):
    """Full-swing edges of a clock, as (times, directions, partial count).

    An edge is taken where the signal crosses half the supply, and counts
    only once the signal has gone on through the far tenth of the supply.
    A swing that leaves one tenth and comes back without reaching the other
    is a partial pulse. Samples before the signal first sits in either tenth
    are skipped."""
    time, value = _check_waveform(time, value)
    if not vdd > 0:
        raise MeasurementError("supply must be positive")
    share = value / vdd
    low, mid, high = LOW_SHARE, MID_SHARE, HIGH_SHARE

    start = np.where((share <= low) | (share >= high))[0]
    if not len(start):
        raise MeasurementError("the signal never reaches either rail")
    index = start[0]
    level = 1 if share[index] >= high else 0
    away = False
    crossing = None
    times, directions = [], []
    partial = 0

    for i in range(index + 1, len(share)):
        before, now = share[i - 1], share[i]
        if level == 0:
            if now > low:
                away = True
            if before < mid <= now:
                crossing = time[i - 1] + (mid - before) / (now - before) * (time[i] - time[i - 1])
            if now >= high:
                times.append(crossing)
                directions.append(1)
                level, away, crossing = 1, False, None
            elif now <= low and away:
                partial += 1
                away, crossing = False, None
        else:
            if now < high:
                away = True
            if before > mid >= now:
                crossing = time[i - 1] + (before - mid) / (before - now) * (time[i] - time[i - 1])
            if now <= low:
                times.append(crossing)
                directions.append(-1)
                level, away, crossing = 0, False, None
            elif now >= high and away:
                partial += 1
                away, crossing = False, None

    return np.array(times, dtype=float), np.array(directions, dtype=int), partial


def narrowest_pulse(times, directions, start, stop, gap_periods=3.0):
    """Narrowest high or low pulse as a share of the mean of the two periods
    around it, in percent, with the time and direction of its first edge.

    A pulse from edge j to edge j+1 is judged against the periods from edge
    j-1 to j+1 and from edge j to j+2. A low span longer than gap_periods
    times the median period is the gated output, not a pulse, and a pulse
    next to it is judged against its other period alone. So is a pulse next
    to the start or stop of the run when the output sat low for that long
    there. A high span that long means the output stuck high."""
    times = np.asarray(times, dtype=float)
    directions = np.asarray(directions, dtype=int)
    if times.ndim != 1 or times.shape != directions.shape:
        raise MeasurementError("edge times and directions differ in shape")
    if not np.all(np.isfinite(times)):
        raise MeasurementError("edge times that are not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("edge times do not rise")
    if np.any(np.abs(directions) != 1) or np.any(directions[1:] == directions[:-1]):
        raise MeasurementError("edges do not alternate")
    if len(times) < 4:
        raise MeasurementError(f"{len(times)} edges, at least 4 needed")
    if not (start <= times[0] and times[-1] <= stop):
        raise MeasurementError("edges outside the run")

    periods = times[2:] - times[:-2]
    median = float(np.median(periods))
    widths = np.diff(times)
    limit = gap_periods * median

    gap = np.zeros(len(widths), dtype=bool)
    for j, width in enumerate(widths):
        if width > limit:
            if directions[j] == 1:
                raise MeasurementError(f"output held high for {width*1e9:.3f} ns at {times[j]*1e9:.3f} ns")
            gap[j] = True
    gated_before = directions[0] == 1 and times[0] - start > limit
    gated_after = directions[-1] == -1 and stop - times[-1] > limit

    best, best_time, best_direction = math.inf, None, None
    last = len(widths) - 1
    for j in range(len(widths)):
        if gap[j]:
            continue
        if j >= 1 and not gap[j - 1]:
            left = times[j + 1] - times[j - 1]
        elif (j >= 1 and gap[j - 1]) or gated_before:
            left = None
        else:
            continue
        if j < last and not gap[j + 1]:
            right = times[j + 2] - times[j]
        elif (j < last and gap[j + 1]) or gated_after:
            right = None
        else:
            continue

        # a lone pulse between two gated spans has no period at all
        known = [period for period in (left, right) if period is not None]
        share = 100.0 * widths[j] / (sum(known) / len(known)) if known else 0.0
        if share < best:
            best, best_time, best_direction = share, times[j], int(directions[j])

    if best_time is None:
        raise MeasurementError("no pulse with a period on each side")
    return best, best_time, best_direction


def worst(candidates):
    """The lowest of several results, each a number or a tuple led by one."""
    candidates = list(candidates)
    if not candidates:
        raise MeasurementError("nothing to choose from")
    return min(candidates, key=lambda candidate: candidate[0] if isinstance(candidate, tuple) else candidate)


def restart_time(times, directions, enable_time, limit_time, tolerance=0.02, settled_periods=4,
                 least_periods=6):
    """Time from the enable edge to the first rising edge from which every
    period lies within tolerance of the settled period, the median of the
    last settled_periods periods before limit_time. The ring must have run
    for least_periods periods from that edge."""
    times = np.asarray(times, dtype=float)
    directions = np.asarray(directions, dtype=int)
    if times.shape != directions.shape or not np.all(np.isfinite(times)):
        raise MeasurementError("garbled edges")
    if not limit_time > enable_time:
        raise MeasurementError("the window ends before the enable edge")
    rises = times[(directions == 1) & (times > enable_time) & (times <= limit_time)]
    if len(rises) < least_periods + 1:
        raise MeasurementError(f"{len(rises)} rising edges after enable: the ring did not oscillate")
    periods = np.diff(rises)
    settled = float(np.median(periods[-settled_periods:]))
    if np.any(np.abs(periods[-settled_periods:] / settled - 1) > tolerance):
        raise MeasurementError("the ring had not settled by the end of the window")
    inside = np.abs(periods / settled - 1) <= tolerance
    first = len(periods)
    while first > 0 and inside[first - 1]:
        first -= 1
    if len(periods) - first < least_periods:
        raise MeasurementError("the ring ran settled for too few periods")
    return float(rises[first] - enable_time), 1.0 / settled

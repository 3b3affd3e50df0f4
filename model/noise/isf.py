# ------------------------------------------------------------------------------
# isf.py: impulse sensitivity from charge kicks in one transient
# ------------------------------------------------------------------------------

import numpy as np

GOLDEN = 0.6180339887498949


def crossings(time, signal, rising=True):
    """Interpolated zero crossings of a signal, in one direction."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 3 or time.size != signal.size:
        raise ValueError("waveform too short or columns unequal")
    if rising:
        index = np.where((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.where((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    step = signal[index + 1] - signal[index]
    return time[index] - signal[index] * (time[index + 1] - time[index]) / step


def schedule(nodes, start, period, spacing, fold):
    """Kick times: one node after another, each at a new phase of a new cycle.

    nodes lists the kicked node of every kick, and spacing gives the least
    time from a kick on that node to the next one, in periods. Phases follow
    the golden-ratio sequence, so they stay spread when the real period
    differs from the estimate. fold maps a node to the fraction of the period
    that its sensitivity repeats in (1 for a ring output, 1/8 for vtop).
    """
    kicks = []
    cycle, last = 0, None
    for index, node in enumerate(nodes):
        phase = ((index * GOLDEN) % 1.0) * fold.get(node, 1.0)
        if last is not None:
            earliest = last[0] + last[1] + spacing[last[2]]
            cycle = int(np.ceil(earliest - phase - 1e-9))
        kicks.append((node, start + (cycle + phase) * period))
        last = (cycle, phase, node)
    return kicks


def largest_gap(phases, fold=1.0):
    """Widest interval of the cycle, in cycles, that holds no kick phase."""
    points = np.sort(np.asarray(phases, dtype=float) % fold)
    if points.size == 0:
        raise ValueError("no kick phases")
    return float(np.max(np.diff(np.concatenate([points, [points[0] + fold]]))))


def fit_shifts(edges, kick_times, settle, width, span):
    """Timing shift of every kick, from the settled edges on either side of it.

    edges are the rising and falling differential crossings, in time order.
    Around each kick, the edges up to span before it and from its settling
    time until the next kick are fitted as a + T*k/2 + e*(falling) plus the
    shift after the kick, so a slow drift of the period over the run does not
    enter the shift. Returns (shifts, median period, rms residual).
    """
    times = np.asarray([t for t, _ in edges], dtype=float)
    falling = np.asarray([0.0 if rising else 1.0 for _, rising in edges])
    if times.size < 8 or np.any(np.diff(times) <= 0):
        raise ValueError("too few edges, or edges out of order")
    count = np.arange(times.size, dtype=float)
    starts = np.asarray(kick_times, dtype=float)
    shifts, periods, residuals = [], [], []
    for index, start in enumerate(starts):
        settled = start + width + settle[index]
        if index > 0:
            lower = max(starts[index - 1] + width + settle[index - 1], start - span)
        else:
            lower = start - span
        upper = starts[index + 1] if index + 1 < starts.size else settled + span
        before = (times > lower) & (times < start)
        after = (times > settled) & (times < min(upper, settled + span))
        if np.sum(before) < 2 or np.sum(after) < 2:
            raise ValueError(f"kick {index} has fewer than two settled edges on a side")
        chosen = before | after
        matrix = np.column_stack([np.ones(np.sum(chosen)), count[chosen] / 2,
                                  falling[chosen], after[chosen].astype(float)])
        if np.linalg.matrix_rank(matrix) < 4:
            raise ValueError(f"kick {index}: rising and falling edges do not separate")
        solution, *_ = np.linalg.lstsq(matrix, times[chosen], rcond=None)
        residuals.append(times[chosen] - matrix @ solution)
        shifts.append(solution[3])
        periods.append(solution[1])
    residual = np.concatenate(residuals)
    return np.asarray(shifts), float(np.median(periods)), float(np.sqrt(np.mean(residual ** 2)))


def phases(kick_times, reference_edges, period):
    """Phase of each kick, in cycles after the last reference edge."""
    reference = np.asarray(reference_edges, dtype=float)
    out = []
    for time in kick_times:
        before = reference[reference <= time]
        if before.size == 0:
            raise ValueError("kick before the first reference edge")
        out.append(((time - before[-1]) / period) % 1.0)
    return np.asarray(out)


def periodic_interp(phase, sample_phase, sample_value, fold=1.0):
    """Linear interpolation of samples of a function with period fold."""
    sample_phase = np.asarray(sample_phase, dtype=float) % fold
    order = np.argsort(sample_phase)
    x = sample_phase[order]
    y = np.asarray(sample_value, dtype=float)[order]
    x = np.concatenate([x - fold, x, x + fold])
    y = np.concatenate([y, y, y])
    return np.interp(np.asarray(phase, dtype=float) % fold, x, y)

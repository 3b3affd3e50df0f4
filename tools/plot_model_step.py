#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_model_step.py: phase step, transistors against the loop model
# ------------------------------------------------------------------------------
"""usage: plot_model_step.py LOOP_RUN OUTPUT.png TITLE

LOOP_RUN is a corner folder of the loop bench, with step.json, the ten-cycle
run in cycles/, tail_prop.txt and model_step_model.log.
"""

import json
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

FREF = 400e6


class StepPlotError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def iprop_slope(path):
    """Slope (V/A) of the iprop voltage against the current drawn."""
    sweep = measure.read_wrdata(path, ["i-sweep", "v(iprop)"])
    return float(np.polyfit(sweep["i-sweep"], sweep["v(iprop)"], 1)[0])


def transistor_states(folder, owners, slope):
    """vctrl a quarter period before each owner edge, and the proportional
    charge (C) of each cycle from that moment on, from the iprop voltage
    above the line between the cycle's ends."""
    data = measure.read_wrdata(folder / "loop.dat", ["v(vctrl)", "v(iprop)"])
    time = data["time"]
    period = 1 / FREF
    starts = np.asarray(owners) - 0.25 * period
    vctrl = np.interp(starts, time, data["v(vctrl)"])
    charges = []
    for start in starts:
        stop = min(start + period, time[-1])
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 3:
            raise StepPlotError(f"no samples of the ten-cycle run after {start * 1e9:.2f} ns")
        ends = np.interp([start, stop], time, data["v(iprop)"])
        line = ends[0] + (ends[1] - ends[0]) * (time[inside] - start) / (stop - start)
        charges.append(np.trapezoid(data["v(iprop)"][inside] - line, time[inside]) / slope)
    return vctrl, np.array(charges)


def model_states(path):
    """Edge and state lines of the model's step run: the reference edges (s),
    and for each state line its time (s), vctrl and proportional charge."""
    references, states = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields[:3] == ["result", "edge", "ref"]:
            references.append(float(fields[3]) * 1e-12)
        elif fields[:2] == ["result", "state"]:
            if len(fields) != 5:
                raise StepPlotError(f"garbled state line: {line}")
            states.append([float(fields[2]) * 1e-12, float(fields[3]), float(fields[4])])
    if not states:
        raise StepPlotError(f"{path}: no state lines")
    return np.array(references), np.array(states)


def step_edge(references):
    """The reference edge that ends the one shortened period."""
    if len(references) < 3:
        raise StepPlotError(f"{len(references)} reference edges")
    periods = np.diff(references)
    shortened = np.nonzero(periods < np.median(periods) - 10e-12)[0]
    if shortened.size != 1:
        raise StepPlotError(f"{shortened.size} shortened reference periods, one expected")
    return references[shortened[0] + 1]


def model_at_step(references, states, times):
    """Model states of the cycles from the step edge on, at the times of
    step.json."""
    step = step_edge(references)
    owners = step + np.asarray(times)
    # A state line falls three quarters of a period after its edge, so the
    # line before an owner edge holds vctrl a quarter period before it and
    # the line after holds the charge of the cycle around it.
    rows = np.array([int(np.argmin(np.abs(states[:, 0] - (owner - 0.25 / FREF))))
                     for owner in owners])
    # The run stops half a period after its last edge, before that edge's
    # charge is printed.
    after = rows + 1
    charge = np.full(rows.size, np.nan)
    charge[after < len(states)] = states[after[after < len(states)], 2]
    return states[rows, 1], charge


def records(run):
    run = Path(run)
    with open(run / "step.json") as handle:
        step = json.load(handle)
    transistor_times, transistor_errors = (np.array(values) for values in step["transistors"])
    model_times, model_errors = (np.array(values) for values in step["model"])

    data = measure.read_wrdata(run / "cycles" / "loop.dat", ["v(ref)", "v(vdd)"])
    vdd = float(data["v(vdd)"][-1])
    references = measure.crossings(data["time"], data["v(ref)"], 0.5 * vdd, "rise")
    owners = step_edge(references) + transistor_times
    vctrl, charge = transistor_states(run / "cycles", owners, iprop_slope(run / "tail_prop.txt"))

    model_refs, states = model_states(run / "model_step_model.log")
    model_vctrl, model_charge = model_at_step(model_refs, states, model_times)
    return {"transistors": (transistor_times, transistor_errors, vctrl, charge),
            "model": (model_times, model_errors, model_vctrl, model_charge)}


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def draw(found, output, title):
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.5, 6.2))
    for name, style in (("transistors", "o-"), ("model", "s--")):
        times, errors, vctrl, charge = found[name]
        axes[0].plot(times * 1e9, errors * 1e12, style, ms=2.5, lw=0.8, label=name)
        axes[1].plot(times * 1e9, (vctrl - vctrl[0]) * 1e3, style, ms=2.5, lw=0.8)
        axes[2].plot(times * 1e9, charge * 1e15, style, ms=2.5, lw=0.8)
    for level in (-20, 20):
        axes[0].axhline(level, color="grey", ls=":", lw=0.6)
    axes[0].set_ylabel("fb - ref (ps)")
    axes[1].set_ylabel("vctrl change (mV)")
    axes[2].set_ylabel("iprop charge (fC)")
    axes[2].set_xlabel("time after the step (ns)")
    axes[0].legend(fontsize=8)
    axes[0].set_title(textwrap.fill(title, 80), fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=72)
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        found = records(argv[1])
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_model_step: {error}", file=sys.stderr)
        return 1
    draw(found, argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

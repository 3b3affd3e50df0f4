#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_sweep.py: temperature sweep plot from model bench runs
# ------------------------------------------------------------------------------
"""Draws temperature, legs on and vctrl against time for model bench sweeps.

usage: plot_sweep.py OUTPUT.png LABEL CORNER=RUN_FOLDER...
Each RUN_FOLDER holds the model bench's sweep.json; LABEL names the runs.
"""

import json
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(argv):
    if len(argv) < 4 or any("=" not in item for item in argv[3:]):
        raise SystemExit(__doc__)
    output, label = Path(argv[1]), argv[2]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6.5))
    for item in argv[3:]:
        corner, folder = item.split("=", 1)
        with open(Path(folder) / "sweep.json") as handle:
            sweep = json.load(handle)
        trace = np.array(sweep["trace"])
        time = trace[:, 0] - trace[0, 0]
        axes[0].plot(time, trace[:, 1], lw=0.9, label=corner)
        axes[1].step(time, trace[:, 2], where="post", lw=0.9, label=corner)
        axes[2].plot(time, trace[:, 3], lw=0.9, label=corner)
    axes[0].set_ylabel("temperature (°C)")
    axes[1].set_ylabel("legs on")
    axes[2].set_ylabel("vctrl (V)")
    axes[2].set_xlabel("time from the start of the sweep (µs)")
    axes[0].legend(fontsize=8)
    axes[0].set_title(textwrap.fill(f"Temperature sweep, {label}", 90), fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv)

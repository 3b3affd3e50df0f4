#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py: lock transient plot from a loop run
# ------------------------------------------------------------------------------
"""Draws vctrl, the thermometer count and the edge offset of a loop run.

usage: plot_lock.py RUN_FOLDER OUTPUT.png LABEL
RUN_FOLDER holds the loop bench's loop.dat; LABEL names the run and view.
"""

import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

THERM_BITS = 31


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    folder, output, label = Path(argv[1]), Path(argv[2]), argv[3]
    data = measure.read_wrdata(folder / "loop.dat", ["v(ref)", "v(fb)", "v(vctrl)", "v(vdd)"])
    t = data["time"]
    vdd = data["v(vdd)"][-1]

    ref = measure.crossings(t, data["v(ref)"], 0.5 * vdd, "rise")
    fb = measure.crossings(t, data["v(fb)"], 0.5 * vdd, "rise")
    # A feedback edge left by the divider's reset at time zero is skipped
    fb = fb[fb > ref[0]]
    settled = ref[ref > fb[0]]
    offsets = measure.edge_offsets(settled, fb)
    count = sum((data[f"v(therm{bit})"] > 0.5 * vdd).astype(int) for bit in range(THERM_BITS))

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    axes[0].plot(t * 1e9, data["v(vctrl)"], lw=0.8)
    axes[0].axhline(0.70 * vdd, color="grey", ls="--", lw=0.6)
    axes[0].axhline(0.25 * vdd, color="grey", ls="--", lw=0.6)
    axes[0].set_ylabel("vctrl (V)")
    axes[1].step(t * 1e9, count, where="post", lw=0.8)
    axes[1].set_ylabel("legs on")
    axes[2].plot(settled * 1e9, offsets * 1e12, ".", ms=2)
    axes[2].axhline(20, color="grey", ls="--", lw=0.6)
    axes[2].axhline(-20, color="grey", ls="--", lw=0.6)
    axes[2].set_ylabel("fb - ref (ps)")
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title(textwrap.fill(f"Lock transient, {label}", 90), fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv)

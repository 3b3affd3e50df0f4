#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# direct.py: ring period jitter under injected seeded noise
# ------------------------------------------------------------------------------
"""Checks the kick sensitivity of the noise budget against a transient in
which a seeded white noise current is injected into p1.

usage: direct.py RUN_FOLDER BAND THERM
RUN_FOLDER is a noise budget folder of the same corner (ring.raw and
sensitivity.dat), with header.spice and cells.spice one level up.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import noise_budget  # noqa: E402
from noise import decks, isf, spice  # noqa: E402

CYCLES = 200
SAMPLE = 2e-12
DENSITY = 4e-22
START = 3.2e-9
SEED = 1


def main(argv):
    budget = Path(argv[0]).resolve()
    band, therm = int(argv[1]), int(argv[2])
    header, netlist = budget.parent / "header.spice", budget.parent / "cells.spice"
    folder = budget / "direct"
    period = 1 / 3.2e9
    stop = START + (CYCLES + 2) * period

    # Seeded white current into p1, one-sided density DENSITY
    generator = np.random.default_rng(SEED)
    times = np.arange(START, stop, SAMPLE)
    values = generator.normal(0.0, math.sqrt(DENSITY / (2 * SAMPLE)), times.size)
    points = " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, values))
    source = [f"inoise 0 p1 pwl(0 0 {points})"]

    vco_body = spice.read_subckts((noise_budget.ROOT / "spice" / "vco.sp").read_text())["vco"][1]
    body = [line for line in vco_body if line.split()[0].lower() not in ("xdiv2", "xdivq", "xdiv4")]
    text = decks.ring_transient(str(header), str(netlist), body, band, therm, stop,
                                saves=["p1", "n1"], raw="direct.raw", max_step=SAMPLE,
                                extra=source)
    spice.run(folder, "direct.sp", text, expect=["direct.raw"])
    vectors = spice.read_raw(folder / "direct.raw")
    time = vectors["time"]
    rising = isf.crossings(time, vectors["v(p1)"] - vectors["v(n1)"], True)
    rising = rising[rising > START + 2 * period]
    periods = np.diff(rising)
    measured = np.var(np.diff(periods)) / 2

    rows = [line.split() for line in (budget / "sensitivity.dat").read_text().splitlines()
            if line.startswith("p1 ")]
    if not rows:
        raise spice.SimulationError("sensitivity.dat holds no p1 sensitivity")
    phase = np.array([float(row[1]) for row in rows])
    value = np.array([float(row[2]) for row in rows])
    grid = np.arange(256) / 256
    mean_square = float(np.mean(isf.periodic_interp(grid, phase, value) ** 2))
    predicted = mean_square * DENSITY / 2 * float(np.mean(periods))
    print(f"periods {periods.size}, mean {np.mean(periods) * 1e12:.3f} ps")
    print(f"period jitter measured {math.sqrt(measured) * 1e15:.1f} fs, "
          f"from the kick sensitivity {math.sqrt(predicted) * 1e15:.1f} fs")
    print(f"ratio of variances {measured / predicted:.3f} "
          f"(statistical spread about {math.sqrt(2 / periods.size) * 100:.0f}%)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

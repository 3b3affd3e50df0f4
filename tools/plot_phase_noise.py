#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_phase_noise.py: phase noise by source from a model bench run
# ------------------------------------------------------------------------------
"""Draws the noise budget's phase noise by source from a model bench run.

usage: plot_phase_noise.py RUN_FOLDER OUTPUT.png LABEL
RUN_FOLDER is one corner of the model bench, holding noise_budget.log and
noise/phase_noise.dat; LABEL names the run.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import noise_budget  # noqa: E402

SOURCE_LINE = re.compile(r"^source (.+): (\S+) ps rms$")
TOTAL_LINE = re.compile(r"^jitter_ps = (\S+)$")


class PlotError(Exception):
    pass


def read_contributions(log):
    """rms jitter of each source and the total, in seconds, from the budget's log."""
    try:
        lines = Path(log).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{log}: cannot be read ({error})") from None
    found = {}
    for line in lines:
        match = SOURCE_LINE.match(line) or TOTAL_LINE.match(line)
        if not match:
            continue
        name = match.group(1) if match.re is SOURCE_LINE else "total"
        try:
            value = float(match.groups()[-1])
        except ValueError:
            raise PlotError(f"{log}: '{line}' is not a number") from None
        if name in found:
            raise PlotError(f"{log}: {name} given twice")
        found[name] = value * 1e-12
    missing = [name for name in noise_budget.SOURCES + ["total"] if name not in found]
    if missing:
        raise PlotError(f"{log}: no figure for {', '.join(missing)}")
    return found


def read_spectrum(table):
    """Offsets and the single-sideband noise of each source, as powers."""
    try:
        lines = [line.split() for line in Path(table).read_text().splitlines()
                 if line.strip() and not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{table}: cannot be read ({error})") from None
    if len(lines) < 3:
        raise PlotError(f"{table}: a header and at least two offsets needed")
    names = [name.replace("_", " ") for name in lines[0]]
    wanted = noise_budget.SOURCES + ["total"]
    if names[0] != "offset hz" or sorted(names[1:]) != sorted(wanted):
        raise PlotError(f"{table}: columns {' '.join(lines[0])} are not offset_hz and the sources")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise PlotError(f"{table}: a field that is not a number") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise PlotError(f"{table}: rows of unequal length or not finite")
    offsets = data[:, 0]
    if np.any(np.diff(offsets) <= 0):
        raise PlotError(f"{table}: offsets do not rise")
    ssb = {name: 10 ** (data[:, index] / 10) for index, name in enumerate(names) if index}
    return offsets, ssb


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    folder, output, label = Path(argv[1]), Path(argv[2]), argv[3]
    try:
        contributions = read_contributions(folder / "noise_budget.log")
        offsets, ssb = read_spectrum(folder / "noise" / "phase_noise.dat")
    except PlotError as error:
        print(f"plot_phase_noise: {error}", file=sys.stderr)
        return 1
    title = f"Phase noise by source, {label}\nestimate from simulated sensitivities and device noise"
    noise_budget.plot(output, offsets, ssb, contributions, title)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

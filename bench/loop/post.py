#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# post.py: closed-loop figures from the loop bench's waveforms
# ------------------------------------------------------------------------------
"""Prints lock_error_ps, spur_dbc, power_mw and therm_steps of a loop run.

Reads loop.dat, written by the deck's wrdata in the run folder ($SIGNOFF_DIR,
or the folder given as the first argument). A second argument (ns) ends the
lock, spur and power windows there in place of the end of the run, before a
reference phase step for instance. It exits non-zero when the
simulation stopped early or the waveforms are missing or garbled, and prints
"NAME not measured" in place of a figure that those waveforms cannot give.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import measure  # noqa: E402
import numpy as np  # noqa: E402

F_REF = 400e6
LOCK_CYCLES = 10
SPUR_CYCLES = 12
THERM_BITS = 31


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if log.exists():
        text = log.read_text(errors="replace")
        for marker in ("simulation(s) aborted", "Timestep too small", "doAnalyses: "):
            if marker in text:
                raise SystemExit(f"post.py: the simulation stopped early ({marker.strip()})")

    names = ["v(ref)", "v(fb)", "v(clki)", "v(out_en)", "v(vdd)", "i(vdd)"]
    names += [f"v(therm{bit})" for bit in range(THERM_BITS)]
    data = measure.read_wrdata(folder / "loop.dat", names)
    t = data["time"]
    vdd = float(os.environ.get("SIGNOFF_VDD", data["v(vdd)"][-1]))
    t_stop = float(argv[2]) * 1e-9 if len(argv) > 2 else t[-1]

    # Edges
    level = 0.5 * vdd
    ref = measure.crossings(t, data["v(ref)"], level, "rise")
    fb = measure.crossings(t, data["v(fb)"], level, "rise")
    bits = [data[f"v(therm{bit})"] for bit in range(THERM_BITS)]

    # Each figure is measured on its own, so that one that cannot be measured
    # (too few reference edges in a short run, say) leaves its row
    # unmeasured, and failing, without hiding the others.
    # The divider's reset can leave a feedback edge at time zero, before the
    # first reference edge, so the first error is taken after that edge.
    def first_error():
        later = fb[fb > ref[0]]
        if later.size == 0:
            raise ValueError("no feedback edge after the first reference edge")
        first = later[0]
        return (first - ref[np.argmin(np.abs(ref - first))]) * 1e12

    def steps():
        changes = measure.code_changes(t, bits, vdd)
        for time, old, new in changes:
            print(f"thermometer step from {old} to {new} legs at {time * 1e9:.2f} ns")
        return len(changes)

    def lock_error():
        return measure.lock_error(ref, fb, cycles=LOCK_CYCLES, t_stop=t_stop) * 1e12

    # Spur and power are taken on the delivered I output, so out_en must have
    # risen a reference cycle before each window and held since.
    def clock_edges(start):
        try:
            before = t <= t_stop
            opened = measure.high_since(t[before], data["v(out_en)"][before], level)
        except ValueError as error:
            raise ValueError(f"out_en: {error}") from None
        if opened > start - 1 / F_REF:
            raise ValueError(f"out_en rose at {opened * 1e9:.2f} ns, later than "
                             f"{(start - 1 / F_REF) * 1e9:.2f} ns")
        edges = measure.crossings(t, data["v(clki)"], level, "rise")
        edges = edges[(edges >= start) & (edges < t_stop)]
        if edges.size < 4 * (t_stop - start) * F_REF:
            raise ValueError(f"clki rose {edges.size} times in the window")
        return edges

    def spur():
        return measure.reference_spur(clock_edges(t_stop - SPUR_CYCLES / F_REF), F_REF)

    def power():
        window = t_stop - LOCK_CYCLES / F_REF
        clock_edges(window)
        return measure.average_power(t, data["i(vdd)"], vdd, window, t_stop) * 1e3

    figures = [("first_error_ps", first_error, "{:.1f}"), ("therm_steps", steps, "{:d}"),
               ("lock_error_ps", lock_error, "{:.2f}"), ("spur_dbc", spur, "{:.1f}"),
               ("power_mw", power, "{:.3f}")]
    for name, function, form in figures:
        try:
            value = function()
        except ValueError as error:
            print(f"{name} not measured: {error}")
            continue
        print(f"{name} = {form.format(value)}")


if __name__ == "__main__":
    main(sys.argv)

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_table.py: noise datasheet tables from a signoff run
# ------------------------------------------------------------------------------
"""Writes the jitter tables of the noise datasheet from the model and loop
benches of one signoff run, between the comment lines
.. noise-table begin and .. noise-table end of doc/noise.rst.

    tools/noise_table.py build/signoff/devon_quad/spec --run "the CI run of commit 1234567"
"""

import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

BEGIN = ".. noise-table begin"
END = ".. noise-table end"
CORNERS = ("tt", "ss", "ff")
SOURCES = ("ring", "tail", "bias", "integral pump", "proportional pump",
           "divider", "pfd", "converters")

# Groups of the plan's budget, added in power
GROUPS = (("tail and bias", "1.5", ("tail", "bias")),
          ("ring", "1.0 to 1.5", ("ring",)),
          ("pumps", "0.5", ("integral pump", "proportional pump")),
          ("clock path", "0.3", ("divider", "pfd", "converters")))
TOTAL_BUDGET = "2.5"

SOURCE_LINE = re.compile(r"^source (.+): ([-+0-9.eE]+) ps rms$")
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")


class NoiseTableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseTableError(f"{path}: cannot be read ({error})") from None


def read_budget(path):
    """Contributions by source and the total of one noise_budget.log."""
    sources, total = {}, None
    for line in read_lines(path):
        line = line.strip()
        found = SOURCE_LINE.match(line)
        if found:
            sources[found.group(1)] = float(found.group(2))
            continue
        found = FIGURE_LINE.match(line)
        if found and found.group(1) == "jitter_ps":
            total = float(found.group(2))
    missing = [name for name in SOURCES if name not in sources]
    if missing:
        raise NoiseTableError(f"{path}: no source line for {', '.join(missing)}")
    if total is None:
        raise NoiseTableError(f"{path}: no jitter_ps line")
    return sources, total


def read_figure(path, name):
    values = [float(found.group(2)) for found in map(FIGURE_LINE.match, read_lines(path))
              if found and found.group(1) == name]
    if not values:
        raise NoiseTableError(f"{path}: no {name} line")
    return values[-1]


def read_run(spec):
    spec = Path(spec)
    corners = {}
    for corner in CORNERS:
        sources, total = read_budget(spec / "model" / corner / "noise_budget.log")
        power = read_figure(spec / "loop" / corner / "command.log", "power_mw")
        corners[corner] = {"sources": sources, "total": total, "power": power}
    return corners


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def in_power(values):
    return math.sqrt(sum(value * value for value in values))


def figure_of_merit(jitter_ps, power_mw):
    """10 log of the jitter squared in seconds times the power in mW."""
    return 10 * math.log10((jitter_ps * 1e-12) ** 2 * power_mw)


def rst_table(header, rows, widths):
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width
                                   in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def tables(corners, run):
    intro = (f"The tables below are written by tools/noise_table.py from the model "
             f"and loop benches of {run}, on the schematic netlists. Each corner "
             "uses its own fitted gains and C_I.")
    out = textwrap.wrap(intro, 78) + [""]
    rows = [[name] + [f"{corners[c]['sources'][name]:.3f}" for c in CORNERS]
            for name in SOURCES]
    rows.append(["total (jitter_ps)"] + [f"{corners[c]['total']:.3f}" for c in CORNERS])
    out += rst_table(["Contribution (ps rms)"] + list(CORNERS), rows, (29, 9, 9, 9))

    out += ["", "The same runs are set against the budget of the plan below, with the",
            "contributions of each group added in power.", ""]
    rows = []
    for name, budget, members in GROUPS:
        rows.append([name, budget] + [
            f"{in_power(corners[c]['sources'][m] for m in members):.3f}" for c in CORNERS])
    rows.append(["total", TOTAL_BUDGET] + [f"{corners[c]['total']:.3f}" for c in CORNERS])
    out += rst_table(["Group (ps rms)", "Budget"] + list(CORNERS), rows, (29, 10, 9, 9, 9))

    out += ["", "The jitter figure of merit takes the loop power of the ten locked cycles",
            "on transistors from the loop bench of the same run.", ""]
    rows = [["jitter (ps rms)"] + [f"{corners[c]['total']:.3f}" for c in CORNERS],
            ["loop power (mW)"] + [f"{corners[c]['power']:.3f}" for c in CORNERS],
            ["figure of merit (dB)"] + [
                f"{figure_of_merit(corners[c]['total'], corners[c]['power']):.1f}"
                for c in CORNERS]]
    out += rst_table(["Figure"] + list(CORNERS), rows, (29, 9, 9, 9))
    return out


def replace_block(text, block):
    lines = text.splitlines()
    try:
        begin, end = lines.index(BEGIN), lines.index(END)
    except ValueError:
        raise NoiseTableError(f"no {BEGIN} and {END} lines") from None
    if end < begin:
        raise NoiseTableError(f"{END} comes before {BEGIN}")
    return "\n".join(lines[:begin + 1] + [""] + block + [""] + lines[end:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="the spec folder of a signoff run")
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--doc", default="doc/noise.rst")
    args = parser.parse_args(argv)
    try:
        block = tables(read_run(args.spec), args.run)
        path = Path(args.doc)
        text = replace_block("\n".join(read_lines(path)), block)
        path.write_text(text)
    except NoiseTableError as error:
        print(f"noise_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# margins.py: wire-load margin table of the datasheet
# ------------------------------------------------------------------------------

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

BEGIN = ".. margins table begin"
END = ".. margins table end"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SIM_ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
SIM_END = "Not a sign-off."

# Rows of benches that carry no analog wire load
NOT_ANALOG = {
    "logic": "a digital simulation in Icarus, which has no analog wire load",
    "flow": "the OpenROAD flow of the controller, which has no analog wire load",
}


class MarginError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    least: float = None
    most: float = None
    corners: tuple = ()
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limit(self):
        bars = (("at least", self.least), ("at most", self.most))
        return ", ".join(f"{word} {bar:g}" for word, bar in bars if bar is not None)

    def margin(self, value):
        distances = []
        if self.least is not None:
            distances.append(value - self.least)
        if self.most is not None:
            distances.append(self.most - value)
        return min(distances)


@dataclass
class Run:
    """Figures of one run, made by one or more signoff sims: {row: {corner:
    value}}, and {row: {corner: (note, failure)}} where a corner gave none."""

    name: str
    paths: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    failures: dict = field(default_factory=dict)


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def _toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MarginError(f"{path}: cannot be read ({error})") from None


def read_config(path):
    """Rows, corner names and bench entries of a configuration and its includes."""
    path = Path(path)
    root = path.resolve().parent.parent

    def tables_of(name):
        table = _toml(name)
        included = table.get("include", [])
        found = [one for other in ([included] if isinstance(included, str) else included)
                 for one in tables_of(root / other)]
        return found + [table]

    tables = tables_of(path)

    rows, corners, benches = [], [], {}
    for table in tables:
        corners += [entry["name"] for entry in table.get("corner", [])]
        benches |= {entry["name"]: entry for entry in table.get("bench", [])}
        for entry in table.get("spec", []):
            if "min" not in entry and "max" not in entry:
                raise MarginError(f"{path}: row {entry.get('name')} has no limit")
            rows.append(Row(entry["name"], entry["figure"], entry.get("unit", ""),
                            entry.get("min"), entry.get("max"),
                            tuple(entry.get("corners", ())), entry.get("stretch", False)))
    if not rows or not corners:
        raise MarginError(f"{path}: no [[spec]] rows or no [[corner]] entries")
    return rows, corners, benches


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_values(path, rows, corners):
    """{row: {corner: worst value}} of a signoff spec/values.csv."""
    path = Path(path)
    known = {row.name: row for row in rows}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise MarginError(f"{path}: cannot be read ({error})") from None
    if not lines or lines[0] != COLUMNS:
        raise MarginError(f"{path}: the header is not {','.join(COLUMNS)}")

    figures = {}
    for number, cells in enumerate(lines[1:], start=2):
        where = f"{path}, line {number}"
        if len(cells) != len(COLUMNS):
            raise MarginError(f"{where}: {len(cells)} fields, {len(COLUMNS)} expected")
        name, place, text, unit, _ = cells
        row = known.get(name)
        if row is None:
            raise MarginError(f"{where}: no row {name} in the configuration")
        corner = place.split()[0] if place.split() else ""
        if corner not in corners:
            raise MarginError(f"{where}: '{place}' names no corner of the configuration")
        if unit != row.unit:
            raise MarginError(f"{where}: unit '{unit}', the row's is '{row.unit}'")
        try:
            value = float(text)
        except ValueError:
            raise MarginError(f"{where}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise MarginError(f"{where}: '{text}' is not finite")
        held = figures.setdefault(name, {})
        if corner not in held or row.margin(value) < row.margin(held[corner]):
            held[corner] = value
    return figures


def read_failures(path):
    """{row: text} of the rows that gave no figure: from signoff sim's printed
    output, or from the report.json of a signoff run."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MarginError(f"{path}: cannot be read ({error})") from None
    if path.suffix == ".json":
        try:
            items = json.loads(text)["checks"]["spec"]["items"]
            return {item["name"]: item["text"] for item in items}
        except (ValueError, KeyError, TypeError) as error:
            raise MarginError(f"{path}: no spec items ({error!r})") from None
    lines = text.splitlines()
    found = {match[1]: match[3].strip() for match in map(SIM_ROW.match, lines) if match}
    if not found:
        raise MarginError(f"{path}: no line 'row NAME, STATUS: TEXT' of signoff sim")
    if not any(line.startswith(SIM_END) for line in lines):
        raise MarginError(f"{path}: no line '{SIM_END} ...', so the run did not finish")
    return found


def read_run(name, parts, rows, corners, benches):
    """A run from its parts, each (values.csv, log, corners that it simulated).
    A row of a run bench needs a figure or a failure at every corner of a part."""
    run = Run(name)
    for values, log, simulated in parts:
        if unknown := [corner for corner in simulated if corner not in corners]:
            raise MarginError(f"{values}: corner {', '.join(unknown)} is not in the configuration")
        run.paths.append(Path(values))
        figures = read_values(values, rows, corners)
        for row_name, held in figures.items():
            if outside := [corner for corner in held if corner not in simulated]:
                raise MarginError(f"{values}: row {row_name} has a figure at {', '.join(outside)}, "
                                  "a corner that this part did not simulate")
            for corner, value in held.items():
                if corner in run.figures.get(row_name, {}):
                    raise MarginError(f"{values}: row {row_name} at {corner} is also in an earlier part")
                run.figures.setdefault(row_name, {})[corner] = value
        failures = read_failures(log)
        label = name if len(simulated) > 1 else f"{name} at {simulated[0]}"
        for row in rows:
            missing = [corner for corner in simulated if corner not in figures.get(row.name, {})]
            if row.bench not in benches or not missing:
                continue

            # A signoff run may keep a row's figures at the row's own corners only
            judged_missing = [corner for corner in missing if not row.corners or corner in row.corners]
            if judged_missing and row.name not in failures:
                raise MarginError(f"{log}: row {row.name} has no figure in {values} and no failure")
            for corner in judged_missing:
                run.failures.setdefault(row.name, {})[corner] = (label, failures[row.name])
    return run


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.5g}"


def judged(row, corners):
    return [corner for corner in corners if not row.corners or corner in row.corners]


def worst(row, figures, corners):
    """(corner, value) of the least margin, or None."""
    held = [(corner, figures[corner]) for corner in corners if corner in figures]
    return min(held, key=lambda pair: row.margin(pair[1])) if held else None


def status(row, nominal, doubled, is_judged, missing=()):
    """Words of a line; missing names the judged corners of a worst line
    that gave no figure with doubled loads."""
    if not is_judged:
        return "not a corner of the row" if doubled is not None else "no figure"
    if doubled is None:
        return "FAILS, no figure"
    word = "stretch, " * row.stretch
    if missing:
        return word + f"FAILS, no figure at {', '.join(missing)}"
    if row.margin(doubled) >= 0:
        return word + "met"
    if nominal is not None and row.margin(nominal) >= 0:
        return word + "FAILS at 0.30 fF"
    return word + "missed at 0.15 and 0.30 fF"


def kept(row, nominal, doubled):
    if nominal is None or doubled is None or row.margin(nominal) <= 0:
        return ""
    return f"{100 * row.margin(doubled) / row.margin(nominal):.0f}%"


def lines_of(row, corners, runs, notes, reasons):
    """Table lines of one row: a line per corner and its worst."""
    if reasons.get(row.bench):
        key = f"not run: {reasons[row.bench]}"
        notes.setdefault(key, len(notes) + 1)
        return [[row.name, "all", row.limit, row.unit, "not run", "", "not run", "", "",
                 f"not run [{notes[key]}]"]]

    def note(key):
        notes.setdefault(key, len(notes) + 1)
        return f"no figure [{notes[key]}]"

    def cell(run, corner):
        value = run.figures.get(row.name, {}).get(corner)
        if value is not None:
            return value, number(value)
        if corner in run.failures.get(row.name, {}):
            label, text = run.failures[row.name][corner]
            return None, note(f"{label}: {text}")
        return None, note(f"{run.name}: no figure at {corner}, which is not a corner of the row")

    lines = []
    for corner in corners:
        (nominal, nominal_text), (doubled, doubled_text) = (cell(run, corner) for run in runs)
        lines.append([row.name, corner, row.limit, row.unit,
                      nominal_text, "" if nominal is None else number(row.margin(nominal)),
                      doubled_text, "" if doubled is None else number(row.margin(doubled)),
                      kept(row, nominal, doubled),
                      status(row, nominal, doubled, corner in judged(row, corners))])

    # The worst line takes the least margin of the corners that gave a figure;
    # a judged corner without one fails the line, and Kept is then left out.
    worst_line = [row.name, "worst", row.limit, row.unit]
    picked, missing = [], []
    for run in runs:
        held = run.figures.get(row.name, {})
        missing.append([corner for corner in judged(row, corners) if corner not in held])
        pick = worst(row, held, judged(row, corners))
        if pick:
            worst_line += [f"{number(pick[1])} ({pick[0]})", number(row.margin(pick[1]))]
        else:
            worst_line += [cell(run, judged(row, corners)[0])[1], ""]
        picked.append(pick and pick[1])
    share = "" if any(missing) else kept(row, *picked)
    lines.append(worst_line + [share, status(row, *picked, True, missing[1])])
    return lines


def simple_table(header, body):
    widths = [max(len(str(line[index])) for line in [header, *body]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def text(line):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()

    return [rule, text(header), rule, *map(text, body), rule]


def table(rows, corners, runs, reasons):
    notes, body = {}, []
    for row in rows:
        body += lines_of(row, corners, runs, notes, reasons)
    header = ["Row", "Corner", "Limit", "Unit", "0.15 fF", "Margin", "0.30 fF", "Margin",
              "Kept", "Doubled loads"]
    lines = simple_table(header, body)
    for text, index in notes.items():
        lines += ["", f"[{index}] {text}"]
    return lines


def paths(run):
    names = [str(path) for path in run.paths]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def block(rows, corners, runs, reasons, words):
    nominal, doubled = runs
    head = [BEGIN,
            ".. Generated by tools/margins.py; do not edit between the markers.",
            "",
            f"The table below is generated by tools/margins.py from {paths(nominal)} "
            f"({words[0]}) and {paths(doubled)} ({words[1]}). Every figure comes "
            "from the schematic netlists with estimated wire loads, or from the "
            "loop model fitted to block runs of them where the row is a model row. "
            "A margin is the distance to the limit in the row's unit, positive when "
            "the limit is met, and Kept is the share of the 0.15 fF margin left at "
            "0.30 fF. The worst line of a row is taken over the row's own corners.",
            ""]
    return head + table(rows, corners, runs, reasons) + ["", END]


def fill(text, lines):
    old = text.splitlines()
    begins = [index for index, line in enumerate(old) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(old) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or begins[0] > ends[0]:
        raise MarginError(f"the document needs one '{BEGIN}' line followed by one '{END}' line")
    return "\n".join(old[:begins[0]] + lines + old[ends[0] + 1:]) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the wire-load margin table into the datasheet.")
    parser.add_argument("--config", default="signoff/devon_quad.toml")
    parser.add_argument("--benches", required=True, help="benches of both runs, with commas between them")
    parser.add_argument("--nominal", required=True, help="spec/values.csv with cwire at 0.15 fF")
    parser.add_argument("--nominal-log", required=True, help="signoff sim's output or the run's report.json")
    parser.add_argument("--nominal-run", default="cwire at 0.15 fF", help="words that name the run")
    parser.add_argument("--doubled", help="spec/values.csv with cwire at 0.30 fF, every corner in one run")
    parser.add_argument("--doubled-log", help="signoff sim's output of that run")
    parser.add_argument("--doubled-corner", nargs=3, action="append", default=[],
                        metavar=("CORNER", "VALUES", "LOG"),
                        help="a run of one corner with cwire at 0.30 fF: its corner, spec/values.csv "
                             "and signoff sim's output; given once a corner")
    parser.add_argument("--doubled-run", default="cwire at 0.30 fF", help="words that name the run")
    parser.add_argument("--doc", default="doc/margins.rst")
    arguments = parser.parse_args(argv)

    try:
        rows, corners, entries = read_config(arguments.config)
        benches = [name for name in arguments.benches.split(",") if name]
        if unknown := [name for name in benches if name not in entries]:
            raise MarginError(f"no bench {', '.join(unknown)} in {arguments.config}")
        reasons = {}
        for row in rows:
            if row.bench in benches:
                continue
            if row.bench not in NOT_ANALOG:
                raise MarginError(f"row {row.name}: bench {row.bench} is not in the runs, "
                                  "and no reason to leave it out is known")
            reasons[row.bench] = NOT_ANALOG[row.bench]
        whole = arguments.doubled is not None or arguments.doubled_log is not None
        if whole == bool(arguments.doubled_corner) or (whole and None in (arguments.doubled,
                                                                           arguments.doubled_log)):
            raise MarginError("give either --doubled and --doubled-log, or --doubled-corner for every corner")
        if whole:
            doubled = [(arguments.doubled, arguments.doubled_log, corners)]
        else:
            doubled = [(values, log, [corner]) for corner, values, log in arguments.doubled_corner]
            named = [corner for corner, _, _ in arguments.doubled_corner]
            if sorted(named) != sorted(corners):
                raise MarginError(f"--doubled-corner names {', '.join(named)}; "
                                  f"the configuration's corners are {', '.join(corners)}")
        runs = (read_run("0.15 fF run", [(arguments.nominal, arguments.nominal_log, corners)],
                         rows, corners, benches),
                read_run("0.30 fF run", doubled, rows, corners, benches))
        doc = Path(arguments.doc)
        try:
            text = doc.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise MarginError(f"{doc}: cannot be read ({error})") from None
        words = (arguments.nominal_run, arguments.doubled_run)
        doc.write_text(fill(text, block(rows, corners, runs, reasons, words)))
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# readme_table.py: copies a signoff result table into README.md
# ------------------------------------------------------------------------------
"""Writes signoff's spec/table.md of a run into README.md between the lines
<!-- results begin --> and <!-- results end -->.

    tools/readme_table.py build/signoff/devon_quad/spec/table.md
    tools/readme_table.py TABLE --log run.log --readme README.md
"""

import argparse
import json
import re
import sys
from pathlib import Path

BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"
PIPE = re.compile(r"(?<!\\)\|")
RULE = re.compile(r":?-{3,}:?")


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def _cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")) or len(line) < 2:
        return None
    return [cell.strip() for cell in PIPE.split(line[1:-1])]


def read_table(path):
    """Lines of a signoff result table, checked for shape."""
    path = Path(path)
    try:
        lines = [line.rstrip() for line in path.read_text().splitlines()]
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot be read ({error})") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: {len(lines)} lines, a header, a rule and "
                         "at least one row needed")

    header = _cells(lines[0])
    if not header or header[0] != "Row" or header[-1] != "Status":
        raise TableError(f"{path}, line 1: not a signoff header "
                         "(| Row | ... | Status |)")
    rule = _cells(lines[1])
    if not rule or len(rule) != len(header) or not all(RULE.fullmatch(cell)
                                                       for cell in rule):
        raise TableError(f"{path}, line 2: not a rule of {len(header)} "
                         "columns")
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if cells is None or len(cells) != len(header):
            raise TableError(f"{path}, line {number}: not a row of "
                             f"{len(header)} columns")
        if not cells[0] or not cells[-1]:
            raise TableError(f"{path}, line {number}: no row name or status")
    return lines


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def find_verdict(table, log=None):
    """The verdict line of signoff's log, or the verdict in the run's report."""
    if log is not None:
        try:
            lines = Path(log).read_text().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise TableError(f"{log}: cannot be read ({error})") from None
        verdicts = [line.strip() for line in lines
                    if line.startswith("SIGNOFF ")]
        if not verdicts:
            raise TableError(f"{log}: no line starting 'SIGNOFF '")
        return f"whose verdict line reads `{verdicts[-1]}`"

    report = Path(table).resolve().parent.parent / "report.json"
    try:
        verdict = json.loads(report.read_text())["verdict"]
    except (OSError, UnicodeDecodeError, ValueError, KeyError,
            TypeError) as error:
        raise TableError(f"{report}: no verdict ({error}); give the run's "
                         "log with --log") from None
    if not isinstance(verdict, str) or not verdict:
        raise TableError(f"{report}: the verdict is not a word")
    return f"whose report gives the verdict SIGNOFF {verdict}"


# ------------------------------------------------------------------------------
# README
# ------------------------------------------------------------------------------

def fill_readme(text, block):
    """text with the lines between the two markers replaced by block."""
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or begins[0] > ends[0]:
        raise TableError(f"README needs one '{BEGIN}' line followed by one "
                         f"'{END}' line")
    filled = lines[:begins[0] + 1] + [""] + block + [""] + lines[ends[0]:]
    return "\n".join(filled) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Copy a signoff result table into README.md.")
    parser.add_argument("table", help="spec/table.md of a signoff run")
    parser.add_argument("--log", help="signoff's printed output of that run")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--run", default="the signoff run",
                        help="words that name the run, such as its commit")
    arguments = parser.parse_args(argv)

    try:
        table = read_table(arguments.table)
        verdict = find_verdict(arguments.table, arguments.log)
        readme = Path(arguments.readme)
        try:
            text = readme.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise TableError(f"{readme}: cannot be read ({error})") from None
        sentence = (f"The results below are the spec table of {arguments.run}, "
                    f"{verdict}. Circuit figures come from "
                    "the schematic netlists with estimated wire loads, since "
                    "no analog block is drawn. The sources of the model, "
                    "logic and flow rows are given below the table.")
        readme.write_text(fill_readme(text, [sentence, ""] + table))
    except TableError as error:
        print(f"readme_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

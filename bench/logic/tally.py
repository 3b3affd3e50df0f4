#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tally.py: failed checks of the logic testbenches, less listed misses
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from collections import Counter

CASE_RESULT = re.compile(r"^case (?P<name>\S+) checks (?P<checks>\d+) failures (?P<count>\d+)$")
BENCH_RESULT = re.compile(r"^(?P<name>\w+)_failures = (?P<count>\d+)$")
FAILURE = re.compile(r"^FAIL (?P<name>[^\s:]+): \S")


class TallyError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_listed(path):
    """Listed misses as {name: reason}, one 'name reason' line each."""
    listed = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TallyError(f"listed misses: {error}")
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise TallyError(f"{path}:{number}: a listed miss needs a reason")
        if fields[0] in listed:
            raise TallyError(f"{path}:{number}: {fields[0]} listed twice")
        listed[fields[0]] = fields[1].strip()
    return listed


def read_log(path):
    """Names of the failed checks in one testbench log, with the cases that it
    ran. The log must end its run with exactly one result line whose count
    matches its FAIL lines."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TallyError(f"log: {error}")
    failed = [match.group("name") for match in map(FAILURE.match, lines) if match]
    if sum(line.startswith("FAIL ") for line in lines) != len(failed):
        raise TallyError(f"{path}: a FAIL line without a name")
    results = [match for line in lines
               for match in (CASE_RESULT.match(line), BENCH_RESULT.match(line)) if match]
    if len(results) != 1:
        raise TallyError(f"{path}: {len(results)} result lines, one expected")
    if int(results[0].group("count")) != len(failed):
        raise TallyError(f"{path}: result line gives {results[0].group('count')} failures, "
                         f"{len(failed)} FAIL lines")
    ran = [results[0].group("name")] if results[0].re is CASE_RESULT else []
    return failed, ran


# ------------------------------------------------------------------------------
# Tally
# ------------------------------------------------------------------------------

def tally(listed, logs):
    """Unlisted failed checks over every log, and one report line for each
    listed miss."""
    failed = Counter()
    ran = set()
    for path in logs:
        names, cases = read_log(path)
        failed.update(names)
        ran.update(cases)
    unlisted = sum(count for name, count in failed.items() if name not in listed)
    report = []
    for name in sorted(listed):
        if failed[name]:
            report.append(f"listed miss {name}: {failed[name]} failed checks ({listed[name]})")
        elif name in ran:
            report.append(f"listed case {name} passes and can leave the list")
        else:
            report.append(f"listed name {name} has no failed check in this run")
    return unlisted, report


def main(argv=None):
    parser = argparse.ArgumentParser(description="tally of the logic testbenches")
    parser.add_argument("--listed", required=True, help="listed misses, 'name reason' a line")
    parser.add_argument("logs", nargs="+", help="testbench logs")
    arguments = parser.parse_args(argv)
    try:
        listed = read_listed(arguments.listed)
        unlisted, report = tally(listed, arguments.logs)
    except TallyError as error:
        print(f"tally failed: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(line)
    print(f"unlisted_failures = {unlisted}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

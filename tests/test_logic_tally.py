# ------------------------------------------------------------------------------
# test_logic_tally.py: tally of the logic testbench logs
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES.parents[1] / "bench" / "logic"))

import tally  # noqa: E402

LOGS = [CASES / name for name in ("logic_case_pass.log", "logic_case_two.log",
                                  "logic_case_one.log", "logic_bench_three.log")]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_listed_misses_are_not_counted():
    listed = tally.read_listed(CASES / "logic_listed.txt")
    unlisted, report = tally.tally(listed, LOGS)
    assert unlisted == 2
    assert "listed miss standby_phases: 2 failed checks (relock above the limit at two phases)" in report
    assert "listed miss top_held: 2 failed checks (thermometer leaves the end)" in report


def test_every_failure_counts_without_a_list():
    listed = tally.read_listed(CASES / "logic_listed_empty.txt")
    unlisted, report = tally.tally(listed, LOGS)
    assert unlisted == 6
    assert report == []


def test_log_order_does_not_matter():
    listed = tally.read_listed(CASES / "logic_listed.txt")
    assert tally.tally(listed, LOGS) == tally.tally(listed, LOGS[::-1])


def test_listed_case_that_passes_is_reported():
    listed = tally.read_listed(CASES / "logic_listed.txt")
    _, report = tally.tally(listed, LOGS)
    assert "listed case cold_400 passes and can leave the list" in report
    _, report = tally.tally(listed, LOGS[1:])
    assert "listed name cold_400 has no failed check in this run" in report


def test_main_prints_the_figure(capsys):
    status = tally.main(["--listed", str(CASES / "logic_listed.txt")] + [str(log) for log in LOGS])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[-1] == "unlisted_failures = 2"
    assert sum(" = " in line for line in lines) == 1


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["logic_case_truncated.log", "logic_case_miscounted.log",
                                  "logic_case_unnamed.log", "logic_case_twice.log",
                                  "logic_no_such.log"])
def test_bad_log_fails(name):
    listed = tally.read_listed(CASES / "logic_listed.txt")
    with pytest.raises(tally.TallyError):
        tally.tally(listed, LOGS + [CASES / name])


@pytest.mark.parametrize("name", ["logic_listed_no_reason.txt", "logic_no_such.txt"])
def test_bad_list_fails(name):
    with pytest.raises(tally.TallyError):
        tally.read_listed(CASES / name)


def test_main_fails_without_a_figure(capsys):
    status = tally.main(["--listed", str(CASES / "logic_listed.txt"),
                         str(CASES / "logic_case_truncated.log")])
    assert status == 1
    assert "unlisted_failures" not in capsys.readouterr().out

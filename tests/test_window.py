# ------------------------------------------------------------------------------
# test_window.py: window bench measurements
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench" / "window"))
sys.path.insert(0, str(ROOT / "bench" / "model"))

import window_decks as decks  # noqa: E402
import window_trips as trips  # noqa: E402
import spice  # noqa: E402

NETLIST = """** a subckt ahead of the one searched
.subckt other a b
Nx a b b b nmos_lvt l=20n nfin=9
.ends
.subckt comparator inp inn clk out vdd vss
Na1p b1 a1 vdd vdd pmos_lvt l=40n nfin=1
Nfp1 f1 b2 vdd vdd pmos_lvt
+ l=20n nfin=2
C1 top a1 {0.5f*cfac} m=1
.ends
"""


# ------------------------------------------------------------------------------
# Netlist and mismatch
# ------------------------------------------------------------------------------

def test_transistors_of_one_subckt():
    body = trips.subckt_body(NETLIST, "comparator")
    assert trips.transistors(body) == [("Na1p", 1, 40e-9), ("Nfp1", 2, 20e-9)]


def test_missing_subckt_fails():
    with pytest.raises(trips.MeasureError):
        trips.subckt_body(NETLIST, "thresholds")


def test_transistor_without_size_fails():
    body = [".subckt bad a", "Nq a a a a nmos_lvt l=20n"]
    with pytest.raises(trips.MeasureError):
        trips.transistors(body)


def test_sigma_scales_with_area():
    assert trips.offset_sigma(1, 20e-9) == pytest.approx(0.015)
    assert trips.offset_sigma(4, 20e-9) == pytest.approx(0.0075)
    assert trips.offset_sigma(1, 80e-9) == pytest.approx(0.0075)


def test_draws_follow_the_seed_and_the_sigma():
    devices = [(f"N{index}", 4, 20e-9) for index in range(4000)]
    first = trips.draw_offsets(7, devices)
    assert first == trips.draw_offsets(7, devices)
    assert first != trips.draw_offsets(8, devices)
    assert np.std(list(first.values())) == pytest.approx(0.0075, rel=0.05)


def test_offsets_reach_every_listed_instance():
    body = trips.subckt_body(NETLIST, "comparator")
    text = trips.with_offsets(body, "comparator_s1h", {"Na1p": -0.0125, "Nfp1": 0.002})
    lines = text.splitlines()
    assert lines[0].split()[1] == "comparator_s1h"
    assert lines[1].endswith("delvtrand=-0.0125")
    assert lines[2].endswith("delvtrand=0.002")
    assert "delvtrand" not in lines[3]
    assert lines[-1] == ".ends"


# ------------------------------------------------------------------------------
# Trip points
# ------------------------------------------------------------------------------

def search(trip, first=8e-3, decisions=6):
    """Levels and decisions of an ideal comparator under the bench's search."""
    level, step = 0.0, first
    levels, decided = [], []
    for _ in range(decisions):
        levels.append(level)
        decided.append(int(level > trip))
        level += -step if decided[-1] else step
        step /= 2
    return levels, decided


@pytest.mark.parametrize("trip", [-0.0113, -0.0021, 0.0004, 0.0069, 0.0152])
def test_trip_of_a_search(trip):
    levels, decided = search(trip)
    assert trips.trip_offset(levels, decided) == pytest.approx(trip, abs=0.26e-3)


def test_trip_takes_the_early_side():
    # a falling stair that stays high down to 1 mV, a rising one that trips at 3 mV
    levels = [-0.002, 0.0, 0.002, 0.004, 0.003, 0.001, 0.0]
    decided = [0, 0, 0, 1, 1, 1, 0]
    assert trips.trip_offset(levels, decided) == pytest.approx(0.0005)


def test_trip_outside_the_search_fails():
    levels, decided = search(0.03)
    with pytest.raises(trips.MeasureError):
        trips.trip_offset(levels, decided)
    levels, decided = search(-0.03)
    with pytest.raises(trips.MeasureError):
        trips.trip_offset(levels, decided)


def test_garbled_decisions_fail():
    with pytest.raises(trips.MeasureError):
        trips.trip_offset([0.0, 0.001], [0, 2])
    with pytest.raises(trips.MeasureError):
        trips.trip_offset([0.0, 0.001, 0.002], [0, 1])
    with pytest.raises(trips.MeasureError):
        trips.trip_offset([0.0, math.nan], [0, 1])
    with pytest.raises(trips.MeasureError):
        trips.decisions([0.0, 0.35, 0.7], 0.7)


def test_decisions_of_logic_levels():
    assert list(trips.decisions([0.01, 0.69, 0.12, 0.6], 0.7)) == [0, 1, 0, 1]


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

def test_window_narrowed_by_both_offsets_whatever_their_sign():
    full = 0.49 - 0.175
    assert trips.effective_window(0.49, 0.175, 0.004, -0.002) == pytest.approx(full - 0.006)
    assert trips.effective_window(0.49, 0.175, -0.004, 0.002) == pytest.approx(full - 0.006)
    assert trips.effective_window(0.49, 0.175, 0.0, 0.0) == pytest.approx(full)


def test_worst_in_both_orders():
    assert trips.worst([0.28, 0.30, 0.31]) == (0, 0.28)
    assert trips.worst([0.31, 0.30, 0.28]) == (2, 0.28)
    assert trips.worst([0.28, 0.30]) == (0, 0.28)
    assert trips.worst([0.30, 0.28]) == (1, 0.28)


def test_worst_of_nothing_fails():
    with pytest.raises(trips.MeasureError):
        trips.worst([])
    with pytest.raises(trips.MeasureError):
        trips.worst([0.3, math.nan])


def test_leg_shift_known_answer():
    gain, leg, shift = trips.leg_shift(3.200e9, 3.225e9, 3.1944e9, 3.2056e9, 0.03)
    assert gain == pytest.approx(186.67e6, rel=1e-3)
    assert leg == pytest.approx(25e6)
    assert shift == pytest.approx(0.1339, rel=1e-3)


def test_leg_shift_with_a_swapped_sign_fails():
    with pytest.raises(trips.MeasureError):
        trips.leg_shift(3.2e9, 3.225e9, 3.2056e9, 3.1944e9, 0.03)
    with pytest.raises(trips.MeasureError):
        trips.leg_shift(3.225e9, 3.2e9, 3.1944e9, 3.2056e9, 0.03)


def test_edge_frequency():
    edges = 1e-9 + np.arange(12) / 3.2e9
    assert trips.edge_frequency(edges, 0.0, 1.0) == pytest.approx(3.2e9)
    assert trips.edge_frequency(edges, 0.0, edges[5] + 1e-13) == pytest.approx(3.2e9)
    with pytest.raises(trips.MeasureError):
        trips.edge_frequency(edges, 0.0, edges[1] + 1e-13)


# ------------------------------------------------------------------------------
# Presets
# ------------------------------------------------------------------------------

def test_presets_of_the_corner_and_the_fallback():
    path = CASES / "window_presets.csv"
    assert trips.read_presets(path, "ss") == (7, 18, 3, "ss")
    assert trips.read_presets(path, "ff") == (4, 18, 2, "tt")


def test_garbled_or_missing_presets_fail():
    with pytest.raises(trips.MeasureError):
        trips.read_presets(CASES / "window_presets_garbled.csv", "tt")
    with pytest.raises(trips.MeasureError):
        trips.read_presets(CASES / "window_presets_none.csv", "tt")


# ------------------------------------------------------------------------------
# Log of a paused run
# ------------------------------------------------------------------------------

GMIN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
STALE = "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
PAUSE = "doAnalyses: pause requested\n\nsimulation interrupted\n"


def test_pauses_and_the_stale_first_message_are_dropped():
    log = GMIN + STALE + PAUSE * 4 + "No. of Data Rows : 320\n"
    spice.check_log(decks.drop_pauses(log, 5), "run")
    spice.check_log(decks.drop_pauses(GMIN + PAUSE * 5, 5), "run")


def test_the_stale_message_after_source_stepping_is_dropped():
    stepped = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
               "Note: Starting source stepping\nNote: Source stepping completed\n")
    spice.check_log(decks.drop_pauses(stepped + STALE + PAUSE * 4, 5), "run")
    failed = stepped.replace("Note: Source stepping completed", "Warning: source stepping failed")
    with pytest.raises(spice.SimulationError):
        spice.check_log(decks.drop_pauses(failed + STALE + PAUSE * 4, 5), "run")


def test_a_real_failure_in_a_paused_run_is_kept():
    later = GMIN + PAUSE + STALE + PAUSE * 3
    with pytest.raises(spice.SimulationError):
        spice.check_log(decks.drop_pauses(later, 4), "run")
    without_gmin = STALE + PAUSE * 4
    with pytest.raises(spice.SimulationError):
        spice.check_log(decks.drop_pauses(without_gmin, 4), "run")
    stopped = GMIN + STALE + PAUSE * 2 + "Error: timestep too small\n"
    with pytest.raises(spice.SimulationError):
        spice.check_log(decks.drop_pauses(stopped, 3), "run")


def test_missing_pauses_fail():
    with pytest.raises(spice.SimulationError):
        decks.drop_pauses(GMIN + STALE + PAUSE * 2, 5)


# ------------------------------------------------------------------------------
# Comparator deck timing
# ------------------------------------------------------------------------------

def test_deck_stops_at_each_decision_and_ends_after_the_last_sample(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    corner = type("Corner", (), {"header": str(header), "netlist": "cells.spice", "vdd": 0.7})()
    copy = {"tag": "nom", "high": "comparator_nominal", "low": "comparator_nominal"}
    text, _ = decks.comparator_deck(corner, [], [copy])

    stops = [float(line.split()[-1]) for line in text.splitlines() if line.startswith("stop when time gt")]
    reads = decks.edge_time(np.arange(decks.DECISIONS - 1)) + decks.DECISION_READ
    assert stops == pytest.approx(list(reads))
    assert f"pulse(0 {{vdd}} {decks.FIRST_EDGE*1e9:.2f}n" in text

    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    stop = float(tran.split()[2].rstrip("p")) * 1e-12
    last = decks.edge_time(decks.DECISIONS - 1) + decks.OUTPUT_SAMPLE
    assert last < stop <= last + decks.GRID + 1e-15


def ss_comparator_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.param vdd=0.665\n")
    corner = type("Corner", (), {"header": str(header), "netlist": "cells.spice", "vdd": 0.665,
                                 "path": lambda self, name: str(tmp_path / name)})()
    return corner, {"tag": "nom", "high": "comparator_nominal", "low": "comparator_nominal"}


def test_comparator_deck_runs_again_with_a_shunt_where_the_operating_point_is_lost(tmp_path, monkeypatch):
    corner, copy = ss_comparator_corner(tmp_path)
    plain, _ = decks.comparator_deck(corner, [], [copy])
    assert "rshunt" not in plain
    decks_run = []

    def run_paused(corner, name, text, stops):
        decks_run.append((name, text))
        if len(decks_run) == 1:
            (tmp_path / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
            raise spice.SimulationError("0 pauses in the log, 5 stops set")

    monkeypatch.setattr(decks, "run_paused", run_paused)
    monkeypatch.setattr(decks, "read_comparators", lambda corner, name, copies, saves: {})
    decks.run_comparators(corner, "comparators", [], [copy])
    assert [name for name, _ in decks_run] == ["comparators", "comparators_shunt"]
    assert decks_run[0][1] == plain
    assert ".options rshunt=1e10" in decks_run[1][1]


def test_comparator_deck_failure_without_a_lost_operating_point_is_kept(tmp_path, monkeypatch):
    corner, copy = ss_comparator_corner(tmp_path)

    def run_paused(corner, name, text, stops):
        (tmp_path / f"{name}.log").write_text("Error: timestep too small\n")
        raise spice.SimulationError("timestep too small")

    monkeypatch.setattr(decks, "run_paused", run_paused)
    with pytest.raises(spice.SimulationError):
        decks.run_comparators(corner, "comparators", [], [copy])


def test_a_deck_that_stops_runs_again_with_klu(tmp_path, monkeypatch):
    corner = type("Corner", (), {"path": lambda self, name: str(tmp_path / name)})()
    decks_run = []

    def run_deck(corner, name, text, log_filter=None):
        decks_run.append((name, text))
        if len(decks_run) == 1:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise spice.SimulationError("ngspice exited with 1")
        return "log"

    monkeypatch.setattr(spice, "run_deck", run_deck)
    assert spice.run_deck_or_klu(corner, "ring", "title\nR1 a 0 1\n.end\n") == "log"
    assert [name for name, _ in decks_run] == ["ring", "ring_klu"]
    assert decks_run[1][1].splitlines()[-2:] == [".options klu", ".end"]


def test_a_deck_that_fails_otherwise_does_not_run_again(tmp_path, monkeypatch):
    corner = type("Corner", (), {"path": lambda self, name: str(tmp_path / name)})()

    def run_deck(corner, name, text, log_filter=None):
        (tmp_path / f"{name}.log").write_text("Error: no such vector\n")
        raise spice.SimulationError("no such vector")

    monkeypatch.setattr(spice, "run_deck", run_deck)
    with pytest.raises(spice.SimulationError):
        spice.run_deck_or_klu(corner, "ring", "title\n.end\n")

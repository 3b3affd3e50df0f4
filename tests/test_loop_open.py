# ------------------------------------------------------------------------------
# test_loop_open.py: open-loop ring runs and the locked vctrl secant
# ------------------------------------------------------------------------------

import re
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import open_loop  # noqa: E402
import transistor  # noqa: E402

CODES = {"band": 4, "legs": 19, "pump": 2}


def harness():
    return (ROOT / "bench" / "loop" / "harness.sp").read_text()


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_open_harness_holds_the_controller_and_vctrl():
    text = open_loop.open_harness(harness(), CODES, {}, 0.4321, 3.0, 33.5, ["xvco.xtail.pbf"])
    assert not re.search(r"^a", text, re.MULTILINE)
    assert not re.search(r"^\.model\b", text, re.MULTILINE)
    sources = dict(re.findall(r"^vol_(\S+)\s+\S+\s+0\s+\{(\d)\*vdd\}$", text, re.MULTILINE))
    assert sum(sources[f"therm{bit}"] == "1" for bit in range(31)) == 19
    for node, level in (("ramp", "1"), ("out_en", "1"), ("pump_en", "1"), ("pfd_rst", "1"),
                        ("fast", "0"), ("park", "0")):
        assert sources[node] == level
    # the ring starts after the first reference edge
    assert "osc_en" not in sources
    assert re.search(r"^vol_osc_en\s+osc_en\s+0\s+pwl\(0 0 222p 0 252p \{vdd\}\)$", text,
                     re.MULTILINE)
    assert "vol_vctrl  vctrl      0  0.432100" in text
    assert ".tran 3p 33.5n 0 3p uic" in text
    assert "wrdata open.dat v(xvco.tapi) v(vctrl) v(iprop) v(xvco.xtail.pbf)" in text
    assert text.count(".control") == 1


def test_open_harness_without_bridges_fails():
    broken = "\n".join(line for line in harness().splitlines() if "ctrl_dac" not in line)
    with pytest.raises(open_loop.OpenLoopError):
        open_loop.open_harness(broken, CODES, {}, 0.4, 6.0, 10.0)


# ------------------------------------------------------------------------------
# Frequency and window
# ------------------------------------------------------------------------------

def test_frequency_known_answer():
    edges = 1e-9 + np.arange(200) / 3.2e9
    assert open_loop.frequency(edges, 5e-9, 30e-9) == pytest.approx(3.2e9, rel=1e-9)
    # a slower second half reads slower
    slow = np.concatenate([edges[:100], edges[99] + np.arange(1, 101) / 3.1e9])
    assert open_loop.frequency(slow, edges[100], slow[-1]) == pytest.approx(3.1e9, rel=1e-9)


def test_frequency_with_too_few_edges_fails():
    with pytest.raises(open_loop.OpenLoopError):
        open_loop.frequency(np.array([1e-9, 1.3e-9, 40e-9]), 5e-9, 30e-9)


def test_window_margin_takes_the_nearer_threshold():
    voltages = {"xcore.vhigh": 0.49, "xcore.vlow": 0.175}
    assert open_loop.window_margin(voltages, 0.4693) == pytest.approx(6.571, abs=1e-3)
    assert open_loop.window_margin(voltages, 0.1955) == pytest.approx(6.508, abs=1e-3)
    assert open_loop.window_margin(voltages, 0.3325) == pytest.approx(50.0)
    # outside the window the margin is negative
    assert open_loop.window_margin(voltages, 0.52) < 0


def test_window_margin_of_a_reversed_window_fails():
    with pytest.raises(open_loop.OpenLoopError):
        open_loop.window_margin({"xcore.vhigh": 0.2, "xcore.vlow": 0.3}, 0.25)


# ------------------------------------------------------------------------------
# Secant
# ------------------------------------------------------------------------------

class FakeCorner:
    name = "tt"
    vdd = 0.7

    def __init__(self, folder):
        self.folder = folder

    def path(self, name):
        return str(Path(self.folder) / name)


def fake_ring(response, calls):
    """A run whose ring runs at response(vctrl) from 0 to the stop time."""
    def run(corner, folder, codes, vctrl, stop_ns, levels=None, saved=()):
        calls.append(vctrl)
        time = np.arange(0.0, stop_ns * 1e-9, 1e-12)
        phase = time * response(vctrl)
        data = {"time": time, "v(xvco.tapi)": 0.35 - 0.35 * np.cos(2 * np.pi * phase)}
        return data, {"xcore.vhigh": 0.49, "xcore.vlow": 0.175, "xcore.vmid": 0.3325}
    return run


def test_secant_finds_a_linear_ring(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(open_loop, "run", fake_ring(lambda v: 3.1e9 + 0.25e9 * v, calls))
    window = (7.7e-9, 32.7e-9)
    vctrl, points, _, _ = open_loop.secant(FakeCorner(tmp_path), "secant", CODES, 3.2e9, window,
                                           0.3, 0.2e9)
    assert vctrl == pytest.approx(0.4, abs=1e-3)
    assert abs(points[-1][1] / 3.2e9 - 1) < open_loop.SECANT_TOLERANCE
    assert len(points) <= 3


def test_secant_without_a_slope_takes_a_second_guess(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(open_loop, "run", fake_ring(lambda v: 3.0e9 + 0.5e9 * v, calls))
    vctrl, _, _, _ = open_loop.secant(FakeCorner(tmp_path), "secant", CODES, 3.2e9,
                                      (7.7e-9, 32.7e-9), 0.3, None)
    assert calls[1] == pytest.approx(0.3 + open_loop.SECOND_POINT_V)
    assert vctrl == pytest.approx(0.4, abs=1e-3)


def test_secant_on_a_ring_that_ignores_vctrl_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(open_loop, "run", fake_ring(lambda v: 3.1e9, []))
    with pytest.raises(open_loop.OpenLoopError):
        open_loop.secant(FakeCorner(tmp_path), "secant", CODES, 3.2e9, (7.7e-9, 32.7e-9),
                         0.3, 0.2e9)


def test_secant_on_a_ring_out_of_reach_fails_after_its_runs(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(open_loop, "run",
                        fake_ring(lambda v: 3.1e9 + 0.1e9 * np.tanh(v - 0.3), calls))
    with pytest.raises(open_loop.OpenLoopError, match="after"):
        open_loop.secant(FakeCorner(tmp_path), "secant", CODES, 3.2e9, (7.7e-9, 32.7e-9),
                         0.3, 0.2e9)
    assert len(calls) == open_loop.SECANT_RUNS


# ------------------------------------------------------------------------------
# Phase step record
# ------------------------------------------------------------------------------

def test_step_record_starts_at_the_step_edge():
    period = 2.5e-9
    reference = 0.2e-9 + np.arange(40) * period
    reference[14:] -= 120e-12
    # feedback 5 ps late before the step, then 120 ps late falling by half a cycle
    errors = np.where(np.arange(40) < 14, 5e-12, 120e-12 * 0.5 ** (np.arange(40) - 14))
    feedback = reference + errors
    times, record = transistor.step_record(reference, feedback, reference[14], reference[-1] + 2e-9)
    assert times[0] == 0.0 and times[1] == pytest.approx(period)
    assert record[0] == pytest.approx(120e-12) and record[2] == pytest.approx(30e-12)
    assert record.size == 26


def test_saved_nodes_are_recorded_once():
    assert open_loop.recorded(["iprop", "xvco.xtail.pbf"]) == [
        "v(xvco.tapi)", "v(vctrl)", "v(iprop)", "v(xvco.xtail.pbf)"]


# ------------------------------------------------------------------------------
# Runs at the same time
# ------------------------------------------------------------------------------

def test_runs_together_keep_their_order(tmp_path):
    corner = FakeCorner(tmp_path)
    corner.cpu_by_run = {"settling": 5.0}
    corner.filter_offsets = {}
    finished = []

    def run(name, wait):
        def call():
            time.sleep(wait)
            corner.cpu_by_run[name] = wait
            corner.filter_offsets[name] = wait
            finished.append(name)
            return name.upper()
        return call

    results = transistor.run_together(corner, [("prediction", run("prediction", 0.2)),
                                               ("probe", run("probe", 0.0))])
    assert results == ["PREDICTION", "PROBE"]
    assert finished == ["probe", "prediction"]
    assert list(corner.cpu_by_run) == ["settling", "prediction", "probe"]
    assert list(corner.filter_offsets) == ["prediction", "probe"]


def test_a_failed_run_fails_the_group_after_the_others_end(tmp_path):
    corner = FakeCorner(tmp_path)
    corner.cpu_by_run = {}
    ended = []

    def broken():
        raise transistor.LoopBenchError("no operating point")

    def slow():
        time.sleep(0.1)
        ended.append("probe")

    with pytest.raises(transistor.LoopBenchError, match="operating point"):
        transistor.run_together(corner, [("prediction", broken), ("probe", slow)])
    assert ended == ["probe"]

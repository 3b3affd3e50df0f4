# ------------------------------------------------------------------------------
# test_side_by_side.py: model bench runs side by side
# ------------------------------------------------------------------------------

import sys
import threading
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "model"))

import blocks  # noqa: E402
import spice  # noqa: E402


# ------------------------------------------------------------------------------
# Helper
# ------------------------------------------------------------------------------

def test_results_come_in_the_order_of_the_calls():
    assert spice.side_by_side(lambda: "ring", lambda: "pfd", lambda: 3) == ["ring", "pfd", 3]


def test_first_error_in_order_is_raised_after_every_call_ends():
    later_failed = threading.Event()
    ended = []

    def first():
        # fails only once the later call has failed
        later_failed.wait()
        raise spice.SimulationError("ring_current: ngspice exited with 1")

    def later():
        later_failed.set()
        raise ValueError("pfd")

    def last():
        ended.append("bias")
        return "bias"

    with pytest.raises(spice.SimulationError, match="ring_current"):
        spice.side_by_side(first, later, last)
    assert ended == ["bias"]


class FakeProcesses:
    """Stands in for Popen and wait4. Each process waits in wait4 until
    PROCESS_LIMIT of them have started, so that the most seen at once is the
    limit where it holds."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = 0
        self.most = 0
        self.gate = threading.Barrier(spice.PROCESS_LIMIT)

    def popen(self, command, **options):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
        return SimpleNamespace(pid=len(command))

    def wait4(self, pid, options):
        self.gate.wait()
        with self.lock:
            self.running -= 1
        return pid, 0, SimpleNamespace(ru_utime=1.5, ru_stime=0.25)


def test_process_limit_holds_across_nested_calls(tmp_path, monkeypatch):
    fake = FakeProcesses()
    monkeypatch.setattr(spice.subprocess, "Popen", fake.popen)
    monkeypatch.setattr(spice.os, "wait4", fake.wait4)
    corner = spice.Corner(str(tmp_path), "", "", ".", "tt", 0.7, 25, 1.0, 1.0)

    def run(name):
        code, usage = spice.run_process(["ngspice", "-b", name + ".sp"], str(tmp_path), None)
        spice.record_cpu(corner, name, usage.ru_utime + usage.ru_stime)
        return code

    names = [f"deck{index}" for index in range(2 * spice.PROCESS_LIMIT)]
    half = len(names) // 2
    codes = spice.side_by_side(
        lambda: spice.side_by_side(*[lambda name=name: run(name) for name in names[:half]]),
        lambda: spice.side_by_side(*[lambda name=name: run(name) for name in names[half:]]))
    assert codes == [[0] * half, [0] * half]
    assert fake.most == spice.PROCESS_LIMIT
    assert sorted(corner.cpu_by_run) == sorted(names)
    assert corner.cpu_seconds == pytest.approx(1.75 * len(names))


def test_process_gives_its_exit_code_and_output(tmp_path):
    log = tmp_path / "run.log"
    with open(log, "w") as handle:
        code, usage = spice.run_process([sys.executable, "-c", "print('done'); exit(3)"],
                                        str(tmp_path), handle)
    assert code == 3
    assert log.read_text() == "done\n"
    assert usage.ru_utime >= 0


# ------------------------------------------------------------------------------
# Mended decks
# ------------------------------------------------------------------------------

def test_one_stopped_deck_mends_every_deck(tmp_path, monkeypatch, capsys):
    ran = []
    lock = threading.Lock()

    def run_deck(corner, name, text):
        with lock:
            ran.append(name)
        if name == "detector_code7":
            raise spice.SimulationError(f"{name}: ngspice reported 'Timestep too small'")
        return ""

    monkeypatch.setattr(blocks, "run_deck", run_deck)
    decks = [(f"detector_code{code}", "plain", "patient") for code in (0, 2, 7)]
    blocks.run_mended_on_stop(None, decks, "more Newton iterations")
    assert sorted(ran) == sorted([name for name, _, _ in decks]
                                 + [name + "_mended" for name, _, _ in decks])
    assert "detector_code7: ngspice reported" in capsys.readouterr().err


def test_mended_deck_that_stops_fails_the_run(monkeypatch):
    def run_deck(corner, name, text):
        if name in ("standby", "standby_mended"):
            raise spice.SimulationError(f"{name}: ngspice exited with 1")
        return ""

    monkeypatch.setattr(blocks, "run_deck", run_deck)
    with pytest.raises(spice.SimulationError, match="standby_mended"):
        blocks.run_mended_on_stop(None, [("standby", "plain", "patient")], "more iterations")

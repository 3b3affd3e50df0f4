# ------------------------------------------------------------------------------
# test_model_settling.py: settling comparison of the loop bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench" / "model"))

import transistor  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = 2.5 * NS


def decay(amplitude_ps, tau_ns, stop_ns=300.0):
    """Phase error record of an exponential decay, one sample a reference cycle."""
    times = np.arange(0.0, stop_ns * NS, PERIOD)
    return times, amplitude_ps * PS * np.exp(-times / (tau_ns * NS))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_exponential_gives_its_time_constant():
    times, errors = decay(60.0, 50.0)
    assert transistor.decay_time(times, errors) == pytest.approx(50 * NS, rel=0.01)
    assert transistor.decay_time(times, -errors) == pytest.approx(50 * NS, rel=0.01)


def test_exponential_leaves_the_band_where_it_crosses_twenty_picoseconds():
    times, errors = decay(60.0, 50.0)
    expected = 50 * NS * np.log(60.0 / 20.0)
    assert transistor.band_settling(times, errors) == pytest.approx(expected, rel=0.01)
    assert transistor.band_settling(times, -errors) == pytest.approx(expected, rel=0.01)


def test_offset_in_lock_does_not_lengthen_the_decay():
    times, errors = decay(60.0, 50.0)
    assert transistor.decay_time(times, errors + 8 * PS) == pytest.approx(50 * NS, rel=0.01)


def test_record_inside_the_band_settles_at_once():
    times, errors = decay(15.0, 50.0)
    assert transistor.band_settling(times, errors) == 0.0


def test_late_feedback_is_a_positive_error():
    reference = 0.2 * NS + PERIOD * np.arange(10)
    feedback = reference[1:] + 30 * PS
    times, errors = transistor.phase_errors(reference, feedback, stop=30 * NS)
    assert errors == pytest.approx(np.full(9, 30 * PS), abs=1e-15)
    assert times[0] == pytest.approx(PERIOD)
    _, errors = transistor.phase_errors(reference, reference[1:] - 30 * PS, stop=30 * NS)
    assert errors == pytest.approx(np.full(9, -30 * PS), abs=1e-15)


def test_transistor_waveforms_give_their_edges():
    reference, feedback, stop = transistor.transistor_edges(CASES / "loop_edges.dat", 0.7)
    assert reference[:2] == pytest.approx([0.21 * NS, 2.71 * NS], abs=1e-15)
    times, errors = transistor.phase_errors(reference, feedback, stop)
    assert errors == pytest.approx(np.full(errors.size, 30 * PS), abs=1e-15)
    assert stop == pytest.approx(20 * NS)


def test_presets_and_start_voltage():
    table = CASES / "loop_presets.csv"
    assert transistor.presets("tt", table) == {"band": 4, "legs": 18, "pump": 2}
    assert transistor.presets("ss", table) == {"band": 7, "legs": 19, "pump": 4}
    assert transistor.presets("ff", table) == {"band": 3, "legs": 9, "pump": 1}
    assert transistor.start_vctrl(CASES / "loop_start") == pytest.approx(0.505015)


def test_model_steps_leave_out_the_bring_up_load():
    results = [["legs", "16", "0.0"], ["legs", "18", "215.0"], ["legs", "19", "5215.0"],
               ["edge", "ref", "215.0"]]
    assert transistor.leg_steps(results, 215e-12) == 1
    assert transistor.leg_steps(results, 0.0) == 2


def test_harness_gets_the_run_folder_and_a_shorter_run():
    text = ('.param tstop   = 300n\n'
            '.model ctrl d_cosim sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"]\n')
    written = transistor.harness_text(text, "/run", tstop_ns=25)
    assert '"/run/ctrl_cosim.vvp"' in written
    assert ".param tstop   = 25n" in written
    assert "$ROOT" not in written
    assert ".param tstop   = 300n" in transistor.harness_text(text, "/run")


def test_deck_takes_the_corner_and_absolute_includes():
    corner = transistor.Corner("/run", "/run/header.sp", "/run/cells.spice", str(ROOT),
                               "ss", 0.665, 125.0, 1.2, 1.2)
    body = ("loop bench title\n.include spice/vco.sp\n.include bench/loop/harness.sp\n"
            "Nn1 a b c d nmos_lvt\n.end\n")
    lines = transistor.deck_text(corner, body).splitlines()
    assert lines[0].startswith("* loop bench at ss")
    assert lines[1:3] == [".include /run/header.sp", ".include /run/cells.spice"]
    assert f".include {ROOT}/spice/vco.sp" in lines
    assert ".include harness.sp" in lines
    assert "loop bench title" not in lines
    assert lines[-1] == ".end"


# ------------------------------------------------------------------------------
# Worst of the two measures
# ------------------------------------------------------------------------------

def test_mismatch_is_taken_against_the_transistors():
    assert transistor.mismatch(60.0, 50.0) == pytest.approx(20.0)
    assert transistor.mismatch(50.0, 60.0) == pytest.approx(100 / 6)


def test_worst_is_the_band_time_when_the_amplitude_differs():
    figures = transistor.compare(decay(60.0, 50.0), decay(120.0, 50.0))
    assert figures["decay_model_ns"] == pytest.approx(50.0, rel=0.01)
    assert figures["settling_model_ns"] == pytest.approx(50 * np.log(6.0), rel=0.01)
    assert figures["settling_mismatch_pct"] == pytest.approx(100 * np.log(2) / np.log(3), rel=0.02)


def test_worst_is_the_decay_when_the_band_time_agrees():
    amplitude = 20.0 * np.exp(50 * np.log(3.0) / 70)
    figures = transistor.compare(decay(60.0, 50.0), decay(amplitude, 70.0, stop_ns=600.0))
    assert figures["settling_model_ns"] == pytest.approx(figures["settling_transistor_ns"], rel=0.01)
    assert figures["settling_mismatch_pct"] == pytest.approx(40.0, rel=0.03)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_record_that_ends_outside_the_band_fails():
    times, errors = decay(60.0, 50.0, stop_ns=50.0)
    with pytest.raises(transistor.NotSettledError, match="inside"):
        transistor.band_settling(times, errors)


def test_garbled_record_is_not_taken_for_an_unsettled_one():
    times, errors = decay(60.0, 50.0)
    errors[40] = np.nan
    with pytest.raises(ValueError) as raised:
        transistor.band_settling(times, errors)
    assert not isinstance(raised.value, transistor.NotSettledError)


def test_garbled_or_short_record_fails():
    times, errors = decay(60.0, 50.0)
    errors[40] = np.nan
    with pytest.raises(ValueError):
        transistor.band_settling(times, errors)
    with pytest.raises(ValueError):
        transistor.decay_time(times, errors)
    with pytest.raises(ValueError):
        transistor.decay_time(times[:5], errors[:5])
    with pytest.raises(ValueError):
        transistor.band_settling(times[:10], errors[:9])


def test_transistors_that_never_leave_the_band_cannot_be_compared():
    with pytest.raises(ValueError):
        transistor.compare(decay(15.0, 50.0), decay(60.0, 50.0))


def test_missing_or_garbled_waveforms_fail(tmp_path):
    with pytest.raises(transistor.LoopBenchError, match="transistor waveforms"):
        transistor.transistor_edges(tmp_path / "loop.dat", 0.7)
    with pytest.raises(transistor.LoopBenchError, match="line 16"):
        transistor.transistor_edges(CASES / "loop_edges_garbled.dat", 0.7)


def test_run_without_feedback_fails():
    reference = 0.2 * NS + PERIOD * np.arange(10)
    with pytest.raises(ValueError, match="feedback"):
        transistor.phase_errors(reference, np.array([0.0]), stop=30 * NS)


def test_garbled_model_lines_fail():
    with pytest.raises(transistor.LoopBenchError):
        transistor.start_edges([["edge", "ref"]])
    with pytest.raises(transistor.LoopBenchError):
        transistor.start_edges([["edge", "clk", "215.0"]])
    with pytest.raises(transistor.LoopBenchError):
        transistor.leg_steps([["legs", "19"]], 0.0)


def test_missing_preset_or_odd_start_fails():
    with pytest.raises(transistor.LoopBenchError, match="columns"):
        transistor.presets("tt", CASES / "loop_presets_no_pump.csv")
    with pytest.raises(transistor.LoopBenchError, match="2 rows"):
        transistor.presets("tt", CASES / "loop_presets_garbled.csv")
    with pytest.raises(transistor.LoopBenchError, match="legs of ss"):
        transistor.presets("ss", CASES / "loop_presets_garbled.csv")
    with pytest.raises(transistor.LoopBenchError, match="legs of ff"):
        transistor.presets("ff", CASES / "loop_presets_garbled.csv")
    with pytest.raises(transistor.LoopBenchError, match="0 rows"):
        transistor.presets("nominal", CASES / "loop_presets.csv")
    with pytest.raises(transistor.LoopBenchError, match="presets table"):
        transistor.presets("tt", CASES / "loop_presets_absent.csv")
    with pytest.raises(transistor.LoopBenchError, match="no start of vctrl"):
        transistor.start_vctrl(CASES / "loop_start_absent")
    with pytest.raises(transistor.LoopBenchError):
        transistor.harness_text(".param tstop = 300n\n", "/run")

# ------------------------------------------------------------------------------
# test_acquire.py: figures of the acquire bench and its parked start
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import acquire  # noqa: E402
import start_state  # noqa: E402

VDD = 0.7
CODES = {"band": 4, "legs": 16, "pump": 2}


def locked_wave(times, end, step=1e-10):
    """Locked as a 0/1 waveform toggling at times (s), low at the start."""
    time = np.arange(0.0, end + step / 2, step)
    level = np.zeros_like(time)
    for index, moment in enumerate(times):
        level[time >= moment] = VDD if index % 2 == 0 else 0.0
    return time, level


# ------------------------------------------------------------------------------
# Locked drops and the Locked that holds
# ------------------------------------------------------------------------------

def test_held_lock_is_the_last_rise_after_a_drop():
    time, level = locked_wave([468e-9, 489e-9, 700e-9], 1300e-9)
    rises, falls = acquire.lock_edges(time, level, 0.5 * VDD)
    assert acquire.drops_after(rises, falls) == 1
    assert acquire.held_lock(rises, falls, time[-1]) == pytest.approx(700e-9, abs=0.2e-9)


def test_lock_that_holds_has_no_drops():
    time, level = locked_wave([820e-9], 1300e-9)
    rises, falls = acquire.lock_edges(time, level, 0.5 * VDD)
    assert acquire.drops_after(rises, falls) == 0
    assert acquire.held_lock(rises, falls, time[-1]) == pytest.approx(820e-9, abs=0.2e-9)


def test_two_drops_are_counted():
    time, level = locked_wave([300e-9, 320e-9, 400e-9, 450e-9, 500e-9], 1300e-9)
    rises, falls = acquire.lock_edges(time, level, 0.5 * VDD)
    assert acquire.drops_after(rises, falls) == 2


def test_lock_that_ends_low_or_late_is_not_held():
    time, level = locked_wave([468e-9, 489e-9], 1300e-9)
    rises, falls = acquire.lock_edges(time, level, 0.5 * VDD)
    with pytest.raises(ValueError, match="does not rise again"):
        acquire.held_lock(rises, falls, time[-1])
    time, level = locked_wave([1000e-9], 1300e-9)
    rises, falls = acquire.lock_edges(time, level, 0.5 * VDD)
    with pytest.raises(ValueError, match="less than 400 ns"):
        acquire.held_lock(rises, falls, time[-1])


def test_lock_that_never_rises_fails():
    time, level = locked_wave([], 1300e-9)
    rises, falls = acquire.lock_edges(time, level, 0.5 * VDD)
    with pytest.raises(ValueError, match="never rises"):
        acquire.drops_after(rises, falls)
    with pytest.raises(ValueError, match="never rises"):
        acquire.held_lock(rises, falls, time[-1])


# ------------------------------------------------------------------------------
# Spur on the open output
# ------------------------------------------------------------------------------

def clock(end, modulation_s, step=2e-12, frequency=3.2e9):
    """A clock at frequency whose edges are moved by a sinusoid of the
    reference frequency with an amplitude of modulation_s."""
    time = np.arange(0.0, end, step)
    phase = 2 * np.pi * frequency * (time + modulation_s * np.sin(2 * np.pi * acquire.FREF * time))
    return time, 0.5 * VDD * (1 + np.sin(phase))


def test_open_spur_known_answer():
    # beta = 2 pi f delta, each sideband 20 log10(beta / 2)
    delta = 1e-12
    time, wave = clock(100e-9, delta)
    expected = 20 * np.log10(np.pi * 3.2e9 * delta)
    spur = acquire.open_spur(time, wave, 0.5 * VDD, 20e-9, 95e-9)
    assert spur == pytest.approx(expected, abs=0.5)
    twice = acquire.open_spur(*clock(100e-9, 2 * delta), 0.5 * VDD, 20e-9, 95e-9)
    assert twice - spur == pytest.approx(6.02, abs=0.3)


def test_open_spur_with_a_gated_clock_fails():
    time, wave = clock(100e-9, 1e-12)
    wave[time > 40e-9] = 0.0
    with pytest.raises(ValueError, match="clki rose"):
        acquire.open_spur(time, wave, 0.5 * VDD, 20e-9, 95e-9)


# ------------------------------------------------------------------------------
# Parked start
# ------------------------------------------------------------------------------

def harness():
    return (ROOT / "bench" / "loop" / "harness.sp").read_text()


def test_parked_start_holds_park_high_and_no_vctrl_source():
    text = start_state.op_harness(harness(), CODES, {"park": 1}, vctrl=start_state.PARKED)
    assert re.search(r"^vop_park\s+park\s+0\s+\{1\*vdd\}$", text, re.MULTILINE)
    assert not re.search(r"^[ev]op_vctrl\s", text, re.MULTILINE)
    assert sum(bool(re.search(rf"^vop_therm{bit}\s+\S+\s+0\s+\{{1\*vdd\}}$", text, re.MULTILINE))
               for bit in range(31)) == 16


def test_parked_start_without_park_fails():
    with pytest.raises(start_state.StartStateError, match="park high"):
        start_state.op_harness(harness(), CODES, {}, vctrl=start_state.PARKED)


# ------------------------------------------------------------------------------
# Codes at the entry into tracking
# ------------------------------------------------------------------------------

def track(fields):
    return [["track"] + fields.split()]


def test_track_entry_known_answer():
    codes, entry = acquire.track_entry(
        track("band 4 legs 16 pump 2 vctrl 0.33250 cal_fail 0 time_ns 9670.750"), "cold400")
    assert codes == {"band": 4, "legs": 16, "pump": 2, "vctrl": 0.3325, "cal_fail": 0}
    assert entry == pytest.approx(9.67075e-6)


def test_track_entry_garbled_or_failed_fails():
    with pytest.raises(acquire.AcquireError, match="no time"):
        acquire.track_entry(track("band 4 legs 16 pump 2 vctrl 0.33250 cal_fail 0"), "cold400")
    with pytest.raises(acquire.AcquireError, match="calibration failed"):
        acquire.track_entry(track("band 4 legs 16 pump 2 vctrl 0.3 cal_fail 1 time_ns 9.0"),
                            "cold400")
    with pytest.raises(acquire.model_bench.ModelError):
        acquire.track_entry([], "cold400")
    with pytest.raises(acquire.model_bench.ModelError):
        acquire.track_entry(track("band four legs 16 pump 2 vctrl 0.3 cal_fail 0 time_ns 9.0"),
                            "cold400")


# ------------------------------------------------------------------------------
# Leg walk in the model
# ------------------------------------------------------------------------------

WALK_LINES = """legs 16 0.0000
unlocked 0.0000
legs 20 200.0000
legs 21 65200.0000
legs 22 385200.0000
ramp 572700.0000
locked 572700.0000"""


def walk_results(text=WALK_LINES):
    return [line.split() for line in text.splitlines()]


def test_walk_known_answer():
    legs, rises, falls = acquire.walk_events(walk_results())
    walk = acquire.walk_of(legs, rises, falls, 200e-12, 3000e-9, 20)
    assert walk["walk_legs"] == 22
    assert walk["walk_steps"] == 2
    assert walk["walk_ns"] == pytest.approx(385.0)
    assert walk["walk_held_lock_ns"] == pytest.approx(572.5)
    assert walk["walk_locked_drops"] == 0


def test_walk_without_steps_starts_at_the_load():
    text = "legs 16 0.0000\nunlocked 0.0000\nlegs 20 200.0000\nlocked 82700.0000"
    legs, rises, falls = acquire.walk_events(walk_results(text))
    walk = acquire.walk_of(legs, rises, falls, 200e-12, 3000e-9, 20)
    assert (walk["walk_legs"], walk["walk_steps"], walk["walk_ns"]) == (20, 0, 0.0)


def test_walk_counts_a_drop_and_ignores_later_steps():
    text = WALK_LINES + "\nunlocked 600000.0000\nlocked 700000.0000\nlegs 23 1500000.0000"
    legs, rises, falls = acquire.walk_events(walk_results(text))
    walk = acquire.walk_of(legs, rises, falls, 200e-12, 3000e-9, 20)
    assert walk["walk_locked_drops"] == 1
    assert walk["walk_held_lock_ns"] == pytest.approx(699.8)
    assert walk["walk_legs"] == 22


def test_walk_that_does_not_hold_fails():
    text = WALK_LINES + "\nunlocked 600000.0000"
    legs, rises, falls = acquire.walk_events(walk_results(text))
    with pytest.raises(ValueError, match="does not rise again"):
        acquire.walk_of(legs, rises, falls, 200e-12, 3000e-9, 20)


def test_walk_garbled_line_fails():
    with pytest.raises(acquire.AcquireError, match="garbled"):
        acquire.walk_events(walk_results("legs twenty 200.0000"))

# ------------------------------------------------------------------------------
# test_measure.py: known-answer tests of the waveform measurements
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES.parents[1] / "tools"))

import measure  # noqa: E402

VDD = 0.7
PS = 1e-12
NS = 1e-9


# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def clock_supply():
    return measure.read_wrdata(CASES / "wrdata_clock_supply.txt",
                               ["v(clk)", "i(vdd)"])


def square(edges, slew=2 * PS):
    """Clock that starts low and toggles at each edge, with linear slews."""
    times = [edges[0] - 100 * PS]
    values = [0.0]
    level = 0.0
    for edge in edges:
        times += [edge - slew / 2, edge + slew / 2]
        values += [level, VDD - level]
        level = VDD - level
    times.append(edges[-1] + 100 * PS)
    values.append(level)
    return np.array(times), np.array(values)


def spur_edges(dbc, f_ref=400e6, f_out=3.2e9, cycles=23.4, phase=0.7):
    """Rising edges of f_out phase-modulated at f_ref to a given spur."""
    period = 1 / f_out
    amplitude = 2 * 10 ** (dbc / 20) * period / (2 * math.pi)
    count = np.arange(int(cycles * f_out / f_ref))
    edges = 100 * NS + count * period
    for _ in range(4):
        edges = 100 * NS + count * period + amplitude * np.sin(
            2 * math.pi * f_ref * edges + phase)
    return edges


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def test_read_ngspice_wrdata(clock_supply):
    assert list(clock_supply) == ["time", "v(clk)", "i(vdd)"]
    assert clock_supply["time"].size == 102
    assert clock_supply["time"][-1] == pytest.approx(1.5 * NS)
    assert clock_supply["i(vdd)"][0] == pytest.approx(-0.7e-3)
    assert clock_supply["v(clk)"].max() == pytest.approx(VDD)


@pytest.mark.parametrize("name, message", [
    ("wrdata_absent.txt", "cannot be read"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_one_row.txt", "1 data rows"),
    ("wrdata_garbled.txt", "line 9: 2 fields"),
    ("wrdata_unnamed.txt", "wr_vecnames"),
    ("wrdata_unscaled.txt", "wr_singlescale"),
    ("wrdata_nan.txt", "NaN"),
    ("wrdata_backwards.txt", "time decreases"),
])
def test_read_bad_wrdata_fails(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / name)


def test_read_missing_vector_fails():
    with pytest.raises(ValueError, match=r"no vector v\(out\)"):
        measure.read_wrdata(CASES / "wrdata_clock_supply.txt", ["v(out)"])


# ------------------------------------------------------------------------------
# Edges and periods
# ------------------------------------------------------------------------------

def test_crossings_of_ngspice_pulse(clock_supply):
    t, v = clock_supply["time"], clock_supply["v(clk)"]
    rising = measure.crossings(t, v, VDD / 2, "rise")
    falling = measure.crossings(t, v, VDD / 2, "fall")
    assert rising / NS == pytest.approx([0.11, 0.735, 1.36], abs=1e-6)
    assert falling / NS == pytest.approx([0.42, 1.045], abs=1e-6)
    assert measure.period(rising) == pytest.approx(0.625 * NS)
    assert measure.frequency(rising) == pytest.approx(1.6e9)


def test_crossings_interpolate_off_centre_level():
    t = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    v = np.array([0.0, 0.4, 0.4, 0.0])
    assert measure.crossings(t, v, 0.1, "rise") / PS == pytest.approx([2.5])
    assert measure.crossings(t, v, 0.1, "fall") / PS == pytest.approx([27.5])


def test_period_of_uneven_edges():
    edges = np.array([0.0, 290.0, 640.0, 930.0]) * PS
    assert measure.period(edges) == pytest.approx(310 * PS)
    assert measure.periods(edges) / PS == pytest.approx([290, 350, 290])


@pytest.mark.parametrize("call", [
    lambda: measure.crossings([0, 1], [0, 1, 2], 0.5),
    lambda: measure.crossings([0], [0], 0.5),
    lambda: measure.crossings([0, 1], [0, 1], 0.5, "up"),
    lambda: measure.crossings([0, 1], [0, float("nan")], 0.5),
    lambda: measure.period([1 * NS]),
    lambda: measure.period([2 * NS, 1 * NS, 3 * NS]),
    lambda: measure.frequency([]),
])
def test_edges_bad_input_fails(call):
    with pytest.raises(ValueError):
        call()


def test_high_since_takes_last_rise():
    # Rises at 10 ps, falls at 40 ps, rises again at 70 ps for good
    t = np.array([0.0, 20.0, 30.0, 50.0, 60.0, 80.0, 100.0]) * PS
    v = np.array([0.0, VDD, VDD, 0.0, 0.0, VDD, VDD])
    assert measure.high_since(t, v, VDD / 2) / PS == pytest.approx(70.0)
    # One rise only
    v = np.array([0.0, 0.0, 0.0, 0.0, 0.0, VDD, VDD])
    assert measure.high_since(t, v, VDD / 2) / PS == pytest.approx(70.0)
    assert measure.high_since(t, np.full(t.size, VDD), VDD / 2) == 0.0


def test_high_since_off_centre_level():
    t = np.array([0.0, 10.0, 20.0]) * PS
    v = np.array([0.0, 0.0, 0.4])
    assert measure.high_since(t, v, 0.1) / PS == pytest.approx(12.5)


@pytest.mark.parametrize("v", [[VDD, VDD, 0.0], [0.0, 0.0, 0.0],
                               [0.0, VDD], [0.0, float("nan"), VDD]])
def test_high_since_closed_or_bad_fails(v):
    t = np.arange(3) * PS
    with pytest.raises(ValueError):
        measure.high_since(t, v, VDD / 2)


# ------------------------------------------------------------------------------
# Lock error
# ------------------------------------------------------------------------------

REF = 1 * NS + np.arange(15) * 2.5 * NS


def test_edge_offsets_sign():
    fb = REF + np.where(np.arange(15) % 2, 30, -20) * PS
    offsets = measure.edge_offsets(REF, fb)
    assert offsets[:4] / PS == pytest.approx([-20, 30, -20, 30])


@pytest.mark.parametrize("first, second", [(30, -50), (-50, 30),
                                           (50, -30), (-30, 50)])
def test_lock_error_takes_largest_magnitude(first, second):
    offsets = np.full(15, 5.0)
    offsets[8], offsets[12] = first, second
    error = measure.lock_error(REF, REF + offsets * PS, cycles=10)
    assert error == pytest.approx(50 * PS)


def test_lock_error_reads_only_last_cycles():
    offsets = np.full(15, 5.0)
    offsets[4] = 90
    assert measure.lock_error(REF, REF + offsets * PS) == pytest.approx(5 * PS)
    assert measure.lock_error(REF, REF + offsets * PS,
                              cycles=11) == pytest.approx(90 * PS)


def test_lock_error_ignores_feedback_after_run():
    fb = (REF + 40 * PS)[:-1]
    t_stop = REF[-1] + 20 * PS
    assert measure.lock_error(REF, fb) == pytest.approx(2.5 * NS - 40 * PS)
    assert measure.lock_error(REF, fb, t_stop=t_stop) == pytest.approx(40 * PS)


@pytest.mark.parametrize("ref, fb, cycles", [
    (REF[:5], REF[:5], 10),
    (REF, [], 10),
    (REF, REF, 0),
    (REF[::-1], REF, 10),
])
def test_lock_error_bad_input_fails(ref, fb, cycles):
    with pytest.raises(ValueError):
        measure.lock_error(ref, fb, cycles)


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("dbc", [-35.0, -41.0, -60.0])
def test_reference_spur_known_level(dbc):
    assert measure.reference_spur(spur_edges(dbc), 400e6) == pytest.approx(
        dbc, abs=0.05)


def test_reference_spur_other_frequency_is_not_counted():
    edges = spur_edges(-30.0, f_ref=800e6)
    assert measure.reference_spur(edges, 400e6) < -50


def test_reference_spur_of_divider_pattern():
    # A fixed 8-edge pattern of timing errors repeats once a reference cycle,
    # so its first harmonic is the spur.
    period = 312.5 * PS
    pattern = np.array([0.0, 0.4, 0.1, -0.3, 0.0, 0.2, -0.5, 0.1]) * PS
    count = np.arange(8 * 30)
    edges = 50 * NS + count * period + np.tile(pattern, 30)
    harmonic = 2 / 8 * abs(np.sum(pattern * np.exp(-2j * np.pi * np.arange(8) / 8)))
    beta = 2 * math.pi * harmonic / period
    expected = 20 * math.log10(beta / 2)
    assert measure.reference_spur(edges, 400e6) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("edges, f_ref", [
    (spur_edges(-35.0, cycles=1.5), 400e6),
    (spur_edges(-35.0), 0.0),
    (spur_edges(-35.0)[::8], 400e6),
    (spur_edges(-35.0)[:5], 400e6),
    (spur_edges(-35.0)[::-1], 400e6),
])
def test_reference_spur_bad_input_fails(edges, f_ref):
    with pytest.raises(ValueError):
        measure.reference_spur(edges, f_ref)


# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------

def test_average_power_of_ngspice_supply(clock_supply):
    # The load carries (vdd - v(clk)) / 1k, and v(clk) averages 0.31 / 0.625
    # of vdd over whole periods.
    power = measure.average_power(clock_supply["time"], clock_supply["i(vdd)"],
                                  VDD, 0.1 * NS, 1.35 * NS)
    assert power == pytest.approx(VDD * VDD * 0.504 / 1e3, rel=1e-6)


def test_average_power_weights_time():
    t = np.concatenate([np.linspace(0, 1, 101), [1.001, 2.0]]) * NS
    current = np.where(t < 1.0005 * NS, -1e-3, -3e-3)
    power = measure.average_power(t, current, VDD, 0.0, 2 * NS)
    assert power == pytest.approx(VDD * 2e-3, rel=1e-3)


def test_average_power_interpolates_window_ends():
    t = np.array([0.0, 1.0, 2.0]) * NS
    current = np.array([0.0, -2e-3, 0.0])
    power = measure.average_power(t, current, VDD, 0.5 * NS, 1.0 * NS)
    assert power == pytest.approx(VDD * 1.5e-3)


def test_average_power_sign_and_supply_waveform():
    t = np.array([0.0, 1.0]) * NS
    sinking = measure.average_power(t, [1e-3, 1e-3], VDD, 0, 1 * NS)
    assert sinking == pytest.approx(-VDD * 1e-3)
    varying = measure.average_power(t, [-1e-3, -1e-3], [0.6, 0.8], 0, 1 * NS)
    assert varying == pytest.approx(0.7e-3)


@pytest.mark.parametrize("t_start, t_stop", [(0.5, 0.5), (0.6, 0.4),
                                             (-0.1, 0.5), (0.5, 1.2)])
def test_average_power_bad_window_fails(t_start, t_stop):
    t = np.array([0.0, 1.0]) * NS
    with pytest.raises(ValueError):
        measure.average_power(t, [-1e-3, -1e-3], VDD, t_start * NS,
                              t_stop * NS)


def test_average_power_bad_input_fails():
    with pytest.raises(ValueError):
        measure.average_power([0, 1e-9], [-1e-3], VDD, 0, 1e-9)
    with pytest.raises(ValueError):
        measure.average_power([0, 1e-9], [-1e-3, float("nan")], VDD, 0, 1e-9)


# ------------------------------------------------------------------------------
# Thermometer code
# ------------------------------------------------------------------------------

T_CODE = np.arange(0, 3000) * PS


def bits_switching(times, count=6):
    """Bits that each step from low to high (or back, if negative) at a time."""
    bits = np.zeros((count, T_CODE.size))
    for bit, time in enumerate(times):
        if time is None:
            continue
        rising = T_CODE >= abs(time) * PS
        bits[bit] = VDD * (rising if time > 0 else ~rising)
    return bits


def test_code_steps_merges_close_bits():
    bits = bits_switching([500, 504, 1500])
    assert measure.code_steps(T_CODE, bits, VDD) == 2
    changes = measure.code_changes(T_CODE, bits, VDD)
    assert [(old, new) for _, old, new in changes] == [(0, 2), (2, 3)]
    assert changes[0][0] == pytest.approx(500 * PS)


def test_code_steps_counts_both_directions():
    bits = bits_switching([500, -1500, None])
    changes = measure.code_changes(T_CODE, bits, VDD)
    assert [(old, new) for _, old, new in changes] == [(1, 2), (2, 1)]
    assert changes[1][0] == pytest.approx(1500 * PS)


def test_code_steps_ignores_glitch():
    bits = bits_switching([None])
    bits[3, (T_CODE >= 800 * PS) & (T_CODE < 810 * PS)] = VDD
    assert measure.code_steps(T_CODE, bits, VDD) == 0


@pytest.mark.parametrize("bits", [[], [np.zeros(10)], [[0, 1, "x"] * 1000]])
def test_code_steps_bad_input_fails(bits):
    with pytest.raises(ValueError):
        measure.code_steps(T_CODE, bits, VDD)


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def test_pulse_widths_of_ngspice_pulse(clock_supply):
    t, v = clock_supply["time"], clock_supply["v(clk)"]
    high = measure.pulse_widths(t, v, VDD / 2, "high")
    low = measure.pulse_widths(t, v, VDD / 2, "low")
    assert high / NS == pytest.approx([0.31, 0.31], abs=1e-6)
    assert low / NS == pytest.approx([0.315, 0.315], abs=1e-6)


def clock_edges(halves):
    return 1 * NS + np.cumsum(np.array(halves, dtype=float) * PS)


@pytest.mark.parametrize("narrow_high, narrow_low", [(125, 140), (140, 125)])
def test_narrowest_pulse_takes_smallest(narrow_high, narrow_low):
    # Odd halves are high. Each narrow pulse sits between two 312.5 ps periods.
    halves = [156.25] * 40
    halves[10:13] = [312.5 - narrow_high, narrow_high, 312.5 - narrow_high]
    halves[25:28] = [312.5 - narrow_low, narrow_low, 312.5 - narrow_low]
    t, v = square(clock_edges(halves))
    share = measure.narrowest_pulse(t, v, VDD / 2)
    assert share == pytest.approx(min(narrow_high, narrow_low) / 312.5,
                                  abs=1e-6)


def test_narrowest_pulse_across_standby():
    halves = [156.25] * 20 + [5000.0] + [156.25] * 20
    t, v = square(clock_edges(halves))
    assert measure.narrowest_pulse(t, v, VDD / 2) == pytest.approx(0.5,
                                                                    abs=1e-6)


def test_narrowest_pulse_sees_missing_pulse():
    halves = [156.25] * 20 + [468.75] + [156.25] * 20
    t, v = square(clock_edges(halves))
    assert measure.narrowest_pulse(t, v, VDD / 2) == pytest.approx(1 / 3,
                                                                    abs=1e-6)


def test_pulses_bad_input_fails():
    t, v = square(clock_edges([156.25] * 2))
    with pytest.raises(ValueError):
        measure.narrowest_pulse(t, v, VDD / 2)
    with pytest.raises(ValueError):
        measure.pulse_widths(t, v + 1, VDD / 2)
    with pytest.raises(ValueError):
        measure.pulse_widths(t, v, VDD / 2, "wide")

# ------------------------------------------------------------------------------
# test_steps_pulses.py: steps bench measurements and snapshot hand-over
# ------------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES.parents[1] / "bench" / "steps"))

import pulses  # noqa: E402
import replay  # noqa: E402

# Other benches have a run.py of their own, so this one is loaded by path
_spec = importlib.util.spec_from_file_location("steps_run", CASES.parents[1] / "bench" / "steps" / "run.py")
steps_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(steps_run)

VDD = 0.7
PS = 1e-12
NS = 1e-9


def waveform(edges, start, stop, first_level=0.0, slew=10 * PS, step=1 * PS):
    """Clock sampled every step, toggling at each edge with a linear slew."""
    time = np.arange(start, stop, step)
    value = np.full(len(time), first_level)
    level = first_level
    for edge in edges:
        target = VDD - level
        ramp = np.clip((time - (edge - slew / 2)) / slew, 0.0, 1.0)
        value = np.where(time >= edge - slew / 2, level + (target - level) * ramp, value)
        level = target
    return time, value


def clock(period, duty, count, start=0.0):
    edges = []
    for k in range(count):
        edges += [start + k * period, start + k * period + duty * period]
    return edges


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_edges_known_times():
    edges = clock(300 * PS, 0.4, 6, start=100 * PS)
    time, value = waveform(edges, 0.0, 2 * NS)
    found, directions, partial = pulses.clock_edges(time, value, VDD)
    assert np.allclose(found, edges, atol=0.2 * PS)
    assert list(directions) == [1, -1] * 6
    assert partial == 0


def test_partial_pulse_counted_not_edge():
    time = np.arange(0, 1 * NS, 1 * PS)
    value = np.where((time > 300 * PS) & (time < 340 * PS), 0.6 * VDD, 0.0)
    found, _, partial = pulses.clock_edges(time, value, VDD)
    assert len(found) == 0
    assert partial == 1


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "shape"])
def test_edges_garbled_input_fails(garble):
    time, value = waveform(clock(300 * PS, 0.5, 4, 100 * PS), 0.0, 1.5 * NS)
    if garble == "nan":
        value[100] = np.nan
    elif garble == "backwards":
        time[200], time[201] = time[201], time[200]
    elif garble == "short":
        time, value = time[:2], value[:2]
    else:
        value = value[:-1]
    with pytest.raises(pulses.MeasurementError):
        pulses.clock_edges(time, value, VDD)


# ------------------------------------------------------------------------------
# Narrowest pulse
# ------------------------------------------------------------------------------

def test_duty_known_answer():
    edges = clock(300 * PS, 0.4, 10)
    share, _, direction = pulses.narrowest_pulse(edges, [1, -1] * 10, 0.0, 3 * NS)
    assert share == pytest.approx(40.0, abs=1e-6)
    assert direction == 1


def test_pulse_against_mean_of_periods_around_it():
    # periods change from 300 to 200 ps across the pulse from 300 to 400 ps
    edges = np.array([0, 150, 300, 400, 500, 600, 700, 800]) * PS
    share, time, direction = pulses.narrowest_pulse(edges, [1, -1] * 4, 0.0, 1 * NS)
    assert share == pytest.approx(100.0 * 100 / 225, abs=1e-6)
    assert time == pytest.approx(300 * PS)
    assert direction == 1


@pytest.mark.parametrize("order", ["narrow_first", "narrow_last"])
def test_narrowest_in_both_orders(order):
    edges = list(clock(300 * PS, 0.5, 12))
    directions = [1, -1] * 12
    narrow, wide = 3, 17
    if order == "narrow_last":
        narrow, wide = wide, narrow
    edges[narrow] -= 30 * PS
    edges[wide] -= 15 * PS
    share, time, _ = pulses.narrowest_pulse(edges, directions, 0.0, 4 * NS)
    # the shortened pulse ends 30 ps early, so one period around it is 270 ps
    assert share == pytest.approx(100.0 * 120 / 285, abs=1e-6)
    assert time == pytest.approx(edges[narrow - 1])


def test_gated_span_is_not_a_pulse():
    first = clock(300 * PS, 0.5, 5)
    second = clock(300 * PS, 0.45, 5, start=5 * NS)
    edges = first + second
    share, time, _ = pulses.narrowest_pulse(edges, [1, -1] * 10, 0.0, 7 * NS)
    assert share == pytest.approx(45.0, abs=1e-6)
    assert time >= 5 * NS


def test_gated_at_start_judges_first_pulse():
    edges = [2 * NS, 2 * NS + 100 * PS] + clock(300 * PS, 0.5, 5, start=2 * NS + 300 * PS)
    share, time, _ = pulses.narrowest_pulse(edges, [1, -1] * 6, 0.0, 4 * NS)
    assert share == pytest.approx(100.0 / 3, abs=1e-6)
    assert time == pytest.approx(2 * NS)


def test_stuck_high_fails():
    edges = clock(300 * PS, 0.5, 4) + [3 * NS, 6 * NS]
    with pytest.raises(pulses.MeasurementError):
        pulses.narrowest_pulse(edges, [1, -1] * 5, 0.0, 7 * NS)


@pytest.mark.parametrize("garble", ["repeat", "backwards", "few", "nan", "outside"])
def test_pulse_garbled_edges_fail(garble):
    edges = np.array(clock(300 * PS, 0.5, 6))
    directions = np.array([1, -1] * 6)
    stop = 2 * NS
    if garble == "repeat":
        directions[4] = directions[3]
    elif garble == "backwards":
        edges[5], edges[6] = edges[6], edges[5]
    elif garble == "few":
        edges, directions = edges[:3], directions[:3]
    elif garble == "nan":
        edges[2] = np.nan
    else:
        stop = 1 * NS
    with pytest.raises(pulses.MeasurementError):
        pulses.narrowest_pulse(edges, directions, 0.0, stop)


@pytest.mark.parametrize("results", [[(47.1, "clki"), (48.3, "clkq")], [(48.3, "clkq"), (47.1, "clki")]])
def test_worst_in_both_orders(results):
    assert pulses.worst(results) == (47.1, "clki")
    assert pulses.worst(share for share, _ in results) == 47.1


def test_worst_of_nothing_fails():
    with pytest.raises(pulses.MeasurementError):
        pulses.worst([])


# ------------------------------------------------------------------------------
# Restart
# ------------------------------------------------------------------------------

def ring_start(enable, first_rise, slow, period, count):
    rises = [first_rise, first_rise + slow]
    while len(rises) < count:
        rises.append(rises[-1] + period)
    edges = []
    for rise in rises:
        edges += [rise, rise + period / 2]
    return np.array(edges), np.array([1, -1] * len(rises))


def test_restart_known_answer():
    edges, directions = ring_start(1 * NS, 1.6 * NS, 500 * PS, 250 * PS, 20)
    delay, frequency = pulses.restart_time(edges, directions, 1 * NS, 8 * NS)
    assert delay == pytest.approx(1.1 * NS, abs=1 * PS)
    assert frequency == pytest.approx(4e9, rel=1e-9)


def test_restart_without_oscillation_fails():
    edges, directions = ring_start(1 * NS, 1.6 * NS, 500 * PS, 250 * PS, 4)
    with pytest.raises(pulses.MeasurementError):
        pulses.restart_time(edges, directions, 1 * NS, 8 * NS)


def test_restart_unsettled_fails():
    rises = 1 * NS + np.cumsum(np.linspace(400, 250, 16) * PS)
    edges = np.ravel(np.column_stack([rises, rises + 100 * PS]))
    with pytest.raises(pulses.MeasurementError):
        pulses.restart_time(edges, [1, -1] * 16, 1 * NS, 8 * NS)


def test_restart_window_ends_before_a_later_kick():
    edges, directions = ring_start(1 * NS, 1.6 * NS, 500 * PS, 250 * PS, 40)
    edges[edges > 8 * NS] += 6 * PS
    edges[edges > 8.3 * NS] -= 6 * PS
    delay, _ = pulses.restart_time(edges, directions, 1 * NS, 7 * NS)
    assert delay == pytest.approx(1.1 * NS, abs=1 * PS)
    late, _ = pulses.restart_time(edges, directions, 1 * NS, 11 * NS)
    assert late > 6 * NS


# ------------------------------------------------------------------------------
# Recordings
# ------------------------------------------------------------------------------

def test_record_windows():
    rows = replay.read_record(CASES / "steps_record.txt")
    assert replay.band_step_window(rows) == (1009000, 1010000)
    assert replay.thermometer_window(rows) == (1115000, 1519000)
    assert replay.standby_windows(rows) == (3193000, 5281000, 5295000, 5297000)


def test_code_change_after_each_restart():
    rows = replay.read_record(CASES / "steps_record.txt")
    assert replay.code_change(rows, 3193000) == 3277000
    assert replay.code_change(rows, 5297000) == 5381000
    assert replay.code_change(rows, 5381000) is None


def test_settle_limit_stops_at_the_first_code_change():
    rows = replay.read_record(CASES / "steps_record.txt")
    times = {3193000: 1 * NS, 3214000: 4 * NS, 3277000: 7 * NS, 5281000: 10 * NS}
    assert steps_run.settle_limit(rows, times, 3193000, 17 * NS) == 7 * NS
    assert steps_run.settle_limit(rows, times, 3193000, 5 * NS) == 5 * NS
    assert steps_run.settle_limit(rows, times, 5297000, 23 * NS) == 23 * NS


def test_cut_shortens_long_waits_only():
    rows = replay.read_record(CASES / "steps_record.txt")
    initial, events, stop = replay.cut(rows, 3192000, 3290000, 3000, 1000)
    assert initial["osc_en"] == 0
    assert [bench for bench, _, _ in events] == [2000, 5000, 8000]
    assert stop == 8000 + 3290000 - 3277000


@pytest.mark.parametrize("name", ["steps_record_unknown.txt", "steps_record_backwards.txt",
                                  "steps_record_therm.txt", "steps_record_missing.txt"])
def test_record_garbled_fails(name):
    with pytest.raises(replay.RecordError):
        replay.read_record(CASES / name)


# ------------------------------------------------------------------------------
# Snapshot hand-over
# ------------------------------------------------------------------------------

RING = {"xvco.p1", "xvco.n1", "xvco.p2", "xvco.n2", "xvco.p3", "xvco.n3", "xvco.p4", "xvco.n4"}
KEPT = RING | {"xvco.vtop", "xvco.tap4", "xbias.enb", "nbias"}
DIVIDERS = {"xvco.xdivi.st3", "xvco.xdiv4.n2", "xvco.divib", "clkdiv2", "divclkb", "xdiv4.m1",
            "xdiv8.sf_p", "fb", "fbload"}


def snapshot_waves():
    """The case's node voltages at 1 ns, after a first sample at 0 V."""
    lines = (CASES / "steps_snapshot.txt").read_text().split("\n")[1:]
    waves = {"time": np.array([0.0, 1 * NS])}
    for line in lines:
        if line.strip():
            name, volts = line.split()
            waves[name] = np.array([0.0, float(volts)])
    return waves


def test_snapshot_keeps_dividers_drops_lines():
    values = steps_run.snapshot(snapshot_waves(), 1 * NS)
    assert set(values) == KEPT | DIVIDERS
    assert values["xvco.xdiv4.n2"] == pytest.approx(0.7012)
    assert values["xvco.n2"] == pytest.approx(-0.0148)


def held_at(start):
    """Snapshot nodes held in a run that starts at start(rows), the snapshot
    taken just before the standby run's ramped leg."""
    rows = replay.read_record(CASES / "steps_record.txt")
    values = steps_run.snapshot(snapshot_waves(), 1 * NS)
    _, ramped, _, _ = replay.standby_windows(rows)
    taken = replay.state_at(rows, ramped - 1)
    return values, steps_run.held_nodes(values, taken, replay.state_at(rows, start(rows)))


def test_thermometer_run_holds_dividers():
    values, held = held_at(lambda rows: replay.thermometer_window(rows)[0] - steps_run.LEAD_PS)
    assert held == values
    assert steps_run.initial_conditions(held).count(".ic v(") == len(KEPT | DIVIDERS)


def test_band_run_in_reset_leaves_dividers():
    _, held = held_at(lambda rows: replay.band_step_window(rows)[0] - steps_run.BAND_LEAD_PS)
    assert set(held) == KEPT
    assert "v(clkdiv2)" not in steps_run.initial_conditions(held)


# ------------------------------------------------------------------------------
# Band run lengths
# ------------------------------------------------------------------------------

LOWER_RECORD = """time_ps osc_en out_en band therm ramp pfd_rst locked
1 0 0 7 0000ffff 0 1 0
9000 1 0 7 0000ffff 0 1 0
1009000 1 0 8 0000ffff 0 1 0
1010000 1 0 8 0000ffff 0 0 0
"""


def test_band_runs_end_after_the_release_and_the_first_one_later(monkeypatch, tmp_path):
    (tmp_path / "record_lower.txt").write_text(LOWER_RECORD)
    lower = replay.read_record(tmp_path / "record_lower.txt")
    upper = replay.read_record(CASES / "steps_record.txt")
    stops = {}

    def simulate(corner, name, rows, start, stop, forced, conditions, title):
        stops[name] = stop
        return {}, {}, stop * PS

    monkeypatch.setattr(steps_run, "simulate", simulate)
    monkeypatch.setattr(steps_run, "output_pulse", lambda corner, name, waves, end: (48.0, 0))
    monkeypatch.setattr(steps_run, "snapshot", lambda waves, time: {})
    step, release_up = replay.band_step_window(lower)
    _, release_down = replay.band_step_window(upper)
    steps_run.band_cases(None, lower, upper, {}, replay.state_at(lower, step - 1), 270 * PS, {})

    assert stops["band_up_0"] == release_up + steps_run.SNAPSHOT_TAIL_PS
    assert [stops[f"band_up_{index}"] for index in (1, 2, 3)] == [release_up + steps_run.BAND_TAIL_PS] * 3
    assert [stops[f"band_down_{index}"] for index in range(4)] == [release_down + steps_run.BAND_TAIL_PS] * 4

# ------------------------------------------------------------------------------
# test_model_blocks.py: block measurements and fits of the model bench
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench" / "model"))

import blocks  # noqa: E402
import run  # noqa: E402
import spice  # noqa: E402

VDD = 0.7
PS = 1e-12


def square(edges, stop, slew=2 * PS, step=1 * PS):
    """Clock sampled every step, starting low and toggling at each edge."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    level = 0.0
    for edge in edges:
        ramp = np.clip((time - (edge - slew / 2)) / slew, 0.0, 1.0)
        target = VDD - level
        value = np.where(time >= edge - slew / 2, level + (target - level) * ramp, value)
        level = target
    return time, value


# ------------------------------------------------------------------------------
# Waveform files and logs
# ------------------------------------------------------------------------------

def test_table_reads_named_columns():
    table = spice.read_table(CASES / "model_tail_band.txt", ["v(vtop)", "i(vvtop)"], 10)
    assert table["v(vtop)"][0] == pytest.approx(0.15)
    assert table["i(vvtop)"][9] == pytest.approx(4e-4 * (1 - 0.4 * (0.375 - 0.375)))


@pytest.mark.parametrize("name", ["model_tail_band_garbled.txt", "model_tail_band_nan.txt",
                                  "model_tail_band_empty.txt", "model_tail_band_missing.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / name, ["v(vtop)", "i(vvtop)"], 10)


def test_missing_column_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / "model_tail_band.txt", ["v(vtop)", "i(vdd)"], 10)


def test_aborted_run_fails_and_clean_run_passes():
    with pytest.raises(spice.SimulationError):
        spice.check_log((CASES / "model_ngspice_abort.log").read_text(), "ring")
    spice.check_log((CASES / "model_ngspice_clean.log").read_text(), "ring")


def test_model_log_gives_codes():
    lines = (CASES / "model_tb_cold.log").read_text().splitlines()
    results, assertions = run.parse_model_log(lines, "cold")
    assert float(run.single(results, "cold_lock_ns", "cold")[1]) == pytest.approx(4880.75)
    codes = run.codes_of(run.single(results, "settled", "cold"))
    assert codes == {"band": 4, "legs": 19, "pump": 2, "vctrl": 0.42121, "cal_fail": 0}
    assert assertions == []


def test_truncated_or_garbled_model_log_fails():
    lines = (CASES / "model_tb_truncated.log").read_text().splitlines()
    with pytest.raises(run.ModelError):
        run.parse_model_log(lines, "cold")
    lines = (CASES / "model_tb_garbled.log").read_text().splitlines()
    results, _ = run.parse_model_log(lines, "cold")
    with pytest.raises(run.ModelError):
        run.codes_of(run.single(results, "settled", "cold"))


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def ring_table(edges, stop, current=3e-4, enable=20e-12):
    time, value = square(edges, stop)
    table = {"time": time, "v(xvco.tapi)": value, "v(xvco.vtop)": np.full_like(time, 0.4),
             "v(en)": np.where(time > enable, VDD, 0.0)}
    for index, name in enumerate(blocks.RING_SWITCHES):
        table[f"@n.xvco.xtail.{name}[ids]"] = np.full_like(time, -current / 6)
    return table


def test_ring_levels_give_each_frequency():
    starts, ends, settles = [0.6e-9, 3.0e-9], [3.0e-9, 5.0e-9], [0.4e-9, 0.4e-9]
    edges = list(np.arange(0.65e-9, 3.0e-9, 0.25e-9)) + list(np.arange(3.05e-9, 5.0e-9, 0.125e-9))
    table = ring_table(edges, 5.0e-9)
    levels = blocks.measure_ring_levels(table, starts, ends, settles, VDD)
    assert levels[0][1] == pytest.approx(2.0e9, rel=1e-3)
    assert levels[1][1] == pytest.approx(4.0e9, rel=1e-3)
    assert levels[1][2] == pytest.approx(0.4)
    assert levels[1][0] == pytest.approx(3e-4)


def test_ring_level_without_edges_fails():
    table = ring_table([], 2e-9)
    with pytest.raises(spice.SimulationError):
        blocks.measure_ring_levels(table, [0.5e-9], [2e-9], [0.4e-9], VDD)


def test_restart_of_a_ring_that_starts_late():
    # the tap rises at 60 ps as the hold pattern is set up and falls at
    # 0.5 ns, then rises every 0.5 ns from 1.04 ns. With enable crossing
    # vdd/2 at 20.5 ps, a ring started at 0.54 ns gives its first edge at
    # 1.04 ns.
    edges = [60e-12, 0.5e-9] + list(np.arange(1.04e-9, 6e-9, 0.25e-9))
    table = ring_table(edges, 6e-9)
    assert blocks.measure_restart(table, 6e-9, VDD) == pytest.approx(0.5195e-9, abs=1e-12)


def levels_of(current, frequency):
    return [{"current": i, "frequency": f, "vtop": 0.4} for i, f in zip(current, frequency)]


def test_ring_fit_returns_a_power_law():
    current = np.array([100, 200, 400, 800, 1600]) * 1e-6
    frequency = 3.2e9 * (current / 400e-6) ** 0.55
    ring = blocks.fit_ring(levels_of(current[::-1], frequency[::-1]))
    assert ring["fit_error_pct"] < 1e-6
    assert blocks.ring_frequency(ring, 300e-6) == pytest.approx(3.2e9 * 0.75 ** 0.55, rel=1e-6)
    # beyond the measured range the slope carries on
    assert blocks.ring_frequency(ring, 3200e-6) == pytest.approx(3.2e9 * 8 ** 0.55, rel=1e-6)


def test_ring_fit_refuses_a_falling_frequency():
    levels = levels_of([100e-6, 200e-6, 400e-6, 800e-6], [2e9, 1.5e9, 3e9, 4e9])
    with pytest.raises(spice.SimulationError):
        blocks.fit_ring(levels)


def test_ring_current_at_a_frequency():
    current = np.array([100, 200, 400, 800, 1600]) * 1e-6
    frequency = 3.2e9 * (current / 400e-6) ** 0.55
    ring = blocks.fit_ring(levels_of(current, frequency))
    assert blocks.ring_current_at(ring, 3.2e9) == pytest.approx(400e-6, rel=1e-3)
    with pytest.raises(spice.SimulationError):
        blocks.ring_current_at(ring, 10e9)


def test_vtop_line_is_tangent_to_the_ring():
    current = np.array([100, 200, 400, 800]) * 1e-6
    vtop = 0.2 + 300 * current - 1e5 * current ** 2
    ring = {"vtop_current": current.tolist(), "vtop": vtop.tolist()}
    intercept, resistance = blocks.vtop_line(ring, 450e-6)
    assert resistance == pytest.approx(300 - 2e5 * 450e-6, rel=1e-6)
    assert intercept + resistance * 450e-6 == pytest.approx(blocks.ring_vtop(ring, 450e-6))
    with pytest.raises(spice.SimulationError):
        blocks.vtop_line({"vtop_current": current.tolist(), "vtop": vtop[::-1].tolist()}, 450e-6)


def test_pole_of_a_first_order_response():
    frequency = np.logspace(3, 9, 121)
    magnitude = 2.0 / np.sqrt(1 + (frequency / 1.5e5) ** 2)
    assert blocks.corner_pole(frequency, magnitude) == pytest.approx(1.5e5, rel=0.01)
    with pytest.raises(spice.SimulationError):
        blocks.corner_pole(frequency, np.full_like(frequency, 2.0))


# ------------------------------------------------------------------------------
# Comparator, divider, bias
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_comparator_offset_in_both_orders(order):
    overdrives = [-8, 2, -2, 0.5, -0.5][::order]
    decisions = [d > -1.2 for d in [-8, 2, -2, 0.5, -0.5]][::order]
    offset, resolution = blocks.offset_from_decisions(overdrives, decisions)
    assert offset == pytest.approx(-1.25)
    assert resolution == pytest.approx(0.75)


def test_comparator_that_never_switches_or_is_not_monotonic_fails():
    with pytest.raises(spice.SimulationError):
        blocks.offset_from_decisions([-8, 2, -2], [True, True, True])
    with pytest.raises(spice.SimulationError):
        blocks.offset_from_decisions([-8, 2, -2], [True, False, True])


def divided(ratio, delay, period=250 * PS, cycles=40):
    clock = [k * period / 2 for k in range(1, 2 * cycles)]
    rises = clock[::2]
    output = [rises[k] + delay for k in range(3, len(rises), ratio)]
    toggles = sorted(output + [edge + ratio * period / 2 for edge in output])
    time, clock_wave = square(clock, cycles * period)
    _, output_wave = square(toggles, cycles * period)
    return {"time": time, "v(clk)": clock_wave, "v(fb)": output_wave}


def test_divider_ratio_and_delay():
    result = blocks.measure_divider(divided(8, 70 * PS), VDD)
    assert result["delay"] == pytest.approx(70 * PS, abs=1 * PS)


def test_divider_with_a_wrong_ratio_fails():
    with pytest.raises(spice.SimulationError):
        blocks.measure_divider(divided(4, 70 * PS), VDD)


def test_bias_start_time():
    time = np.arange(0.0, 1.2e-6, 0.1e-9)
    enable = np.where(time > 30e-12, VDD, 0.0)
    current = 10e-6 * (1 - np.exp(-np.maximum(time - 30e-12, 0.0) / 50e-9))
    result = blocks.measure_bias({"time": time, "v(en)": enable, "i(vpd)": current,
                                  "i(vnd)": -current}, VDD)
    # 10% of the final value is left after 50 ns * ln(10)
    assert result["start"] == pytest.approx(50e-9 * math.log(10), rel=0.01)


def test_bias_that_never_starts_fails():
    time = np.arange(0.0, 1.2e-6, 0.1e-9)
    table = {"time": time, "v(en)": np.where(time > 30e-12, VDD, 0.0),
             "i(vpd)": np.zeros_like(time), "i(vnd)": np.zeros_like(time)}
    with pytest.raises(spice.SimulationError):
        blocks.measure_bias(table, VDD)

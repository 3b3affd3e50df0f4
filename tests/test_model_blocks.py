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


# ------------------------------------------------------------------------------
# Cold lock that holds
# ------------------------------------------------------------------------------

def cold_results(name):
    results, _ = run.parse_model_log((CASES / name).read_text().splitlines(), "cold")
    return results


def test_cold_lock_held_from_the_first_locked():
    lock = run.cold_lock_of(cold_results("model_tb_cold.log"), "cold")
    assert lock == {"first_lock_ns": pytest.approx(4880.75), "lock_ns": pytest.approx(4880.75),
                    "drops": 0, "watch_ns": pytest.approx(15406.689)}


def test_cold_lock_after_drops_is_the_last_rise():
    lock = run.cold_lock_of(cold_results("model_tb_cold_relocked.log"), "cold")
    assert lock["first_lock_ns"] == pytest.approx(4880.75)
    assert lock["lock_ns"] == pytest.approx(6230.75)
    assert lock["drops"] == 2


@pytest.mark.parametrize("name", ["model_tb_cold_unlocked.log", "model_tb_cold_garbled_drops.log",
                                  "model_tb_cold_disagree.log",
                                  "model_tb_cold_first_missing.log"])
def test_cold_run_unlocked_garbled_or_incomplete_fails(name):
    with pytest.raises(run.ModelError):
        run.cold_lock_of(cold_results(name), "cold")


# ------------------------------------------------------------------------------
# Tail step at the ramp rise
# ------------------------------------------------------------------------------

def rise_record(step, tau, rise=blocks.RAMP_RISE_AT, stop=blocks.RAMP_RISE_STOP, level=400e-6):
    """Tail current with a step at the rise that decays with tau, sampled
    densely at the edge and sparsely elsewhere, with a 1 ns switching glitch."""
    time = np.unique(np.concatenate([np.linspace(0.0, rise, 21),
                                     np.linspace(rise, rise + 2e-9, 400),
                                     np.linspace(rise + 2e-9, stop, 60)]))
    current = np.where(time <= rise, level, level + step * np.exp(-(time - rise) / tau))
    glitch = (time > rise) & (time < rise + 1e-9)
    current[glitch] += 20e-6
    return time, current


@pytest.mark.parametrize("step", [-3.44e-6, 0.03e-6])
def test_ramp_rise_step_of_a_known_decay(step):
    time, current = rise_record(step, 1.5e-6)
    assert blocks.ramp_rise_step(time, current, 1.5e-6) == pytest.approx(step, rel=1e-3, abs=1e-10)


def test_ramp_rise_step_needs_the_whole_window_and_a_time_constant():
    time, current = rise_record(-3.44e-6, 1.5e-6)
    short = time < blocks.RAMP_RISE_AT + 30e-9
    with pytest.raises(spice.SimulationError):
        blocks.ramp_rise_step(time[short], current[short], 1.5e-6)
    late = time > 0.6 * blocks.RAMP_RISE_AT
    with pytest.raises(spice.SimulationError):
        blocks.ramp_rise_step(time[late], current[late], 1.5e-6)
    with pytest.raises(spice.SimulationError):
        blocks.ramp_rise_step(time, current, 0.0)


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


def test_comparator_that_never_switches_is_told_from_one_that_is_not_monotonic():
    # the first may be placed by the wide list, the second is an error
    with pytest.raises(blocks.OffsetNotPlaced, match="0 at every overdrive from -8 to 2"):
        blocks.offset_from_decisions([-8, 2, -2], [False, False, False])
    with pytest.raises(spice.SimulationError) as error:
        blocks.offset_from_decisions([-8, 2, -2], [True, False, True])
    assert not isinstance(error.value, blocks.OffsetNotPlaced)


def decided(overdrives, offset):
    return [d > offset for d in overdrives]


@pytest.mark.parametrize("offset, placed, resolution", [
    (2.6, 2.75, 0.75), (7.9, 7.25, 0.75), (-7.9, -7.25, 0.75), (-4.0, -4.25, 0.75),
    (-1.25, -1.25, 0.75), (0.1, 0.0, 0.5)])
def test_wide_list_places_offsets_up_to_eight_millivolts(offset, placed, resolution):
    overdrives = blocks.COMPARATOR_WIDE_OVERDRIVE_MV[1:]
    assert blocks.offset_from_decisions(overdrives, decided(overdrives, offset)) \
        == pytest.approx((placed, resolution))


def test_first_list_cannot_place_an_offset_above_two_millivolts():
    overdrives = blocks.COMPARATOR_OVERDRIVE_MV[1:]
    with pytest.raises(blocks.OffsetNotPlaced):
        blocks.offset_from_decisions(overdrives, decided(overdrives, 2.6))


@pytest.mark.parametrize("offset", [8.5, -8.5])
def test_wide_list_cannot_place_an_offset_beyond_eight_millivolts(offset):
    overdrives = blocks.COMPARATOR_WIDE_OVERDRIVE_MV[1:]
    with pytest.raises(blocks.OffsetNotPlaced):
        blocks.offset_from_decisions(overdrives, decided(overdrives, offset))


def test_wide_list_holds_the_first_and_starts_as_it_does():
    first, wide = blocks.COMPARATOR_OVERDRIVE_MV, blocks.COMPARATOR_WIDE_OVERDRIVE_MV
    assert wide[:2] == first[:2]
    assert set(first[1:]) <= set(wide[1:])
    assert (min(wide[1:]), max(wide[1:])) == (-8, 8)
    # every decision follows one of the opposite sign
    assert all(a * b < 0 for a, b in zip(wide[:-1], wide[1:]))


# A comparator deck's waveforms, drawn with a known offset and delay for each
# comparator, as ngspice's wrdata writes them

FIRST_EDGE = 0.22e-9


def comparator_waves(overdrives, offsets, delays, step=2 * PS):
    """offsets[name] is the comparator's offset in mV, or its decisions on
    every overdrive of the list, the start-up state first."""
    period = blocks.COMPARATOR_PERIOD
    stop = FIRST_EDGE + len(overdrives) * period
    clock = []
    for index in range(len(overdrives)):
        clock += [FIRST_EDGE + index * period, FIRST_EDGE + (index + 0.5) * period]
    time, clock_wave = square(clock, stop, step=step)
    columns = {"time": time, "v(clk)": clock_wave}
    for name, column in (("high", "v(outh)"), ("low", "v(outl)")):
        # the output after edge k is the decision on overdrives[k], and it
        # starts low
        if isinstance(offsets[name], (int, float)):
            decisions = [overdrive > offsets[name] for overdrive in overdrives]
        else:
            decisions = offsets[name]
        level, toggles = False, []
        for index, decision in enumerate(decisions):
            if decision != level:
                level = not level
                toggles.append(FIRST_EDGE + index * period + delays[name])
        columns[column] = square(toggles, stop, step=step)[1]
    return columns


def write_waves(path, columns):
    names = ["time", "v(clk)", "v(outh)", "v(outl)"]
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, fmt="%.9e", header=" ".join(names), comments="")


class DeckStub:
    """Stands in for ngspice: run_deck writes each deck's waveforms, drawn
    from the comparators' offsets in that deck."""

    def __init__(self, folder, offsets, delays):
        self.folder, self.offsets, self.delays, self.decks = folder, offsets, delays, {}

    def run_deck(self, corner, name, text):
        self.decks[name] = text
        overdrives = (blocks.COMPARATOR_OVERDRIVE_MV if name == "comparator"
                      else blocks.COMPARATOR_WIDE_OVERDRIVE_MV)
        write_waves(self.folder / f"{name}.txt",
                    comparator_waves(overdrives, self.offsets[name], self.delays))
        return ""


@pytest.fixture
def comparator_corner(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_CWIRE", raising=False)
    return spice.Corner(str(tmp_path), "tests/cases/model_comparator_header.spice",
                        "build/cells/cells.spice", ".", "tt", VDD, 25, 1.0, 1.0)


def run_stubbed(corner, monkeypatch, offsets, delays):
    stub = DeckStub(Path(corner.run_dir), offsets, delays)
    monkeypatch.setattr(blocks, "run_deck", stub.run_deck)
    return stub, blocks.run_comparator(corner)


def test_first_comparator_deck_is_the_deck_of_before(comparator_corner):
    # model_comparator_deck.sp was written by the deck of commit b7e9944
    lines = (CASES / "model_comparator_deck.sp").read_text().splitlines(keepends=True)
    expected = "".join(lines[:1] + lines[2:])
    assert blocks.comparator_deck(comparator_corner) == expected


def test_wide_comparator_deck_carries_the_bench_net_loads(comparator_corner):
    text = blocks.comparator_deck(comparator_corner, blocks.COMPARATOR_WIDE_OVERDRIVE_MV,
                                  "comparator_wide", bench_loads=True)
    lines = [" ".join(line.split()) for line in text.splitlines()]
    for net in ("ref1", "clk", "lh", "ll"):
        assert any(line.endswith(f" {net} 0 {{cwire*cfac}}") for line in lines)
    assert "wrdata comparator_wide.txt" in text
    assert ".tran 2p 32720p" in text
    assert ".options chgtol=1e-16 abstol=1e-13" in text
    # no step of either input is larger than the first deck's 16 mV or
    # faster than its 20 ps
    for line in text.splitlines():
        if line.startswith(("vrh", "vrl")):
            points = line.split("pwl(")[1].rstrip(")").split()
            times = [float(t.rstrip("p")) for t in points[0::2]]
            values = [float(v) for v in points[1::2]]
            for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
                assert abs(v1 - v0) <= 0.016 + 1e-9
                if v1 != v0:
                    assert t1 - t0 == pytest.approx(20.0)
    assert "cwlh" not in blocks.comparator_deck(comparator_corner)


def test_comparator_placed_by_the_first_deck_runs_no_other(comparator_corner, monkeypatch):
    offsets = {"comparator": {"high": -1.0, "low": 1.0}}
    delays = {"high": 190 * PS, "low": 210 * PS}
    stub, result = run_stubbed(comparator_corner, monkeypatch, offsets, delays)
    assert list(stub.decks) == ["comparator"]
    assert "deck" not in result
    assert result["high"]["offset"] == pytest.approx(-1.25e-3)
    assert result["high"]["resolution"] == pytest.approx(0.75e-3)
    assert result["low"]["offset"] == pytest.approx(1.25e-3)
    # the first rise follows the +2 mV decision after -8 mV
    assert result["high"]["delay"] == pytest.approx(190 * PS, abs=0.1 * PS)
    assert result["low"]["delay"] == pytest.approx(210 * PS, abs=0.1 * PS)


def test_offset_above_two_millivolts_is_placed_by_the_wide_deck(comparator_corner, monkeypatch,
                                                               capsys):
    # as at ff with 0.30 fF: the low comparator decides 0 at every overdrive
    # of the first list
    offsets = {"comparator": {"high": -1.0, "low": 2.6},
               "comparator_wide": {"high": -1.0, "low": 2.6}}
    delays = {"high": 205 * PS, "low": 209 * PS}
    stub, result = run_stubbed(comparator_corner, monkeypatch, offsets, delays)
    assert list(stub.decks) == ["comparator", "comparator_wide"]
    assert result["deck"] == "comparator_wide"
    assert result["low"]["offset"] == pytest.approx(2.75e-3)
    assert result["low"]["resolution"] == pytest.approx(0.75e-3)
    assert result["high"]["offset"] == pytest.approx(-1.25e-3)
    assert result["high"]["resolution"] == pytest.approx(0.75e-3)
    assert result["low"]["delay"] == pytest.approx(209 * PS, abs=0.1 * PS)
    assert "comparator low never decided both ways" in capsys.readouterr().err


def test_offset_beyond_eight_millivolts_fails_loudly(comparator_corner, monkeypatch):
    offsets = {"comparator": {"high": -1.0, "low": 9.0},
               "comparator_wide": {"high": -1.0, "low": 9.0}}
    delays = {"high": 205 * PS, "low": 209 * PS}
    with pytest.raises(blocks.OffsetNotPlaced, match="outside the -8 to \\+8 mV"):
        run_stubbed(comparator_corner, monkeypatch, offsets, delays)


def test_decisions_that_are_not_monotonic_fail_without_a_wide_deck(comparator_corner,
                                                                   monkeypatch):
    # the high comparator says 1 at -2 mV and 0 at +0.5 mV
    offsets = {"comparator": {"high": [True, False, True, True, False, True], "low": 1.0}}
    stub = DeckStub(Path(comparator_corner.run_dir), offsets, {"high": 190 * PS, "low": 190 * PS})
    monkeypatch.setattr(blocks, "run_deck", stub.run_deck)
    with pytest.raises(spice.SimulationError, match="comparator high decisions are not monotonic"):
        blocks.run_comparator(comparator_corner)
    assert list(stub.decks) == ["comparator"]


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


# ------------------------------------------------------------------------------
# Detector charge per cycle
# ------------------------------------------------------------------------------

def detector_table(idle, up, down, first_skew=-100 * PS, step=1 * PS):
    """Reference and feedback edges sliding by DETECTOR_SLIDE a cycle, with
    the integral pump's current as a pulse the width of the skew plus the
    idle charge as a short spike at each compare. The proportional pump
    draws twice that."""
    period = blocks.DETECTOR_PERIOD
    references = [blocks.DETECTOR_REF_START + index * period
                  for index in range(blocks.DETECTOR_CYCLES + 1)]
    skews = [first_skew + index * blocks.DETECTOR_SLIDE for index in range(len(references))]
    feedback = [edge + skew for edge, skew in zip(references, skews)]
    stop = references[-1]
    rising = lambda edges: sorted(list(edges) + [edge + 0.5 * period for edge in edges])
    time, ref = square(rising(references), stop, step=step)
    _, fb = square(rising(feedback), stop, step=step)
    current = np.zeros_like(time)
    for edge, skew in zip(references, skews):
        low, high = sorted((edge, edge + skew))
        inside = (time >= low) & (time < high)
        current[inside] = up if skew > 0 else -down
        spike = (time >= high) & (time < high + 10 * PS)
        current[spike] += idle / (10 * PS)
    # vmi carries the pump's current back from vctrl, so it reads negative
    return {"time": time, "v(ref)": ref, "v(fb)": fb, "i(vmi)": -current,
            "i(vmp)": 2 * current}


def test_detector_gives_the_idle_charge_and_pulse_currents():
    table = detector_table(0.3e-15, 50e-6, 48e-6)
    skews, integral, proportional = blocks.detector_cycles(table, VDD)
    assert skews[0] == pytest.approx(-100 * PS + blocks.DETECTOR_SETTLE * blocks.DETECTOR_SLIDE,
                                     abs=0.5 * PS)
    fitted = blocks.skew_fit(skews, integral)
    assert fitted["idle"] == pytest.approx(0.3e-15, rel=0.02)
    assert fitted["up"] == pytest.approx(50e-6, rel=0.02)
    assert fitted["down"] == pytest.approx(48e-6, rel=0.02)
    assert blocks.skew_fit(skews, proportional)["up"] == pytest.approx(100e-6, rel=0.02)


def test_skews_on_one_side_of_zero_fail():
    skews = np.array([10, 20, 30, 40]) * PS
    with pytest.raises(spice.SimulationError):
        blocks.skew_fit(skews, skews * 50e-6)


def test_divclk_slides_the_feedback_by_one_step_a_cycle():
    pwl = blocks.divclk_pwl(0.5e-9, 30e-9, VDD).split()
    falls = [float(pwl[index].rstrip("p")) * PS for index in range(2, len(pwl) - 3, 4)
             if float(pwl[index + 3]) == 0.0]
    # fb divides divclk by four, so four falling edges make a cycle
    cycle = falls[4] - falls[0]
    assert cycle == pytest.approx(blocks.DETECTOR_PERIOD + blocks.DETECTOR_SLIDE, rel=1e-9)


def test_figures_between_codes_follow_a_line():
    measured = [{"code": 0, "idle_charge": 0.1}, {"code": 4, "idle_charge": 0.3},
                {"code": 7, "idle_charge": 0.6}]
    assert blocks.in_code(measured, 2, "idle_charge") == pytest.approx(0.2)
    assert blocks.in_code(measured, 5, "idle_charge") == pytest.approx(0.4)
    assert blocks.detector_codes(4) == [0, 4, 7]
    assert blocks.detector_codes(7) == [0, 7]


def test_reference_driver_is_the_loop_decks():
    text = blocks.ref_driver()
    assert text.startswith(".subckt ref_driver in out vdd vss")
    assert text.rstrip().endswith(".ends ref_driver")


@pytest.mark.parametrize("name, plain_step, patient_step", [("ss", "6p", "3p"), ("ff", "3p", "3p")])
def test_patient_detector_deck_adds_iterations_and_a_finer_step(tmp_path, monkeypatch, name,
                                                                  plain_step, patient_step):
    monkeypatch.chdir(ROOT)
    corner = spice.Corner(str(tmp_path), "tests/cases/model_comparator_header.spice",
                          "build/cells/cells.spice", ".", name, VDD, 25, 1.0, 1.0)
    plain = blocks.detector_deck(corner, 0.38, [0, 4, 7]).splitlines()
    patient = blocks.detector_deck(corner, 0.38, [0, 4, 7], patient=True).splitlines()
    assert blocks.PATIENT_NEWTON not in plain
    assert blocks.PATIENT_NEWTON in patient
    tran = [line for line in plain if line.startswith(".tran")]
    assert len(tran) == 1 and tran[0].endswith(f" 0 {plain_step}")
    assert [line for line in patient if line.startswith(".tran")][0].endswith(f" 0 {patient_step}")
    tables = [line for line in plain if "wrdata" in line]
    assert len(tables) == 3
    assert tables == [line for line in patient if "wrdata" in line]


def deck_passes(text):
    """Text before .control and the passes of the control block."""
    head, control = text.split(".control\n")
    return head, control.split(".endc")[0].split("destroy all\n")[:-1]


@pytest.mark.parametrize("patient", [False, True])
def test_one_code_deck_is_the_pass_of_that_code(tmp_path, monkeypatch, patient):
    monkeypatch.chdir(ROOT)
    corner = spice.Corner(str(tmp_path), "tests/cases/model_comparator_header.spice",
                          "build/cells/cells.spice", ".", "tt", VDD, 25, 1.0, 1.0)
    head, passes = deck_passes(blocks.detector_deck(corner, 0.38, [0, 4, 7], patient=patient))
    assert len(passes) == 3
    for code, expected in zip((0, 4, 7), passes):
        assert deck_passes(blocks.detector_deck(corner, 0.38, [code], patient=patient)) \
            == (head, [expected])

# ------------------------------------------------------------------------------
# test_quadrature.py: quadrature bench draws and spacing measurement
# ------------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
BENCH = CASES.parents[1] / "bench" / "quadrature"
sys.path.insert(0, str(BENCH))

import spacing  # noqa: E402
from spacing import AnalysisError  # noqa: E402

# Other benches have a run.py of their own, so this one is loaded by path
_spec = importlib.util.spec_from_file_location("quadrature_run", BENCH / "run.py")
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)

VDD = 0.7
PS = 1e-12
PERIOD = 312.5 * PS


def clock(edges, stop, slew=10 * PS, step=1 * PS):
    """Square clock, high for half a period after each rising edge."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / slew + 0.5, 0, 1)
        fall = np.clip((time - edge - PERIOD / 2) / slew + 0.5, 0, 1)
        value += VDD * (rise - fall)
    return time, value


def clock_pair(delay, cycles=8, drift=0.0):
    edges_i = 50 * PS + PERIOD * np.arange(cycles)
    edges_q = edges_i + delay + drift * (edges_i - edges_i[0])
    time, clock_i = clock(edges_i, edges_i[-1] + 1.5 * PERIOD)
    _, clock_q = clock(edges_q, edges_i[-1] + 1.5 * PERIOD)
    return time, clock_i, clock_q


# ------------------------------------------------------------------------------
# Threshold offsets
# ------------------------------------------------------------------------------

def test_sigma_one_fin_and_area_scaling():
    assert spacing.offset_sigma(1, 20e-9) == pytest.approx(0.015)
    assert spacing.offset_sigma(4, 80e-9) == pytest.approx(0.00375)
    assert spacing.offset_sigma(2, 20e-9) == pytest.approx(0.015 / np.sqrt(2))


def test_sigma_below_one_fin_fails():
    with pytest.raises(AnalysisError):
        spacing.offset_sigma(1, 10e-9)
    with pytest.raises(AnalysisError):
        spacing.offset_sigma(0, 20e-9)


def test_draws_follow_sigma_and_repeat():
    small = [(f"n.small{index}", 1, 20e-9) for index in range(2000)]
    large = [(f"n.large{index}", 16, 80e-9) for index in range(2000)]
    offsets = spacing.draw_offsets(small + large, 7)
    spread_small = np.std([offsets[name] for name, _, _ in small])
    spread_large = np.std([offsets[name] for name, _, _ in large])
    assert spread_small == pytest.approx(0.015, rel=0.08)
    assert spread_large == pytest.approx(0.015 / 8, rel=0.08)
    assert spacing.draw_offsets(list(reversed(small + large)), 7) == offsets
    assert spacing.draw_offsets(small + large, 8) != offsets


def test_devices_from_listing():
    devices = spacing.parse_devices((CASES / "quadrature_listing.txt").read_text())
    assert devices == [("n.xbias.ni1", 1, pytest.approx(20e-9)),
                       ("n.xvco.xstage1.np1", 192, pytest.approx(80e-9)),
                       ("n.xvco.xconvi.ni1an", 3, pytest.approx(20e-9)),
                       ("ndivp", 3, pytest.approx(20e-9))]


def test_listing_without_fins_fails():
    with pytest.raises(AnalysisError):
        spacing.parse_devices((CASES / "quadrature_listing_garbled.txt").read_text())


# ------------------------------------------------------------------------------
# Spacing
# ------------------------------------------------------------------------------

def test_spacing_known_answer():
    time, clock_i, clock_q = clock_pair(80 * PS)
    error = spacing.quadrature_error(time, clock_i, clock_q, VDD / 2, 0, 3e-9)
    assert error == pytest.approx(360 * 80 / 312.5 - 90, abs=0.01)


def test_spacing_late_and_early_have_opposite_signs():
    time, clock_i, clock_q = clock_pair(70 * PS)
    early = spacing.quadrature_error(time, clock_i, clock_q, VDD / 2, 0, 3e-9)
    time, clock_i, clock_q = clock_pair(86 * PS)
    late = spacing.quadrature_error(time, clock_i, clock_q, VDD / 2, 0, 3e-9)
    assert early == pytest.approx(-9.36, abs=0.01)
    assert late == pytest.approx(9.072, abs=0.01)


def test_swapped_clocks_read_270_degrees():
    time, clock_i, clock_q = clock_pair(PERIOD / 4)
    error = spacing.quadrature_error(time, clock_q, clock_i, VDD / 2, 0, 3e-9)
    assert error == pytest.approx(180, abs=0.01)


def test_spacing_needs_two_cycles():
    time, clock_i, clock_q = clock_pair(80 * PS, cycles=2)
    with pytest.raises(AnalysisError):
        spacing.quadrature_error(time, clock_i, clock_q, VDD / 2, 0, 3e-9)


def test_missing_second_clock_fails():
    time, clock_i, _ = clock_pair(80 * PS)
    with pytest.raises(AnalysisError):
        spacing.quadrature_error(time, clock_i, np.zeros_like(time), VDD / 2, 0, 3e-9)


def test_drift_known_answer():
    time, clock_i, clock_q = clock_pair(80 * PS, cycles=12, drift=0.001)
    slope = spacing.phase_drift(time, clock_i, clock_q, VDD / 2, 0, 4e-9)
    # 1 ps of delay a nanosecond is 1.152 degrees a nanosecond at 3.2 GHz
    assert slope == pytest.approx(1.152, rel=0.01)
    time, clock_i, clock_q = clock_pair(80 * PS, cycles=12, drift=-0.001)
    assert spacing.phase_drift(time, clock_i, clock_q, VDD / 2, 0, 4e-9) == \
        pytest.approx(-1.152, rel=0.01)


def test_frequency_known_answer():
    time, clock_i, _ = clock_pair(80 * PS)
    assert spacing.frequency(time, clock_i, VDD / 2, 0, 3e-9) == pytest.approx(3.2e9, rel=1e-4)


# ------------------------------------------------------------------------------
# Worst seed
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert spacing.worst({1: 0.5, 2: -1.2, 3: 1.1}) == (2, -1.2)
    assert spacing.worst({1: -1.2, 2: 0.5, 3: 1.1}) == (1, -1.2)
    assert spacing.worst({1: 1.3, 2: -1.2}) == (1, 1.3)


def test_worst_of_nothing_fails():
    with pytest.raises(AnalysisError):
        spacing.worst({})


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_garbled_and_missing_columns_fail(tmp_path):
    with pytest.raises(AnalysisError):
        spacing.read_columns(CASES / "quadrature_clocks_garbled.txt", ["time", "v(clki)"], 1)
    with pytest.raises(AnalysisError):
        spacing.read_columns(tmp_path / "absent.txt", ["time"])


def write_raw(path, names, data, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(data)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(np.asarray(data, dtype="<f8").tobytes())


def test_raw_state_skips_sources_and_device_nodes(tmp_path):
    names = [("time", "time"), ("v(vdd)", "voltage"), ("v(xvco.p1)", "voltage"),
             ("v(n.xvco.xstage1.np1#di)", "voltage"), ("i(vsupply)", "current")]
    write_raw(tmp_path / "state.raw", names, [[0, 0.7, 0.1, 0.2, -1e-3], [1e-12, 0.7, 0.3, 0.4, -2e-3]])
    read_names, data = spacing.read_raw(tmp_path / "state.raw")
    state = spacing.node_voltages(read_names, data[-1], run.SOURCE_NODES)
    assert state == {"xvco.p1": pytest.approx(0.3)}


def test_truncated_raw_fails(tmp_path):
    names = [("time", "time"), ("v(a)", "voltage")]
    write_raw(tmp_path / "short.raw", names, [[0, 0.1], [1e-12, 0.2]], points=3)
    with pytest.raises(AnalysisError):
        spacing.read_raw(tmp_path / "short.raw")


def test_printed_values_in_order():
    log = "v(xvco.xconvi.g1a) = 3.223998e-01\nnoise\nv(xvco.xconvi.g1a) = 3.137510e-01\n"
    assert spacing.printed_values(log, "v(xvco.xconvi.g1a)") == [0.3223998, 0.313751]


# ------------------------------------------------------------------------------
# Presets and codes
# ------------------------------------------------------------------------------

def test_presets(monkeypatch):
    monkeypatch.setattr(run, "PRESETS", str(CASES / "quadrature_presets.csv"))
    assert run.preset("tt") == (4, 18)
    with pytest.raises(run.BenchError):
        run.preset("ss")
    with pytest.raises(run.BenchError):
        run.preset("nokit")


def test_codes_band_and_legs():
    nodes = run.code_nodes(4, 18).split()
    assert nodes[:4] == ["low", "high", "low", "low"]
    assert nodes[4:] == ["low"] * 13 + ["high"] * 18


# ------------------------------------------------------------------------------
# Nominal stage
# ------------------------------------------------------------------------------

class SeedReached(Exception):
    pass


def staged_bench(monkeypatch, nominal):
    """The bench with its runs replaced, up to the restart that opens the
    seed stage."""
    corner = type("Corner", (), {"name": "tt", "vdd": VDD, "cpu_seconds": 0.0, "cpu_by_run": {}})()
    monkeypatch.setattr(run, "write_spiceinit", lambda corner: None)
    monkeypatch.setattr(run, "preset", lambda name: (4, 19))
    monkeypatch.setattr(run, "run_start", lambda corner, codes: ([], {"n": -0.5, "p": 0.4}, [], None))
    monkeypatch.setattr(run, "vctrl_for_target", lambda corner, names, data: (0.43, 3.19e9, 3.21e9))
    monkeypatch.setattr(run, "saved_state", lambda names, data: {})
    monkeypatch.setattr(run, "run_nominal", lambda corner, codes, state, vctrl: (nominal, 3.2e9, {}))

    def restart(*arguments, **keywords):
        raise SeedReached

    monkeypatch.setattr(run, "run_restart", restart)
    return corner


def test_nominal_past_the_row_stops_before_the_seeds(monkeypatch, capsys):
    run.bench(staged_bench(monkeypatch, 179.975))
    printed = capsys.readouterr().out
    assert "nominal_deg = 179.9750" in printed
    assert "error_deg" not in printed.replace("error_deg is not given", "")


def test_nominal_within_the_row_goes_on_to_the_seeds(monkeypatch, capsys):
    with pytest.raises(SeedReached):
        run.bench(staged_bench(monkeypatch, -0.031))
    assert "nominal_deg = 0.0310" in capsys.readouterr().out

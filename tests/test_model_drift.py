# ------------------------------------------------------------------------------
# test_model_drift.py: ring drift fit and the temperature sweep
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "model"))
sys.path.insert(0, str(ROOT / "tests"))

import drift  # noqa: E402
import fit  # noqa: E402
import run  # noqa: E402
import spice  # noqa: E402
from spice import SimulationError  # noqa: E402
from test_model_params import plan_fit  # noqa: E402


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def quadratic(temperature):
    return 3.2e9 * (1 - 4e-4 * (temperature - 25) + 1e-6 * (temperature - 25) ** 2)


@pytest.mark.parametrize("corner_temperature", [-40.0, 25.0, 125.0])
def test_drift_is_one_at_the_corner_and_returns_each_ratio(corner_temperature):
    temperatures = drift.drift_temperatures(corner_temperature)
    fitted = drift.fit_drift(temperatures, [quadratic(t) for t in temperatures],
                             corner_temperature)
    assert drift.drift_ratio(fitted, corner_temperature) == pytest.approx(1.0)
    for temperature in (-40.0, 60.0, 125.0):
        assert drift.drift_ratio(fitted, temperature) == pytest.approx(
            quadratic(temperature) / quadratic(corner_temperature), rel=1e-9)


def test_corner_temperature_outside_the_list_is_run_too():
    assert drift.drift_temperatures(85.0) == [-40.0, 25.0, 85.0, 125.0]
    assert drift.drift_temperatures(25.0) == [-40.0, 25.0, 125.0]


def test_steepest_slope_lies_at_the_end_of_a_quadratic():
    fitted = drift.fit_drift([-40, 25, 125], [quadratic(t) for t in (-40, 25, 125)], 25.0)
    cold = abs(-4e-4 + 2e-6 * (-65)) / (quadratic(-40) / 3.2e9)
    slope, where = drift.steepest_slope(fitted)
    assert slope == pytest.approx(cold, rel=1e-3)
    assert where == -40.0


def test_drift_fit_needs_three_frequencies():
    with pytest.raises(SimulationError):
        drift.fit_drift([-40, 125], [3.1e9, 3.3e9], 25.0)
    with pytest.raises(SimulationError):
        drift.fit_drift([-40, 25, 125], [3.1e9, 0.0, 3.3e9], 25.0)


@pytest.mark.parametrize("name, plain_step, patient_step", [("ss", "6p", "3p"), ("ff", "3p", "3p")])
def test_patient_drift_deck_starts_the_enable_inverter_and_takes_a_finer_step(
        tmp_path, monkeypatch, name, plain_step, patient_step):
    monkeypatch.chdir(ROOT)
    corner = spice.Corner(str(tmp_path), "tests/cases/model_comparator_header.spice",
                          "build/cells/cells.spice", ".", name, 0.7, -40, 1.0, 1.0)
    temperatures = drift.drift_temperatures(-40.0)
    plain = drift.drift_deck(corner, 7, temperatures, 5e-9).splitlines()
    patient = drift.drift_deck(corner, 7, temperatures, 5e-9, patient=True).splitlines()
    assert spice.BIAS_ENABLE_NODESET not in plain
    assert spice.BIAS_ENABLE_NODESET in patient
    steps = [[line.split()[-1] for line in deck if line.startswith("tran ")]
             for deck in (plain, patient)]
    assert steps == [[plain_step] * 3, [patient_step] * 3]
    tables = [line for line in plain if "wrdata" in line]
    assert len(tables) == 3
    assert tables == [line for line in patient if "wrdata" in line]


@pytest.mark.parametrize("patient", [False, True])
def test_one_temperature_deck_is_the_pass_of_that_temperature(tmp_path, monkeypatch, patient):
    monkeypatch.chdir(ROOT)
    corner = spice.Corner(str(tmp_path), "tests/cases/model_comparator_header.spice",
                          "build/cells/cells.spice", ".", "ss", 0.7, 85, 1.0, 1.0)
    temperatures = drift.drift_temperatures(85.0)

    def passes(text):
        head, control = text.split(".control\nsave v(xvco.tapi)\n")
        return head, control.split(".endc")[0].split("destroy all\n")[:-1]

    head, whole = passes(drift.drift_deck(corner, 7, temperatures, 5e-9, patient=patient))
    assert len(whole) == 4
    for index, temperature in enumerate(temperatures):
        alone = drift.drift_deck(corner, 7, [temperature], 5e-9, patient=patient, first=index)
        assert passes(alone) == (head, [whole[index]])
        assert f"wrdata drift_{index}.txt" in alone


def test_drift_frequency_from_the_last_whole_periods():
    time = np.linspace(0, 6e-9, 60001)
    tap = 0.35 + 0.35 * np.sin(2 * np.pi * 3.0e9 * time)
    table = {"time": time, "v(xvco.tapi)": tap}
    assert drift.measure_frequency(table, 0.7, 2e-9) == pytest.approx(3.0e9, rel=1e-4)
    with pytest.raises(SimulationError):
        drift.measure_frequency(table, 0.7, 5.5e-9)


def test_given_drift_and_a_garbled_one():
    given = run.given_drift("-40:3.3e9,25:3.2e9,125:3.0e9", 125.0)
    assert drift.drift_ratio(given, 125.0) == pytest.approx(1.0)
    assert drift.drift_ratio(given, -40.0) == pytest.approx(3.3 / 3.0)
    for text in ("-40:3.3e9,25:3.2e9", "-40:3.3e9,25,125:3.0e9", "cold:3e9,25:3e9,125:3e9"):
        with pytest.raises(run.ModelError):
            run.given_drift(text, 25.0)


# ------------------------------------------------------------------------------
# Rate and parameters
# ------------------------------------------------------------------------------

def test_locked_holdoff_is_the_controller_default():
    assert run.locked_holdoff() == pytest.approx(6000e-9)


def test_sweep_rate_is_a_fifth_of_one_leg_a_holdoff():
    fitted = plan_fit()
    fitted["drift"] = {"corner_temperature": 25.0, "linear": -4e-4, "square": 0.0}
    shares = run.leg_shares(fitted, 4)
    rate, followable = run.sweep_rate(fitted, shares)
    leg = min(shares)
    # The smallest step is the top leg, on a ring that rises as the current
    # to the power 0.55, against 0.04 %/C at the hot end.
    current = 400e-6 * ((1 + 25e6 / 3.2e9) ** (1 / 0.55) - 1)
    top = ((400e-6 + 15 * current) / (400e-6 + 14 * current)) ** 0.55 - 1
    steepest = 4e-4 / (1 - 4e-4 * 100)
    assert leg == pytest.approx(top, rel=1e-3)
    assert followable == pytest.approx(leg / (6000e-9 * steepest) * 1e-6, rel=1e-6)
    assert rate == pytest.approx(followable / 5)


@pytest.mark.parametrize("linear, square, start", [(-4e-4, 1e-6, -40.0), (-4e-4, -1e-6, 125.0)])
def test_ci_part_starts_at_the_steeper_end(linear, square, start):
    fitted = plan_fit()
    fitted["drift"] = {"corner_temperature": 25.0, "linear": linear, "square": square}
    shares = run.leg_shares(fitted, 4)
    slope, _ = drift.steepest_slope(fitted["drift"])
    begin, end, back = run.sweep_span(fitted, shares, "ci")
    assert begin == start and back == 1
    assert abs(end - begin) == pytest.approx(run.CI_LEGS * shares[16] / slope)
    assert run.sweep_span(fitted, shares, "whole") == (-40.0, 125.0, 1)


def test_sweep_rate_needs_a_drift():
    fitted = plan_fit()
    fitted["drift"] = dict(fit.NO_DRIFT)
    with pytest.raises(run.ModelError):
        run.sweep_rate(fitted, run.leg_shares(fitted, 4))


def test_parameter_file_carries_the_drift_or_none():
    fitted = plan_fit()
    assert "localparam real RING_DRIFT_LINEAR" in fit.params_text(fitted)
    fitted["drift"] = {"corner_temperature": 125.0, "linear": -3e-4, "square": 2e-7}
    text = fit.params_text(fitted)
    assert "CORNER_TEMPERATURE = 1.250000000e+02" in text
    assert "RING_DRIFT_SQUARE  = 2.000000000e-07" in text


# ------------------------------------------------------------------------------
# Sweep on the loop model
# ------------------------------------------------------------------------------

def test_model_tracks_a_short_sweep_on_plan_values(tmp_path):
    fitted = plan_fit()
    fitted["drift"] = {"corner_temperature": 25.0, "linear": -4e-4, "square": 0.0}
    params = tmp_path / "model_params.svh"
    fit.write_params(params, fitted)
    program = tmp_path / "loop.vvp"
    sources = [str(params)] + sorted(str(p) for p in (ROOT / "model").glob("*.sv")) \
        + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) \
        + [str(ROOT / "bench" / "model" / "loop_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(program)] + sources, check=True,
                   cwd=tmp_path)
    result = subprocess.run(["vvp", "-n", str(program), "+fref=400", "+scenario=sweep",
                             "+sweep_from=25", "+sweep_to=65", "+sweep_back=0",
                             "+rate_c_per_us=2"],
                            cwd=tmp_path, capture_output=True, text=True, check=True)
    results, assertions = run.parse_model_log(result.stdout.splitlines(), "sweep")
    fields = run.single(results, "sweep", "sweep")
    named = dict(zip(fields[1::2], fields[2::2]))
    # 40 C at 0.04 %/C is about two 25 MHz legs, taken upwards
    assert int(named["locked_drops"]) == 0
    assert 1 <= int(named["leg_steps"]) <= 3
    assert int(named["legs_high"]) > int(named["legs_low"])
    assert int(run.single(results, "errors", "sweep")[1]) == 0
    assert assertions == []

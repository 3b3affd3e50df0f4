# ------------------------------------------------------------------------------
# test_model_params.py: parameter file and a cold lock of the loop model
# ------------------------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "model"))

import fit  # noqa: E402
import run  # noqa: E402

VDD = 0.7


def plan_fit():
    """A corner written from the plan's round numbers: 3.2 GHz at 400 uA
    rising as the current to the power 0.55, 25 MHz legs, 40 uA pumps."""
    current = np.array([100, 200, 400, 800, 1600]) * 1e-6
    frequency = 3.2e9 * (current / 400e-6) ** 0.55
    ring = {"log_coefficients": [math.log(3.2) - 0.55 * math.log(0.4), 0.55, 0.0, 0.0],
            "current_min": 100e-6, "current_max": 1600e-6, "fit_error_pct": 0.0,
            "vtop_current": current.tolist(), "vtop": [0.3, 0.33, 0.37, 0.42, 0.5],
            "frequency": frequency.tolist()}
    vctrl = np.arange(0.0, VDD + 1e-9, 0.02)
    leg = 400e-6 * ((1 + 25e6 / 3.2e9) ** (1 / 0.55) - 1)
    tail = {"reference": 400e-6,
            "bands": [{"band": b, "gain": 1.0 + 0.14 * (b - 4)} for b in range(16)],
            "legs": {count: (count - 16) * leg for count in (0, 8, 16, 24, 31)},
            "fine_vctrl": vctrl.tolist(), "fine_delta": (40e-6 * (vctrl - 0.3325)).tolist(),
            "prop_pull": np.arange(-100e-6, 100.1e-6, 10e-6).tolist(),
            "prop_delta": np.arange(-100e-6, 100.1e-6, 10e-6).tolist(),
            "ramp_rise": {count: -0.2e-6 * count for count in (0, 8, 16, 24, 31)},
            "ramp_pole_hz": 155e3, "prop_pole_hz": 11e9}
    codes = []
    for code in range(8):
        scale = 0.5 * 4 ** (code / 7)
        codes.append({"code": code, "up": [40e-6 * scale] * len(vctrl),
                      "down": [40e-6 * scale] * len(vctrl),
                      "prop_up": 50e-6 * scale, "prop_down": 50e-6 * scale,
                      "idle_charge": 0.1e-15})
    return {"corner": "plan", "vdd": VDD, "cfac": 1.0, "ring": ring, "tail": tail,
            "pumps": {"vctrl": vctrl.tolist(), "codes": codes, "detector": {"vctrl": 0.315}},
            "standby": {"vctrl": vctrl.tolist(), "leak": [0.0] * len(vctrl),
                        "park_resistance": 37e3, "vhigh": 0.49, "vmid": 0.3325, "vlow": 0.175},
            "pfd": {"reset_pulse": 40e-12, "window_lead": 100e-12, "window_lag": 100e-12},
            "comparator": {"high": {"offset": 0.0, "delay": 300e-12},
                           "low": {"offset": 0.0, "delay": 300e-12}},
            "divider": {"delay": 70e-12}, "bias": {"start": 150e-9},
            "ring_run": {"restart": 0.35e-9}}


def test_gains_at_the_plan_point():
    fitted = plan_fit()
    gains = fit.loop_gains(fitted, 4, 16, 2)
    assert gains["frequency"] == pytest.approx(3.2e9, rel=1e-3)
    # dF/dI = 0.55 f / I, times the proportional current of code 2
    scale = 0.5 * 4 ** (2 / 7)
    assert gains["kick"] == pytest.approx(0.55 * 3.2e9 / 400e-6 * 50e-6 * scale, rel=0.01)
    assert gains["kvv"] == pytest.approx(0.55 * 3.2e9 / 400e-6 * 40e-6, rel=0.01)
    assert gains["ki"] == pytest.approx(gains["kvv"] * 40e-6 * scale / fit.LOOP_CAPACITOR, rel=1e-6)


def test_parameter_file_defines_every_name_the_model_uses():
    text = fit.params_text(plan_fit())
    used = set()
    for source in (ROOT / "model").glob("*.sv"):
        used |= set(re.findall(r"\b[A-Z][A-Z_]{2,}\b", source.read_text()))
    defined = set(re.findall(r"localparam real (\w+)", text))
    for name in ("VDD", "C_I", "RESTART", "PFD_RESET", "VMID", "OFFSET_HIGH", "BIAS_START"):
        assert name in defined
    functions = set(re.findall(r"function automatic real (\w+)\(", text))
    for name in ("band_gain", "leg_delta", "ramp_rise", "fine_delta", "prop_delta", "int_up",
                 "int_down", "prop_up", "prop_down", "overlap_charge", "leak"):
        assert name in functions
    missing = {name for name in used if name.isupper() and name not in defined} - {
        "STEP_VOLTS", "QUIET_STEP", "RAMP_STEP", "RISE_FLOOR", "LONG_WAIT", "HOLDOFF_LOCKED",
        "START", "OFFSET", "DELAY"}
    assert not missing


def test_model_locks_at_400_mhz_on_plan_values(tmp_path):
    params = tmp_path / "model_params.svh"
    fit.write_params(params, plan_fit())
    program = tmp_path / "loop.vvp"
    sources = [str(params)] + sorted(str(p) for p in (ROOT / "model").glob("*.sv")) \
        + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) \
        + [str(ROOT / "bench" / "model" / "loop_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(program)] + sources, check=True,
                   cwd=tmp_path)
    result = subprocess.run(["vvp", "-n", str(program), "+fref=400", "+scenario=cold"],
                            cwd=tmp_path, capture_output=True, text=True, check=True)
    results, assertions = run.parse_model_log(result.stdout.splitlines(), "cold")
    lock_ns = float(run.single(results, "cold_lock_ns", "cold")[1])
    codes = run.codes_of(run.single(results, "settled", "cold"))
    assert 1000 < lock_ns < 20000
    assert codes["band"] == 4
    assert codes["cal_fail"] == 0
    assert int(run.single(results, "errors", "cold")[1]) == 0
    assert assertions == []


def test_overlap_charge_takes_out_the_dc_mismatch_over_the_reset_pulse():
    fitted = plan_fit()
    for code in fitted["pumps"]["codes"]:
        code["up"] = [value + 1e-6 for value in code["up"]]
    text = fit.params_text(fitted)
    # 0.1 fC at zero skew, of which 1 uA over the 40 ps reset pulse is the DC mismatch
    block = text[text.index("function automatic real overlap_charge"):]
    value = float(re.search(r"3'd3: return (\S+);", block).group(1))
    assert value == pytest.approx(0.1e-15 - 1e-6 * 40e-12, rel=1e-6)


def test_loop_capacitor_read_from_the_core():
    assert fit.loop_capacitor(ROOT / "tests" / "cases" / "model_core_ci.sp") == pytest.approx(2.5e-12)


def test_loop_capacitor_needs_exactly_one_line():
    with pytest.raises(ValueError):
        fit.loop_capacitor(ROOT / "tests" / "cases" / "model_core_ci_twice.sp")
    with pytest.raises(OSError):
        fit.loop_capacitor(ROOT / "tests" / "cases" / "missing_core.sp")


def locked_error(tmp_path, fitted, name):
    """Mean phase error (s) over the last ten cycles of the model held in
    Locked at the plan's codes and lock point."""
    folder = tmp_path / name
    folder.mkdir()
    params = folder / "model_params.svh"
    fit.write_params(params, fitted)
    program = folder / "start.vvp"
    sources = [str(params)] + sorted(str(p) for p in (ROOT / "model").glob("*.sv")) \
        + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) \
        + [str(ROOT / "bench" / "model" / "start_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "start_tb", "-o", str(program)] + sources,
                   check=True, cwd=folder)
    settings = ["+band=4", "+legs=16", "+pump=2", "+fref=400", "+vctrl=0.3325",
                "+first_edge_ps=200", "+reset_ps=60", "+stop_ns=2001", "+release_ps=0",
                "+locked=1"]
    result = subprocess.run(["vvp", "-n", str(program)] + settings, cwd=folder,
                            capture_output=True, text=True, check=True)
    edges = {"ref": [], "fb": []}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:2] == ["result", "edge"]:
            edges[fields[2]].append(float(fields[3]) * 1e-12)
    reference = np.array(edges["ref"][-12:-2])
    feedback = np.array(edges["fb"])
    nearest = [feedback[np.argmin(np.abs(feedback - edge))] - edge for edge in reference]
    return float(np.mean(nearest))


def test_model_in_lock_cancels_the_charge_of_a_compare(tmp_path):
    quiet = plan_fit()
    for code in quiet["pumps"]["codes"]:
        code["idle_charge"] = 0.0
    loaded = plan_fit()
    # the integral pump at code 2 must make up 0.1 fC a cycle
    current = 40e-6 * 0.5 * 4 ** (2 / 7)
    shift = locked_error(tmp_path, loaded, "loaded") - locked_error(tmp_path, quiet, "quiet")
    assert shift == pytest.approx(-0.1e-15 / current, rel=0.05)


# ------------------------------------------------------------------------------
# Tail step at the ramp rise
# ------------------------------------------------------------------------------

RISE_TB = """
`timescale 1ps/1fs
module rise_tb;
    import model_params::*;
    logic        osc_en, bias_ready, ramp, divider_rst, fb;
    logic [3:0]  band;
    logic [30:0] therm;
    real         vctrl, pull, temperature, shift, release_delay, frequency, legs_effective;

    ring dut (.*);

    initial begin
        osc_en = 1'b1; bias_ready = 1'b1; ramp = 1'b0; divider_rst = 1'b1;
        band = 4'd4; therm = 31'((64'd1 << LEGS) - 1);
        vctrl = 0.3325; pull = 0.0; temperature = CORNER_TEMPERATURE; shift = 0.0;
        release_delay = 0.0;
        #200000;
        $display("result before %.6e", frequency);
        ramp = 1'b1;
        #1;
        $display("result rise %.6e", frequency);
        // the ring advances every 10 ns while the step decays
        #1000000;
        $display("result later %.6e", frequency);
        ramp = 1'b0;
        #1;
        $display("result low %.6e", frequency);
        $finish;
    end
endmodule
"""


def test_ramp_rise_frequency_of_the_plan():
    fitted = plan_fit()
    # 16 legs at vmid draw 400 uA at the nominal band, and the rise takes 3.2 uA
    expected = 3.2e9 * ((400e-6 - 3.2e-6) / 400e-6) ** 0.55 - 3.2e9
    assert fit.ramp_rise_frequency(fitted, 4, 16, 0.3325) == pytest.approx(expected, rel=1e-6)
    assert fit.ramp_rise_frequency(fitted, 4, 0, 0.3325) == 0.0


def test_ramp_rise_table_needs_the_leg_counts():
    fitted = plan_fit()
    del fitted["tail"]["ramp_rise"][31]
    with pytest.raises(ValueError):
        fit.params_text(fitted)


@pytest.mark.parametrize("legs", [16, 20])
def test_ring_steps_at_the_ramp_rise_and_relaxes(tmp_path, legs):
    fitted = plan_fit()
    params = tmp_path / "model_params.svh"
    fit.write_params(params, fitted)
    bench = tmp_path / "rise_tb.sv"
    bench.write_text(RISE_TB.replace("LEGS", str(legs)))
    program = tmp_path / "rise.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "rise_tb", "-o", str(program), str(params),
                    str(ROOT / "model" / "ring.sv"), str(bench)], check=True, cwd=tmp_path)
    result = subprocess.run(["vvp", "-n", str(program)], cwd=tmp_path, capture_output=True,
                            text=True, check=True)
    values = {fields[1]: float(fields[2]) for fields in
              (line.split() for line in result.stdout.splitlines()) if fields[0] == "result"}

    # 0.2 uA a leg in the plan's table, against a tail of 400 uA and 25 MHz legs
    leg = 400e-6 * ((1 + 25e6 / 3.2e9) ** (1 / 0.55) - 1)
    current = 400e-6 + (legs - 16) * leg
    step = -0.2e-6 * legs
    tau = 1 / (2 * math.pi * 155e3)
    def frequency(offset):
        return 3.2e9 * ((current + offset) / 400e-6) ** 0.55
    assert values["before"] == pytest.approx(frequency(0.0), rel=1e-6)
    assert values["rise"] == pytest.approx(frequency(step), rel=1e-6)
    assert values["later"] == pytest.approx(frequency(step * math.exp(-1e-6 / tau)), rel=1e-6)
    assert values["low"] == pytest.approx(frequency(0.0), rel=1e-6)

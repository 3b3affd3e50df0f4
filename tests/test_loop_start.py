# ------------------------------------------------------------------------------
# test_loop_start.py: loop deck start from its operating point
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench" / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import start_state  # noqa: E402
import two_run  # noqa: E402

CODES = {"band": 4, "legs": 18, "pump": 2}


def harness():
    return (ROOT / "bench" / "loop" / "harness.sp").read_text()


# ------------------------------------------------------------------------------
# Operating point deck
# ------------------------------------------------------------------------------

def test_op_harness_holds_the_controller_outputs_at_the_codes():
    text = start_state.op_harness(harness(), CODES, {})
    assert not re.search(r"^a", text, re.MULTILINE)
    assert not re.search(r"^\.(ic|tran|model)\b", text, re.MULTILINE)
    sources = dict(re.findall(r"^vop_(\S+)\s+\S+\s+0\s+\{(\d)\*vdd\}$", text, re.MULTILINE))
    # band 4 is 0100, 18 legs are therm0 to therm17, pump code 2 is 010
    assert [sources[f"band{bit}"] for bit in (3, 2, 1, 0)] == ["0", "1", "0", "0"]
    assert sum(sources[f"therm{bit}"] == "1" for bit in range(31)) == 18
    assert sources["therm17"] == "1" and sources["therm18"] == "0"
    assert [sources[f"pump{bit}"] for bit in (2, 1, 0)] == ["0", "1", "0"]
    assert sources["osc_en"] == "0" and sources["pfd_rst"] == "1" and sources["park"] == "0"
    assert sources["ref_en"] == "1" and sources["fast"] == "0"
    assert "eop_vctrl  vctrl      op_rise  xcore.vhigh 0  1" in text
    assert "vop_rise   op_rise    0  0.015" in text
    assert text.count(".control") == 1 and "\nop\n" in text


def test_op_harness_of_the_cycles_run_is_in_locked():
    cycles = two_run.cycles_harness(harness(), 0.0, 400e6)
    start = two_run.locked_start(0.4321)
    assert start["locked"] is True
    text = start_state.op_harness(cycles, {"band": 4, "legs": 19, "pump": 2}, start["levels"],
                                  vctrl=start["vctrl"])
    # the bench holds ramp high, and the controller's ramp drives a spare node
    assert "vramphold  ramp     0  {vdd}" in text
    assert not re.search(r"^vop_ramp\s", text, re.MULTILINE)
    for node, level in (("out_en", 1), ("ramp_ctrl", 1), ("locked", 1), ("pump_en", 1),
                        ("pfd_rst", 1), ("osc_en", 1), ("fast", 0), ("park", 0)):
        assert re.search(rf"^vop_{node}\s+{node}\s+0\s+\{{{level}\*vdd\}}$", text, re.MULTILINE)
    assert "vop_vctrl  vctrl      0  0.432100" in text
    assert "eop_vctrl" not in text


def test_output_without_a_level_fails():
    broken = harness().replace("ref_lost] ctrl_dac", "spare] ctrl_dac")
    with pytest.raises(start_state.StartStateError, match="spare"):
        start_state.op_harness(broken, CODES, {})


# ------------------------------------------------------------------------------
# Solution and initial conditions
# ------------------------------------------------------------------------------

def test_operating_point_known_answer():
    voltages = start_state.read_op(CASES / "loop_start_op.raw")
    assert voltages["vctrl"] == pytest.approx(0.505)
    assert "vdd#branch" not in voltages and len(voltages) == 7
    held = start_state.held_values(voltages)
    assert sorted(held) == ["pbias", "vctrl", "xcore.vhigh", "xcore.xbias.ng", "xvco.xtail.pbf"]
    # pbf is 7 uV from pbias
    assert start_state.filter_check(voltages) == pytest.approx(7e-6)
    lines = start_state.ic_lines(held, {"iprop": 0.3195, "vctrl": 0.43}).splitlines()
    assert ".ic v(iprop)=0.3195" in lines
    assert ".ic v(vctrl)=0.43" in lines
    assert ".ic v(xcore.xbias.ng)=0.474017" in lines
    assert not any("tapi" in line for line in lines)


def test_filter_far_from_pbias_fails():
    voltages = start_state.read_op(CASES / "loop_start_op.raw")
    voltages["xvco.xtail.pbf"] = voltages["pbias"] - 0.2e-3
    with pytest.raises(start_state.StartStateError, match="-0.200 mV from pbias"):
        start_state.filter_check(voltages)
    del voltages["xvco.xtail.pbf"]
    assert start_state.filter_check(voltages) is None


def test_truncated_or_missing_solution_fails():
    with pytest.raises(start_state.StartStateError, match="not an ascii raw"):
        start_state.read_op(CASES / "loop_start_op_truncated.raw")
    with pytest.raises(start_state.StartStateError):
        start_state.read_op(CASES / "loop_start_op_absent.raw")
    with pytest.raises(start_state.StartStateError, match="xcore.vhigh"):
        start_state.held_values({"vctrl": 0.5, "pbias": 0.29})


def test_pins_tie_every_node_to_its_voltage():
    voltages = {"vdd": 0.7, "pbias": 0.29, "xvco.xtail.pbf": 0.2901, "vop_vctrl#branch": 1e-9}
    lines = start_state.pin_lines(voltages).splitlines()
    assert lines == ["rop_0 pbias op_pin_0 1e9", "vop_pin_0 op_pin_0 0 0.29",
                     "rop_1 xvco.xtail.pbf op_pin_1 1e9", "vop_pin_1 op_pin_1 0 0.2901"]


def test_locked_start_solved_elsewhere_sets_vctrl_apart():
    start = two_run.locked_start(0.3612, solved=0.3591)
    assert start["vctrl"] == 0.3591 and start["overrides"] == {"vctrl": 0.3612}
    assert "overrides" not in two_run.locked_start(0.3612)


def test_operating_point_lost_by_the_sparse_solver_is_taken_again_with_klu(monkeypatch, tmp_path):
    calls = []

    def run_op(folder, name, deck, harness, log_check):
        calls.append((name, ".options klu" in harness))
        return {"vctrl": 0.5} if ".options klu" in harness else None

    monkeypatch.setattr(start_state, "run_op", run_op)
    text = ".options rshunt=1e9\n.control\nop\n.endc\n"
    assert start_state.run_op_or_klu(tmp_path, "start_op_named", "", text, None) == {"vctrl": 0.5}
    assert calls == [("start_op_named", False), ("start_op_named_klu", True)]


def test_operating_point_lost_by_both_solvers_stays_lost(monkeypatch, tmp_path):
    monkeypatch.setattr(start_state, "run_op", lambda *arguments: None)
    assert start_state.run_op_or_klu(tmp_path, "start_op_named", "", ".control\n.endc\n",
                                     None) is None


# ------------------------------------------------------------------------------
# Priority of the loop decks
# ------------------------------------------------------------------------------

def test_priority_refused_is_noted_once(monkeypatch, capsys):
    def refuse(which, pid, value):
        raise PermissionError("not permitted")

    monkeypatch.setattr(start_state.os, "setpriority", refuse)
    monkeypatch.setattr(start_state, "_priority_noted", [])
    start_state.raise_priority(1)
    start_state.raise_priority(1)
    assert capsys.readouterr().err.count("loop decks run at normal priority") == 1

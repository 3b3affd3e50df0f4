# ------------------------------------------------------------------------------
# test_plot_model_step.py: tests of the phase step plot
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import plot_model_step  # noqa: E402

VDD = 0.7
PERIOD = 2.5e-9
STEP_EDGE = 14
STEP = 100e-12
CYCLES = 12
SLOPE = -500.0


def write_run(folder, vctrl_rate=1e-4, charge=2e-15):
    """A loop run folder: ten-cycle waveforms whose reference steps 100 ps
    early at edge 14, vctrl rising vctrl_rate a cycle after the step and an
    iprop dip worth charge in every cycle after it; a model log whose
    states say the same."""
    folder.mkdir()
    (folder / "cycles").mkdir()
    edges = np.array([0.2e-9 + index * PERIOD - (STEP if index >= STEP_EDGE else 0.0)
                      for index in range(STEP_EDGE + CYCLES + 2)])
    time = np.arange(0.0, edges[-1] + PERIOD, 2e-12)
    phase = np.interp(time, edges, np.arange(edges.size))
    ref = np.where((phase % 1.0) < 0.5, VDD, 0.0)
    step_time = edges[STEP_EDGE]
    after = np.maximum(np.floor((time - step_time + 0.25 * PERIOD) / PERIOD), 0.0)
    vctrl = 0.3 + vctrl_rate * after
    dip = np.zeros_like(time)
    width = 100e-12
    for edge in edges[STEP_EDGE:]:
        dip[(time >= edge) & (time < edge + width)] = charge / width * SLOPE
    iprop = 0.3 + dip
    columns = {"time": time, "v(ref)": ref, "v(vctrl)": vctrl, "v(iprop)": iprop,
               "v(vdd)": np.full_like(time, VDD)}
    with open(folder / "cycles" / "loop.dat", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(folder / "tail_prop.txt", "w") as handle:
        handle.write("i-sweep v(iprop)\n")
        for current in (-1e-4, 0.0, 1e-4):
            handle.write(f"{current:.6e} {0.3 + SLOPE * current:.6e}\n")

    times = list(np.arange(CYCLES) * PERIOD)
    errors = list(STEP * 0.9 ** np.arange(CYCLES))
    with open(folder / "step.json", "w") as handle:
        json.dump({"transistors": [times, errors], "model": [times, errors]}, handle)

    lines = []
    model_edges = [200.0 + index * 2500.0 - (100.0 if index >= 20 else 0.0) for index in range(34)]
    for index, edge in enumerate(model_edges):
        lines.append(f"result edge ref {edge:.4f}")
        level = 0.3 + vctrl_rate * max(index - 19, 0)
        lines.append(f"result state {edge + 1875.0:.4f} {level:.7f} "
                     f"{charge if index >= 20 else 0.0:.6e}")
    (folder / "model_step_model.log").write_text("\n".join(lines) + "\n")
    return folder


def test_records_of_both_sides_agree_on_a_known_run(tmp_path):
    found = plot_model_step.records(write_run(tmp_path / "run"))
    _, _, vctrl, charge = found["transistors"]
    _, _, model_vctrl, model_charge = found["model"]
    assert vctrl[3] - vctrl[0] == pytest.approx(3e-4, rel=1e-3)
    assert model_vctrl[3] - model_vctrl[0] == pytest.approx(3e-4, rel=1e-3)
    assert charge[2] == pytest.approx(2e-15, rel=0.05)
    assert model_charge[2] == pytest.approx(2e-15, rel=1e-6)


def test_plot_written(tmp_path):
    output = tmp_path / "step.png"
    run = write_run(tmp_path / "run")
    assert plot_model_step.main(["plot", str(run), str(output), "ss, test run"]) == 0
    assert output.stat().st_size > 1000


def test_model_log_without_states_fails(tmp_path):
    run = write_run(tmp_path / "run")
    log = run / "model_step_model.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if "state" not in line) + "\n")
    assert plot_model_step.main(["plot", str(run), str(tmp_path / "step.png"), "test"]) == 1


def test_run_without_a_step_fails(tmp_path):
    run = write_run(tmp_path / "run")
    log = run / "model_step_model.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if not line.startswith("result edge")) + "\n")
    assert plot_model_step.main(["plot", str(run), str(tmp_path / "step.png"), "test"]) == 1

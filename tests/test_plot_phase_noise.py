# ------------------------------------------------------------------------------
# test_plot_phase_noise.py: tests of the phase noise plot reader
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES.parents[1] / "tools"))

import plot_phase_noise  # noqa: E402

RUN = CASES / "phase_noise_run"


def test_contributions_known_answer():
    found = plot_phase_noise.read_contributions(RUN / "noise_budget.log")
    assert found["tail"] == pytest.approx(4.45e-12)
    assert found["bias"] == pytest.approx(5.13e-12)
    assert found["total"] == pytest.approx(6.88e-12)
    assert len(found) == 9


def test_spectrum_known_answer():
    offsets, ssb = plot_phase_noise.read_spectrum(RUN / "noise" / "phase_noise.dat")
    assert list(offsets) == [1e4, 1e6, 1e9]
    assert ssb["total"][1] == pytest.approx(1e-9)
    assert ssb["integral pump"][2] == pytest.approx(1e-20)
    assert ssb["ring"][0] == pytest.approx(1e-15)


def test_plot_written(tmp_path):
    output = tmp_path / "phase_noise.png"
    assert plot_phase_noise.main(["plot", str(RUN), str(output), "tt, test run"]) == 0
    assert output.stat().st_size > 1000


@pytest.mark.parametrize("log, message", [
    (CASES / "phase_noise_garbled.log", "not a number"),
    (CASES / "phase_noise_no_divider.log", "no figure for divider"),
    (CASES / "phase_noise_absent.log", "cannot be read"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(plot_phase_noise.PlotError, match=message):
        plot_phase_noise.read_contributions(log)


def test_offsets_out_of_order_fail():
    with pytest.raises(plot_phase_noise.PlotError, match="do not rise"):
        plot_phase_noise.read_spectrum(CASES / "phase_noise_backwards.dat")


def test_missing_run_folder_fails(tmp_path, capsys):
    assert plot_phase_noise.main(["plot", str(tmp_path), str(tmp_path / "x.png"), "tt"]) == 1
    assert "cannot be read" in capsys.readouterr().err

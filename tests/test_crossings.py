# ------------------------------------------------------------------------------
# test_crossings.py: log reading, deck rewriting and checks of the crossings
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES.parents[1] / "tools"))

import crossings  # noqa: E402

SS_COLD = crossings.CROSSINGS[0]
BY_NAME = {bench.name: bench for bench in crossings.BENCHES}


def read(name):
    return (CASES / name).read_text()


def ran(bench, values, crossing=SS_COLD):
    run = crossings.Run(crossing, BY_NAME[bench])
    run.figures = {name: [repr(value)] for name, value in values.items()}
    return run


def statuses(rows):
    return {(row.bench, row.figure): row.status for row in rows}


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_figures_of_a_ring_log():
    figures = crossings.parse_figures(read("crossings_ring.log"))
    assert crossings.read_figure(figures, "fmin_ghz") == pytest.approx(1.38329)
    assert crossings.read_figure(figures, "overlap_pct") == pytest.approx(47.2354)
    assert crossings.read_figure(figures, "ta") == pytest.approx(3.8835e-8)
    assert crossings.log_failure(read("crossings_ring.log")) is None


@pytest.mark.parametrize("name", ["fmin_ghz", "fmax_ghz", "overlap_pct", "preset_band",
                                  "kvv_mhz_per_v", "therm_step_mhz"])
def test_garbled_or_missing_figure_fails(name):
    figures = crossings.parse_figures(read("crossings_garbled.log"))
    with pytest.raises(crossings.CrossingError):
        crossings.read_figure(figures, name)


def test_stopped_run_is_found():
    line = crossings.log_failure(read("crossings_timestep.log"))
    assert line is not None and "Timestep too small" in line


def test_report_at_a_deck_stop_is_not_a_failure():
    assert crossings.log_failure(read("crossings_drift_stop.log")) is None


def test_convergence_failure_away_from_a_stop_is_found():
    line = crossings.log_failure(read("crossings_no_convergence.log"))
    assert line is not None and "Too many iterations" in line


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.fixture
def project(tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "build" / "cells").mkdir(parents=True)
    (tmp_path / "spice").mkdir()
    (tmp_path / "build" / "cells" / "stage.spice").write_text(".subckt stage a\n.ends\n")
    (tmp_path / "spice" / "top.sp").write_text("* top\n")
    for name in ("crossings_deck.sp", "crossings_deck_missing.sp"):
        shutil.copy(CASES / name, tmp_path / "bench" / name)
    return tmp_path


def test_deck_takes_the_crossing_header(project):
    deck_path = project / "bench" / "crossings_deck.sp"
    deck = crossings.prepare_deck(deck_path.read_text(), deck_path, project, "header.sp",
                                  "cells.spice", ((r"let vdd_v = 0\.70\b",
                                                   "let vdd_v = {vdd}"),), 0.665)
    lines = deck.splitlines()
    assert lines[:3] == ["crossing deck transform case", ".include header.sp",
                         ".include cells.spice"]
    assert ".param cwire=0.15f" in lines
    assert ".param tmax = {vdd > 0.72 ? 3p : 6p}" in lines
    assert f".include {(project / 'spice' / 'top.sp').resolve()}" in lines
    assert "let vdd_v = 0.665" in lines
    assert not any(".pm" in line or line.startswith(".temp") or "stage.spice" in line
                   for line in lines)
    assert not any("rfac=" in line or "vdd=" in line for line in lines)


def test_deck_without_the_substituted_line_fails(project):
    deck_path = project / "bench" / "crossings_deck.sp"
    with pytest.raises(crossings.CrossingError):
        crossings.prepare_deck(deck_path.read_text(), deck_path, project, "header.sp",
                               "cells.spice", ((r"let vdd_v = 0\.75\b", "x"),), 0.665)


def test_deck_with_a_missing_include_fails(project):
    deck_path = project / "bench" / "crossings_deck_missing.sp"
    with pytest.raises(crossings.CrossingError):
        crossings.prepare_deck(deck_path.read_text(), deck_path, project, "header.sp",
                               "cells.spice")


def test_header_of_a_crossing():
    text = crossings.header_text(SS_COLD, -40)
    assert "7nm_SS.pm" in text
    assert ".temp -40" in text and ".param vdd=0.665" in text
    assert ".param rfac=1.0" in text and ".param cfac=1.0" in text


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

RING = {"fmin_ghz": 1.2, "fmax_ghz": 4.4, "overlap_pct": 42.0, "preset_band": 7,
        "f_preset_ghz": 3.1, "kvv_mhz_per_v": 187.0, "therm_step_mhz": 25.1,
        "band_step_mhz": 250.0, "kick_mhz": 300.0, "ring_current_ua": 450.0,
        "vtop_preset_v": 0.39}


def test_window_in_legs_known_answer():
    tt = crossings.Crossing("tt", "tt", 0.70, 25, 1.0, "")
    assert crossings.window_legs(RING, tt) == pytest.approx(187 * 0.275 / 25.1)


@pytest.mark.parametrize("fmin, expected", [(1.2, "met"), (2.4, "missed")])
def test_range_check(fmin, expected):
    rows = crossings.judge([ran("ring", dict(RING, fmin_ghz=fmin))], SS_COLD)
    assert statuses(rows)[("ring", "fmin_ghz")] == expected


@pytest.mark.parametrize("toggle, fmax, expected",
                         [(5.0, 4.4, "met"), (4.4, 5.0, "missed")])
def test_divider_against_the_ring_of_the_same_crossing(toggle, fmax, expected):
    runs = [ran("ring", dict(RING, fmax_ghz=fmax)),
            ran("div2", {"max_toggle_ghz": toggle, "static_max_ghz": 20.0,
                         "reset_leak_pct": 0.1, "first_edge_ps": 20.0})]
    assert statuses(crossings.judge(runs, SS_COLD))[("div2", "max_toggle_ghz")] == expected


def test_divider_without_its_ring_fails():
    runs = [ran("div2", {"max_toggle_ghz": 40.0, "static_max_ghz": 20.0,
                         "reset_leak_pct": 0.1, "first_edge_ps": 20.0})]
    status = statuses(crossings.judge(runs, SS_COLD))[("div2", "max_toggle_ghz")]
    assert status.startswith("failed")


@pytest.mark.parametrize("offset, expected", [(-25.0, "missed"), (15.0, "met"),
                                              (25.0, "missed"), (-15.0, "met")])
def test_offset_is_held_by_magnitude(offset, expected):
    values = {"offset_high_mv": offset, "offset_low_mv": 1.0, "decision_high_ps": 100.0,
              "decision_low_ps": 100.0, "hyst_high_mv": 0.0, "hyst_low_mv": 0.0}
    rows = crossings.judge([ran("comparator", values)], SS_COLD)
    assert statuses(rows)[("comparator", "offset_high_mv")] == expected


def test_nominal_miss_does_not_fail():
    values = {"gain_slope": 1.08, "reset_pulse_ps": 65.0, "inside_lead_ps": 150.0,
              "inside_lag_ps": 140.0, "slow_inside_0": 1.0, "slow_inside_75": 1.0,
              "slow_inside_150": 0.0, "fit_dev_ps": 0.1, "offset_ps": 1.0,
              "reset_leak_pct": 0.1, "slow_pulse_ps": 60.0}
    rows = crossings.judge([ran("pfd", values)], SS_COLD)
    assert statuses(rows)[("pfd", "reset_pulse_ps")] == "outside nominal"
    assert not any(crossings.failed(row) for row in rows)


def test_failed_run_and_missing_figure_fail():
    broken = crossings.Run(SS_COLD, BY_NAME["bias"])
    broken.error = "ngspice exited with 1"
    partial = ran("cp_int", {"ii_ua": 41.0, "off_na": 0.2})
    rows = crossings.judge([broken, partial], SS_COLD)
    found = statuses(rows)
    assert found[("bias", "run")].startswith("failed")
    assert found[("cp_int", "mismatch_pct")].startswith("failed")
    assert sum(crossings.failed(row) for row in rows) == 2


def test_command_bench_gets_the_crossing(tmp_path):
    environment = crossings.command_environment(tmp_path, crossings.CROSSINGS[2], 125)
    assert environment["SIGNOFF_CORNER"] == "ff"
    assert environment["SIGNOFF_VDD"] == "0.665"
    assert environment["SIGNOFF_TEMP"] == "125"
    assert environment["SIGNOFF_RFAC"] == environment["SIGNOFF_CFAC"] == "1.0"
    assert environment["SIGNOFF_HEADER"].endswith("header.sp")


# ------------------------------------------------------------------------------
# Finished runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("record, log, expected", [
    ('{"returncode": 0, "cpu_s": 12.5}', "crossings_ring.log", None),
    ('{"returncode": 1, "cpu_s": 12.5}', "crossings_ring.log", "exited with 1"),
    ('{"returncode": 0}', "crossings_ring.log", "garbled"),
    (None, "crossings_ring.log", "not run"),
    ('{"returncode": 0, "cpu_s": 3}', "crossings_timestep.log", "Timestep too small"),
])
def test_reading_a_finished_run(tmp_path, record, log, expected):
    run = crossings.Run(SS_COLD, BY_NAME["ring"])
    folder = tmp_path / SS_COLD.name / "ring"
    folder.mkdir(parents=True)
    shutil.copy(CASES / log, folder / "run.log")
    if record is not None:
        (folder / "run.json").write_text(record)
    crossings.reread(run, tmp_path)
    if expected is None:
        assert run.error is None and run.cpu_s == 12.5
        assert crossings.read_figure(run.figures, "fmax_ghz") == pytest.approx(5.5497)
    else:
        assert expected in run.error


# ------------------------------------------------------------------------------
# CI corners
# ------------------------------------------------------------------------------

def test_ci_corners_match_the_locked_corners():
    corners = {corner.name: corner for corner in crossings.ci_corners()}
    assert (corners["tt"].vdd, corners["tt"].temp, corners["tt"].passives) == (0.70, 25, 1.0)
    assert (corners["ss"].vdd, corners["ss"].temp, corners["ss"].passives) == (0.665, 125, 1.2)
    assert (corners["ff"].vdd, corners["ff"].temp, corners["ff"].passives) == (0.735, -40, 0.8)


def test_ci_corners_fail_without_corners_or_with_split_passives(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(crossings.CrossingError):
        crossings.ci_corners(empty)
    split = tmp_path / "split.toml"
    split.write_text('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 0.665\ntemp = 125\n'
                     'params = {rfac = 1.2, cfac = 0.8}\n')
    with pytest.raises(crossings.CrossingError):
        crossings.ci_corners(split)


def test_ci_option_judges_the_ci_corners_only(tmp_path, capsys):
    folder = tmp_path / "ff" / "ring"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "crossings_ring.log", folder / "run.log")
    (folder / "run.json").write_text('{"returncode": 0, "cpu_s": 7}')
    status = crossings.main(["--ci", "--judge-only", "--bench", "ring", "--out", str(tmp_path)])
    text = (tmp_path / "results.rst").read_text()
    assert status == 1
    assert "ff            ff       0.735    -40       0.8" in text
    assert "ss_cold_low" not in text
    rows = [line.split() for line in text.splitlines() if line.startswith(("tt ", "ss ", "ff "))]
    assert ["ff", "ring", "fmax_ghz", "5.55", ">=", "4", "met"] in rows
    assert ["tt", "ring", "run", "failed:", "not", "run"] in rows
    capsys.readouterr()

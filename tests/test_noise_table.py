# ------------------------------------------------------------------------------
# test_noise_table.py: tests of the noise datasheet table writer
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import noise_table  # noqa: E402

SOURCES = {"ring": 0.989, "tail": 2.170, "bias": 0.042, "integral pump": 0.174,
           "proportional pump": 0.322, "divider": 0.100, "pfd": 0.188,
           "converters": 0.075}


def write_run(root, total=2.424, power=0.961464, drop=None):
    for corner in noise_table.CORNERS:
        model = root / "model" / corner
        loop = root / "loop" / corner
        model.mkdir(parents=True)
        loop.mkdir(parents=True)
        lines = ["detail vtop (V): 0.3807"]
        lines += [f"source {name}: {value:.3f} ps rms" for name, value in SOURCES.items()
                  if name != drop]
        lines.append(f"jitter_ps = {total:.4f}")
        (model / "noise_budget.log").write_text("\n".join(lines) + "\n")
        (loop / "command.log").write_text(f"lock_error_ps = 2.99\npower_mw = {power}\n")
    return root


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_run_is_read_at_every_corner(tmp_path):
    corners = noise_table.read_run(write_run(tmp_path))
    assert set(corners) == {"tt", "ss", "ff"}
    assert corners["ss"]["sources"]["tail"] == pytest.approx(2.170)
    assert corners["ff"]["power"] == pytest.approx(0.961464)


def test_missing_source_fails(tmp_path):
    with pytest.raises(noise_table.NoiseTableError, match="pfd"):
        noise_table.read_run(write_run(tmp_path, drop="pfd"))


def test_missing_power_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "loop" / "ss" / "command.log").write_text("lock_error_ps = 2.99\n")
    with pytest.raises(noise_table.NoiseTableError, match="power_mw"):
        noise_table.read_run(tmp_path)


def test_missing_log_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "model" / "tt" / "noise_budget.log").unlink()
    with pytest.raises(noise_table.NoiseTableError, match="cannot be read"):
        noise_table.read_run(tmp_path)


# ------------------------------------------------------------------------------
# Figures and document
# ------------------------------------------------------------------------------

def test_figure_of_merit_known_answer():
    # 1 ps at 1 mW is 10 log of 1e-24
    assert noise_table.figure_of_merit(1.0, 1.0) == pytest.approx(-240.0)
    assert noise_table.figure_of_merit(2.0, 0.5) == pytest.approx(-240.0 + 10 * math.log10(2.0))


def test_groups_add_in_power(tmp_path):
    block = noise_table.tables(noise_table.read_run(write_run(tmp_path)), "the run")
    clock = [line for line in block if line.startswith("clock path")][0]
    assert f"{math.sqrt(0.100**2 + 0.188**2 + 0.075**2):.3f}" in clock


def test_block_replaced_between_markers(tmp_path):
    doc = tmp_path / "noise.rst"
    doc.write_text(f"Before\n\n{noise_table.BEGIN}\nold\n{noise_table.END}\n\nAfter\n")
    spec = write_run(tmp_path / "spec")
    assert noise_table.main([str(spec), "--run", "the CI run of commit abc", "--doc", str(doc)]) == 0
    text = doc.read_text()
    assert "old" not in text and "the CI run of commit abc" in text
    assert text.startswith("Before") and text.rstrip().endswith("After")


def test_document_without_markers_fails(tmp_path):
    doc = tmp_path / "noise.rst"
    doc.write_text("No markers\n")
    spec = write_run(tmp_path / "spec")
    assert noise_table.main([str(spec), "--run", "r", "--doc", str(doc)]) == 1
    assert doc.read_text() == "No markers\n"

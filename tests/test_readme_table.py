# ------------------------------------------------------------------------------
# test_readme_table.py: tests of the README result table writer
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES.parents[1] / "tools"))

import readme_table  # noqa: E402

TABLE = CASES / "signoff_table.md"
LOG = CASES / "signoff_run.log"
VERDICT = "SIGNOFF FAIL devon_quad (not signed off)"


@pytest.fixture
def readme(tmp_path):
    copy = tmp_path / "README.md"
    shutil.copy(CASES / "readme_results.md", copy)
    return copy


def run(*arguments):
    return readme_table.main([str(argument) for argument in arguments])


# ------------------------------------------------------------------------------
# Normal runs
# ------------------------------------------------------------------------------

def test_table_replaces_block(readme):
    assert run(TABLE, "--log", LOG, "--readme", readme) == 0
    text = readme.read_text()
    lines = text.splitlines()

    begin = lines.index(readme_table.BEGIN)
    end = lines.index(readme_table.END)
    block = lines[begin + 1:end]
    assert "Stale text" not in text
    assert block[-6:-1] == TABLE.read_text().splitlines()
    assert str(TABLE) not in block[1] and VERDICT in block[1]
    assert "schematic" in block[1]
    assert lines[:begin] == ["# devon-quad", "", "A quadrature clock PLL.", "",
                             "## Results", ""]
    assert lines[end:] == [readme_table.END, "", "## Building", "", "Run make."]


def test_rerun_gives_same_readme(readme):
    assert run(TABLE, "--log", LOG, "--readme", readme) == 0
    first = readme.read_text()
    assert run(TABLE, "--log", LOG, "--readme", readme) == 0
    assert readme.read_text() == first


def test_verdict_from_run_report(readme, tmp_path):
    spec = tmp_path / "devon_quad" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(TABLE, spec / "table.md")
    shutil.copy(CASES / "signoff_report.json", spec.parent / "report.json")
    assert run(spec / "table.md", "--readme", readme) == 0
    assert "verdict SIGNOFF OPEN" in readme.read_text()


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("table, message", [
    (CASES / "signoff_table_garbled.md", "line 4: not a row of 8 columns"),
    (CASES / "signoff_table_absent.md", "cannot be read"),
    (LOG, "not a signoff header"),
])
def test_bad_table_fails(readme, capsys, table, message):
    before = readme.read_text()
    assert run(table, "--log", LOG, "--readme", readme) == 1
    assert message in capsys.readouterr().err
    assert readme.read_text() == before


def test_header_only_table_fails(readme, tmp_path, capsys):
    short = tmp_path / "table.md"
    short.write_text("\n".join(TABLE.read_text().splitlines()[:2]) + "\n")
    assert run(short, "--log", LOG, "--readme", readme) == 1
    assert "at least one row" in capsys.readouterr().err


def test_missing_verdict_fails(readme, capsys):
    assert run(TABLE, "--readme", readme) == 1
    assert "no verdict" in capsys.readouterr().err
    assert run(TABLE, "--log", TABLE, "--readme", readme) == 1
    assert "no line starting 'SIGNOFF '" in capsys.readouterr().err


def test_readme_without_markers_fails(tmp_path, capsys):
    plain = tmp_path / "README.md"
    plain.write_text("# devon-quad\n\n<!-- results end -->\n<!-- results begin -->\n")
    assert run(TABLE, "--log", LOG, "--readme", plain) == 1
    assert "results begin" in capsys.readouterr().err

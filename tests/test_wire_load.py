# ------------------------------------------------------------------------------
# test_wire_load.py: tests of the default wire load of the decks
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import wire_load  # noqa: E402

PLAIN = "* tt\n.include /pdk/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n.param rfac=1.0\n.param cfac=1.0\n"
DOUBLED = PLAIN + ".param cwire=0.3f\n"
DECK = "title\n.include @HEADER@\n.param cwire=0.15f\nc1 a 0 {cwire*cfac}\n.end\n"


@pytest.fixture
def header(tmp_path):
    def write(text):
        path = tmp_path / "header.spice"
        path.write_text(text)
        return str(path)
    return write


def test_default_without_the_run_setting(header, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CWIRE", raising=False)
    assert wire_load.default_line(header(PLAIN)) == ".param cwire=0.15f"
    assert ".param cwire=0.15f" in wire_load.settle(DECK, header(PLAIN))


def test_no_default_where_the_header_sets_cwire(header, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CWIRE", "0.3f")
    assert wire_load.default_line(header(DOUBLED)) == wire_load.FROM_HEADER
    deck = wire_load.settle(DECK, header(DOUBLED))
    assert "cwire=" not in deck and "{cwire*cfac}" in deck
    assert wire_load.header_sets(header(".param vdd=0.7 cwire=3e-16\n"))
    assert not wire_load.header_sets(header(".param mycwire=1f\n"))


def test_setting_without_the_header_line_fails(header, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CWIRE", "0.3f")
    with pytest.raises(wire_load.WireLoadError):
        wire_load.default_line(header(PLAIN))


def test_deck_needs_one_default(header, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CWIRE", raising=False)
    with pytest.raises(wire_load.WireLoadError):
        wire_load.settle("title\n.end\n", header(PLAIN))
    with pytest.raises(wire_load.WireLoadError):
        wire_load.settle(DECK + DECK, header(PLAIN))


def test_missing_header_fails(tmp_path):
    with pytest.raises(wire_load.WireLoadError):
        wire_load.default_line(str(tmp_path / "absent.spice"))

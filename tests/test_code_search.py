# ------------------------------------------------------------------------------
# test_code_search.py: band and leg search on a linear ring
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import code_search  # noqa: E402

TARGET = 3.2e9


def linear_ring(base, band_step, leg_step, calls):
    def measure(band, legs):
        calls.append((band, legs))
        return base + band * band_step + legs * leg_step
    return measure


def test_legs_move_within_the_band():
    measure = linear_ring(2.5e9, 150e6, 25e6, [])
    band, legs = code_search.search_codes(4, 9, measure, TARGET)
    assert (band, legs) == (4, 4)


def test_band_moves_where_the_legs_run_out():
    calls = []
    measure = linear_ring(1.2e9, 150e6, 30e6, calls)
    band, legs = code_search.search_codes(4, 9, measure, TARGET)
    assert band == 10
    assert len(calls) == len(set(calls))
    assert abs(measure(band, legs) - TARGET) <= 15e6


def test_band_moves_down_from_a_fast_preset():
    measure = linear_ring(2.6e9, 150e6, 30e6, [])
    band, legs = code_search.search_codes(7, 20, measure, TARGET)
    assert band < 7 and 0 <= legs <= 31
    assert abs(measure(band, legs) - TARGET) <= 15e6


def test_uneven_bands_are_corrected_by_the_legs():
    def measure(band, legs):
        return 1.5e9 + 150e6 * band + 12e6 * band * band / 4 + 28e6 * legs
    band, legs = code_search.search_codes(4, 9, measure, TARGET)
    assert abs(measure(band, legs) - TARGET) <= 14e6


def test_a_short_first_band_step_is_corrected_by_the_second_move():
    # ss_cold_high at commit 7539897: 218 MHz from band 7 to 6, 376 MHz a
    # band below that, 27 MHz a leg
    def measure(band, legs):
        base = 1.5e9 + 376e6 * min(band, 6) + 218e6 * max(band - 6, 0)
        return base + 27e6 * legs
    calls = []

    def counted(band, legs):
        calls.append((band, legs))
        return measure(band, legs)

    band, legs = code_search.search_codes(7, 20, counted, TARGET)
    assert abs(measure(band, legs) - TARGET) <= 13.5e6
    assert 2 <= legs <= 29
    assert len(calls) <= 8


def test_flat_legs_fail():
    with pytest.raises(code_search.CodeSearchError):
        code_search.search_codes(4, 9, lambda band, legs: 3.0e9, TARGET)


def test_target_beyond_the_top_band_fails():
    measure = linear_ring(1.0e9, 10e6, 5e6, [])
    with pytest.raises(code_search.CodeSearchError):
        code_search.search_codes(15, 16, measure, TARGET)

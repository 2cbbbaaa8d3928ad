"""Verdicts of the crossing runs."""
import math

from grove_edge import crossings


def test_verdict_both_bounds():
    assert crossings.verdict(50.0, 45, 55) == "met"
    assert crossings.verdict(44.9, 45, 55) == "missed"
    assert crossings.verdict(55.1, 45, 55) == "missed"
    assert crossings.verdict(0.7, None, 0.76) == "met"
    assert crossings.verdict(0.8, None, 0.76) == "missed"
    assert crossings.verdict(math.nan, 45, 55).startswith("missed")


def test_rows_of_the_bands_bench():
    names = {name for name, _, _, _ in crossings.rows("bands")}
    assert names == {"band_low", "band_high", "band_overlap"}


def test_failed_run_is_a_miss():
    text = crossings.table([("ss_cold", "duty", "out_buffer", {}, 12.0, 1)])
    assert "run failed (exit 1)" in text and "missed" in text

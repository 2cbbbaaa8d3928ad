from pathlib import Path

import numpy as np
import pytest

from grove_edge.waves import crossings, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_named_vectors():
    waves = read_wrdata(CASES / "wrdata_good.txt", ["INJ", "v(p3)", "i(vdd)"])
    assert waves["time"] == pytest.approx([0, 1e-10, 2e-10, 3e-10, 4e-10])
    assert waves["INJ"] == pytest.approx([0, 0.9, 1.8, 1.8, 0.9])
    assert waves["v(p3)"] == pytest.approx([1.8, 1.8, 0.9, 0, 0])
    assert waves["i(vdd)"][2] == pytest.approx(-2.4e-3)


def test_reads_every_vector():
    assert list(read_wrdata(CASES / "wrdata_good.txt")) == ["time", "v(inj)", "p3", "i(vdd)"]


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "wrdata_absent.txt")


def test_missing_vector_raises():
    with pytest.raises(KeyError, match="sel"):
        read_wrdata(CASES / "wrdata_good.txt", ["inj", "sel"])


@pytest.mark.parametrize("name, message", [
    ("wrdata_ragged.txt", "columns"),
    ("wrdata_not_a_number.txt", "convert"),
    ("wrdata_time_backwards.txt", "backwards"),
    ("wrdata_no_header.txt", "header"),
    ("wrdata_pairs.txt", "wr_singlescale"),
])
def test_garbled_file_raises(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name)


def test_crossings_by_direction():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert crossings(t, v, 0.5, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.5, "fall") == pytest.approx([1.75, 3.75])
    assert crossings(t, v, 1.5, "rise") == pytest.approx([0.75, 2.75])


def test_crossings_direction_checked():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_crossings_of_flat_wave_are_empty():
    assert crossings(np.arange(5.0), np.zeros(5), 0.5, "rise").size == 0

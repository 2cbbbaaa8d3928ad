"""Listed misses of the logic bench."""
import pytest

from grove_edge import logic_bench


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_listed_cases_reads_logic_keys_only(tmp_path):
    path = write(tmp_path, "grove_edge:spec:ref_spur  at ss_hot\nlogic-temperature_ramp  drift past the span\n"
                           "bench-flow  not built\n")
    assert logic_bench.listed_cases(path) == {"temperature_ramp": "drift past the span"}


def test_listed_case_without_reason_fails(tmp_path):
    with pytest.raises(ValueError, match="no reason"):
        logic_bench.listed_cases(write(tmp_path, "logic-temperature_ramp\n"))


def test_listed_case_that_the_bench_lacks_fails(tmp_path):
    with pytest.raises(ValueError, match="does not have"):
        logic_bench.listed_cases(write(tmp_path, "logic-no_such_case  a reason\n"))


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic_bench.listed_cases(tmp_path / "pending")


def test_verdict_counts_only_unlisted_misses_and_stale_listings():
    listed = {"temperature_ramp": "drift"}
    assert logic_bench.verdict("temperature_ramp", ["LOCK fell"], listed) == (
        "MISS (listed) temperature_ramp: LOCK fell", False)
    assert logic_bench.verdict("lock_n8", ["LOCK never rose"], listed) == ("MISS lock_n8: LOCK never rose", True)
    line, failed = logic_bench.verdict("temperature_ramp", [], listed)
    assert failed and "listed in signoff/pending" in line
    assert logic_bench.verdict("lock_n8", [], listed) == (None, False)


def test_temperature_slope_gives_the_measured_ratio():
    from grove_edge import model
    p = logic_bench.params()
    ratio = model.ring_frequency(p, 18, 71, 125.0) / model.ring_frequency(p, 18, 71, -40.0)
    assert ratio == pytest.approx(0.9857 / 1.0427, rel=1e-9)

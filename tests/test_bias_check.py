"""Agreement of operating points and start-up settling of the bias check."""
import math

import numpy as np
import pytest

from grove_edge import bias_check


def test_spread_finds_the_worst_value():
    results = [{"a": 1.0, "b": 2.0}, {"a": 1.0, "b": 2.02}, {"a": 1.0, "b": 2.0}]
    worst, where = bias_check.spread(results)
    assert worst == pytest.approx(0.01)
    assert where == "b"


def test_spread_of_a_second_state_in_either_order():
    normal = {"x": 31.5e-6}
    high = {"x": 120e-6}
    for results in ([normal, normal, high], [high, normal, normal]):
        worst, where = bias_check.spread(results)
        assert worst == pytest.approx(120 / 31.5 - 1)


def test_spread_needs_the_same_values_from_every_start():
    with pytest.raises(ValueError):
        bias_check.spread([{"a": 1.0}, {"b": 1.0}])
    with pytest.raises(ValueError):
        bias_check.spread([{"a": 1.0}])


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 10e-6, 10001)
    since = 1e-6
    current = np.where(t < since, 0.0, 1 - np.exp(-(t - since) / 0.5e-6))
    current[-1] = 1.0
    assert bias_check.settle_time(t, current, since) == pytest.approx(0.5e-6 * math.log(100), abs=2e-9)
    assert bias_check.settle_time(t, current, since, 0.001) == pytest.approx(0.5e-6 * math.log(1000), abs=2e-9)


def test_settle_time_counts_an_overshoot():
    t = np.linspace(0, 4e-6, 4001)
    current = np.ones_like(t)
    current[(t > 2e-6) & (t < 2.5e-6)] = 1.05
    assert bias_check.settle_time(t, current, 0.0) == pytest.approx(2.5e-6, abs=2e-9)


def test_settle_time_of_a_wave_still_moving_is_infinite():
    t = np.linspace(0, 1e-6, 101)
    current = 1 + 0.02 * np.sin(2e7 * t)
    current[-2] = 0.9
    assert bias_check.settle_time(t, current, 0.0) == math.inf


def test_settle_time_rejects_a_short_wave():
    with pytest.raises(ValueError):
        bias_check.settle_time([0.0, 1e-9], [1.0, 1.0], 2e-9)
    with pytest.raises(ValueError):
        bias_check.settle_time([0.0, 1e-9], [0.0, 0.0], 0.0)


def test_method_from_the_log():
    assert bias_check.method("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed") == "gmin"
    assert bias_check.method("Warning: source stepping failed\nNote: Transient op started\n"
                             "Note: Transient op finished successfully") == "transient"
    assert bias_check.method("Note: Transient op started\n") == "failed"
    assert bias_check.method("No. of Data Rows : 1") == "newton"


def test_values_must_all_be_printed():
    log = "v(nbias) = 7.187e-01\nv(pbias) = 1.2016e+00\n"
    assert bias_check.values(log, ["v(nbias)"]) == {"v(nbias)": pytest.approx(0.7187)}
    with pytest.raises(RuntimeError):
        bias_check.values(log, ["v(nbias)", "v(xbias.pf)"])
    with pytest.raises(RuntimeError):
        bias_check.values("v(nbias) = nan\n", ["v(nbias)"])


def test_bias_cycles_from_the_rtl(tmp_path):
    assert bias_check.bias_cycles() >= 20
    garbled = tmp_path / "sequencer.sv"
    garbled.write_text("parameter int SETTLE_CYCLES = 2,\n")
    with pytest.raises(RuntimeError):
        bias_check.bias_cycles(garbled)


def test_header_of_a_supply_end():
    text = bias_check.header("ff_cold_low_supply")
    assert ".param vdd=1.71" in text and ".temp -40" in text
    assert bias_check.supply("ff_cold_low_supply") == 1.71
    assert bias_check.supply("ss_hot") == 1.71
    assert bias_check.supply("ff_cold") == 1.89

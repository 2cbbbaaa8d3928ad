"""Batch ngspice runs fail loudly."""
import pytest

from grove_edge import spice

MISSING_LOGIC = """missing logic
vclk clk 0 pulse(0 1.8 0 100p 100p 5n 10n)
ain [clk] [d_clk] bridge
.model bridge adc_bridge in_low=0.9 in_high=0.9
alogic [d_clk] [d_out] logic
.model logic d_cosim simulation="ivlng" sim_args=["no_such_logic.vvp"] delay=100p
r1 clk 0 1k
.control
op
.endc
.end
"""

GOOD = """resistor
v1 a 0 1
r1 a 0 1k
.control
op
print i(v1)
.endc
.end
"""


def test_missing_logic_fails(tmp_path):
    deck = tmp_path / "missing.sp"
    deck.write_text(MISSING_LOGIC)
    with pytest.raises(RuntimeError):
        spice.run(deck, tmp_path / "run")


def test_plain_run_passes(tmp_path):
    deck = tmp_path / "good.sp"
    deck.write_text(GOOD)
    assert "i(v1) = -1.00000e-03" in spice.run(deck, tmp_path / "run")


def test_headers_name_every_corner():
    for corner, (process, vdd, temp, res, cap) in spice.CORNERS.items():
        text = spice.header(corner)
        assert f"parameters_fet_{process}.spice" in text
        assert f".temp {temp}" in text and f".param vdd={vdd}" in text
    with pytest.raises(KeyError):
        spice.header("nokit_corner")


DEAD = """stopped ring
v1 a 0 0
r1 a 0 1k
.control
tran 10p 2n
meas tran period trig v(a) val=0.9 rise=1 targ v(a) val=0.9 rise=3
echo "period = $&period"
.endc
.end
"""


def test_failed_measure_only_where_allowed(tmp_path):
    deck = tmp_path / "dead.sp"
    deck.write_text(DEAD)
    with pytest.raises(RuntimeError):
        spice.run(deck, tmp_path / "strict")
    assert "out of interval" in spice.run(deck, tmp_path / "lenient", may_fail=["period"])


CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_transient_fallback_is_told_from_stepping():
    assert spice.op_fell_back((CASES / "op_fallback.log").read_text())
    assert not spice.op_fell_back((CASES / "op_stepped.log").read_text())


def test_a_run_that_falls_back_fails_where_stepping_is_asked(tmp_path, monkeypatch):
    deck = tmp_path / "good.sp"
    deck.write_text(GOOD)
    assert "i(v1)" in spice.run(deck, tmp_path / "plain", stepped_op=True)

    # the same deck, its log then carrying ngspice's note of the fallback
    real = spice.subprocess.run

    def with_fallback(*args, **kwargs):
        result = real(*args, **kwargs)
        kwargs["stdout"].write(spice.FALLBACK + "\n")
        return result

    monkeypatch.setattr(spice.subprocess, "run", with_fallback)
    assert spice.FALLBACK in spice.run(deck, tmp_path / "lenient")
    with pytest.raises(RuntimeError, match="transient op"):
        spice.run(deck, tmp_path / "strict", stepped_op=True)

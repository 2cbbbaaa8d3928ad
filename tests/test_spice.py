"""Batch and piped ngspice runs fail loudly."""
import re

import numpy as np
import pytest

from grove_edge import spice, waves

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


# ngspice in pipe mode

RC = """rc
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
.endc
.end
"""


def pipe(tmp_path, timeout=60):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC)
    return spice.Pipe(deck, tmp_path / "run", timeout=timeout)


def test_pipe_runs_several_transients(tmp_path):
    with pipe(tmp_path) as rc:
        rc.command("tran 10p 20n 0 20p\nwrdata first.txt v(b)\ndestroy all")
        rc.command("alter r1 = 2k\ntran 10p 20n 0 20p\nwrdata second.txt v(b)")
        assert re.search(r"^y\s+=\s+[0-9.]+e-01$", rc.command("meas tran y find v(b) at=3n"), re.M)
    first = waves.read_wrdata(tmp_path / "run" / "first.txt", ["b"])
    second = waves.read_wrdata(tmp_path / "run" / "second.txt", ["b"])

    # a 1 ns ramp to 1 V into 1 ns and then 2 ns, read at 3 ns
    for wave, tau in ((first, 1), (second, 2)):
        expected = 1 - tau * (np.exp(-2 / tau) - np.exp(-3 / tau))
        assert np.interp(3e-9, wave["time"], wave["b"]) == pytest.approx(expected, abs=0.005)
    assert "pipe-marker-3" in (tmp_path / "run" / "rc.log").read_text()


def test_pipe_pauses_and_resumes(tmp_path):
    with pipe(tmp_path) as rc:
        rc.command("stop when time > 4n\ntran 10p 20n 0 20p\nwrdata part.txt v(b)")
        part = waves.read_wrdata(tmp_path / "run" / "part.txt")["time"][-1]
        rc.command("delete all\nresume\nwrdata whole.txt v(b)")
        whole = waves.read_wrdata(tmp_path / "run" / "whole.txt")["time"][-1]
    assert 4e-9 < part < 4.1e-9
    assert whole == pytest.approx(20e-9)


@pytest.mark.parametrize("text, sign", [("alter r9 = 1k", "no such device"), ("echo Transient op started", "fell back"),
                                        ("echo tran simulation(s) aborted", "aborted")])
def test_pipe_fails_on_errors(tmp_path, text, sign):
    with pytest.raises(RuntimeError, match=sign):
        with pipe(tmp_path) as rc:
            rc.command(text)
    assert rc.process.poll() is not None


def test_pipe_fails_when_ngspice_ends(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice ended during 'quit'"):
        with pipe(tmp_path) as rc:
            rc.command("quit")


def test_pipe_times_out(tmp_path):
    with pytest.raises(RuntimeError, match="did not finish 'tran 1p 1m' in 1 s"):
        with pipe(tmp_path, timeout=1) as rc:
            rc.command("tran 1p 1m")
    assert rc.process.poll() is not None


def test_pipe_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(RuntimeError, match="none.sp is missing"):
        spice.Pipe(tmp_path / "none.sp", tmp_path)


def test_pipe_fails_on_a_deck_it_cannot_read(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc\n.include no_such_file.spice\nr1 a 0 1k\n.end\n")
    with pytest.raises(RuntimeError, match="no_such_file"):
        spice.Pipe(deck, tmp_path / "run")

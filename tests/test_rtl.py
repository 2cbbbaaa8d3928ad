"""RTL testbench, Yosys read-in and the d_cosim smoke deck."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in ("tracking_filter.sv", "lock_detect.sv", "loop_logic.sv")]
TESTBENCH = ROOT / "rtl" / "tb" / "tb_tracking_filter.sv"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def test_testbench(tmp_path):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = tmp_path / "tb_tracking_filter.vvp"
    subprocess.run([iverilog, "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES), str(TESTBENCH)],
                   check=True, timeout=120)

    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=300)
    print(run.stdout)
    lines = run.stdout.strip().splitlines()
    assert lines, "testbench printed nothing"
    summary = SUMMARY.match(lines[-1])
    assert summary, f"last line is not a summary: {lines[-1]!r}"
    passed, failed = map(int, summary.groups())
    assert failed == 0
    assert passed > 0
    assert run.returncode == 0


def test_yosys_reads_rtl(tmp_path):
    yosys = shutil.which("yosys")
    if not yosys:
        pytest.skip("yosys is not on PATH")
    script = f"read_slang {' '.join(map(str, SOURCES))} --top loop_logic; synth -top loop_logic; check -assert"
    run = subprocess.run([yosys, "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr


def test_cosim_smoke(tmp_path):
    iverilog = tool("iverilog")
    ngspice = tool("ngspice")
    image = ROOT / "build" / "rtl" / "loop_logic.vvp"
    image.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([iverilog, "-g2012", "-o", str(image), "-s", "loop_logic", *map(str, SOURCES)], check=True, timeout=120)

    deck = ROOT / "benches" / "cosim_smoke.sp"
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=900)
    assert "cosim_smoke PASS" in run.stdout, run.stdout[-3000:] + run.stderr[-3000:]
    assert run.returncode == 0
    assert "time reversal" not in run.stdout + run.stderr

"""RTL testbenches, Yosys read-in and the d_cosim smoke deck."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = [RTL / name for name in ("grove_edge_logic.sv", "sequencer.sv", "track_filter.sv", "lock_monitor.sv",
                                   "register_port.sv", "div_monitor.sv")]
# the first loop's logic, which the loop deck still compiles
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run_testbench(tmp_path, top, sources):
    image = tmp_path / f"{top}.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), "-s", top, *map(str, sources)],
                   check=True, timeout=120)
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=300)
    print(run.stdout)
    lines = run.stdout.strip().splitlines()
    assert lines, "testbench printed nothing"
    summary = SUMMARY.match(lines[-1])
    assert summary, f"last line is not a summary: {lines[-1]!r}"
    passed, failed = map(int, summary.groups())
    assert failed == 0
    assert passed > 0
    assert run.returncode == 0


def test_logic_testbench(tmp_path):
    run_testbench(tmp_path, "tb_grove_edge_logic", SOURCES + [RTL / "tb" / "tb_grove_edge_logic.sv"])


def test_icarus_compiles_without_warnings(tmp_path):
    run = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(tmp_path / "top.vvp"),
                          "-s", "grove_edge_logic", *map(str, SOURCES)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert run.stderr.strip() == "", run.stderr


def test_top_takes_transistor_deck_parameters(tmp_path):
    parameters = {"RESET_N_SEL": 1, "RESET_OVERRIDE": 1, "RESET_BAND": 23, "RESET_FINE": 50, "BIAS_CYCLES": 4}
    options = [f"-Pgrove_edge_logic.{name}={value}" for name, value in parameters.items()]
    run = subprocess.run([tool("iverilog"), "-g2012", *options, "-o", str(tmp_path / "top.vvp"),
                          "-s", "grove_edge_logic", *map(str, SOURCES)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert "not found" not in run.stderr.lower(), run.stderr


def test_yosys_reads_rtl(tmp_path):
    yosys = tool("yosys")
    script = (f"read_slang {' '.join(map(str, SOURCES))} --top grove_edge_logic; "
              "synth -top grove_edge_logic; check -assert")
    run = subprocess.run([yosys, "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr


def test_cosim_smoke(tmp_path):
    iverilog = tool("iverilog")
    ngspice = tool("ngspice")
    image = ROOT / "build" / "rtl" / "cosim_smoke.vvp"
    image.parent.mkdir(parents=True, exist_ok=True)
    options = [f"-Pgrove_edge_logic.{name}={value}" for name, value in
               (("RESET_OVERRIDE", 1), ("RESET_FINE", 64), ("BIAS_CYCLES", 6))]
    subprocess.run([iverilog, "-g2012", *options, "-o", str(image), "-s", "grove_edge_logic", *map(str, SOURCES)],
                   check=True, timeout=120)

    deck = ROOT / "benches" / "cosim_smoke.sp"
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=900)
    assert "cosim_smoke PASS" in run.stdout, run.stdout[-3000:] + run.stderr[-3000:]
    assert run.returncode == 0
    assert "time reversal" not in run.stdout + run.stderr

"""Kit headers and batch ngspice runs for the project's own decks."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "typical"),
    "ss_hot": ("ss", 1.71, 125, "high", "high"),
    "ff_cold": ("ff", 1.89, -40, "low", "low"),
}

# crossings of the specification's ranges, for runs outside signoff
CROSSINGS = {
    "ss_cold": ("ss", 1.71, -40, "high", "high"),
    "ff_hot_low": ("ff", 1.71, 125, "low", "low"),
    "ss_fast_passives": ("ss", 1.71, 125, "low", "low"),
    "ff_slow_passives": ("ff", 1.89, -40, "high", "high"),
}
CORNERS.update(CROSSINGS)


def header(corner):
    process, vdd, temp, res, cap = CORNERS[corner]
    nominal = {"typical": "nom"}
    lines = [
        f"* {corner}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    continuous = KIT / "continuous"
    for name in (
        f"parameters_fet_{process}",
        f"parameters_res_{nominal.get(res, res)}",
        f"parameters_cap_{nominal.get(cap, cap)}",
        "models_global",
        "models_fet",
        "models_bjt",
        "models_diodes",
        "models_resistors",
        "models_capacitors",
    ):
        lines.append(f".include {continuous / name}.spice")
    lines.append(f".include {KIT / 'corners' / process}.spice")
    lines.append(f".include {KIT / 'corners' / process / 'specialized_cells.spice'}")
    lines.append(f".include {KIT / 'rescap' / f'res_{res}__cap_{cap}.spice'}")
    lines.append(f".include {KIT / 'rescap' / f'res_{res}__cap_{cap}__lin.spice'}")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


def write_headers(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        (folder / f"{corner}.spice").write_text(header(corner))


# lines that void a run although ngspice goes on; the d_cosim ones mean the logic never loaded
FAILURES = ("simulation(s) aborted", "Unable to open input file", "mismatched XSPICE/co-simulator",
            "Timestep too small")


# ngspice's note when gmin and source stepping have both failed
FALLBACK = "Transient op started"


def op_fell_back(log):
    """The run's operating point came from ngspice's transient fallback, not from stepping."""
    return FALLBACK in log


def run(deck, folder, timeout=3600, may_fail=(), stepped_op=False):
    """Run one deck in batch mode in its own folder; raise on any ngspice error.

    may_fail names measures whose failure the caller handles itself. With stepped_op the run
    also fails where the operating point fell back to the transient op.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # A d_cosim instance without its logic file can leave ngspice waiting for the co-simulator.
    for name in re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', Path(deck).read_text(errors="replace")):
        if not (folder / name).is_file():
            raise RuntimeError(f"logic file {name} of {deck} is not in {folder}")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        try:
            result = subprocess.run(
                ["ngspice", "-b", str(Path(deck).resolve())], stdin=subprocess.DEVNULL,
                cwd=folder, stdout=out, stderr=subprocess.STDOUT, timeout=timeout,
            )
        except subprocess.TimeoutExpired as error:
            raise RuntimeError(f"ngspice did not finish {deck} in {timeout} s (log {log})") from error
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or any(sign in line for sign in FAILURES)]
    bad = [line for line in bad
           if not any(f"measure  {name} " in line or f"&{name}: no such variable" in line for name in may_fail)]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck}: {bad[:3]} (log {log})")
    if stepped_op and op_fell_back(text):
        raise RuntimeError(f"the operating point of {deck} fell back to ngspice's transient op; it must "
                           f"converge by gmin or source stepping (log {log})")
    return text


if __name__ == "__main__":
    write_headers(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "models")

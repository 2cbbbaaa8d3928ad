"""Each block's shortest bench at the crossings of the specification's ranges, outside signoff.

Writes doc/crossings.md with every figure and the verdict of each row that the figure carries,
misses too. The corners are spice.CROSSINGS: slow and cold, fast and hot at low supply, and the
passives against the transistors.
"""
import argparse
import math
import concurrent.futures
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from grove_edge import spice

ROOT = spice.ROOT
LIMITS = ROOT / "signoff" / "grove_edge.limits.toml"

# bench, module, the blocks whose shortest bench it is
BENCHES = [
    ("bands", "grove_edge.bands", "bias, coarse_dac, ring, fine_loads"),
    ("duty", "grove_edge.duty", "out_buffer"),
    ("handover", "grove_edge.handover", "edge_gen, window, divider, sampler"),
]
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$", re.M)


def rows(bench):
    """The specification's binding rows on a bench's figures: name, figure, min, max."""
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    return [(spec["name"], spec["figure"].split(".", 1)[1], spec.get("min"), spec.get("max"))
            for spec in specs if spec["figure"].startswith(bench + ".") and not spec.get("stretch")]


def verdict(value, low, high):
    if value != value:
        return "missed (no figure)"
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met"


def run(bench, module, corner, folder):
    """One bench at one crossing; figures, CPU seconds and the exit status."""
    process, vdd, temp, _, _ = spice.CORNERS[corner]
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=process, SIGNOFF_VDD=str(vdd),
                       SIGNOFF_TEMP=str(temp), SIGNOFF_DIR=str(folder))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        environment.pop(name, None)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    before = os.times()
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    after = os.times()
    (folder / "run.log").write_text(result.stdout + result.stderr)
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return figures, cpu + time.process_time() - started, result.returncode


KEPT = "## Other runs at the crossings"


def table(results):
    lines = ["| Crossing | Bench (blocks) | Row | Figure | Limit | Verdict | CPU s |",
             "|---|---|---|---|---|---|---|"]
    for corner, bench, blocks, figures, cpu, status in results:
        checked = rows(bench)
        if status != 0:
            lines.append(f"| {corner} | {bench} ({blocks}) | all | run failed (exit {status}) | | missed | {cpu:.0f} |")
            continue
        for name, figure, low, high in checked:
            value = figures.get(figure, float("nan"))
            limit = " to ".join(f"{bound:g}" for bound in (low, high) if bound is not None)
            lines.append(f"| {corner} | {bench} ({blocks}) | {name} | {figure} = {value:.4g} | {limit} | "
                         f"{verdict(value, low, high)} | {cpu:.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.md"))
    parser.add_argument("--corners", default=",".join(spice.CROSSINGS))
    parser.add_argument("--benches", default=",".join(name for name, _, _ in BENCHES))
    parser.add_argument("--jobs", type=int, default=1, help="benches run at once, one thread each")
    args = parser.parse_args(argv)

    chosen = args.benches.split(",")
    runs = []
    for corner in args.corners.split(","):
        if corner not in spice.CROSSINGS:
            raise SystemExit(f"{corner} is not a crossing")
        runs += [(corner, bench, module, blocks) for bench, module, blocks in BENCHES if bench in chosen]

    def one(item):
        corner, bench, module, blocks = item
        figures, cpu, status = run(bench, module, corner, ROOT / "build" / "crossings" / corner / bench)
        # Children's CPU time is the whole process's, so with runs side by side only the bench's
        # own figure counts.
        cpu = figures.get("cpu_s", cpu if args.jobs == 1 else math.nan)
        print(f"# {corner} {bench}: exit {status}, {cpu:.0f} CPU s, {figures}", flush=True)
        return corner, bench, blocks, figures, cpu, status

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, runs))

    # the hand-kept records below the table stay
    out = Path(args.out)
    kept = out.read_text() if out.exists() else ""
    kept = kept[kept.index(KEPT):] if KEPT in kept else ""

    corners = "\n".join(f"| {name} | {process} | {vdd} | {temp} | {res} | {cap} |"
                        for name, (process, vdd, temp, res, cap) in spice.CROSSINGS.items())
    out.write_text(f"""# Corner crossings

Each block's shortest bench, run once outside signoff at the crossings of the specification's
ranges (`make crossings`, which runs `python -m grove_edge.crossings`). Figures are from the
schematic. A miss here is kept as a row of the table and listed in signoff/pending.

| Crossing | Process | Supply (V) | Temperature (°C) | Resistors | Capacitors |
|---|---|---|---|---|---|
{corners}

{table(results)}""" + (f"\n{kept}" if kept else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())

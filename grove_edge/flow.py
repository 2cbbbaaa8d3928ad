"""Flow bench: the logic through the stock OpenROAD flow, judged from the flow's own reports."""
import argparse
import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("sky130hd", "grove_edge_logic", "base")
CORNERS = ("slow", "fast")

# everything that the flow reads from the project
INPUTS = [ROOT / "flow" / name for name in ("run.sh", "config.mk", "grove_edge_logic.sdc", "corner_slack.tcl")] + [
    ROOT / "rtl" / name for name in ("grove_edge_logic.sv", "sequencer.sv", "track_filter.sv", "lock_monitor.sv",
                                     "register_port.sv", "div_monitor.sv")]

# worst_slack gives this when a corner has no constrained path
UNCONSTRAINED = 1e29


class FlowError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def route_violations(metrics):
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"no detailed route violation count in the route metrics ({value!r})")
    return value


def corner_slacks(text):
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) (max|min) (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*", line)
        if not match:
            raise FlowError(f"unparsed line {number} of the corner slack report: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if (corner, check) in slacks:
            raise FlowError(f"{corner} {check} slack given twice")
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
            raise FlowError(f"{corner} {check} slack {value}: no constrained path")
        slacks[corner, check] = value
    return slacks


def worst_slack(slacks, corner):
    missing = [check for check in ("max", "min") if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"corner {corner} has no {' or '.join(missing)} slack")
    return min(slacks[corner, "max"], slacks[corner, "min"])


def section(text, title):
    match = re.search(rf"^=+\n{re.escape(title)}\n-+\n(.*?)(?=^=+\n|\Z)", text, re.M | re.S)
    if not match:
        raise FlowError(f"no section '{title}' in the final report")
    return match.group(1)


def corner_power(text):
    """Total power in watts at each corner of a report_power section."""
    power = {}
    corner = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["Corner:"]:
            corner = words[1]
        elif words[:1] == ["Total"] and corner is not None:
            if corner in power or len(words) != 6:
                raise FlowError(f"unparsed power total at corner {corner}: {line!r}")
            power[corner] = float(words[4])
            corner = None
    return power


def corner_value(values, corner, what):
    if corner not in values:
        raise FlowError(f"no {what} at corner {corner}")
    return values[corner]


def run_flow(work, log):
    environment = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "1"))
    with open(log, "w") as output:
        status = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT, env=environment,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"flow exited with {status}, see {log}")


def inputs_key(paths=None):
    """Digest of the flow's inputs and of the kit and flow it runs on."""
    digest = hashlib.sha256()
    for path in INPUTS if paths is None else paths:
        digest.update(str(Path(path).name).encode() + b"\0" + read_bytes(path) + b"\0")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        digest.update(os.environ.get(name, "").encode() + b"\0")
    return digest.hexdigest()[:16]


def read_bytes(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing flow input {path}")
    return path.read_bytes()


def shared_run(folder, key, report=print):
    """The work folder of the one flow run for these inputs in folder, run now if no earlier run finished.

    Runs that share the folder wait for each other, so the flow runs once however many ask.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / key
    done = work / "finished"
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if done.is_file():
            report(f"# read the reports of the flow run in {work}, on the same inputs (key {key})")
        else:
            work.mkdir(exist_ok=True)
            run_flow(work, work / "flow.log")
            done.write_text(key + "\n")
    return work


def figures(work):
    results = work / "results" / DESIGN
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"missing {results / name}")

    metrics = json.loads(read_text(logs / "5_2_route.json"))
    slacks = corner_slacks(read_text(reports / "6_corner_slack.rpt"))
    power = corner_power(section(read_text(reports / "6_finish.rpt"), "finish report_power"))

    values = {"route_violations": route_violations(metrics)}
    for corner in CORNERS:
        values[f"slack_{corner}_ns"] = worst_slack(slacks, corner)
    highest = max(CORNERS, key=lambda corner: corner_value(power, corner, "power"))
    values["power_mw"] = power[highest] * 1e3
    return values, slacks, highest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    parser.add_argument("--reports", action="store_true",
                        help="read the reports of an earlier run in --dir, without running the flow")
    parser.add_argument("--shared", action="store_true",
                        help="run the flow once beside --dir for every run on the same inputs")
    args = parser.parse_args(argv)
    work = Path(args.dir).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        if args.shared:
            work = shared_run(work.parent / "shared", inputs_key())
        elif not args.reports:
            run_flow(work, work / "flow.log")
        values, slacks, highest = figures(work)
    except (FlowError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"# {corner}: setup {slacks[corner, 'max']:.3f} ns, hold {slacks[corner, 'min']:.3f} ns")
    print(f"route_violations = {values['route_violations']}")
    print(f"slack_slow_ns = {values['slack_slow_ns']:.3f}")
    print(f"slack_fast_ns = {values['slack_fast_ns']:.3f}")
    print(f"# power_mw is the {highest} corner's, the higher of the two, with DIV at its fastest 243 MHz")
    print(f"power_mw = {values['power_mw']:.3f}")
    if not args.reports:
        usage = os.times()
        print(f"cpu_s = {usage.children_user + usage.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

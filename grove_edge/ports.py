"""Levels of the code and control nets inside the top cell, each input driven as the placed logic drives it.

Every code and control input of the top cell is driven by a sky130_fd_sc_hd__buf_1 on VDDD
through 10 fF of wire: low from the operating point, high from RISE, low again from FALL. The net
that the top cell's own kit buffer drives inside the cell is read at the end of each level, and
level_pct is the least of high / VDDD and 1 - low / VDDD over all nets, in percent.
"""
import argparse
import os
import re
import sys
import time
from pathlib import Path

from grove_edge import blocks, decks, spice

ROOT = spice.ROOT
TOP = ROOT / "circuits" / "grove_edge.sp"
INPUTS = ["B5", "B4", "B3", "B2", "B1", "B0", "F6", "F5", "F4", "F3", "F2", "F1", "F0",
          "NSEL1", "NSEL0", "INJ_EN", "LOSS_CLR", "BIAS_EN"]
DRIVER = "sky130_fd_sc_hd__buf_1"
BUFFER = re.compile(r"sky130_fd_sc_hd__buf_\d+$")
WIRE = "10f"
EDGE = 100e-12
RISE = 2e-9
FALL = 12e-9
STOP = 22e-9
# low from the operating point, high, low again
READ = (RISE - 0.1e-9, FALL - 0.1e-9, STOP - 0.1e-9)
TIMEOUT = 1800


def buffered_nets(top, kit, instance="xge"):
    """{input port: node behind the top cell's kit buffer on that input}, as ngspice names it.

    A buffer output whose name folds onto a port of the top cell is that port's own net outside
    the cell. An input with no kit buffer on it raises.
    """
    circuits = blocks.subcircuits(top, kit)
    ports, lines = circuits["grove_edge"]
    nets = {}
    for line in lines:
        nodes, child = blocks.element_nodes(line, "grove_edge")
        if child is not None and BUFFER.match(child):
            pins = dict(zip(circuits[child][0], nodes))
            nets.setdefault(pins["a"], pins["x"])
    found = {}
    for port in INPUTS:
        if port.lower() not in ports:
            raise RuntimeError(f"the top cell has no port {port}")
        if port.lower() not in nets:
            raise RuntimeError(f"no kit buffer of the top cell takes {port}")
        net = nets[port.lower()]
        found[port] = net if net in ports else f"{instance}.{net}"
    return found


def deck(setup, nets):
    """The top cell with every input of nets driven by a kit buffer, and a measure of each net at READ."""
    vdd = setup.vdd
    lines = []
    for port in INPUTS:
        source = port.lower() + "_drive"
        lines.append(f"v{source} {source} 0 pwl(0 0 {RISE:g} 0 {RISE + EDGE:g} {vdd} {FALL:g} {vdd} "
                     f"{FALL + EDGE:g} 0)")
        lines.append(f"xd_{port.lower()} {source} 0 0 vddd vddd {port} {DRIVER}")
        lines.append(f"cw_{port.lower()} {port} 0 {WIRE}")
    measures = "".join(f"meas tran {port.lower()}_{index} find v({net}) at={at:.10e}\n"
                       for port, net in nets.items() for index, at in enumerate(READ))
    common = decks.deck_common(setup, [], shunt=True).replace("grove-edge loop bench", "grove-edge port levels", 1)
    return common + f"""
* every code and control input from a kit output cell of the logic
{chr(10).join(lines)}

.control
set num_threads=1
tran 5p {STOP:g} 0 {decks.MAX_STEP:g}
{measures}.endc
.end
"""


def read_levels(log, ports=INPUTS):
    """{port: (low, high, low) volts} from the measures in a run's log; a missing or garbled one raises."""
    values = dict(re.findall(r"^(\w+_\d)\s*=\s*(\S+)", log, re.M))
    levels = {}
    for port in ports:
        read = []
        for index in range(len(READ)):
            name = f"{port.lower()}_{index}"
            if name not in values:
                raise ValueError(f"measure {name} is not in the log")
            read.append(decks.finite_number(values[name], f"measure {name}"))
        levels[port] = tuple(read)
    return levels


def level_pct(levels, vdd):
    """(least of high / vdd and 1 - low / vdd in percent, its port, 'high' or 'low') over all ports."""
    if not levels:
        raise ValueError("no levels")
    worst = None
    for port, (low, high, low_again) in levels.items():
        for pct, which in ((100 * (1 - low / vdd), "low"), (100 * high / vdd, "high"),
                           (100 * (1 - low_again / vdd), "low")):
            if worst is None or pct < worst[0]:
                worst = (pct, port, which)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--dir", help="run folder when run outside signoff")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    folder = os.environ.get("SIGNOFF_DIR") or args.dir
    if folder is None:
        folder = ROOT / "build" / "ports" / (args.corner or os.environ.get("SIGNOFF_CORNER", "tt"))
    setup = blocks.setup(Path(folder))
    started = time.process_time()

    nets = buffered_nets(TOP, setup.kit)
    path = setup.folder / "ports.sp"
    path.write_text(deck(setup, nets))
    levels = read_levels(spice.run(path, setup.folder, TIMEOUT))
    for port, (low, high, low_again) in levels.items():
        print(f"# {port} into {nets[port]}: {low:.3f} V, {high:.3f} V, {low_again:.3f} V")
    pct, port, which = level_pct(levels, setup.vdd)
    print(f"# nearest its limit: {port} {which}")
    print(f"level_pct = {pct:.2f}")
    print(f"cpu_s = {time.process_time() - started + decks.child_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"# ports bench failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Analog power in lock by block: the loop bench's held run again with an ammeter on each block's supply."""
import argparse
import os
import re
import sys
import time

import numpy as np

from grove_edge import blocks, loop, measure, spice, waves
from grove_edge.decks import F_REF, F_TARGET, child_cpu, ngspice

ROOT = spice.ROOT
TOP = "grove_edge"
SUPPLY = "vdda"
BLOCKS = ("bias", "coarse_dac", "ring", "fine_loads", "edge_gen", "window", "divider", "sampler", "out_buffer")

# The split deck differs from the held deck by its 0 V sources only, so its i(vdda) must give the
# held run's power_mw within this fraction, and the ammeters must add up to i(vdda) within the same.
AGREEMENT = 0.005


def logical_lines(lines):
    """(first, last) index of each logical line, a line and the '+' lines that continue it."""
    spans = []
    for index, line in enumerate(lines):
        if line.startswith("+") and spans:
            spans[-1][1] = index
        else:
            spans.append([index, index])
    return spans


def cell_of(words):
    """The subcircuit that an instance's words call, parameters left out."""
    names = [word for word in words if "=" not in word]
    return names[-1].lower() if len(names) > 1 else None


def supply_node(block, supply=SUPPLY):
    return f"{supply}_{block}".lower()


def split_top(text, names=BLOCKS, cell=TOP, supply=SUPPLY):
    """The top cell with each block's instance on a supply port of its own, and those ports in
    the order of names.

    Every block must be instanced exactly once on the supply, and no other element of the top
    cell may stay on it, or its current would be in nobody's figure.
    """
    lines = text.splitlines()
    spans = logical_lines(lines)
    header = next((span for span in spans
                   if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", lines[span[0]], re.I)), None)
    if header is None:
        raise ValueError(f"no subcircuit {cell} in the top cell's text")
    end = next((span for span in spans if span[0] > header[1]
                and re.match(r"\.ends\b", lines[span[0]], re.I)), None)
    if end is None:
        raise ValueError(f"subcircuit {cell} has no .ends")

    ports = [word.lower() for index in range(header[0], header[1] + 1)
             for word in lines[index].lstrip("+").split() if "=" not in word][2:]
    if supply.lower() not in ports:
        raise ValueError(f"{supply} is no port of {cell}")
    nodes = [supply_node(block, supply) for block in names]
    clash = sorted(set(nodes) & set(ports))
    if clash:
        raise ValueError(f"{cell} already has the ports {', '.join(clash)}")

    found = {}
    pattern = re.compile(rf"(?<=\s){re.escape(supply)}(?=\s|$)", re.I)
    for first, last in spans:
        if not header[1] < first < end[0] or lines[first][:1] in ("*", ".", ""):
            continue
        words = " ".join(line.lstrip("+") for line in lines[first:last + 1]).split()
        if not words:
            continue
        on_supply = any(word.lower() == supply.lower() for word in words[1:] if "=" not in word)
        target = cell_of(words) if words[0][0] in "xX" else None
        if target not in names:
            if on_supply:
                raise ValueError(f"element {words[0]} of {cell} is on {supply} but is none of the blocks")
            continue
        if target in found:
            raise ValueError(f"block {target} is instanced twice in {cell} ({found[target]} and {words[0]})")
        if not on_supply:
            raise ValueError(f"instance {words[0]} of {target} is not on {supply}")
        found[target] = words[0]
        node = supply_node(target, supply)
        for index in range(first, last + 1):
            lines[index] = pattern.sub(node.upper(), lines[index])

    missing = [block for block in names if block not in found]
    if missing:
        raise ValueError(f"no instance of {', '.join(missing)} in {cell}")
    lines.insert(header[1] + 1, "+ " + " ".join(node.upper() for node in nodes))
    return "\n".join(lines) + "\n", nodes


def ammeter(node, supply=SUPPLY):
    return f"vsupply_{node[len(supply) + 1:]} {supply} {node} 0"


def split_deck(deck_text, top_path, split_path, nodes, cell=TOP, supply=SUPPLY, saved="supplies.txt"):
    """A deck of the top cell that includes the split copy at split_path instead of top_path,
    feeds each of its supply ports through an ammeter from the supply, and writes the supply's
    and the ammeters' currents to saved after its own waves."""
    include = f".include {top_path}"
    if deck_text.count(include + "\n") != 1:
        raise ValueError(f"the deck does not include {top_path} exactly once")
    lines = deck_text.replace(include + "\n", f".include {split_path}\n").splitlines()
    spans = logical_lines(lines)
    calls = [span for span in spans if lines[span[0]].lower().startswith("x")
             and cell_of(" ".join(line.lstrip("+") for line in lines[span[0]:span[1] + 1]).split()) == cell]
    if len(calls) != 1:
        raise ValueError(f"the deck has {len(calls)} instances of {cell}, one expected")
    first, last = calls[0]
    words = lines[last].split()
    lines[last] = " ".join(words[:-1] + list(nodes) + words[-1:])

    source = [index for index, line in enumerate(lines) if re.match(rf"v\S*\s+{re.escape(supply)}\s+0\s", line, re.I)]
    if len(source) != 1:
        raise ValueError(f"the deck has {len(source)} sources from {supply} to ground, one expected")
    lines[source[0] + 1:source[0] + 1] = ["* an ammeter on each block's supply"] + [ammeter(node, supply) for node in nodes]

    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(control) != 1:
        raise ValueError(f"the deck has {len(control)} .endc lines, one expected")
    currents = " ".join(f"i({name.split()[0]})" for name in [supply] + [ammeter(node, supply) for node in nodes])
    lines.insert(control[0], f"wrdata {saved} {currents}")
    return "\n".join(lines) + "\n"


def block_powers(w, nodes, vdd, start, stop, supply=SUPPLY):
    """{block: mW} over start to stop from the ammeters' currents, and the total from the supply's."""
    powers = {}
    for node in nodes:
        # an ammeter's current flows into its block, against the supply source's sign
        current = -np.asarray(w[f"i({ammeter(node, supply).split()[0]})"])
        powers[node[len(supply) + 1:]] = measure.power_mw(w["time"], current, vdd, start, stop)
    return powers, measure.power_mw(w["time"], w[f"i({supply})"], vdd, start, stop)


def held_step_time():
    """The held run's phase step edge, which ends its HELD_SPAN in lock."""
    return loop.SNAPSHOT_LEAD + loop.HELD_STEP_EDGE / F_REF + loop.PHASE_STEP


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--dir", help="run folder")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    setup = blocks.setup(args.dir or ROOT / "build" / "power_split" / os.environ.get("SIGNOFF_CORNER", "tt"))
    started = time.process_time()

    # the loop bench's own path to lock
    band, fine, measured = blocks.find_codes(setup, F_TARGET, loop.report_line)
    loop.stage("ring core runs", started)
    result, params = loop.held_run(setup, band, fine, measured, started)
    if params is None or "power_mw" not in result:
        raise RuntimeError("the loop bench's held run gave no power_mw, so there is nothing to split")
    vdd = setup.vdd
    start, stop = held_step_time() - loop.HELD_SPAN, held_step_time()

    # The span must be the one that held_figures took, so the held run's own power is taken again here.
    held = setup.folder / "held"
    w = waves.read_wrdata(held / "held.txt", ["i(vdda)"])
    again = measure.power_mw(w["time"], w["i(vdda)"], vdd, start, stop)
    if abs(again / result["power_mw"] - 1) > 1e-6:
        raise RuntimeError(f"the held run's power over {start * 1e9:.2f} to {stop * 1e9:.2f} ns is {again:.6g} mW, "
                           f"not its power_mw of {result['power_mw']:.6g}")

    # split deck
    folder = setup.folder / "split"
    folder.mkdir(exist_ok=True)
    top, nodes = split_top((ROOT / "circuits" / f"{TOP}.sp").read_text())
    split_path = folder / f"{TOP}_split.sp"
    split_path.write_text(top)
    deck = split_deck((held / "held.sp").read_text(), ROOT / "circuits" / f"{TOP}.sp", split_path, nodes)
    ngspice(deck, folder, "split")
    loop.stage("split run", started)

    names = ["i(vdda)"] + [f"i({ammeter(node).split()[0]})" for node in nodes]
    powers, total = block_powers(waves.read_wrdata(folder / "supplies.txt", names), nodes, vdd, start, stop)
    block_sum = sum(powers.values())
    loop.report_line(f"band {band}, fine codes {result['held_fine_low']} to {result['held_fine_high']}; "
                     f"each block's mean power from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, the held run's "
                     f"{loop.HELD_LOCKED} reference cycles in lock before its phase step")
    for block, milliwatts in powers.items():
        print(f"power_{block}_mw = {milliwatts:.6g}")
    print(f"power_sum_mw = {block_sum:.6g}")
    print(f"power_total_mw = {total:.6g}")
    print(f"held_power_mw = {result['power_mw']:.6g}")
    print(f"sum_vs_total_pct = {100 * (block_sum / total - 1):.4g}")
    print(f"total_vs_held_pct = {100 * (total / result['power_mw'] - 1):.4g}")
    print(f"cpu_s = {time.process_time() - started + child_cpu():.1f}")

    if abs(block_sum / total - 1) > AGREEMENT:
        raise RuntimeError(f"the blocks add up to {block_sum:.4g} mW against {total:.4g} mW from i(vdda)")
    if abs(total / result["power_mw"] - 1) > AGREEMENT:
        raise RuntimeError(f"the split deck draws {total:.4g} mW against the held run's {result['power_mw']:.4g} mW")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Decks of the whole analog cell with its logic inputs held or stepped, the hand-over in them, and snapshots."""
import math
import os
import re

import numpy as np

from grove_edge import blocks, measure, spice
from grove_edge.waves import crossings

ROOT = spice.ROOT
RTL = ["rtl/grove_edge_logic.sv", "rtl/sequencer.sv", "rtl/track_filter.sv", "rtl/lock_monitor.sv",
       "rtl/register_port.sv", "rtl/div_monitor.sv"]

N = 10
F_REF = 100e6
F_TARGET = N * F_REF
REF_START = 5e-9
REF_EDGE = 100e-12
MAX_STEP = 20e-12
LOSS_CLR_PULSE = (1e-9, 3e-9)
# an ordinary window is open for about half a ring period, a waiting one for nanoseconds
WAITING = 1.5e-9
# Stepped codes change this long after the falling reference edge, about where the logic's
# outputs land after the CLK50 edge that the same reference edge makes.
CODE_DELAY = 0.5e-9
CODE_EDGE = 50e-12

# no run of a bench may time out before the bench's own minutes in the signoff configuration
RUN_TIMEOUT = 3 * 3600

# With the codes held at band 20, fine 108 (ss_hot) gmin and source stepping failed on the
# window's node tob, and the transient operating point crawled for over 15 minutes (and for 39
# at band 21, fine 51). A 1 GOhm shunt on every node lets it converge. It can leave the window
# latch open at the start, which parks the ring until the first edge, so cycles are counted from
# the hand-over on.
SHUNT = " rshunt=1e9"


def reference_grid(stop, start=REF_START, period=1 / F_REF):
    """Evenly spaced rising reference edges from start up to stop."""
    return start + period * np.arange(int(np.floor((stop - start) / period + 1e-9)) + 1)


def reference_pwl(vdd, edges):
    """Reference with 100 ps edges, high for half of each period."""
    points = [(0.0, 0.0)]
    for rise, next_rise in zip(edges[:-1], edges[1:]):
        fall = rise + (next_rise - rise) / 2
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    return " ".join(f"{t:.10e} {v:g}" for t, v in points)


def reference_falls(edges):
    """Falling reference edges as reference_pwl draws them, one after each rise but the last."""
    edges = np.asarray(edges, dtype=float)
    return edges[:-1] + np.diff(edges) / 2


def deck_common(setup, edges, shunt=False):
    vdd = setup.vdd
    return f"""grove-edge loop bench
.include {setup.header}
.include {setup.cells}
.include {ROOT / 'circuits' / 'grove_edge.sp'}
.include {setup.kit}
.param vdd={vdd}
* noopiter: at ss_hot the first plain Newton step of the operating point overflowed the kit's
* xhigh_po resistor model (an error line, though gmin stepping then converged)
.option method=trap klu noopiter{SHUNT if shunt else ""}

* supplies: analog blocks, and the kit cells of the logic interface
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference from a kit buffer
vref ref_source 0 pwl({reference_pwl(vdd, edges)})
xref ref_source 0 0 vddd vddd REF_IN sky130_fd_sc_hd__buf_4
cw_ref REF_IN 0 20f

xge vdda vddd 0 REF_IN CLK_OUT B5 B4 B3 B2 B1 B0 F6 F5 F4 F3 F2 F1 F0 NSEL1 NSEL0
+ INJ_EN LOSS_CLR BIAS_EN EARLY DIV CLK50 REF_LOST grove_edge

{blocks.serializer_load('CLK_OUT')}"""


def stepped_sources(prefix, steps, width, vdd, edge=CODE_EDGE):
    """Sources on the top cell's code inputs (its own kit buffers follow) taking each (time, code) in turn."""
    if not steps or steps[0][0] != 0:
        raise ValueError("stepped codes must start at time 0")
    if any(later <= earlier for (earlier, _), (later, _) in zip(steps[:-1], steps[1:])):
        raise ValueError("stepped codes must come at rising times")
    lines = []
    for bit in reversed(range(width)):
        level = blocks.bits(int(steps[0][1]), width)[width - 1 - bit]
        points = [f"0 {level * vdd:g}"]
        for at, code in steps[1:]:
            value = blocks.bits(int(code), width)[width - 1 - bit]
            if value != level:
                points.append(f"{at:.10e} {level * vdd:g} {at + edge:.10e} {value * vdd:g}")
            level = value
        lines.append(f"v{prefix}{bit} {prefix}{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def code_steps(edges, codes, delay=CODE_DELAY):
    """(time, code) for a fine code that changes once a reference cycle, as the logic drives it.

    codes[j] holds from the falling reference edge before rising edge j, so the first code holds
    from the start; the model's fine code of a cycle is the one sampled at that falling edge.
    """
    codes = [int(code) for code in codes]
    if len(codes) > len(edges):
        raise ValueError(f"{len(codes)} codes for {len(edges)} reference edges")
    falls = reference_falls(edges)
    return [(0.0, codes[0])] + [(falls[index - 1] + delay, code) for index, code in enumerate(codes) if index > 0]


def held_codes(band, fine, vdd, n=N, inj_en=1, fine_steps=None):
    """Band, fine code, divide ratio, bias and injection enable held where the logic would drive them.

    With fine_steps, a list of (time, code), the fine code follows it instead.
    """
    lines = [f"v{name} {name} 0 {level * vdd:g}"
             for prefix, value, width in (("B", band, blocks.BAND_BITS), ("F", fine, blocks.FINE_BITS),
                                          ("NSEL", n - 8, 2))
             if not (prefix == "F" and fine_steps is not None)
             for name, level in zip((f"{prefix}{bit}" for bit in reversed(range(width))), blocks.bits(value, width))]
    lines += [f"vbias_en BIAS_EN 0 {vdd}", f"vinj_en INJ_EN 0 {inj_en * vdd:g}"]
    text = "\n".join(lines) + "\n"
    if fine_steps is not None:
        text += stepped_sources("F", fine_steps, blocks.FINE_BITS, vdd)
    return text


def held_deck(setup, band, fine, stop, edges, saved, name, shunt=False, fine_steps=None, clear=LOSS_CLR_PULSE,
              title=None, initial="", n=N, snapshot_at=None):
    """Whole analog deck, codes held (or the fine code stepped), injection on, waiting mode set by a LOSS_CLR pulse.

    clear is the pulse's (rise, fall), or None to hold LOSS_CLR low, title replaces the deck's
    title line, initial is put in after the held codes (.ic lines) and n is the divide ratio.
    With snapshot_at the run also measures every node at that time (read_snapshot).
    """
    vdd = setup.vdd
    common = deck_common(setup, edges, shunt)
    if title is not None:
        common = f"{title}\n" + common.split("\n", 1)[1]
    if clear is None:
        loss_clr = "vloss_clr LOSS_CLR 0 0"
        heading = "* codes held, injection on, LOSS_CLR low"
    else:
        clear_on, clear_off = clear
        loss_clr = (f"vloss_clr LOSS_CLR 0 pwl(0 0 {clear_on:g} 0 {clear_on + 100e-12:g} {vdd} {clear_off:g} {vdd} "
                    f"{clear_off + 100e-12:g} 0)")
        heading = "* codes held, injection on, waiting mode set by a LOSS_CLR pulse"
    text = common + f"""
{heading}
{held_codes(band, fine, vdd, n=n, fine_steps=fine_steps)}{loss_clr}
{initial}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stop:g} 0 {MAX_STEP:g}
wrdata {name}.txt {' '.join(saved)}
.endc
.end
"""
    if snapshot_at is not None:
        text = with_snapshot(text, setup, snapshot_at)
    return text


# snapshots of a run

def deck_nodes(deck_text, netlists):
    """Every node that the deck's element lines reach, insides of the netlists' subcircuits
    included, named as ngspice flattens them.

    Ground and the nodes of voltage sources are left out, and so are the internal nodes of
    devices and of the kit's primitive subcircuits, which the operating point sets.
    """
    circuits = blocks.subcircuits(*netlists)
    body = re.sub(r"\n\+", " ", deck_text.lower().split("\n.control", 1)[0])
    lines = [re.sub(r"\s[$;].*", "", line) for line in body.splitlines()[1:]]
    found, driven = set(), {"0"}

    def walk(cell, prefix, nets):
        for line in circuits[cell][1]:
            connected, child = blocks.element_nodes(line, cell)
            flat = [nets.get(node, node if node == "0" else prefix + node) for node in connected]
            found.update(flat)
            if child in circuits:
                walk(child, f"{prefix}{line.split()[0]}.", dict(zip(circuits[child][0], flat)))

    for line in lines:
        if not line.strip() or line[0] in "*.":
            continue
        connected, cell = blocks.element_nodes(line, "the deck")
        (driven if line[0] == "v" else found).update(connected)
        if cell is not None:
            if cell not in circuits:
                raise RuntimeError(f"subcircuit {cell} of the deck is in none of the netlists")
            walk(cell, f"{line.split()[0]}.", dict(zip(circuits[cell][0], connected)))
    return sorted(found - driven)


def with_snapshot(deck_text, setup, at, extra=""):
    """A deck of the top cell that also measures every node at time at, after its first run
    and before the control lines in extra."""
    nodes = deck_nodes(deck_text, [setup.cells, ROOT / "circuits" / "grove_edge.sp", setup.kit])
    return deck_text.replace("\n.endc\n", "\n" + snapshot_measures(nodes, at) + extra + ".endc\n")


def snapshot_measures(nodes, at):
    """Control lines that measure each node at time at, as snap0, snap1 and so on."""
    return "".join(f"meas tran snap{index} find v({node}) at={at:.10e}\n" for index, node in enumerate(nodes))


def read_snapshot(deck_text, log_text):
    """{node: volts} from the snapshot measures of a deck and its run's log.

    A deck with no snapshot measures, and a measure that is missing from the log or not a
    number, raise.
    """
    nodes = dict(re.findall(r"^meas tran (snap\d+) find v\((\S+)\) at=", deck_text, re.M))
    if not nodes:
        raise ValueError("the deck measures no snapshot")
    values = dict(re.findall(r"^(snap\d+)\s*=\s*(\S+)", log_text, re.M))
    missing = [name for name in nodes if name not in values]
    if missing:
        raise ValueError(f"{len(missing)} of the {len(nodes)} snapshot measures are not in the log "
                         f"({', '.join(nodes[name] for name in missing[:3])})")
    return {node: finite_number(values[name], f"snapshot of {node}") for name, node in nodes.items()}


def finite_number(text, what):
    """The number that a measure printed; text that is not a finite number raises, naming what."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} reads {text}")
    return value


def run_snapshot(folder, name):
    """The snapshot that run name measured in folder; a missing deck or log raises."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    for path in (deck, log):
        if not path.is_file():
            raise RuntimeError(f"no snapshot: {path} is missing")
    return read_snapshot(deck.read_text(), log.read_text(errors="replace"))


def initial_conditions(snapshot):
    """.ic lines that start a deck from a snapshot.

    ngspice ignores an .ic line on a node that does not exist, without a word, so the snapshot
    should come from read_snapshot, whose measures fail on such a node.
    """
    if not snapshot:
        raise ValueError("an empty snapshot")
    return "".join(f".ic v({node})={volts:.7g}\n" for node, volts in snapshot.items())


def ngspice(deck_text, folder, name, may_fail=()):
    """Run one deck; an operating point that fell back to ngspice's transient op fails it."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    return spice.run(deck, folder, timeout=RUN_TIMEOUT, may_fail=may_fail, stepped_op=True)


def handover_onwards(t, inj, sel, vdd, least_wait=WAITING):
    """INJ rises in windows from the hand-over on.

    The hand-over is the last window that held the ring for least_wait or longer. The window
    latch can also start open from the operating point, which parks the ring until the first
    reference edge, so more than one such window can come before the ordinary ones.
    """
    spans = measure.windows(t, sel, vdd)
    rises = crossings(t, inj, vdd / 2, "rise")
    chosen, handover = [], None
    for start, stop in spans:
        inside = rises[(rises >= start) & (rises <= stop)]
        if inside.size == 0:
            continue
        if stop - start >= least_wait:
            chosen, handover = [], start
        chosen.append(inside[0])
    if handover is None:
        raise ValueError("no waiting window, so no hand-over")
    return np.array(chosen)


def logic_level(t, v, at, vdd, name):
    """0 or 1 of a logic output at time at; a level between 20 and 80 % of the supply raises."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= at <= t[-1]:
        raise ValueError(f"{name} read at {at * 1e9:.3f} ns, outside the run")
    level = float(np.interp(at, t, np.asarray(v, dtype=float)))
    if vdd * 0.2 < level < vdd * 0.8:
        raise ValueError(f"{name} at {level:.2f} V at {at * 1e9:.3f} ns, neither low nor high")
    return int(level > vdd / 2)


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system

"""Port directions of subcircuits, read from their transistors, and instances that join an input to an output.

A port that reaches only transistor gates is an input; one that reaches a drain or a source is
driven from inside. A net that reaches a transistor's body is a rail, and a tie to a rail is
taken as meant. Names are compared in lower case, as ngspice folds them.
"""
import re

from grove_edge import blocks

MOS = re.compile(r"sky130_fd_pr__[np]fet")
# the kit's resistors: two ends and a body
RESISTOR = re.compile(r"sky130_fd_pr__res")


def net_roles(circuits, cell, known=None):
    """{net: set of 'gate', 'channel', 'body'} that each net of cell reaches, through its instances."""
    known = {} if known is None else known
    if cell in known:
        return known[cell]
    if cell not in circuits:
        raise RuntimeError(f"subcircuit {cell} is in none of the netlists")
    roles = {}

    def add(net, role):
        roles.setdefault(net, set()).add(role)

    for line in circuits[cell][1]:
        nodes, child = blocks.element_nodes(line, cell)
        for node in nodes:
            roles.setdefault(node, set())
        if child is None:
            if line[0] == "m":
                drain, gate, source, body = nodes
                add(drain, "channel"), add(gate, "gate"), add(source, "channel"), add(body, "body")
        elif MOS.match(child):
            drain, gate, source, body = nodes
            add(drain, "channel"), add(gate, "gate"), add(source, "channel"), add(body, "body")
        elif RESISTOR.match(child):
            add(nodes[2], "body")
        else:
            inner = net_roles(circuits, child, known)
            ports = circuits[child][0]
            if len(ports) != len(nodes):
                raise RuntimeError(f"{line.split()[0]} of {cell} joins {len(nodes)} nets to the {len(ports)} "
                                   f"ports of {child}")
            for port, node in zip(ports, nodes):
                roles[node] |= inner.get(port, set())
    known[cell] = roles
    return roles


def inputs_on_outputs(circuits, cells):
    """Instances in cells that join an input port and a driven port of their subcircuit on one net.

    Returns lines 'cell: instance joins input A and output X on net n'.
    """
    known = {}
    found = []
    for cell in cells:
        roles = net_roles(circuits, cell, known)
        for line in circuits[cell][1]:
            nodes, child = blocks.element_nodes(line, cell)
            if child is None or MOS.match(child) or RESISTOR.match(child):
                continue
            inner = net_roles(circuits, child, known)
            on_net = {}
            for port, node in zip(circuits[child][0], nodes):
                on_net.setdefault(node, []).append(port)
            for node, ports in on_net.items():
                if "body" in roles.get(node, set()):
                    continue
                sides = {port: inner.get(port, set()) for port in ports}
                ins = [port for port, role in sides.items() if role == {"gate"}]
                outs = [port for port, role in sides.items() if "channel" in role]
                for port in ins:
                    for other in outs:
                        found.append(f"{cell}: {line.split()[0]} joins input {port} and output {other} on net {node}")
    return found

"""Capacitors between two ports of a cell, found in the netlist that a bench simulates."""

import re

from .residue import ReadoutError

KIT_CAPACITORS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")


def cell_lines(text, cell):
    """Instance lines of one subcircuit, continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    inside, ports, body = False, None, []
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if ports is not None:
                raise ReadoutError(f"the netlist defines {cell} twice")
            inside, ports = True, [word.lower() for word in words[2:] if "=" not in word]
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise ReadoutError(f"the netlist has no subcircuit {cell}")
    if inside:
        raise ReadoutError(f"subcircuit {cell} has no .ends")
    return ports, body


def defines(text, cell):
    """Whether the netlist defines subcircuit `cell`."""
    return re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", text, flags=re.M | re.I) is not None


def multiplier(words):
    for word in words:
        name, _, value = word.partition("=")
        if name.lower() == "m" and value:
            try:
                return float(value)
            except ValueError:
                raise ReadoutError(f"multiplier {value} is not a number") from None
    return 1.0


def capacitors(text, cell, path):
    """(nodes, ngspice expression) of every capacitor of `cell`, kit device or extracted parasitic.

    path is the instance path of the cell in the deck (xchannel.xintegrator), so that each expression reads the
    capacitance of that very instance, its mismatch included.
    """
    ports, body = cell_lines(text, cell)
    found = []
    for line in body:
        words = line.split()
        name = words[0].lower()
        if name.startswith("x"):
            models = [index for index, word in enumerate(words) if word.lower() in KIT_CAPACITORS]
            if not models:
                continue
            nodes = frozenset(word.lower() for word in words[1:models[0]])
            device = f"@c.{path}.{name}.c1"
        elif name.startswith("c"):
            nodes = frozenset(word.lower() for word in words[1:3])
            device = f"@{name[0]}.{path}.{name}"
        else:
            continue
        count = multiplier(words)
        found.append((nodes, f"{count:g} * {device}[capacitance]" if count != 1 else f"{device}[capacitance]"))
    return ports, found


def capacitors_between(text, cell, first, second, path, internal=False):
    """ngspice expressions for the capacitance of every capacitor of `cell` joining ports `first` and `second`.

    With internal, second is a net inside the cell.
    """
    ports, every = capacitors(text, cell, path)
    wanted = {first.lower(), second.lower()}
    needed = {first.lower()} if internal else wanted
    if not needed <= set(ports):
        raise ReadoutError(f"{cell} has no port {' or '.join(sorted(needed - set(ports)))}")
    found = [expression for nodes, expression in every if nodes == wanted]
    if not found:
        raise ReadoutError(f"{cell} has no capacitor between {first} and {second}")
    return found


def capacitors_leaving(text, cell, nets, joined, path):
    """Expressions for every capacitor of `cell` from one of the inner `nets` to a net outside nets and joined.

    With the nets tied to one node, these load that node; capacitors to the joined nets are counted elsewhere. A
    schematic has none, so the list may be empty.
    """
    _, every = capacitors(text, cell, path)
    nets = {net.lower() for net in nets}
    inside = nets | {net.lower() for net in joined}
    return [expression for nodes, expression in every if len(nodes) == 2 and nodes & nets and not nodes <= inside]

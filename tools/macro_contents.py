#!/usr/bin/env python3
"""Compare the macro's flat extracted netlist with its leaves' own extractions.

Run `signoff extract` on the macro and on each leaf first; the netlists are read from build/extracted/. Prints the
devices of each kit model in the macro against the leaves' sum, and the capacitance of every net that joins two
leaves, in the macro and in the leaves alone. Exits non-zero when a device is missing or such a net gained no
wiring.
"""
import collections
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuspa import netlist  # noqa: E402
from cuspa.residue import ReadoutError  # noqa: E402

LEAVES = {"integrator": 1, "idac": 1, "bias": 1, "delay_chain": 2, "phase_det": 1}
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}


def contents(path, cell):
    """Ports, devices of each kit model, and capacitance on each net of one extracted subcircuit."""
    try:
        ports, body = netlist.cell_lines(path.read_text(), cell)
    except ReadoutError as error:
        sys.exit(f"{path}: {error}")
    devices, capacitance = collections.Counter(), collections.Counter()
    for line in body:
        words = line.split()
        if words[0][0] in "Xx":
            models = [word for word in words if word.startswith("sky130_fd_pr__")]
            if models:
                devices[models[0]] += 1
        elif words[0][0] in "Cc":
            value = re.fullmatch(r"([-0-9.eE+]+)([afpn]?)F?", words[3], flags=re.I)
            if not value:
                sys.exit(f"{path}: unread capacitor {line}")
            for net in words[1:3]:
                capacitance[net.lower()] += float(value.group(1)) * UNITS[value.group(2).lower()]
    return ports, devices, capacitance


def joining_nets(leaves):
    """Nets of the macro's schematic that reach more than one leaf instance, with the capacitance that the leaves'
    own extractions put on them."""
    reach, inside = collections.Counter(), collections.Counter()
    _, body = netlist.cell_lines((ROOT / "spice/cuspa_channel.spice").read_text(), "cuspa_channel")
    for line in body:
        words = line.split()
        if words[0][0] not in "Xx":
            continue
        ports, _, capacitance = leaves[words[-1].lower()]
        for port, net in zip(ports, (word.lower() for word in words[1:-1])):
            reach[net] += 1
            inside[net] += capacitance[port]
    return {net: inside[net] for net, count in reach.items() if count > 1 and net not in ("vdd", "vss")}


def main():
    folder = ROOT / "build/extracted"
    missing = [name for name in ["cuspa_channel", *LEAVES] if not (folder / f"{name}.spice").is_file()]
    if missing:
        sys.exit(f"no extracted netlist of {', '.join(missing)} in {folder}: run signoff extract first")
    _, macro, wiring = contents(folder / "cuspa_channel.spice", "cuspa_channel")
    extracted = {name: contents(folder / f"{name}.spice", name) for name in LEAVES}
    leaves = collections.Counter()
    for name, copies in LEAVES.items():
        for model, count in extracted[name][1].items():
            leaves[model] += copies * count
    failed = False
    print("| model | macro | leaves |")
    print("|---|---|---|")
    for model in sorted(set(macro) | set(leaves)):
        print(f"| {model} | {macro[model]} | {leaves[model]} |")
        failed |= macro[model] != leaves[model]
    print("\n| net | macro | leaves | wiring |")
    print("|---|---|---|---|")
    for net, inside in sorted(joining_nets(extracted).items()):
        print(f"| {net} | {wiring[net] * 1e15:.2f} fF | {inside * 1e15:.2f} fF | {(wiring[net] - inside) * 1e15:.2f} fF |")
        failed |= wiring[net] <= inside
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

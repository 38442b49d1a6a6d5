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
LEAVES = {"integrator": 1, "idac": 1, "bias": 1, "delay_chain": 2, "phase_det": 1}
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}


def lines(path):
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def contents(path):
    devices, capacitance = collections.Counter(), collections.Counter()
    for line in lines(path):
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
    return devices, capacitance


def ports(path, cell):
    for line in lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == cell:
            return [word.lower() for word in words[2:]]
    sys.exit(f"{path} has no subcircuit {cell}")


def joining_nets(folder):
    """Nets of the macro's schematic that reach more than one leaf instance, with the capacitance that the leaves'
    own extractions put on them."""
    reach, inside = collections.Counter(), collections.Counter()
    for line in lines(ROOT / "spice/cuspa_channel.spice"):
        words = line.split()
        if words[0][0] not in "Xx":
            continue
        cell, nets = words[-1].lower(), [word.lower() for word in words[1:-1]]
        _, capacitance = contents(folder / f"{cell}.spice")
        for port, net in zip(ports(folder / f"{cell}.spice", cell), nets):
            reach[net] += 1
            inside[net] += capacitance[port]
    return {net: inside[net] for net, count in reach.items() if count > 1 and net not in ("vdd", "vss")}


def main():
    folder = ROOT / "build/extracted"
    missing = [name for name in ["cuspa_channel", *LEAVES] if not (folder / f"{name}.spice").is_file()]
    if missing:
        sys.exit(f"no extracted netlist of {', '.join(missing)} in {folder}: run signoff extract first")
    macro, wiring = contents(folder / "cuspa_channel.spice")
    leaves = collections.Counter()
    for name, copies in LEAVES.items():
        devices, _ = contents(folder / f"{name}.spice")
        for model, count in devices.items():
            leaves[model] += copies * count
    failed = False
    print("| model | macro | leaves |")
    print("|---|---|---|")
    for model in sorted(set(macro) | set(leaves)):
        print(f"| {model} | {macro[model]} | {leaves[model]} |")
        failed |= macro[model] != leaves[model]
    print("\n| net | macro | leaves | wiring |")
    print("|---|---|---|---|")
    for net, inside in sorted(joining_nets(folder).items()):
        print(f"| {net} | {wiring[net] * 1e15:.2f} fF | {inside * 1e15:.2f} fF | {(wiring[net] - inside) * 1e15:.2f} fF |")
        failed |= wiring[net] <= inside
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""HV stress list of the drivers bench"""

import argparse
import sys
from pathlib import Path

CASES = ("xnormal", "xvfb0", "xvdd0")
LOGIC_INPUTS = ("en", "sns", "fw", "bit")


def hv_devices(cell):
    """Ports of the drivers subcircuit and the four terminals of each HV device in it."""
    ports, devices = None, []
    for line in Path(cell).read_text().splitlines():
        line = line.split(";")[0].strip()
        if line.lower().startswith(".subckt"):
            ports = [port.lower() for port in line.split()[2:]]
            continue
        if not line or line[0] in "*.":
            continue
        words = line.split()
        if len(words) >= 6 and words[5].startswith("sg13_hv_"):
            devices.append([node.lower() for node in words[1:5]])
    if ports is None or not devices:
        raise ValueError(f"{cell} holds no subcircuit with HV devices")
    return ports, devices


def probe(node, case, ports):
    """The bench's vector for a node of the drivers in one of its three cases."""
    if node == "vss":
        return "0"
    if node in LOGIC_INPUTS:
        return "0" if case == "xvdd0" else f"v({node})"
    if node in ports:
        return f"v({case}.{node})"
    return f"v({case}.xdut.{node})"


def stress_lines(cell):
    """The bench's control lines that take the largest voltage between any two terminals."""
    ports, devices = hv_devices(cell)
    pairs = []
    for case in CASES:
        seen = set()
        for terminals in devices:
            names = [probe(node, case, ports) for node in terminals]
            for i in range(4):
                for j in range(i + 1, 4):
                    low, high = sorted((names[i], names[j]))
                    if low != high:
                        seen.add((low, high))
        pairs += sorted(seen)
    lines = [f"let hv = vector({len(pairs)})"]
    lines += [f"let hv[{k}] = vecmax(abs({a} - {b}))" for k, (a, b) in enumerate(pairs)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", nargs="?", default="cells/drivers.spice")
    args = parser.parse_args(argv)
    try:
        lines = stress_lines(args.cell)
    except (OSError, ValueError) as error:
        print(f"hv_pairs: {error}", file=sys.stderr)
        return 1
    print(f"hv_pairs: {len(lines) - 1} terminal pairs from {args.cell}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

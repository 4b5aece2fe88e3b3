"""Resistance of the RF ground returns in the extracted netlist, from a device terminal to the VSS pin."""

import argparse
import sys
from pathlib import Path

import numpy

from kiemat import pex

# name, device and terminal index, and where the path ends: the ground pin, or another terminal
RETURNS = [("le", "XLE", 1, None), ("c1", "XC1", 1, None), ("c_dec", "XCDEC", 1, None), ("c2", "XC2", 1, None),
           ("lp_c1", "XLP", 1, ("XC1", 0))]


class ReturnError(Exception):
    pass


def resistance(resistors, start, end):
    """Resistance between two nodes of a network of (a, b, ohm)."""
    if start == end:
        raise ReturnError(f"{start} is both ends of the path")
    touched = {node for a, b, _ in resistors for node in (a, b)}
    for node in (start, end):
        if node not in touched:
            raise ReturnError(f"no wiring resistor touches {node}")
    for a, b, ohm in resistors:
        if not ohm > 0:
            raise ReturnError(f"a resistor between {a} and {b} has {ohm} ohm")

    # only the part of the network that holds both ends
    joined = pex.Nets()
    for a, b, _ in resistors:
        joined.join(a, b)
    if joined.find(start) != joined.find(end):
        raise ReturnError(f"{start} and {end} are not joined by wiring")
    part = [(a, b, ohm) for a, b, ohm in resistors if joined.find(a) == joined.find(start)]
    nodes = sorted({node for a, b, _ in part for node in (a, b)})
    index = {node: number for number, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohm in part:
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohm
        conductance[j, j] += 1 / ohm
        conductance[i, j] -= 1 / ohm
        conductance[j, i] -= 1 / ohm

    # the end node is ground; 1 A into the start node gives its voltage in ohm
    keep = [number for number in range(len(nodes)) if number != index[end]]
    current = numpy.zeros(len(keep))
    current[keep.index(index[start])] = 1.0
    voltage = numpy.linalg.solve(conductance[numpy.ix_(keep, keep)], current)
    return float(voltage[keep.index(index[start])])


def returns(text, source, cell="lna", ground="VSS", wanted=RETURNS):
    """(name, device, node, end node, ohm) for each path, from the netlist that kiemat.pex writes."""
    try:
        circuit = pex.read_netlist(text, source, cell)
    except pex.PexError as error:
        raise ReturnError(str(error)) from None
    if ground not in circuit.ports:
        raise ReturnError(f"{source}: {ground} is no port of {cell}")
    resistors = [(element.a, element.b, element.value) for element in circuit.resistors
                 if element.name.lower().startswith("rpex")]
    if not resistors:
        raise ReturnError(f"{source} holds no wiring resistance")
    devices = {instance.name.lower(): instance for instance in circuit.instances}

    def terminal(device, index):
        instance = devices.get(device.lower())
        if instance is None:
            raise ReturnError(f"{source} has no {device}")
        return instance.nodes[index]

    found = []
    for name, device, index, to in wanted:
        node = terminal(device, index)
        end = ground if to is None else terminal(*to)
        if pex.written_net(node) != pex.written_net(end):
            raise ReturnError(f"{device} terminal {index + 1} is on {node}, not on {pex.written_net(end)}")
        found.append((name, device, node, end, resistance(resistors, node, end)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiemat.returns", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="the netlist that kiemat.pex writes")
    parser.add_argument("--cell", default="lna")
    parser.add_argument("--ground", default="VSS")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        found = returns(text, args.netlist, args.cell, args.ground)
    except (OSError, UnicodeDecodeError, ReturnError) as error:
        print(f"kiemat.returns: {error}", file=sys.stderr)
        return 1

    print("| path | from | to | R (ohm) |")
    print("|---|---|---|---|")
    for name, device, node, end, ohm in found:
        print(f"| {name} | {device} at {node} | {f'{args.ground} pin' if end == args.ground else end} | {ohm:.3f} |")
    worst = max(found, key=lambda entry: entry[4])
    print(f"return_max_ohm = {worst[4]:.4g} ({worst[0]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

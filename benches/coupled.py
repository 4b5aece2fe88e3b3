"""Coupled bench: the sp and noise benches on signoff's netlist, with the mutual inductance of the placed
spirals and the partial inductance of the RF ground returns, both from the layout.

signoff runs it once for each corner (command bench, signoff/lna.toml) with SIGNOFF_HEADER, SIGNOFF_NETLIST
and SIGNOFF_DIR set. It prints the figures of both decks as 'name = number'."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kiemat import ngspice, pex, returns  # noqa: E402
from kiemat.coupling import CouplingError, coupling_from_gds, k_lines  # noqa: E402

DECKS = {"sp": ("s11_max_db", "s21_min_db", "s22_max_db", "s21_db", "mu_min"), "noise": ("nf_db",)}
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")


class BenchError(Exception):
    pass


def environment(env):
    """The settings that signoff gives a command bench."""
    if missing := [name for name in ENVIRONMENT if not env.get(name)]:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench (signoff sim signoff/lna.toml coupled)")
    try:
        temp = float(env["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is {env['SIGNOFF_TEMP']!r}") from None
    return Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_DIR"]), temp


def with_returns(text, cell, entries):
    """The netlist with each return's inductor between the device's ground terminal and its old node.
    entries: (name, device, node, henry)."""
    lines = text.split("\n")
    inside, done, out = False, set(), []
    wanted = {device.lower(): (name, node, henry) for name, device, node, henry in entries}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            out += [f"Lret_{name} ret_{name} {node} {henry:.6e}" for name, _, node, henry in entries]
            inside = False
        elif inside and words and words[0].lower() in wanted:
            name, node, _ = wanted[words[0].lower()]
            positional = [index for index, word in enumerate(words) if "=" not in word]
            if node not in words[1:]:
                raise BenchError(f"{words[0]} is not on {node}")
            index = words.index(node, 1)
            if words.count(node) != 1 or index == positional[-1]:
                raise BenchError(f"{words[0]} has {node} on no single terminal")
            words[index] = f"ret_{name}"
            line = " ".join(words)
            done.add(words[0].lower())
        out.append(line)
    if missing := sorted(set(wanted) - done):
        raise BenchError(f"the netlist has no {', '.join(missing)} in {cell}")
    return "\n".join(out)


def return_k_lines(names, matrix, instance="xdut"):
    """K lines between the return inductors inside the block instance."""
    lines = []
    for first in range(len(names)):
        for second in range(first + 1, len(names)):
            own = matrix[first][first] * matrix[second][second]
            if not own > 0:
                raise BenchError(f"the returns {names[first]} and {names[second]} have no positive inductance")
            k = matrix[first][second] / math.sqrt(own)
            if not abs(k) < 1:
                raise BenchError(f"returns {names[first]} and {names[second]} couple with k = {k:.4f}")
            lines.append(f"kret_{names[first]}_{names[second]} l.{instance}.lret_{names[first]} "
                         f"l.{instance}.lret_{names[second]} {k:.6e}")
    return lines


def block_instance(text, block="lna"):
    """Name of the instance of the block in a bench."""
    names = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0].lower() == "x":
            positional = [word for word in words if "=" not in word]
            if positional[-1].lower() == block:
                names.append(words[0].lower())
    if len(names) != 1:
        raise BenchError(f"the bench holds {len(names)} instances of {block}, not one")
    return names[0]


def deck(bench, header, netlist, extra):
    """A run deck as signoff writes one: the header, the netlist, the bench without its own models and cells,
    the extra lines, and the header's parameters again so that they win over the bench's defaults."""
    lines = Path(bench).read_text().split("\n")
    if lines[0].lstrip().startswith("."):
        raise BenchError(f"{bench} has no title line")
    head = Path(header).read_text().strip().split("\n")
    settings = [line for line in head if re.match(r"(?i)^\.param\b", line.strip())]
    body = [line for line in lines[1:]
            if line.strip().lower() != ".end" and not ngspice.KIT_LINE.match(line.strip())]
    if any(re.match(r"(?i)^\s*\.(inc\w*|lib)\b", line) for line in body):
        raise BenchError(f"{bench} includes files of its own")
    spare = ".param " + " ".join(f"kiemat_spare{n}=0" for n in range(100))
    return "\n".join([lines[0], *head, f'.include "{Path(netlist).resolve()}"', *extra, *body, *settings,
                      spare, ".end", ""])


def main(argv=None, env=None):
    parser = argparse.ArgumentParser(prog="benches/coupled.py", description=__doc__.split("\n\n")[0])
    parser.add_argument("--gds", default="build/gds/lna.gds")
    parser.add_argument("--cell", default="lna")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--benches", default=str(ROOT / "benches"), help="folder of sp.sp and noise.sp")
    args = parser.parse_args(argv)
    try:
        return run(args, os.environ if env is None else env)
    except (BenchError, CouplingError, returns.ReturnError, pex.PexError, ngspice.SimulationError,
            OSError, UnicodeDecodeError) as error:
        print(f"coupled: {error}", file=sys.stderr)
        return 1


def run(args, env):
    header, netlist, folder, temp = environment(env)
    for path in (header, netlist, Path(args.gds)):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    text = netlist.read_text()
    circuit = pex.read_netlist(text, str(netlist), args.cell)

    # spirals: mutual inductance from the placed turns
    pairs = coupling_from_gds(args.gds, args.cell, netlist)
    if not pairs:
        raise BenchError(f"{args.gds} holds fewer than two spirals")
    for pair in pairs:
        print(f"spirals {pair.first.name} {pair.second.name}: k {pair.k:+.5f}, M {pair.mutual * 1e12:+.3f} pH")

    # returns: partial inductance along the drawn path to the ground pin
    layout = returns.read_ground(args.gds, args.cell, args.ground)
    names, devices, nodes, matrix, segments = returns.return_inductance(layout, circuit, str(netlist), args.ground)
    for number, name in enumerate(names):
        length = sum(segment.length for segment in segments[number])
        print(f"return {name}: {devices[number]} at {nodes[number]}, {length:.1f} um in {len(segments[number])} "
              f"segments, L {matrix[number][number] * 1e12:.1f} pH")
    entries = [(name, devices[number], nodes[number], matrix[number][number]) for number, name in enumerate(names)]
    changed = folder / "coupled.spice"
    changed.write_text(with_returns(text, args.cell, entries))

    for name, wanted in DECKS.items():
        bench = Path(args.benches) / f"{name}.sp"
        instance = block_instance(bench.read_text(), args.cell)
        extra = (["* mutual inductance of the placed spirals", *k_lines(pairs, instance),
                  "* coupling between the ground returns", *return_k_lines(names, matrix, instance)])
        run_folder = folder / f"coupled_{name}"
        run_folder.mkdir(exist_ok=True)
        found = ngspice.execute(deck(bench, header, changed, extra), run_folder, temp, wanted)
        for figure in wanted:
            print(f"{figure} = {found.figures[figure]:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

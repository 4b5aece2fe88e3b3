"""Series resistors in the block's RF paths, for sensitivity runs and wiring budgets.

    python benches/sensitivity.py cells/lna.spice -o /tmp/run/lna_r.spice rfin_cs=0.25 q1_le=0.2"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kiemat import paths as rf_paths  # noqa: E402
from kiemat.pex import BODY  # noqa: E402

# path: instance, terminal (1 is the first, None for the one terminal on the net), the net. The resistor goes in
# at the path's first device, the paths being those of the paths bench.
PATHS = {figure.removesuffix("_ohm"): (first or second, None, net)
         for figure, net, first, second in rf_paths.PATHS}


class SensitivityError(Exception):
    pass


def ohms_of(name, value):
    try:
        ohms = float(value)
    except (TypeError, ValueError):
        raise SensitivityError(f"{name}: {value!r} is not a resistance") from None
    # ngspice quietly turns 0 ohm into 1e-12 ohm, so a zero is asked for by leaving the path out
    if not math.isfinite(ohms) or ohms <= 0:
        raise SensitivityError(f"{name}: {value!r} ohm must be above 0")
    return ohms


def insert(text, cell, series, paths=PATHS):
    """The netlist with a plain (noisy) resistor between each path's terminal and the net it was on.
    series: {path: ohms}."""
    wanted = {}
    for name, value in series.items():
        if name not in paths:
            raise SensitivityError(f"no path {name!r}; the paths are {', '.join(paths)}")
        instance, terminal, net = paths[name]
        key = (instance.lower(), terminal if terminal is not None else net.lower())
        if key in wanted.values():
            raise SensitivityError(f"{name}: {instance} at {terminal or net} already has a resistor")
        wanted[name] = key
        ohms_of(name, value)

    lines = text.split("\n")
    inside, seen, out, added = False, {}, [], []
    for number, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and inside:
            raise SensitivityError(f"{cell} has no .ends before {line.strip()!r}")
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif inside and head == ".ends":
            out += added
            inside = False
            seen["ends"] = True
        elif inside and any(head == key[0] for key in wanted.values()):
            if head in seen:
                raise SensitivityError(f"{words[0]} appears twice in {cell}")
            seen[head] = True
            if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
                raise SensitivityError(f"{words[0]} is continued on the next line")
            if not head.startswith("x"):
                raise SensitivityError(f"{words[0]} is not a subcircuit instance")
            positional = [index for index, word in enumerate(words) if "=" not in word]
            terminals = positional[1:-1]
            for name, key in wanted.items():
                if key[0] != head:
                    continue
                _, terminal, net = paths[name]
                if terminal is None:
                    body = BODY.get(words[positional[-1]].lower())
                    on_net = [number for number, index in enumerate(terminals, 1)
                              if words[index].lower() == net.lower() and number - 1 != body]
                    if len(on_net) != 1:
                        raise SensitivityError(f"{name}: {words[0]} has {len(on_net)} terminals on {net}, not one")
                    terminal = on_net[0]
                if not 1 <= terminal <= len(terminals):
                    raise SensitivityError(f"{name}: {words[0]} has no terminal {terminal}, only {len(terminals)}")
                index = terminals[terminal - 1]
                if words[index].lower() != net.lower():
                    raise SensitivityError(f"{name}: terminal {terminal} of {words[0]} is on {words[index]}, not {net}")
                words[index] = f"rs_{name}"
                added.append(f"Rs_{name} rs_{name} {net} {ohms_of(name, series[name]):.6g}")
            line = " ".join(words)
        out.append(line)

    if "ends" not in seen:
        raise SensitivityError(f"the netlist has no whole subcircuit {cell}")
    if missing := sorted({paths[name][0] for name in wanted if wanted[name][0] not in seen}):
        raise SensitivityError(f"the netlist has no {', '.join(missing)} in {cell}")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/sensitivity.py", description=__doc__.split("\n\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cell", default="lna")
    parser.add_argument("series", nargs="+", metavar="PATH=OHMS", help=f"paths: {', '.join(PATHS)}")
    args = parser.parse_args(argv)
    try:
        series = {}
        for item in args.series:
            name, equals, value = item.partition("=")
            if not equals:
                raise SensitivityError(f"{item!r} is not PATH=OHMS")
            series[name] = value
        text = insert(Path(args.netlist).read_text(), args.cell, series)
    except (SensitivityError, OSError, UnicodeDecodeError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1
    settings = " ".join(f"{name}={value}" for name, value in series.items())
    Path(args.output).write_text(f"* Generated by benches/sensitivity.py from {args.netlist} with {settings}\n{text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

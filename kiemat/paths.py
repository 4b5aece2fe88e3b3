"""Resistance of each RF path in the extracted wiring at the corner's temperature, as the figures of a sign-off
bench."""

import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

from kiemat import pex, returns

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lna.toml"
BENCH = "paths"
RATIO = "path_worst_ratio"

# figure, net, and the device at each end; None is the block's port of that net
PATHS = [
    ("rfin_cs_ohm", "RFIN", None, "XCS"),
    ("cs_base_ohm", "base1", "XCS", "XQ1"),
    ("lp_base_ohm", "base1", "XLP", "XQ1"),
    ("lp_c1_ohm", "vb1", "XLP", "XC1"),
    ("c1_return_ohm", "VSS", "XC1", None),
    ("le_return_ohm", "VSS", "XLE", None),
    ("q1_le_ohm", "e1", "XQ1", "XLE"),
    ("q2_cout_ohm", "out", "XQ2", "XCOUT"),
    ("cout_rfout_ohm", "RFOUT", "XCOUT", None),
    ("cdec_return_ohm", "VSS", "XCDEC", None),
    ("c2_return_ohm", "VSS", "XC2", None),
]
FIGURES = [path[0] for path in PATHS]


class PathError(Exception):
    pass


def temperature(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PathError(f"{what} is {text!r}") from None
    if not math.isfinite(value) or value < -273.15:
        raise PathError(f"{what} is {text!r}")
    return value


def terminal(instance, net):
    """The node of the one terminal of instance on net. The substrate terminal of a kit device is never a
    path end, because XLE has VSS on both its m and its substrate terminal."""
    body = pex.BODY.get(instance.model.lower())
    on_net = [index for index, node in enumerate(instance.nodes)
              if pex.written_net(node).lower() == net.lower() and index != body]
    if not on_net:
        raise PathError(f"{instance.name} has no terminal on {net}")
    if len(on_net) > 1:
        numbers = " and ".join(str(index + 1) for index in on_net)
        raise PathError(f"{instance.name} has {net} on terminals {numbers}, so the path end is not one terminal")
    return instance.nodes[on_net[0]]


def measure(text, source, temp, cell="lna", paths=PATHS):
    """(figure, start node, end node, ohm) of each path at temp in C."""
    try:
        circuit = pex.read_netlist(text, source, cell)
        resistors = returns.wiring(circuit, source, temp)
    except (pex.PexError, returns.ReturnError) as error:
        raise PathError(str(error)) from None
    for a, b, ohm in resistors:
        if not ohm > 0:
            raise PathError(f"{source}: the wiring resistor between {a} and {b} is {ohm:.4g} ohm at {temp:g} C")
    ports = {port.lower(): port for port in circuit.ports}
    devices = {instance.name.lower(): instance for instance in circuit.instances}

    def node(device, net):
        if device is None:
            if net.lower() not in ports:
                raise PathError(f"{source}: {net} is no port of {cell}")
            return ports[net.lower()]
        instance = devices.get(device.lower())
        if instance is None:
            raise PathError(f"{source} has no {device}")
        return terminal(instance, net)

    found = []
    for figure, net, first, second in paths:
        start, end = node(first, net), node(second, net)
        try:
            ohm = returns.resistance(resistors, start, end)
        except returns.ReturnError as error:
            raise PathError(f"{figure}: {error}") from None
        found.append((figure, start, end, ohm))
    return found


def limit_value(given, what):
    """A limit in ohm from a TOML number or a SPICE number such as 300m."""
    value = None
    if isinstance(given, (int, float)) and not isinstance(given, bool):
        value = float(given)
    elif isinstance(given, str):
        try:
            value = pex.spice_number(given)
        except ValueError:
            pass
    if value is None or not math.isfinite(value) or value <= 0:
        raise PathError(f"{what} is {given!r}, not a resistance in ohm")
    return value


def given_limits(words):
    """{figure: ohm} from FIGURE=OHM words."""
    limits = {}
    for word in words:
        figure, _, text = word.partition("=")
        if figure not in FIGURES:
            raise PathError(f"--limit {word}: {figure or 'no figure'} is not one of {', '.join(FIGURES)}")
        if figure in limits:
            raise PathError(f"--limit gives {figure} twice")
        limits[figure] = limit_value(text, f"the limit of {figure}")
    return limits


def config_limits(config):
    """{figure: ohm} from the [[spec]] rows of config whose figure is paths.FIGURE; the least max where a
    figure has several rows."""
    path = Path(config)
    if not path.is_file():
        raise PathError(f"{path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PathError(f"cannot read {path}: {error}") from None
    rows = data.get("spec", [])
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise PathError(f"{path}: spec is not a list of [[spec]] rows")
    limits = {}
    for row in rows:
        figure = str(row.get("figure", ""))
        bench, _, name = figure.partition(".")
        if bench != BENCH or name not in FIGURES:
            continue
        if "max" not in row:
            raise PathError(f"{path}: the row {row.get('name', figure)} has no max")
        value = limit_value(row["max"], f"{path}: the max of the row {row.get('name', figure)}")
        limits[name] = min(value, limits.get(name, value))
    return limits


def worst(found, limits):
    """(figure, ohm, limit, ratio) of the path that uses the most of its limit; the first of equals."""
    rated = [(figure, ohm, limits[figure], ohm / limits[figure]) for figure, _, _, ohm in found if figure in limits]
    if not rated:
        return None
    return max(rated, key=lambda entry: entry[3])


def settings(args, env):
    """Netlist and temperature: the options, or else what signoff gives a command bench."""
    missing = [name for name, option in (("SIGNOFF_NETLIST", args.netlist), ("SIGNOFF_TEMP", args.temp))
               if option is None and not env.get(name)]
    if missing:
        raise PathError(f"{', '.join(missing)} not set; signoff runs this bench (signoff sim signoff/lna.toml "
                        f"paths), or give --netlist and --temp")
    netlist = Path(args.netlist or env["SIGNOFF_NETLIST"])
    temp = (temperature(args.temp, "--temp") if args.temp is not None
            else temperature(env["SIGNOFF_TEMP"], "SIGNOFF_TEMP"))
    if not netlist.is_file():
        raise PathError(f"{netlist} does not exist")
    return netlist, temp


def main(argv=None, env=None):
    parser = argparse.ArgumentParser(prog="python -m kiemat.paths", description=__doc__.split("\n\n")[0])
    parser.add_argument("--netlist", help="the netlist that kiemat.pex writes (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--temp", help="temperature in C (default: $SIGNOFF_TEMP)")
    parser.add_argument("--cell", default="lna")
    parser.add_argument("--limit", action="append", default=[], metavar="FIGURE=OHM",
                        help="a path's limit; with any of these, the rows of --config are not read")
    parser.add_argument("--config", default=str(CONFIG), help="sign-off configuration with rows paths.FIGURE")
    args = parser.parse_args(argv)
    env = os.environ if env is None else env
    try:
        netlist, temp = settings(args, env)
        limits = given_limits(args.limit) if args.limit else config_limits(args.config)
        found = measure(netlist.read_text(), str(netlist), temp, args.cell)
    except (PathError, OSError, UnicodeDecodeError) as error:
        print(f"kiemat.paths: {error}", file=sys.stderr)
        return 1

    for figure, start, end, ohm in found:
        print(f"* {figure} from {start} to {end} at {temp:g} C")
        print(f"{figure} = {ohm:#.6g}")
    chosen = worst(found, limits)
    if chosen is None:
        where = "--limit" if args.limit else f"{args.config} (no [[spec]] with figure paths.FIGURE)"
        print(f"kiemat.paths: note: no path has a limit in {where}, so {RATIO} is not printed", file=sys.stderr)
        return 0
    figure, ohm, limit, ratio = chosen
    print(f"{RATIO} = {ratio:#.6g}")
    print(f"* worst path against its limit: {figure}, {ohm:#.6g} ohm of {limit:g} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())

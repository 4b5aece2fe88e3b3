"""Own extraction of a drawn cell: kpex 2.5D RC netlist plus each spiral's shunt branch as elements."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SUBSTRATE = "sub!"
SPIRAL = "inductor2"
KPEX_SPIRAL = "inductor"
TIES = ("ptap1", "ntap1")
SIZE_TOLERANCE = 0.01
KPEX_OPTIONS = ["--pdk", "ihp-sg13g2", "--2.5D", "--blackbox", "y", "--exclusion-markers", "tie",
                "--threads", "1"]

# kpex names a piece of a net NET.$N.LAYER, or NET.PN.LAYER where a device terminal sits
PIECE = re.compile(r"(?P<net>[^.]+)\.(?:\$\d+|P\d+)\.(?P<layer>\w+)")

# Sheet resistance temperature coefficients, SG13G2 Process Specification, 2.13. It gives none for vias
# and contacts, so a resistor between two layers keeps its 27 C value. kpex takes GatPoly wiring as
# salicided poly at the 7 ohm/sq of Rsil, so GatPoly gets TC1NRSIL from 2.7 (Rsil). That figure is
# measured on n-doped poly, which is what the nMOS gates are.
LAYER_TC1 = {"Metal1": 3.4e-3, "Metal2": 3.5e-3, "Metal3": 3.5e-3, "Metal4": 3.5e-3, "Metal5": 3.5e-3,
             "TopMetal1": 3.7e-3, "TopMetal2": 3.8e-3, "GatPoly": 3.1e-3}

# Layers whose resistors keep their 27 C value. For the MIM top plate the SG13G2 Process Specification
# gives no sheet resistance or coefficient in 2.13, and the coefficients of 2.12 (MIM Capacitor) are
# those of the capacitance.
NO_TC1 = {"MIM"}

# the one check problem that kpex may report: a labelled net that the schematic has as no pin
UNPINNED = re.compile(r"the netlist has ports without pins? in the schematic: "
                      r"(?P<names>.+?)(?: and (?P<more>\d+) more)?")

# Every kpex warning must be one of these, so that a new complaint stops the build until it is
# understood. Each is matched against the whole text of the warning.
EXPECTED_WARNINGS = [re.compile(pattern, re.S) for pattern in (
    # kpex gets the schematic copy only to name the devices and order the ports; postprocess checks each device
    r"--schematic supplies matched device names and port order for 2\.5D output\. .*",
    # the machine's KLayout is older than kpex recommends; the probe and plate tests hold what it extracts
    r"KLayout executable [\w.]+ does not satisfy >= ?[\w.]+ \(KLAYOUT_03013_FIXES\): .*",
    # the RC pass reuses the LVS database of the CC pass
    r"Cache hit: Reusing cached LVSDB",
    # kpex keeps its own device names where its deck and the schematic differ; named_by_nets renames them
    r"Schematic device names retained from layout: .*",
    # the CC pass only warns of the labelled nets with no pin; the RC pass fails on them and unpinned_ports judges them
    r"The extracted netlist is inconsistent with the LVS netlist:\n  - the netlist has ports without pins? "
    r"in the schematic: [^\n]+",
)]

# body or substrate terminal of each kit model, by position
BODY = {"npn13g2": 3, "rppd": 2, "rhigh": 2, "rsil": 2, "inductor2": 2,
        "sg13_lv_nmos": 3, "sg13_hv_nmos": 3}

# terminals that the deck may report either way round
SWAPPABLE = {"rppd": (0, 1), "rhigh": (0, 1), "rsil": (0, 1),
             "sg13_lv_nmos": (0, 2), "sg13_hv_nmos": (0, 2)}

# the only devices that kpex may split into parts NAME_0, NAME_1, ...
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# Fingers may differ in these, as an outer finger has a source or drain of its own. They are
# dropped from the written netlist unless the schematic sets them.
FINGER_AREAS = {"as", "ad", "ps", "pd"}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


class PexError(Exception):
    pass


def net_of(node):
    """The net of a node, which kpex may have split into pieces."""
    match = PIECE.fullmatch(node)
    return match["net"] if match else node


def written_net(node):
    """The net of a node of the netlist that postprocess writes, where pieces are NET__N."""
    return re.sub(r"__\d+(?:_\d+)?$", "", node)


def layer_of(node):
    match = PIECE.fullmatch(node)
    return match["layer"] if match else None


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict
    line: int = 0


@dataclass
class Element:
    name: str
    a: str
    b: str
    value: float
    line: int = 0
    tc1: float = 0.0


@dataclass
class Circuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not a finite number")
    return value


def spice_text(value):
    if value == 0:
        return "0"
    for suffix, scale in (("meg", 1e6), ("k", 1e3), ("", 1.0), ("m", 1e-3), ("u", 1e-6),
                          ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)):
        if abs(value) >= scale * 0.9999995:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def logical_lines(text):
    """Lines with their first line number, continuations joined, comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise PexError(f"line {number}: a continuation with no line before it")
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([number, line])
    return joined


def read_netlist(text, source, cell=None):
    """The subcircuit cell (or the only one) of a flat netlist."""
    circuits, current = {}, None

    def fail(number, why):
        raise PexError(f"{source}, line {number}: {why}")

    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current or len(words) < 2:
                fail(number, f"cannot read '{line[:80]}'")
            current = Circuit(words[1], [word for word in words[2:] if "=" not in word])
            circuits[current.name.lower()] = current
        elif keyword == ".ends":
            if not current:
                fail(number, ".ends with no .subckt")
            current = None
        elif keyword == ".end":
            continue
        elif current is None:
            fail(number, f"'{line[:80]}' lies outside any .subckt")
        elif keyword[0] == "x":
            current.instances.append(_instance(words, number, fail))
        elif keyword[0] in "cr":
            extra = words[4:]
            if len(words) < 4 or (extra and (keyword[0] == "c" or len(extra) > 1 or
                                             not extra[0].lower().startswith("tc1="))):
                fail(number, f"cannot read '{line[:80]}'")
            try:
                value = spice_number(words[3])
                tc1 = spice_number(extra[0][4:]) if extra else 0.0
            except ValueError as error:
                fail(number, str(error))
            if value < 0:
                fail(number, f"{words[0]} has a negative value")
            element = Element(words[0], words[1], words[2], value, number, tc1)
            (current.capacitors if keyword[0] == "c" else current.resistors).append(element)
        else:
            fail(number, f"cannot read '{line[:80]}'")
    if current:
        raise PexError(f"{source}: .subckt {current.name} has no .ends")
    if cell is not None:
        if cell.lower() not in circuits:
            raise PexError(f"{source} has no .subckt {cell}")
        return circuits[cell.lower()]
    if len(circuits) != 1:
        raise PexError(f"{source} holds {len(circuits)} subcircuits; name the cell")
    return next(iter(circuits.values()))


def _instance(words, number, fail):
    params, positional = {}, []
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                fail(number, f"cannot read the parameter '{word}' of {words[0]}")
            params[key] = value
        elif params:
            fail(number, f"{words[0]} has '{word}' after its parameters")
        else:
            positional.append(word)
    if len(positional) < 3:
        fail(number, f"{words[0]} has no nodes or no model")
    return Instance(positional[0], positional[1:-1], positional[-1], params, number)


def find_param(instance, key):
    for name, value in instance.params.items():
        if name.lower() == key:
            return value
    return None


def param_number(instance, key, source):
    """The number of a parameter, None where the instance lacks it."""
    text = find_param(instance, key.lower())
    if text is None:
        return None
    try:
        return spice_number(text)
    except ValueError:
        raise PexError(f"{source}, line {instance.line}: {instance.name} {key}={text} is not a number") from None


def same_model(one, other):
    def canonical(model):
        return SPIRAL if model.lower() == KPEX_SPIRAL else model.lower()
    return canonical(one) == canonical(other)


def merged_fingers(partner, parts, source):
    """The one width of the MOS fingers of partner, which must agree in every other parameter."""
    if partner.model.lower() not in MOS:
        names = ", ".join(part.name for part in parts)
        raise PexError(f"{source}, line {parts[-1].line}: {partner.name} ({partner.model}) is in {len(parts)} parts "
                       f"({names}), and only MOS fingers are merged")
    set_by_schematic = {key.lower() for key in partner.params}
    keys = {key.lower() for part in parts for key in part.params}
    keys -= {"w"} | (FINGER_AREAS - set_by_schematic)
    first = parts[0]
    for key in sorted(keys):
        reference = param_number(first, key, source)
        for part in parts[1:]:
            value = param_number(part, key, source)
            if reference is None or value is None:
                lacking, having = (first, part) if reference is None else (part, first)
                raise PexError(f"{source}, line {lacking.line}: the finger {lacking.name} of {partner.name} has no "
                               f"{key}, which {having.name} has")
            if not math.isclose(value, reference, rel_tol=1e-9):
                raise PexError(f"{source}, line {part.line}: the finger {part.name} of {partner.name} has "
                               f"{key}={find_param(part, key)} and {first.name} {key}={find_param(first, key)}")
    widths = [param_number(part, "w", source) for part in parts]
    if None in widths:
        lacking = parts[widths.index(None)]
        raise PexError(f"{source}, line {lacking.line}: the finger {lacking.name} of {partner.name} has no w")
    return sum(widths)


def number_param(instance, key, source):
    value = param_number(instance, key, source)
    if value is None:
        raise PexError(f"{source}: {instance.name} has no {key}")
    return value


# schematic copy for kpex

def kpex_schematic(schematic, ground, substrate=SUBSTRATE, ties=()):
    """The schematic as kpex's deck sees the layout: its spiral class, bodies on the substrate net
    and the tie cells that the layout holds."""
    lines = [f"* {schematic.name} for kpex, written by kiemat.pex",
             f".subckt {schematic.name} {' '.join(schematic.ports)}"]
    for instance in schematic.instances:
        nodes = list(instance.nodes)
        body = BODY.get(instance.model.lower())
        if body is not None and body < len(nodes) and nodes[body].lower() == ground.lower():
            nodes[body] = substrate
        model = KPEX_SPIRAL if instance.model.lower() == SPIRAL else instance.model
        params = " ".join(f"{key}={value}" for key, value in instance.params.items())
        lines.append(" ".join([instance.name, *nodes, model, params]).rstrip())
    for number, tie in enumerate(ties, 1):
        lines.append(f"Xkiemat_tie{number} {' '.join(tie.nodes)} {tie.model}")
    lines.append(f".ends {schematic.name}")
    return "\n".join(lines) + "\n"


# kpex run

def run_kpex(kpex, gds, schematic_copy, cell, run_dir, log, mode="RC", heard=None):
    """kpex's netlist, its warnings, and the problems of its own netlist check. The check fails the run
    after the netlist is written, so a failed run with check problems alone still gives a netlist.
    The warnings also go to heard as (mode, text), before any failure."""
    result = run_dir / "result.json"
    result.unlink(missing_ok=True)
    command = [str(kpex), "extract", *KPEX_OPTIONS, "--mode", mode, "--gds", str(gds),
               "--schematic", str(schematic_copy), "--cell", cell, "--out-dir", str(run_dir), "--out-result", str(result)]
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    try:
        report = json.loads(result.read_text()) if result.is_file() else {}
    except ValueError:
        raise PexError(f"cannot read kpex's result file {result}; see {log}") from None
    warnings = report.get("warnings", [])
    if heard is not None:
        heard.extend((mode, text) for text in warnings)
    errors = report.get("errors", [])
    problems = report.get("check_problems", [])
    checked_only = bool(problems) and all("inconsistent with the LVS netlist" in error for error in errors)
    if status != 0 and not checked_only:
        shown = "; ".join(errors[:3])
        raise PexError(f"kpex exited with status {status}" + (f" ({shown})" if shown else "") + f"; see {log}")
    netlists = [Path(entry["path"]) for entry in report.get("files", [])
                if entry.get("kind") == "netlist" and entry.get("format", "spice") == "spice"]
    if not netlists or not netlists[0].is_file():
        raise PexError(f"kpex wrote no SPICE netlist; see {log}")
    return netlists[0], warnings, problems


def check_warnings(warnings, mode, log):
    for text in warnings:
        if not any(pattern.fullmatch(text) for pattern in EXPECTED_WARNINGS):
            raise PexError(f"kpex's {mode} pass warned: {text}; this warning is not on kiemat.pex's list of "
                           f"expected ones; see {log}")


def extract(kpex, gds, schematic, run_dir, ground, heard, notes):
    """kpex in RC mode, after a capacitance-only pass that finds the tie cells. kpex's warnings go to
    heard and what kiemat.pex did in kpex's place to notes, as they come, so that a failure keeps them."""
    if not (Path(kpex).is_file() and os.access(kpex, os.X_OK)) and not shutil.which(str(kpex)):
        raise PexError(f"kpex not found at {kpex}")
    if not Path(gds).is_file():
        raise PexError(f"no layout at {gds}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    # A quick capacitance-only pass finds the tie cells. The deck reports each ptap1 as a device
    # between a net and the substrate, and kpex names devices only where the two circuits agree
    # exactly, so the copy for the RC pass must hold every tie too.
    copy = run_dir / f"{schematic.name}_kpex.spice"
    copy.write_text(kpex_schematic(schematic, ground))
    log = run_dir / "kpex_ties.log"
    path, warnings, _ = run_kpex(kpex, gds, copy, schematic.name, run_dir, log, mode="CC", heard=heard)
    check_warnings(warnings, "CC", log)
    first = read_netlist(path.read_text(), path, schematic.name)
    if missing_devices(schematic, first):
        ties = [instance for instance in first.instances if instance.model.lower() in TIES]
        nets = {net_of(node) for instance in first.instances for node in instance.nodes}
        substrate = SUBSTRATE if SUBSTRATE in nets else ground
        copy.write_text(kpex_schematic(schematic, ground, substrate, ties))

    log = run_dir / "kpex_rc.log"
    path, warnings, problems = run_kpex(kpex, gds, copy, schematic.name, run_dir, log, heard=heard)
    check_warnings(warnings, "RC", log)
    found = read_netlist(path.read_text(), path, schematic.name)
    if missing_devices(schematic, found):
        found = named_by_nets(schematic, found, ground)
        notes.append("kpex kept its own device names; kiemat.pex named the devices by their labelled nets")
    return found, path, problems


def unpinned_ports(problems, found, schematic, labelled):
    """kpex's netlist check finds the nets that the layout labels for the benches as ports with no pin in
    the schematic. They are taken only if the complaint names exactly the labelled nets of the schematic."""
    pins = {port.lower() for port in schematic.ports}
    extra = sorted(port for port in found.ports if port.lower() not in pins and port != SUBSTRATE)
    nets = {node.lower() for instance in schematic.instances for node in instance.nodes}
    probed = sorted(name for name in labelled if name.lower() not in pins)
    for problem in problems:
        match = UNPINNED.fullmatch(problem.strip())
        if not match:
            raise PexError(f"kpex's netlist check says: {problem}")
        shown = [name.strip() for name in match["names"].split(",")]
        count = len(shown) + int(match["more"] or 0)
        if not set(shown) <= set(extra) or count != len(extra):
            raise PexError(f"kpex's netlist check names {count} ports without pin ({problem}), and its "
                           f"netlist has {len(extra)} such ports ({', '.join(extra) or 'none'})")
    stray = [name for name in probed if name.lower() not in nets]
    if stray:
        raise PexError(f"the layout labels {', '.join(stray)}, which no net of the schematic is called")
    if problems and [name.lower() for name in extra] != sorted(name.lower() for name in probed):
        raise PexError(f"kpex's netlist has the ports {', '.join(extra)} with no pin in the schematic, and the "
                       f"layout labels the nets {', '.join(probed) or 'none'}")
    return extra if problems else []


LABEL_READER = r'''
import json
import sys

import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.cell(cell)
if top is None:
    print(f"{gds} has no cell {cell}")
    sys.exit(1)
names = set()
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text():
            names.add(shape.text_string)
with open(out, "w") as handle:
    json.dump(sorted(names), handle)
'''


def klayout_json(script, values, klayout=None, env=None):
    """Run script in klayout -zz with -rd values and -rd out, and read the JSON it writes to out."""
    klayout = klayout or os.environ.get("KPEX_KLAYOUT_EXE") or "klayout"
    with tempfile.TemporaryDirectory(prefix="klayout-") as folder:
        path, out = Path(folder) / "script.py", Path(folder) / "out.json"
        path.write_text(script)
        command = [klayout, "-zz", *(word for key, value in values.items() for word in ("-rd", f"{key}={value}")),
                   "-rd", f"out={out}", "-r", str(path)]
        try:
            done = subprocess.run(command, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise PexError(f"cannot run {klayout}: {error}") from None
        if done.returncode != 0 or not out.is_file():
            raise PexError(f"failed: {done.stdout.strip()[-600:]}")
        try:
            return json.loads(out.read_text())
        except json.JSONDecodeError as error:
            raise PexError(f"wrote no readable JSON: {error}") from None


def layout_labels(gds, cell):
    """Text labels of the top cell, through KLayout."""
    try:
        return klayout_json(LABEL_READER, {"gds": Path(gds).resolve(), "cell": cell})
    except PexError as error:
        raise PexError(f"reading the labels of {gds} {error}") from None


def named_by_nets(schematic, found, ground):
    """kpex keeps its own device names (X$12) when its deck and the schematic differ in a parameter it
    compares, such as the spiral spacing it measures. Where the layout labels every net, each device is
    then the one schematic device of its model on the same nets, and takes that name."""
    def net(node):
        node = net_of(node)
        return ground.lower() if node.lower() in (SUBSTRATE, ground.lower()) else node.lower()

    def orders(instance):
        nodes = [net(node) for node in instance.nodes]
        yield tuple(nodes)
        swap = SWAPPABLE.get(instance.model.lower())
        if swap:
            nodes[swap[0]], nodes[swap[1]] = nodes[swap[1]], nodes[swap[0]]
            yield tuple(nodes)

    def model(instance):
        return SPIRAL if instance.model.lower() == KPEX_SPIRAL else instance.model.lower()

    wanted = {}
    for instance in schematic.instances:
        for key in orders(instance):
            wanted.setdefault((model(instance), key), []).append(instance.name)
    taken = set()
    for instance in found.instances:
        if instance.model.lower() in TIES:
            continue
        names = {name for key in orders(instance) for name in wanted.get((model(instance), key), [])}
        names -= taken
        if len(names) == 1:
            instance.name = names.pop()
            taken.add(instance.name)
    return found


# post-processing

def missing_devices(schematic, found):
    names = {instance.name.lower() for instance in found.instances}
    fingers = {re.sub(r"_\d+$", "", name) for name in names}
    return [instance.name for instance in schematic.instances
            if instance.name.lower() not in names and instance.name.lower() not in fingers]


class Nets:
    """Union of nets that the layout joins through the substrate and the tie cells."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        while net in self.parent:
            net = self.parent[net]
        return net

    def join(self, keep, other):
        keep, other = self.find(keep), self.find(other)
        if keep != other:
            self.parent[other] = keep


def spiral_geometry(instance, source):
    values = {key: number_param(instance, key, source) for key in ("w", "s", "d", "nr_r")}
    for key in ("w", "s", "d"):
        if values[key] < 1e-3:  # written in metres
            values[key] = round(values[key] * 1e6, 6)
    return values


def same_spiral(one, other):
    return (one["nr_r"] == other["nr_r"]
            and all(abs(one[key] / other[key] - 1) <= SIZE_TOLERANCE for key in ("w", "s", "d")))


def geometry_text(geometry):
    return (f"w={geometry['w']:g}u s={geometry['s']:g}u d={geometry['d']:g}u "
            f"nr_r={geometry['nr_r']:g}")


def sized_spirals(path):
    """The spiral tables (w, s, d and nr_r in um) of the sized design."""
    try:
        design = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PexError(f"cannot read {path}: {error}") from None
    return {name: table for name, table in design.items()
            if isinstance(table, dict) and {"w", "s", "d", "nr_r"} <= table.keys()}


def check_spirals(schematic, found, spiral_model, source, sized=None):
    """Each extracted spiral against its namesake in the schematic and the model; the model's
    elements by instance name."""
    wanted = {instance.name.lower(): instance for instance in schematic.instances
              if instance.model.lower() == SPIRAL}
    shapes = {name: spiral_geometry(instance, "schematic") for name, instance in wanted.items()}
    known = "; ".join(f"{wanted[name].name} {geometry_text(shape)}" for name, shape in shapes.items()) or "none"
    models = {}
    for instance in found.instances:
        if instance.model.lower() not in (KPEX_SPIRAL, SPIRAL):
            continue
        drawn = spiral_geometry(instance, source)
        namesake = shapes.get(instance.name.lower())
        if namesake is None and any(same_spiral(drawn, shape) for shape in shapes.values()):
            continue  # kpex could not name it; the device check says so
        if namesake is None or not same_spiral(drawn, namesake):
            raise PexError(f"spiral {instance.name} of the layout ({geometry_text(drawn)}) "
                           f"matches no inductor of the schematic ({known})")

        # The deck reports the least gap between turns, a few nm under the drawn s on the
        # diagonals, so the model takes the schematic's s with the deck's d.
        try:
            model = spiral_model.from_deck(drawn["w"], namesake["s"], drawn["d"], int(drawn["nr_r"]))
        except ValueError as error:
            raise PexError(f"spiral {instance.name} ({geometry_text(drawn)}) is no geometry the "
                           f"spiral model knows: {error}") from None
        if sized is not None and not any(
                int(table["nr_r"]) == model.nr_r and math.isclose(table["w"], model.w, abs_tol=1e-3)
                and math.isclose(table["s"], model.s, abs_tol=1e-3)
                and math.isclose(table["d"], model.d, abs_tol=0.011) for table in sized.values()):
            raise PexError(f"spiral {instance.name} is drawn with d={model.d:g}u, which no spiral "
                           f"of the sized design has")
        models[instance.name.lower()] = model
    return models


def net_names(schematic, found, ground):
    """Layout net to schematic net, through the terminals of the devices of the same name."""
    nets = Nets()
    spelling = {port.lower(): port for port in found.ports}
    nets.join(spelling[ground.lower()], SUBSTRATE)
    for instance in found.instances:
        if instance.model.lower() in TIES:
            for node in instance.nodes[1:]:
                nets.join(net_of(instance.nodes[0]), net_of(node))
    names = {}
    for port in schematic.ports:
        names.setdefault(nets.find(spelling[port.lower()]), port)

    def fits(pairs):
        trial = dict(names)
        owners = {net.lower(): node for node, net in trial.items()}
        for node, net in pairs:
            if trial.setdefault(node, net).lower() != net.lower() or owners.setdefault(net.lower(), node) != node:
                return None
        return trial

    wanted = {instance.name.lower(): instance for instance in schematic.instances}
    drawn = [instance for instance in found.instances if instance.model.lower() not in TIES]
    for swap_pass in (False, True):
        for instance in drawn:
            partner = wanted.get(instance.name.lower()) or wanted.get(re.sub(r"_\d+$", "", instance.name.lower()))
            if partner is None or (partner.model.lower() in SWAPPABLE) != swap_pass:
                continue
            orders = [list(partner.nodes)]
            if swap_pass:
                first, second = SWAPPABLE[partner.model.lower()]
                swapped = list(partner.nodes)
                swapped[first], swapped[second] = swapped[second], swapped[first]
                orders.append(swapped)
            for order in orders:
                trial = fits([(nets.find(net_of(node)), net) for node, net in zip(instance.nodes, order)])
                if trial is not None:
                    names = trial
                    break
            else:
                raise PexError(f"{instance.name} is wired differently in the layout "
                               f"({' '.join(instance.nodes)}) and the schematic ({' '.join(partner.nodes)})")
    return nets, names


def eliminate_floating(capacitors, kept):
    """Remove capacitor-only nodes exactly (star to mesh), so that ngspice finds no floating node."""
    links = {}
    for a, b, value in capacitors:
        if a != b:
            links.setdefault(a, {}).setdefault(b, 0.0)
            links.setdefault(b, {}).setdefault(a, 0.0)
            links[a][b] += value
            links[b][a] += value
    for node in sorted(set(links) - set(kept)):
        neighbours = links.pop(node)
        total = sum(neighbours.values())
        for one in neighbours:
            links[one].pop(node, None)
        if total <= 0:
            continue
        items = sorted(neighbours.items())
        for index, (one, first) in enumerate(items):
            for other, second in items[index + 1:]:
                links[one].setdefault(other, 0.0)
                links[other].setdefault(one, 0.0)
                links[one][other] += first * second / total
                links[other][one] += first * second / total
    return sorted((a, b, value) for a in links for b, value in links[a].items() if a < b and value > 0)


def check_nodes(found, source):
    """Every node name is a net or a piece of one, and the wiring resistance holds each net in one piece."""
    def where(line):
        return f"{source}, line {line}"

    touched = []
    for instance in found.instances:
        touched += [(node, instance.line) for node in instance.nodes]
    for element in found.resistors + found.capacitors:
        touched += [(element.a, element.line), (element.b, element.line)]
    for node, line in touched:
        if "." in node and not PIECE.fullmatch(node):
            raise PexError(f"{where(line)}: cannot read the node name {node}")

    joined = Nets()
    for element in found.resistors:
        if element.value <= 0:
            raise PexError(f"{where(element.line)}: {element.name} has no resistance")
        joined.join(element.a, element.b)
    wired = {node for element in found.resistors for node in (element.a, element.b)}
    terminals = {node for instance in found.instances if instance.model.lower() not in TIES
                 for node in instance.nodes}
    groups = {}
    pieces = {node for node, _ in touched if PIECE.fullmatch(node)}
    for node in sorted(wired | terminals | pieces | set(found.ports)):
        if node != SUBSTRATE:
            groups.setdefault(net_of(node), {}).setdefault(joined.find(node), []).append(node)
    for net, parts in groups.items():
        if len(parts) > 1:
            stray = sorted(parts.values(), key=len)[0]
            raise PexError(f"{source}: net {net} is in {len(parts)} pieces that no wiring joins "
                           f"(one holds {', '.join(stray[:3])})")


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("\\", "")).strip("_") or "net"


def postprocess(schematic, found, ground="VSS", spiral_model=None, source="kpex netlist", sized=None,
                header=None):
    """The flat netlist that signoff simulates, as text."""
    if spiral_model is None:
        from kiemat.spiral import Spiral as spiral_model

    ports = {port.lower() for port in found.ports}
    lost = [port for port in schematic.ports if port.lower() not in ports]
    if lost:
        raise PexError(f"{source} lacks the port{'s' * (len(lost) > 1)} {' '.join(lost)} of {schematic.name}")
    if ground not in schematic.ports:
        raise PexError(f"the ground {ground} is no port of {schematic.name}")
    models = check_spirals(schematic, found, spiral_model, source, sized)
    missing = missing_devices(schematic, found)
    if missing:
        raise PexError(f"{source} lacks the device{'s' * (len(missing) > 1)} {' '.join(missing)} "
                       f"of the schematic")

    check_nodes(found, source)
    nets, names = net_names(schematic, found, ground)
    taken = {name.lower() for name in names.values()}
    for instance in schematic.instances:
        taken.update(node.lower() for node in instance.nodes)

    def unique(base):
        candidate, count = base, 1
        while candidate.lower() in taken:
            count += 1
            candidate = f"{base}_{count}"
        taken.add(candidate.lower())
        return candidate

    # a net keeps its name at its label or port; its other pieces are NET__1, NET__2, ...
    pieces, counts = {}, {}

    def name(node):
        root = nets.find(net_of(node))
        if root not in names:
            names[root] = unique(f"pex_{clean(root)}")
        if not PIECE.fullmatch(node):
            return names[root]
        if node not in pieces:
            counts[root] = counts.get(root, 0) + 1
            pieces[node] = unique(f"{names[root]}__{counts[root]}")
        return pieces[node]

    wanted = {instance.name.lower(): instance for instance in schematic.instances}
    drawn, warnings = {}, []
    for instance in found.instances:
        if instance.model.lower() in TIES:
            continue
        key = instance.name.lower()
        if key not in wanted:
            key = re.sub(r"_\d+$", "", key)
            if key in wanted and wanted[key].model.lower() not in MOS:
                raise PexError(f"{source}, line {instance.line}: {instance.name} is a part of {wanted[key].name} "
                               f"({wanted[key].model}), and only MOS fingers are merged")
        if key not in wanted:
            raise PexError(f"{source}: {instance.name} ({instance.model}) is in the layout but not in the schematic")
        if not same_model(instance.model, wanted[key].model):
            raise PexError(f"{source}, line {instance.line}: {instance.name} is a {instance.model} in the layout "
                           f"and {wanted[key].name} a {wanted[key].model} in the schematic")
        for param in instance.params:
            param_number(instance, param, source)
        drawn.setdefault(key, []).append(instance)

    lines, kept = [], set(schematic.ports)
    for key, partner in wanted.items():
        parts = drawn[key]
        first = parts[0]
        nodes = [name(node) for node in first.nodes]
        kept.update(nodes)
        width = merged_fingers(partner, parts, source) if len(parts) > 1 else None
        params = {}
        for param, text in partner.params.items():
            target = param_number(partner, param, "the schematic")
            number = param_number(first, param, source)
            if number is None:
                params[param] = text
                continue
            if width is not None and param.lower() == "w":
                number = width
            params[param] = spice_text(number)
            if target and abs(number / target - 1) > SIZE_TOLERANCE:
                warnings.append(f"{partner.name} {param} is {params[param]} in the layout "
                                f"and {text} in the schematic")
        if key in models:
            params["s"] = find_param(partner, "s")
            params["shunt"] = "0"
        words = [partner.name, *nodes, partner.model, *(f"{param}={value}" for param, value in params.items())]
        lines.append(" ".join(words))

    branches = []
    for key, model in models.items():
        instance = drawn[key][0]
        stem = wanted[key].name[1:] or wanted[key].name
        substrate = name(instance.nodes[2]) if len(instance.nodes) > 2 else ground
        for side, terminal in (("p", instance.nodes[0]), ("m", instance.nodes[1])):
            inner = f"{stem}_sub_{side}"
            if inner.lower() in taken:
                raise PexError(f"the node {inner} of spiral {wanted[key].name} is taken by a net")
            taken.add(inner.lower())
            branches += [f"Cox_{stem}_{side} {name(terminal)} {inner} {spice_text(model.cox / 2)}",
                         f"Rsub_{stem}_{side} {inner} {substrate} {spice_text(model.rsub)}",
                         f"Csub_{stem}_{side} {inner} {substrate} {spice_text(model.csub)}"]

    resistors, unknown = [], {}
    for element in found.resistors:
        a, b = name(element.a), name(element.b)
        if a == b:
            continue
        layers = {layer_of(element.a), layer_of(element.b)}
        tc1 = None
        if len(layers) == 1:
            layer = layers.pop()
            if layer in LAYER_TC1:
                tc1 = LAYER_TC1[layer]
            elif layer not in NO_TC1:
                unknown.setdefault(layer, []).append(element)
        resistors.append((a, b, element.value, tc1))
        kept.update((a, b))

    # a layer missing from both tables would lose its tc1 without a word
    if unknown:
        told = []
        for layer, found_on in unknown.items():
            first = found_on[0]
            where = f"on {layer}" if layer else "with no layer at either end"
            told.append(f"{len(found_on)} {where} (first {first.name}, line {first.line})")
        raise PexError(f"{source} has wiring resistors on layers with no known tc1: {'; '.join(told)}; "
                       f"add each layer to LAYER_TC1 or NO_TC1 in kiemat.pex")
    wires = [f"Rpex{number} {a} {b} {spice_text(value)}" + (f" tc1={tc1:g}" if tc1 else "")
             for number, (a, b, value, tc1) in enumerate(resistors, 1)]

    capacitors = [(name(element.a), name(element.b), element.value) for element in found.capacitors]
    capacitors = eliminate_floating([(*sorted(pair[:2]), pair[2]) for pair in capacitors], kept)
    wiring = [f"Cpex{number} {a} {b} {spice_text(value)}" for number, (a, b, value) in enumerate(capacitors, 1)]

    text = "\n".join([
        header or "* Generated by kiemat.pex from a kpex 2.5D RC extraction; do not edit.",
        f".subckt {schematic.name} {' '.join(schematic.ports)}",
        "* devices", *lines,
        "* spiral oxide and substrate branches", *branches,
        "* wiring resistance", *wires,
        "* wiring capacitance", *wiring,
        f".ends {schematic.name}", ""])
    return text, warnings, sum(value for *_, value in capacitors)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiemat.pex", description=__doc__.splitlines()[0])
    parser.add_argument("--kpex", required=True, help="the kpex executable")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True, help="SPICE netlist with the cell's .subckt")
    parser.add_argument("--sized", help="sized design; each drawn spiral must be one of its spirals")
    parser.add_argument("--cell", help="default: the schematic's only .subckt")
    parser.add_argument("--ground", default="VSS", help="the port that is the substrate (default VSS)")
    parser.add_argument("--run-dir", help="kpex's folder (default build/pex/CELL)")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    heard, notes = [], []

    def tell():
        for mode, line in heard:
            print(f"kiemat.pex: kpex warned in the {mode} pass: " + line.replace("\n", "\n    "), file=sys.stderr)
        for line in notes:
            print(f"kiemat.pex: note: {line}", file=sys.stderr)

    try:
        path = Path(args.schematic)
        if not path.is_file():
            raise PexError(f"no schematic at {path}")
        schematic = read_netlist(path.read_text(), path, args.cell)
        sized = sized_spirals(args.sized) if args.sized else None
        run_dir = Path(args.run_dir or Path("build") / "pex" / schematic.name)
        found, netlist, problems = extract(args.kpex, args.gds, schematic, run_dir, args.ground, heard, notes)
        labelled = layout_labels(args.gds, schematic.name) if problems else []
        probed = unpinned_ports(problems, found, schematic, labelled)
        header = (f"* Generated by kiemat.pex from the kpex 2.5D RC extraction of {args.gds} "
                  f"({netlist.name}); do not edit.")
        text, warnings, farads = postprocess(schematic, found, args.ground, source=str(netlist),
                                             sized=sized, header=header)
    except PexError as error:
        tell()
        print(f"kiemat.pex: {error}", file=sys.stderr)
        return 1

    tell()
    if probed:
        print(f"kiemat.pex: kpex's check found {len(probed)} ports with no pin in the schematic, which are "
              f"the nets the layout labels for the benches: {', '.join(probed)}", file=sys.stderr)
    for line in warnings:
        print(f"kiemat.pex: warning: {line}", file=sys.stderr)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"kiemat.pex: wrote {args.output} ({len(found.instances)} devices from kpex, "
          f"{len(found.resistors)} wiring resistors, {farads * 1e15:.4g} fF of wiring)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Mutual inductance between the placed inductor2 spirals, from their drawn turns."""

import itertools
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kiemat import pex
from kiemat.spiral import LEAD_UM, MU0, TURN_EXTRA_UM, Spiral, min_d

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "lna.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PATH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"

GAUSS_POINTS = 16
MOST_PIECES = 256
TOLERANCE = 1e-9
CHUNK = 2_000_000


class CouplingError(Exception):
    pass


# filament model

def octagon(diameter, centre=(0.0, 0.0)):
    """Counter-clockwise corners of a regular octagon with its flats on the axes, diameter across the flats."""
    half = diameter / 2
    side = half * math.tan(math.pi / 8)
    x, y = centre
    corners = [(half, -side), (half, side), (side, half), (-side, half),
               (-half, side), (-half, -side), (-side, -half), (side, -half)]
    return np.array([(x + u, y + v, 0.0) for u, v in corners])


def turn_loops(spiral):
    """Centre lines of the turns in the PCell's own coordinates (um), each run as current flows from LA to LB.

    Every turn is one closed octagon, and the current runs clockwise seen from above through every half turn
    (a walk along the drawn metal of one to five turns shows it). The centres step up 10 nm a turn because the
    PCell widens each turn by that much more than it lowers it."""
    w, s, d, turns = spiral.w, spiral.s, spiral.d, spiral.nr_r
    bottom = turns * w + (turns - 1) * s + LEAD_UM + d / 2
    pitch = s + w + TURN_EXTRA_UM
    return [octagon(d + 2 * k * pitch + w, (0.0, bottom + k * TURN_EXTRA_UM))[::-1] for k in range(turns)]


def _segments(loops):
    starts = np.concatenate([np.asarray(loop, dtype=float) for loop in loops])
    ends = np.concatenate([np.roll(np.asarray(loop, dtype=float), -1, axis=0) for loop in loops])
    return starts * 1e-6, ends * 1e-6


def _neumann(a_starts, a_ends, b_starts, b_ends, pieces, points):
    # Gauss-Legendre along each piece of a, and the closed form of the integral of 1/r along a whole segment
    # of b: ln((ra + rb + l)/(ra + rb - l)) with ra, rb the distances to its ends.
    nodes, weights = np.polynomial.legendre.leggauss(points)
    fractions = ((np.arange(pieces)[:, None] + (nodes[None, :] + 1) / 2) / pieces).ravel()
    weights = np.tile(weights / (2 * pieces), pieces)

    a_steps = a_ends - a_starts
    a_lengths = np.linalg.norm(a_steps, axis=1)
    b_steps = b_ends - b_starts
    b_lengths = np.linalg.norm(b_steps, axis=1)
    if np.any(a_lengths <= 0) or np.any(b_lengths <= 0):
        raise CouplingError("a loop has a segment of zero length")
    cosines = (a_steps / a_lengths[:, None]) @ (b_steps / b_lengths[:, None]).T

    # chunks of a's segments keep the arrays near CHUNK numbers
    total = scale = 0.0
    step = max(1, CHUNK // (len(fractions) * len(b_starts)))
    for first in range(0, len(a_starts), step):
        rows = slice(first, first + step)
        samples = a_starts[rows, None, :] + fractions[None, :, None] * a_steps[rows, None, :]
        to_start = np.linalg.norm(samples[:, :, None, :] - b_starts[None, None, :, :], axis=-1)
        to_end = np.linalg.norm(samples[:, :, None, :] - b_ends[None, None, :, :], axis=-1)
        excess = to_start + to_end - b_lengths[None, None, :]
        if np.any(excess <= 1e-12 * b_lengths.max()):
            raise CouplingError("two filaments touch, so their mutual inductance is not finite")
        inner = np.log1p(2 * b_lengths[None, None, :] / excess)
        outer = np.einsum("ipj,p->ij", inner, weights) * a_lengths[rows, None]
        total += float(np.sum(cosines[rows] * outer))
        scale += float(np.sum(np.abs(cosines[rows] * outer)))
    return MU0 / (4 * math.pi) * total, MU0 / (4 * math.pi) * scale


def mutual(loops_a, loops_b, points=GAUSS_POINTS):
    """Mutual inductance in H between two sets of closed filament loops given in um (x, y, z), each loop in the
    sense of its current. The pieces per segment are doubled until two results agree to within a part in 1e9
    of the sum of the magnitudes of the segment pairs, so a pair that cancels to nothing still settles."""
    a_starts, a_ends = _segments(loops_a)
    b_starts, b_ends = _segments(loops_b)
    pieces = 1
    last, _ = _neumann(a_starts, a_ends, b_starts, b_ends, pieces, points)
    while pieces < MOST_PIECES:
        pieces *= 2
        value, scale = _neumann(a_starts, a_ends, b_starts, b_ends, pieces, points)
        if abs(value - last) <= TOLERANCE * scale:
            return value
        last = value
    raise CouplingError(f"the Neumann integral did not settle with {MOST_PIECES} pieces a segment")


# placed spirals

@dataclass(frozen=True)
class Placed:
    name: str
    nets: tuple
    spiral: Spiral
    loops: tuple
    where: str
    source: str
    leads: tuple


@dataclass(frozen=True)
class Pair:
    first: Placed
    second: Placed
    mutual: float
    k: float


def transformed(loops, matrix):
    """The loops through an affine (a, b, c, d, dx, dy): x' = a x + b y + dx, y' = c x + d y + dy."""
    a, b, c, d, dx, dy = matrix
    moved = []
    for loop in loops:
        x, y, z = loop[:, 0], loop[:, 1], loop[:, 2]
        moved.append(np.column_stack([a * x + b * y + dx, c * x + d * y + dy, z]))
    return tuple(moved)


def drawn_spiral(params):
    """The spiral the PCell draws for these parameters (um). Like the PCell, a d below its least is raised."""
    try:
        w, s, d, turns = (float(params[key]) for key in ("w", "s", "d", "nr_r"))
        # The least d can fall on the 5 nm grid, between the 10 nm steps that Spiral accepts, so it is
        # rounded up. The 5 nm it adds is far below what the coupling can resolve.
        least = math.ceil(min_d(w, s, turns) / 0.01 - 1e-6) * 0.01
        return Spiral(w, s, max(d, least), turns)
    except (KeyError, TypeError, ValueError) as error:
        raise CouplingError(f"inductor2 parameters {params}: {error}") from None


def pairs(placed):
    """k and M of every pair, with the dot of each spiral at its first net."""
    found = []
    for first, second in itertools.combinations(placed, 2):
        value = mutual(first.loops, second.loops)
        k = value / math.sqrt(first.spiral.inductance() * second.spiral.inductance())
        found.append(Pair(first, second, value, k))
    return found


def coupling_from_gds(gds_path, cell="lna", netlist=SCHEMATIC):
    """Every pair of inductor2 instances in cell, named and oriented after the netlist's inductor2 instances."""
    return pairs(placed_spirals(gds_path, cell, netlist))


def placed_spirals(gds_path, cell="lna", netlist=SCHEMATIC):
    wanted = netlist_spirals(netlist) if netlist else None
    drawn = read_gds(gds_path, cell)
    if not drawn:
        raise CouplingError(f"{gds_path}: cell {cell} holds no inductor2")
    placed, taken = [], set()
    for number, instance in enumerate(drawn):
        spiral = drawn_spiral(instance["params"])
        if abs(instance["magnification"] - 1) > 1e-9:
            raise CouplingError(f"{instance['cell']} is placed with magnification {instance['magnification']:g}")
        loops = transformed(turn_loops(spiral), instance["matrix"])
        nets = (instance["nets"]["LA"], instance["nets"]["LB"])
        where = f"{instance['cell']} at {instance['matrix'][4]:g}, {instance['matrix'][5]:g}"
        if wanted is None:
            name = f"{nets[0] or '?'}-{nets[1] or '?'}" if any(nets) else f"inductor{number + 1}"
            placed.append(Placed(name, nets, spiral, loops, where, instance["source"], nets))
            continue
        name, nodes, reversed_ = match(spiral, nets, wanted, where)
        if name in taken:
            raise CouplingError(f"{where} matches {name} of the netlist, which another spiral matched already")
        taken.add(name)
        if reversed_:
            loops = tuple(loop[::-1] for loop in loops)
        placed.append(Placed(name, nodes, spiral, loops, where, instance["source"], nets))
    if wanted is not None and (missing := sorted(set(wanted) - taken)):
        raise CouplingError(f"{gds_path}: no inductor2 of the layout matches {', '.join(missing)} of the netlist")
    return placed


def netlist_spirals(path):
    """The inductor2 instances of a netlist: name -> (p, m, drawn spiral)."""
    try:
        circuit = pex.read_netlist(Path(path).read_text(), str(path), "lna")
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"cannot read {path}: {error}") from None
    except pex.PexError as error:
        raise CouplingError(str(error)) from None
    found = {}
    for instance in circuit.instances:
        if instance.model.lower() != "inductor2":
            continue
        try:
            geometry = pex.spiral_geometry(instance, str(path))
            spiral = Spiral.from_deck(geometry["w"], geometry["s"], geometry["d"], geometry["nr_r"])
        except (pex.PexError, ValueError) as error:
            raise CouplingError(f"{path}: {instance.name}: {error}") from None
        found[instance.name] = (pex.written_net(instance.nodes[0]), pex.written_net(instance.nodes[1]), spiral)
    if not found:
        raise CouplingError(f"{path} holds no inductor2")
    return found


def _same(one, other):
    return (one.nr_r == other.nr_r and abs(one.w - other.w) < 1e-3 and abs(one.s - other.s) < 1e-3
            and abs(one.d - other.d) < 0.011)


def match(spiral, nets, wanted, where):
    """Netlist name, (p, m) and whether LA is m. By the labelled nets, or by geometry where a lead carries no label.
    With no label at all, LA is taken as p."""
    # a net with several different labels comes back as their names joined by commas
    la, lb = ({part.strip().lower() for part in net.split(",")} if net else set() for net in nets)
    if la and lb:
        if la & lb:
            raise CouplingError(f"{where} has both leads on net {nets[0]}")
        for name, (p, m, model) in wanted.items():
            if not ((p.lower() in la and m.lower() in lb) or (m.lower() in la and p.lower() in lb)):
                continue
            if not _same(spiral, model):
                raise CouplingError(f"{where} ({spiral}) sits on the nets of {name}, drawn as {model} in the netlist")
            return name, (p, m), p.lower() not in la
        raise CouplingError(f"{where} sits between nets {nets[0]} and {nets[1]}, which no inductor2 of the netlist joins")
    alike = [name for name, (_, _, model) in wanted.items() if _same(spiral, model)]

    # one labelled lead still tells which way round the spiral sits
    if la or lb:
        known = la or lb
        sided = [name for name in alike if {wanted[name][0].lower(), wanted[name][1].lower()} & known]
        if len(sided) != 1:
            raise CouplingError(f"{where} ({spiral}) has one lead on net {nets[0] or nets[1]} and matches "
                                f"{len(sided)} inductor2 of the netlist there")
        p, m, _ = wanted[sided[0]]
        return sided[0], (p, m), (p.lower() in known) != bool(la)

    if len(alike) != 1:
        raise CouplingError(f"{where} ({spiral}) has unlabelled leads and matches {len(alike)} inductor2 "
                            f"of the netlist by geometry")
    p, m, _ = wanted[alike[0]]
    return alike[0], (p, m), False


def k_lines(found, instance="xdut"):
    """Top-level K lines between the series inductors of the spirals inside the block instance."""
    lines = []
    for pair in found:
        first, second = (f"l.{instance}.{placed.name}.l1".lower() for placed in (pair.first, pair.second))
        tag = re.sub(r"\W", "_", f"{pair.first.name}_{pair.second.name}").lower()
        lines.append(f"kcouple_{tag} {first} {second} {pair.k:.6e}")
    return lines


# layout reading, run inside klayout so that the kit's PCells resolve

NET_BUILDER = r'''
import json
import re

import klayout.db as db

METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
LABEL = 25
PIN = 2
IND, IND_TEXT, PCELL_TEXT = (27, 0), (27, 25), (63, 0)
TURNS_LABEL = re.compile(r"width=([\d.]+)\s+space=([\d.]+)\s+diameter=([\d.]+)\s+turns=(\d+)")


def texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [(shape.text_string, shape.dtext.trans.disp.to_p()) for shape in cell.shapes(index).each() if shape.is_text()]


def parameters(layout, cell):
    if cell.is_pcell_variant():
        if cell.pcell_declaration().name() != "inductor2":
            return None
        values = cell.pcell_parameters_by_name()

        def number(text):
            text = str(text).strip()
            return float(text[:-1]) if text.endswith("u") else float(text) * (1e6 if float(text) < 1e-3 else 1)

        return {"w": number(values["w"]), "s": number(values["s"]), "d": number(values["d"]),
                "nr_r": int(values["nr_r"])}, "pcell"
    names = [text for text, _ in texts(layout, cell, PCELL_TEXT)]
    if "inductor2" not in names:
        return None
    for text in names:
        found = TURNS_LABEL.search(text)
        if found:
            return {"w": float(found[1]), "s": float(found[2]), "d": float(found[3]), "nr_r": int(found[4])}, "label"
    raise RuntimeError(f"cell {cell.name} is an inductor2 without its parameter label")


def nets(layout, top):
    """Nets of the top cell over every metal, with the top cell's labels; no spiral joins its own two nets."""
    # metal outside the IND markers, so that no spiral joins its own two nets
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    markers = l2n.make_polygon_layer(layout.layer(*IND), "ind")
    metals, cuts = [], []
    for number, layer in enumerate(METALS):
        region = l2n.make_polygon_layer(layout.layer(*layer), f"metal{number}") - markers
        l2n.register(region, f"metal{number}_out")
        metals.append(region)
    for number, layer in enumerate(CUTS):
        region = l2n.make_polygon_layer(layout.layer(*layer), f"cut{number}") - markers
        l2n.register(region, f"cut{number}_out")
        cuts.append(region)

    # labels of the named cell only, so that texts inside device PCells name no net
    for number, (layer, datatype) in enumerate(METALS):
        own = layout.layer()
        for purpose in (LABEL, PIN):
            index = layout.find_layer(layer, purpose)
            if index is not None:
                for shape in top.shapes(index).each():
                    if shape.is_text():
                        top.shapes(own).insert(shape.text)
        l2n.connect(metals[number], l2n.make_text_layer(own, f"text{number}"))
    for number, region in enumerate(metals):
        l2n.connect(region)
        if number < len(cuts):
            l2n.connect(region, cuts[number])
            l2n.connect(cuts[number], metals[number + 1])
    l2n.extract_netlist()
    return l2n, metals, cuts


def top_cell():
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise RuntimeError(f"{gds} has no cell {cell}")
    return layout, top


def spiral_leads(l2n, metals, layout, child, where, params):
    """Each lead of a placed spiral as [x, y, metal index, net or None], probed just inside its lead pad."""
    ends = dict(texts(layout, child, IND_TEXT))
    lead = 6 if params["nr_r"] == 1 else 5
    found = {}
    for end in ("LA", "LB"):
        if end not in ends:
            raise RuntimeError(f"{child.name} has no {end} text")
        point = where * db.DPoint(ends[end].x, ends[end].y - 0.5)
        net = l2n.probe_net(metals[lead], point)
        found[end] = [point.x, point.y, lead, net.name if net is not None and net.name else None]
    return found


def write_or_fail(main, what):
    """Run main, which writes the JSON; any error goes to stderr with a non-zero exit."""
    try:
        main()
    except Exception as error:
        import sys
        print(f"{what}: {error}", file=sys.stderr)
        sys.exit(1)
'''

READER = NET_BUILDER + r'''

def main():
    layout, top = top_cell()
    l2n, metals, cuts = nets(layout, top)

    found = []
    instances = db.RecursiveInstanceIterator(layout, top)
    while not instances.at_end():
        child = layout.cell(instances.current_inst_element().inst().cell_index)
        described = parameters(layout, child)
        if described is not None:
            params, source = described
            where = instances.dtrans() * instances.inst_dtrans()
            origin = where * db.DPoint(0, 0)
            unit_x, unit_y = where * db.DPoint(1, 0) - origin, where * db.DPoint(0, 1) - origin
            leads = {end: lead[3] for end, lead in spiral_leads(l2n, metals, layout, child, where, params).items()}
            found.append({"cell": child.name, "params": params, "source": source, "magnification": where.mag,
                          "matrix": [unit_x.x, unit_y.x, unit_x.y, unit_y.y, origin.x, origin.y], "nets": leads})
        instances.next()
    with open(out, "w") as handle:
        json.dump(found, handle)


write_or_fail(main, "coupling reader")
'''


def read_gds(gds_path, cell="lna"):
    """Every inductor2 in cell with its parameters, transform and the labelled nets at LA and LB."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise CouplingError(f"{gds_path} does not exist")
    env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH))
    try:
        return pex.klayout_json(READER, {"gds": gds_path.resolve(), "cell": cell},
                                os.environ.get("KLAYOUT", "klayout"), env)
    except pex.PexError as error:
        raise CouplingError(f"reading {gds_path} {error}") from None

"""RF ground returns from a device terminal to the VSS pin: resistance in the extracted netlist, and partial
inductance along the path drawn in the layout."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy
from scipy.sparse import csr_matrix
from scipy.sparse.csgraph import dijkstra

from kiemat import coupling, partial, pex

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


def wiring(circuit, source, temp=27.0):
    """The wiring resistors (a, b, ohm) of the netlist that kiemat.pex writes, each at temp in C by its tc1."""
    resistors = [(element.a, element.b, element.value * (1 + element.tc1 * (temp - 27.0)))
                 for element in circuit.resistors if element.name.lower().startswith("rpex")]
    if not resistors:
        raise ReturnError(f"{source} holds no wiring resistance")
    return resistors


def returns(text, source, cell="lna", ground="VSS", wanted=RETURNS):
    """(name, device, node, end node, ohm) for each path, from the netlist that kiemat.pex writes."""
    try:
        circuit = pex.read_netlist(text, source, cell)
    except pex.PexError as error:
        raise ReturnError(str(error)) from None
    if ground not in circuit.ports:
        raise ReturnError(f"{source}: {ground} is no port of {cell}")
    resistors = wiring(circuit, source)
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


# partial inductance along the drawn path

# Metal1 to TopMetal2: (name, bottom, thickness) in um from the layer stack that kpex carries for the kit, and
# the sheet resistance in ohm/sq, SG13G2 Process Specification, 2.13, which steers the path search
STACK = [("Metal1", 1.04, 0.42, 0.110), ("Metal2", 2.00, 0.49, 0.088), ("Metal3", 3.03, 0.49, 0.088),
         ("Metal4", 4.06, 0.49, 0.088), ("Metal5", 5.09, 0.49, 0.088), ("TopMetal1", 6.43, 2.00, 0.018),
         ("TopMetal2", 11.23, 3.00, 0.011)]
PIXEL_UM = 0.5
TURN_SQUARES = 10  # a bend costs as much as ten squares of its metal, so the path keeps to straight runs
VIA_OHM = 0.05  # a change of metal where the drawn net has a cut, as cheap as a short run
NEAREST_UM = 2.0  # how far a terminal may sit from the net's metal on its layer


class Raster:
    """The ground net on a grid of PIXEL_UM squares, one boolean plane per metal of STACK."""

    def __init__(self, metals, cuts, pixel=PIXEL_UM):
        if len(metals) != len(STACK) or len(cuts) != len(STACK) - 1:
            raise ReturnError(f"the layout gives {len(metals)} metals and {len(cuts)} cut layers, "
                              f"not {len(STACK)} and {len(STACK) - 1}")
        every = [box for boxes in metals for box in boxes]
        if not every:
            raise ReturnError("the ground net has no metal")
        self.pixel = pixel
        self.left = min(box[0] for box in every) - pixel
        self.bottom = min(box[1] for box in every) - pixel
        self.columns = int(math.ceil((max(box[2] for box in every) - self.left) / pixel)) + 2
        self.rows = int(math.ceil((max(box[3] for box in every) - self.bottom) / pixel)) + 2
        self.planes = numpy.zeros((len(STACK), self.columns, self.rows), dtype=bool)
        for layer, boxes in enumerate(metals):
            for box in boxes:
                # pixels whose centre lies inside the box
                i0, i1 = self._span(box[0], box[2], self.left)
                j0, j1 = self._span(box[1], box[3], self.bottom)
                self.planes[layer, i0:i1, j0:j1] = True
        self.vias = numpy.zeros((len(STACK) - 1, self.columns, self.rows), dtype=bool)
        for layer, boxes in enumerate(cuts):
            for box in boxes:
                # pixels that the cut touches
                i0 = int(math.floor((box[0] - self.left) / pixel))
                i1 = int(math.ceil((box[2] - self.left) / pixel))
                j0 = int(math.floor((box[1] - self.bottom) / pixel))
                j1 = int(math.ceil((box[3] - self.bottom) / pixel))
                self.vias[layer, i0:i1, j0:j1] = True
        self.vias &= self.planes[:-1] & self.planes[1:]

    def _span(self, low, high, origin):
        return (int(math.ceil((low - origin) / self.pixel - 0.5)),
                int(math.floor((high - origin) / self.pixel - 0.5)) + 1)

    def centre(self, i, j):
        return self.left + (i + 0.5) * self.pixel, self.bottom + (j + 0.5) * self.pixel

    def nearest(self, x, y, layer, what):
        """The pixel of the net on layer nearest the point, no farther than NEAREST_UM from its edge."""
        i = int(math.floor((x - self.left) / self.pixel))
        j = int(math.floor((y - self.bottom) / self.pixel))
        reach = int(math.ceil(NEAREST_UM / self.pixel)) + 1
        best = None
        for a in range(max(i - reach, 0), min(i + reach + 1, self.columns)):
            for b in range(max(j - reach, 0), min(j + reach + 1, self.rows)):
                if not self.planes[layer, a, b]:
                    continue
                left, bottom = self.left + a * self.pixel, self.bottom + b * self.pixel
                distance = math.hypot(max(left - x, 0, x - left - self.pixel),
                                      max(bottom - y, 0, y - bottom - self.pixel))
                if best is None or distance < best[0]:
                    best = (distance, a, b)
        if best is None or best[0] > NEAREST_UM:
            raise ReturnError(f"{what} at {x:g}, {y:g} is not on the ground net's {STACK[layer][0]}")
        return layer, best[1], best[2]

    def extent(self, layer, i, j, axis):
        """Width in um of the metal across a run along axis through pixel (i, j)."""
        line = self.planes[layer, i, :] if axis == "x" else self.planes[layer, :, j]
        at = j if axis == "x" else i
        low = at
        while low > 0 and line[low - 1]:
            low -= 1
        high = at
        while high < len(line) - 1 and line[high + 1]:
            high += 1
        return (high - low + 1) * self.pixel


def shortest_tree(raster, source):
    """Predecessors of the least-cost paths from source over the net's metal; each pixel has two states,
    the axis of the last step, so that a bend costs TURN_SQUARES."""
    layers, columns, rows = raster.planes.shape
    count = layers * columns * rows

    def node(layer, i, j, axis):
        return ((layer * columns + i) * rows + j) * 2 + axis

    heads, tails, costs = [], [], []
    for layer in range(layers):
        sheet = STACK[layer][3]
        plane = raster.planes[layer]
        for axis, (di, dj) in enumerate(((1, 0), (0, 1))):
            both = plane[:columns - di, :rows - dj] & plane[di:, dj:]
            i, j = numpy.nonzero(both)
            for a, b in (((i, j), (i + di, j + dj)), ((i + di, j + dj), (i, j))):
                for state in (0, 1):
                    heads.append(node(layer, a[0], a[1], state))
                    tails.append(node(layer, b[0], b[1], axis))
                    costs.append(numpy.full(len(i), sheet * (1 + TURN_SQUARES * (state != axis))))
    for layer in range(layers - 1):
        i, j = numpy.nonzero(raster.vias[layer])
        for state in (0, 1):
            for one, other in ((layer, layer + 1), (layer + 1, layer)):
                heads.append(node(one, i, j, state))
                tails.append(node(other, i, j, state))
                costs.append(numpy.full(len(i), VIA_OHM))
    graph = csr_matrix((numpy.concatenate(costs), (numpy.concatenate(heads), numpy.concatenate(tails))),
                       shape=(count * 2, count * 2))
    starts = [node(*source, axis) for axis in (0, 1)]
    distances, predecessors, _ = dijkstra(graph, indices=starts, min_only=True, return_predecessors=True)

    def unpack(index):
        index //= 2
        j = index % rows
        index //= rows
        return index // columns, index % columns, j

    def path(target, what):
        ends = [node(*target, axis) for axis in (0, 1)]
        end = min(ends, key=lambda index: distances[index])
        if not numpy.isfinite(distances[end]):
            raise ReturnError(f"{what} is not joined to the ground pin by the drawn metal")
        pixels = [unpack(end)]
        while end not in starts:
            end = predecessors[end]
            if end < 0:
                raise ReturnError(f"the path from {what} breaks off")
            pixel = unpack(end)
            if pixel != pixels[-1]:
                pixels.append(pixel)
        return pixels

    return path


def path_segments(raster, paths):
    """Segments of each pixel path (terminal to pin). Runs break at bends, at changes of metal and where
    another path joins, so that the part two paths share is the same segment objects in both."""
    uses = {}
    for pixels in paths:
        for pixel in pixels:
            uses[pixel] = uses.get(pixel, 0) + 1
    made = {}
    found = []
    for pixels in paths:
        moves = []
        for one, other in zip(pixels, pixels[1:]):
            if one[0] != other[0]:
                moves.append(None)
                continue
            axis = "x" if other[1] != one[1] else "y"
            step = (other[1] - one[1]) if axis == "x" else (other[2] - one[2])
            moves.append((one, other, (one[0], axis, step, min(uses[one], uses[other]))))
        segments, run = [], []
        for move in moves + [None]:
            if run and (move is None or move[2] != run[-1][2]):
                segments.append(_segment(raster, run, made))
                run = []
            if move is not None:
                run.append(move)
        found.append(segments)
    return found


def _segment(raster, run, made):
    layer, axis, _, _ = run[0][2]
    first, last = run[0][0], run[-1][1]
    x0, y0 = raster.centre(first[1], first[2])
    x1, y1 = raster.centre(last[1], last[2])
    key = (layer, axis, round(x0, 6), round(y0, 6), round(x1, 6), round(y1, 6))
    if key not in made:
        pixels = [move[0] for move in run] + [last]
        width = float(numpy.median([raster.extent(layer, i, j, axis) for _, i, j in pixels]))
        name, bottom, thickness, _ = STACK[layer]
        across, start, end = (y0, x0, x1) if axis == "x" else (x0, y0, y1)
        made[key] = partial.Segment(axis, float(across), float(start), float(end), bottom + thickness / 2, width,
                                    thickness, name)
    return made[key]


# layout reading, run inside klayout so that the kit's PCells resolve

READER = coupling.NET_BUILDER + r"""

CMIM_PLATE = (67, 0)


def boxes(region):
    found = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            found.append([box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu])
    return found


def main():
    global layout
    layout, top = top_cell()
    l2n, metals, cuts = nets(layout, top)
    circuit = l2n.netlist().circuit_by_name(top.name)
    net = circuit.net_by_name(ground) if circuit is not None else None
    if net is None:
        raise RuntimeError(f"no net {ground} in {top.name}")
    found = {"metals": [boxes(l2n.shapes_of_net(net, region, True)) for region in metals],
             "cuts": [boxes(l2n.shapes_of_net(net, region, True)) for region in cuts],
             "pins": [], "capacitors": [], "spirals": []}
    for number, (layer, _) in enumerate(METALS):
        index = layout.find_layer(layer, PIN)
        if index is not None:
            for shape in top.shapes(index).each():
                if shape.is_text() and shape.text_string == ground:
                    point = shape.dtext.trans.disp
                    found["pins"].append([point.x, point.y, number])

    def probe(region, point):
        named = l2n.probe_net(region, point)
        return named.name if named is not None and named.name else None

    instances = db.RecursiveInstanceIterator(layout, top)
    while not instances.at_end():
        child = layout.cell(instances.current_inst_element().inst().cell_index)
        where = instances.dtrans() * instances.inst_dtrans()
        if child.is_pcell_variant() and child.pcell_declaration().name() == "cmim":
            values = child.pcell_parameters_by_name()
            plate = where * child.dbbox_per_layer(layout.find_layer(*CMIM_PLATE))
            found["capacitors"].append({"w": str(values["w"]), "l": str(values["l"]),
                                        "plate": [plate.left, plate.bottom, plate.right, plate.top],
                                        "net": probe(metals[4], plate.center())})
        described = parameters(layout, child)
        if described is not None:
            points = spiral_leads(l2n, metals, layout, child, where, described[0])
            found["spirals"].append({"params": described[0], "ends": points})
        instances.next()
    with open(out, "w") as handle:
        json.dump(found, handle)


write_or_fail(main, "return reader")
"""


def read_ground(gds, cell="lna", ground="VSS"):
    """The ground net's metal and cuts, its pin, and the capacitors and spirals with their terminal nets."""
    if not Path(gds).is_file():
        raise ReturnError(f"{gds} does not exist")
    env = dict(os.environ, KLAYOUT_PATH=str(coupling.KLAYOUT_PATH))
    try:
        return pex.klayout_json(READER, {"gds": Path(gds).resolve(), "cell": cell, "ground": ground},
                                os.environ.get("KLAYOUT", "klayout"), env)
    except pex.PexError as error:
        raise ReturnError(f"reading {gds} {error}") from None


def _microns(text):
    text = str(text).strip()
    value = float(text[:-1]) if text.endswith("u") else float(text) * 1e6
    return round(value, 4)


def terminals(layout, circuit, source, ground="VSS", wanted=RETURNS):
    """For each return to the ground pin: (name, device, node, (x, y, layer)), the device found in the layout
    by its drawn size and its terminal on the ground net."""
    devices = {instance.name.lower(): instance for instance in circuit.instances}
    found = []
    for name, device, index, to in wanted:
        if to is not None:
            continue
        instance = devices.get(device.lower())
        if instance is None:
            raise ReturnError(f"{source} has no {device}")
        node = instance.nodes[index]
        if pex.written_net(node) != ground:
            raise ReturnError(f"{device} terminal {index + 1} is on {node}, not on {ground}")
        model = instance.model.lower()
        if model == "cap_cmim":
            try:
                size = (_microns(pex.find_param(instance, "w")), _microns(pex.find_param(instance, "l")))
            except (TypeError, ValueError, pex.PexError) as error:
                raise ReturnError(f"{source}: {device}: {error}") from None
            places = [cap for cap in layout["capacitors"]
                      if (_microns(cap["w"]), _microns(cap["l"])) == size and cap["net"] == ground]
            points = [((cap["plate"][0] + cap["plate"][2]) / 2, (cap["plate"][1] + cap["plate"][3]) / 2, 4)
                      for cap in places]
        elif model == "inductor2":
            try:
                geometry = pex.spiral_geometry(instance, source)
                model_spiral = coupling.Spiral.from_deck(geometry["w"], geometry["s"], geometry["d"], geometry["nr_r"])
            except (pex.PexError, ValueError) as error:
                raise ReturnError(f"{source}: {device}: {error}") from None
            points = [tuple(end[:3]) for spiral in layout["spirals"]
                      if coupling._same(coupling.drawn_spiral(spiral["params"]), model_spiral)
                      for end in spiral["ends"].values() if end[3] == ground]
        else:
            raise ReturnError(f"{device} is a {instance.model}; a return starts at a cap_cmim or an inductor2")
        if len(points) != 1:
            raise ReturnError(f"{device} matches {len(points)} terminals on {ground} in the layout, not one")
        found.append((name, device, node, points[0]))
    return found


def return_inductance(layout, circuit, source, ground="VSS", wanted=RETURNS):
    """(names, devices, nodes, L matrix in H, segments) of the returns to the ground pin."""
    raster = Raster(layout["metals"], layout["cuts"])
    if len(layout["pins"]) != 1:
        raise ReturnError(f"the layout has {len(layout['pins'])} {ground} pins, not one")
    x, y, layer = layout["pins"][0]
    pin = raster.nearest(x, y, layer, f"the {ground} pin")
    found = terminals(layout, circuit, source, ground, wanted)
    if not found:
        raise ReturnError("no return to the ground pin is asked for")
    path = shortest_tree(raster, pin)
    pixels = [path(raster.nearest(px, py, player, device), device) for _, device, _, (px, py, player) in found]
    segments = path_segments(raster, pixels)
    try:
        matrix = partial.inductance_matrix(segments)
    except partial.PartialError as error:
        raise ReturnError(str(error)) from None
    return ([entry[0] for entry in found], [entry[1] for entry in found], [entry[2] for entry in found],
            matrix, segments)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiemat.returns", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="the netlist that kiemat.pex writes")
    parser.add_argument("--cell", default="lna")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--gds", help="the layout: also the partial inductance along each drawn return")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        found = returns(text, args.netlist, args.cell, args.ground)
        if args.gds:
            circuit = pex.read_netlist(text, args.netlist, args.cell)
            drawn = return_inductance(read_ground(args.gds, args.cell, args.ground), circuit, args.netlist,
                                      args.ground)
    except (OSError, UnicodeDecodeError, ReturnError, pex.PexError) as error:
        print(f"kiemat.returns: {error}", file=sys.stderr)
        return 1

    print("| path | from | to | R (ohm) |")
    print("|---|---|---|---|")
    for name, device, node, end, ohm in found:
        print(f"| {name} | {device} at {node} | {f'{args.ground} pin' if end == args.ground else end} | {ohm:.3f} |")
    worst = max(found, key=lambda entry: entry[4])
    print(f"return_max_ohm = {worst[4]:.4g} ({worst[0]})")
    if not args.gds:
        return 0

    names, devices, _, matrix, segments = drawn
    print()
    print("| path | drawn length (um) | segments | L (pH) | " + " | ".join(f"k to {name}" for name in names) + " |")
    print("|---|---|---|---|" + "---|" * len(names))
    for number, name in enumerate(names):
        length = sum(segment.length for segment in segments[number])
        couplings = [matrix[number][other] / math.sqrt(matrix[number][number] * matrix[other][other])
                     for other in range(len(names))]
        print(f"| {name} | {length:.1f} | {len(segments[number])} | {matrix[number][number] * 1e12:.1f} | "
              + " | ".join(f"{k:.3f}" for k in couplings) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# SG13G2 layers, the block being drawn, and the SG13_dev devices with the metal that reaches them.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from kiemat.spiral import min_d  # noqa: E402

GRID = 0.005
PAD = 2.4  # square landing that takes a via stack up to TopMetal2

# layer and datatype by name
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "MIM": (36, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "IND": (27, 0), "IND.pin": (27, 2),
}
TEXT, PIN = 25, 2
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut from each metal to the next, with its size, its space and the enclosures below and above
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.06, 0.06),
    "Metal2": ("Via2", 0.19, 0.29, 0.06, 0.06),
    "Metal3": ("Via3", 0.19, 0.29, 0.06, 0.06),
    "Metal4": ("Via4", 0.19, 0.29, 0.06, 0.06),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}
MIN_SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
             "TopMetal1": 1.64, "TopMetal2": 2.0}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
             "TopMetal1": 1.64, "TopMetal2": 2.0}
SLIT_WIDTH = 30.0  # TopMetal2 wider than this needs slits


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def rect(left, bottom, right, top):
    return db.DBox(snap(left), snap(bottom), snap(right), snap(top))


def widened(box, width, height):
    """box grown about its centre to at least width by height."""
    centre = box.center()
    half_width, half_height = max(box.width(), width) / 2, max(box.height(), height) / 2
    return rect(centre.x - half_width, centre.y - half_height, centre.x + half_width, centre.y + half_height)


class Block:
    """The top cell, and for every metal the shapes of each net, so that routes can keep clear of other nets.

    Shapes of one net that touch on a metal, or that one stack joins, form a component of the net."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev", "sg13g2") or db.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise LayoutError("the SG13_dev library is not loaded: set KLAYOUT_PATH to the kit's klayout folder")
        self.variants = {}
        self.owned = {metal: [] for metal in METALS}  # metal -> [net or None, box, component]
        self.buckets = {metal: {} for metal in METALS}
        self.parent = {}
        self.markers = []  # IND marker regions in database units
        self.placed_cuts = {}  # cut layer -> {bucket: [box]}
        self.wiring = {}  # (metal, net) -> region, written closed
        self.parts = {}

    # components
    def find(self, component):
        root = component
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[component] != root:
            self.parent[component], component = root, self.parent[component]
        return root

    def join(self, first, second):
        self.parent[self.find(second)] = self.find(first)

    def component(self):
        number = len(self.parent)
        self.parent[number] = number
        return number

    def components(self, net):
        """{component: [(metal, box)]} of net."""
        found = {}
        for layer, entries in self.owned.items():
            for owner, box, component in entries:
                if owner == net:
                    found.setdefault(self.find(component), []).append((layer, box))
        return found

    def component_of(self, net, layer, box):
        for owner, other, component in self.nearby(layer, box):
            if owner == net and other.overlaps(box):
                return self.find(component)
        raise LayoutError(f"{net}: no metal of the net at {box} on {layer}")

    # shapes of each net
    @staticmethod
    def cells_of(box):
        return [(i, j) for i in range(int(box.left // 25), int(box.right // 25) + 1)
                for j in range(int(box.bottom // 25), int(box.top // 25) + 1)]

    def nearby(self, layer, box):
        found = {}
        for key in self.cells_of(box):
            for entry in self.buckets[layer].get(key, []):
                found[id(entry)] = entry
        return found.values()

    def own(self, layer, net, box, component=None):
        """Record metal of net, or a keepout where net is None, and return the component it joins."""
        if layer not in self.owned:
            return component
        if net is not None:
            component = self.component() if component is None else component
            touching = box.enlarged(0.001, 0.001)
            for other, other_box, other_component in self.nearby(layer, box):
                if other == net and touching.overlaps(other_box):
                    self.join(component, other_component)
        entry = [net, box, component]
        self.owned[layer].append(entry)
        for key in self.cells_of(box):
            self.buckets[layer].setdefault(key, []).append(entry)
        return component

    def keepout(self, box, layers=METALS):
        for layer in layers:
            self.own(layer, None, box)

    def clear(self, layer, box, net, spacing):
        """Whether box on layer keeps spacing from every shape that is not of net."""
        grown = box.enlarged(spacing - 1e-4, spacing - 1e-4)
        return not any(owner != net and grown.overlaps(other) for owner, other, _ in self.nearby(layer, grown))

    # drawing
    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_declaration(name)
            if declaration is None:
                raise LayoutError(f"SG13_dev has no PCell {name}")
            if unknown := set(params) - {parameter.name for parameter in declaration.get_parameters()}:
                raise LayoutError(f"{name} has no parameters {sorted(unknown)}")
            cell = self.layout.cell(self.layout.add_pcell_variant(self.library, declaration.id(), params))
            if cell is None or cell.dbbox().empty():
                raise LayoutError(f"{name} {params} drew nothing")
            self.variants[key] = cell
        return self.variants[key]

    def box(self, layer, box, purpose=None, net=None, component=None):
        if box.width() <= 0 or box.height() <= 0:
            raise LayoutError(f"empty {layer} box {box}")
        box = rect(box.left, box.bottom, box.right, box.top)
        if purpose is None and net is not None and layer in METALS:
            self.wiring.setdefault((layer, net), db.Region()).insert(box.to_itype(self.layout.dbu))
            return self.own(layer, net, box, component)
        self.top.shapes(self.layer(layer, purpose)).insert(box)
        return component

    def cuts(self, lower, box):
        """An array of cuts inside box between lower and the metal above it."""
        cut, size, space, below, above = CUTS[lower]
        margin = max(below, above)
        counts = []
        for low, high in ((box.left, box.right), (box.bottom, box.top)):
            count = int((high - low - 2 * margin + space) // (size + space) + 1e-9)
            if count < 1:
                raise LayoutError(f"no room for {cut} in {box}")
            counts.append((count, low + (high - low - count * size - (count - 1) * space) / 2))
        (columns, x0), (rows, y0) = counts
        buckets = self.placed_cuts.setdefault(cut, {})
        for i in range(columns):
            for j in range(rows):
                x, y = snap(x0 + i * (size + space)), snap(y0 + j * (size + space))
                new = rect(x, y, x + size, y + size)
                # Where two stacks overlap their cut grids would clash, so a cut too near one already drawn is left out.
                key = (int(x // (size + space)), int(y // (size + space)))
                near = [other for a in (-1, 0, 1) for b in (-1, 0, 1)
                        for other in buckets.get((key[0] + a, key[1] + b), [])]
                if any(new.enlarged(space - 1e-4, space - 1e-4).overlaps(other) for other in near):
                    continue
                buckets.setdefault(key, []).append(new)
                self.box(cut, new)

    def stack(self, box, lower, upper, net=None, component=None):
        """Metal on every layer from lower to upper over box, joined by via arrays."""
        first, last = sorted((METALS.index(lower), METALS.index(upper)))
        for index in range(first, last + 1):
            metal = METALS[index]
            if min(box.width(), box.height()) < MIN_WIDTH[metal] - 1e-6:
                raise LayoutError(f"{box} is too narrow for {metal}")
            component = self.box(metal, box, net=net, component=component)
            if index < last:
                self.cuts(metal, box)
        return component

    def label(self, layer, text, box, port=False):
        """A net label on metal; a port also gets a pin shape and a pin text."""
        centre = box.center()
        self.top.shapes(self.layer(layer, TEXT)).insert(db.DText(text, snap(centre.x), snap(centre.y)))
        if port:
            self.box(layer, box, PIN)
            self.top.shapes(self.layer(layer, PIN)).insert(db.DText(text, snap(centre.x), snap(centre.y)))

    def write(self, path):
        # Each net's metal is closed by half the least space. This fills the slots that separately routed pieces
        # of one net can leave between them, which the deck would flag as notches.
        for (layer, net), region in self.wiring.items():
            half = int(round(MIN_SPACE[layer] / 2 / self.layout.dbu))
            self.top.shapes(self.layer(layer)).insert(region.merged().sized(half).sized(-half))
        self.layout.write(path)


def local_boxes(block, cell, layer, purpose=None):
    number, datatype = LAYERS[layer]
    index = block.layout.find_layer(number, datatype if purpose is None else purpose)
    found = []
    if index is not None:
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if not shapes.shape().is_text():
                found.append(shapes.dtrans() * shapes.shape().dbbox())
            shapes.next()
    return found


def largest(block, cell, layer):
    boxes = local_boxes(block, cell, layer)
    if not boxes:
        raise LayoutError(f"{cell.name} has no {layer}")
    return max(boxes, key=lambda box: box.area())


class Device:
    """A placed PCell and the metal we add to reach it. pads maps a terminal to (metal, box, net).

    Built dry it draws nothing and only measures its footprint, the cell with that metal."""

    def __init__(self, block, cell, left, bottom, rotation, mirror, nets, dry=False, frame=None):
        self.block, self.cell, self.nets, self.dry = block, cell, nets, dry
        turned = db.DCplxTrans(1, rotation, mirror, 0, 0) * (frame or cell.dbbox())
        self.trans = db.DCplxTrans(1, rotation, mirror, snap(left - turned.left), snap(bottom - turned.bottom))
        if not dry:
            block.top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.footprint = self.trans * cell.dbbox()
        self.pads = {}
        self.parts = {}  # terminal -> component

    @property
    def box(self):
        return self.trans * self.cell.dbbox()

    def at(self, box):
        return self.trans * box

    def metal(self, name, layer, local_box, pad=False):
        box = self.at(local_box)
        self.footprint = self.footprint + box
        if not self.dry:
            self.parts[name] = self.block.box(layer, box, net=self.nets[name], component=self.parts.get(name))
        if pad:
            self.pads[name] = (layer, box, self.nets[name])
        return box

    def shape(self, layer, local_box):
        box = self.at(local_box)
        self.footprint = self.footprint + box
        if not self.dry:
            self.block.box(layer, box)

    def keepout(self, local_box, layers):
        if not self.dry:
            self.block.keepout(self.at(local_box), layers)

    def keep_metal(self, layers, spare=()):
        """Keep routes off the cell's own metal on layers, but for the boxes in spare."""
        for layer in layers:
            for box in local_boxes(self.block, self.cell, layer):
                if box not in spare:
                    self.keepout(box, [layer])

    def own(self, name, layer, local_box, pad=True):
        """Take a shape of the cell itself as metal of a terminal."""
        box = self.at(local_box)
        if not self.dry:
            self.parts[name] = self.block.own(layer, self.nets[name], box, self.parts.get(name))
            if layer != "TopMetal1":
                # The cell's metal is closed with ours, so that no slot is left between the two. A MIM top plate
                # is left alone.
                region = self.block.wiring.setdefault((layer, self.nets[name]), db.Region())
                region.insert(box.to_itype(self.block.layout.dbu))
        if pad:
            self.pads[name] = (layer, box, self.nets[name])
        return box

    def pad(self, name):
        return self.pads[name]

    def end(self, name):
        layer, box, _ = self.pads[name]
        return layer, box


def hbt(block, nx, nets, left, bottom, rotation=0, mirror=False, dry=False):
    """npn13G2 with its collector led out past the top of the cell and its base past the bottom.

    The emitter pad is the cell's own Metal2 strip."""
    cell = block.pcell("npn13G2", Nx=int(nx))
    device = Device(block, cell, left, bottom, rotation, mirror, nets, dry)
    texts = {}
    shapes = cell.begin_shapes_rec(block.layout.layer(63, 0))
    while not shapes.at_end():
        if shapes.shape().is_text():
            texts[shapes.shape().text_string] = shapes.dtrans() * shapes.shape().dtext.trans.disp.to_p()
        shapes.next()
    frame = cell.dbbox()

    def strip(layer, name):
        found = [box for box in local_boxes(block, cell, layer, PIN) if name in texts and box.contains(texts[name])]
        if len(found) != 1:
            raise LayoutError(f"npn13G2 Nx={nx}: {len(found)} {layer} pins hold the {name} text")
        return found[0]

    collector, base, emitter = strip("Metal1", "C"), strip("Metal1", "B"), strip("Metal2", "E")
    device.keep_metal(["Metal1", "Metal2"], spare=[emitter])
    above, below = frame.top + 0.6, frame.bottom - 0.6
    device.metal("C", "Metal1", rect(collector.left, collector.bottom, collector.right, above))
    device.metal("C", "Metal1", widened(rect(collector.left, above, collector.right, above + PAD), PAD, PAD), pad=True)
    device.metal("B", "Metal1", rect(base.left, below, base.right, base.top))
    device.metal("B", "Metal1", widened(rect(base.left, below - PAD, base.right, below), PAD, PAD), pad=True)
    device.own("E", "Metal2", emitter)
    return device


def nmos(block, w, l, ng, nets, left, bottom, rotation=0, mirror=False, dry=False):
    """sg13_lv_nmos with its sources joined below the channel, its drains above, and a gate contact on the left."""
    cell = block.pcell("nmos", w=f"{w:g}u", l=f"{l:g}u", ng=int(ng))
    device = Device(block, cell, left, bottom, rotation, mirror, nets, dry)
    active = largest(block, cell, "Activ")
    strips = sorted(local_boxes(block, cell, "Metal1"), key=lambda box: box.left)
    fingers = sorted(local_boxes(block, cell, "GatPoly"), key=lambda box: box.left)
    if len(strips) != ng + 1 or len(fingers) != ng:
        raise LayoutError(f"nmos ng={ng}: {len(strips)} Metal1 strips and {len(fingers)} gates")
    poly_top = max(box.top for box in fingers)
    device.keep_metal(["Metal1"])

    # gate bar and contact
    bar = rect(active.left - 0.6, poly_top, fingers[-1].right, poly_top + 0.3)
    device.shape("GatPoly", bar)
    contact = rect(bar.left + 0.07, bar.bottom + 0.07, bar.left + 0.23, bar.bottom + 0.23)
    device.shape("Cont", contact)
    gate = rect(contact.left - 0.05, contact.bottom - 0.05, contact.right + 0.05, bar.top + 1.0)
    device.metal("G", "Metal1", gate)
    device.metal("G", "Metal1", rect(gate.right - PAD, gate.top - PAD, gate.right, gate.top), pad=True)

    # drains up, sources down
    drains, sources = strips[1::2], strips[0::2]
    drain_bar = rect(drains[0].left, bar.top + 0.4, drains[-1].right, bar.top + 0.7)
    source_bar = rect(sources[0].left, active.bottom - 0.7, sources[-1].right, active.bottom - 0.4)
    for strip in drains:
        device.metal("D", "Metal1", rect(strip.left, strip.top - 0.1, strip.right, drain_bar.top))
    for strip in sources:
        device.metal("S", "Metal1", rect(strip.left, source_bar.bottom, strip.right, strip.bottom + 0.1))
    device.metal("D", "Metal1", drain_bar)
    device.metal("S", "Metal1", source_bar)
    right = max(drain_bar.right, drain_bar.left + PAD)
    device.metal("D", "Metal1", rect(drain_bar.left, drain_bar.bottom, right, drain_bar.bottom + PAD), pad=True)
    right = max(source_bar.right, source_bar.left + PAD)
    device.metal("S", "Metal1", rect(source_bar.left, source_bar.top - PAD, right, source_bar.top), pad=True)
    return device


def rppd(block, w, l, b, nets, left, bottom, rotation=0, mirror=False, dry=False):
    """rppd with a pad led out past each end, "minus" at the low end of the cell and "plus" at the high end."""
    cell = block.pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b=int(b))
    device = Device(block, cell, left, bottom, rotation, mirror, nets, dry)
    ends = sorted(local_boxes(block, cell, "Metal1"), key=lambda box: box.bottom)
    if len(ends) != 2:
        raise LayoutError(f"rppd w={w} l={l} b={b}: {len(ends)} Metal1 contacts")
    frame = cell.dbbox()
    device.keep_metal(["Metal1"])
    low, high = ends
    above, below = frame.top + 0.4, frame.bottom - 0.4
    device.metal("minus", "Metal1", rect(low.left, below, low.right, low.top))
    device.metal("minus", "Metal1", widened(rect(low.left, below - PAD, low.right, below), PAD, PAD), pad=True)
    device.metal("plus", "Metal1", rect(high.left, high.bottom, high.right, above))
    device.metal("plus", "Metal1", widened(rect(high.left, above, high.right, above + PAD), PAD, PAD), pad=True)
    return device


def cmim(block, w, l, nets, left, bottom, rotation=0, dry=False):
    """cap_cmim. Its bottom plate is reached on Metal5 and its top plate from a TopMetal2 pad (see top_pad)."""
    cell = block.pcell("cmim", w=f"{w:g}u", l=f"{l:g}u")
    device = Device(block, cell, left, bottom, rotation, False, nets, dry)
    plate, bottom_plate = largest(block, cell, "TopMetal1"), largest(block, cell, "Metal5")

    # No route runs under the capacitor, and none on TopMetal1 around its plate.
    device.keepout(bottom_plate, METALS[:4])
    for piece in (rect(bottom_plate.left, bottom_plate.bottom, bottom_plate.right, plate.bottom),
                  rect(bottom_plate.left, plate.top, bottom_plate.right, bottom_plate.top),
                  rect(bottom_plate.left, plate.bottom, plate.left, plate.top),
                  rect(plate.right, plate.bottom, bottom_plate.right, plate.top)):
        device.keepout(piece, ["TopMetal1"])
    device.plate = device.own("top", "TopMetal1", plate, pad=False)
    device.own("bottom", "Metal5", bottom_plate)
    return device


def top_pad(block, cap, side=None, width=None):
    """A TopMetal2 pad on the top plate of cap, over the whole plate or a strip along one side."""
    plate = cap.plate
    if side is None:
        box = plate
    else:
        width = min(width, plate.width(), plate.height())
        box = {"left": rect(plate.left, plate.bottom, plate.left + width, plate.top),
               "right": rect(plate.right - width, plate.bottom, plate.right, plate.top),
               "bottom": rect(plate.left, plate.bottom, plate.right, plate.bottom + width),
               "top": rect(plate.left, plate.top - width, plate.right, plate.top)}[side]
    if box.width() > SLIT_WIDTH or box.height() > SLIT_WIDTH:
        box = widened(db.DBox(box.center(), box.center()), 20.0, 20.0)
    block.box("TopMetal2", box, net=cap.nets["top"], component=cap.parts["top"])
    block.cuts("TopMetal1", box)
    cap.pads["top"] = ("TopMetal2", box, cap.nets["top"])
    return box


def ptap(block, net, left, bottom, width=1.0, length=1.0, dry=False):
    """ptap1 substrate tie; its pad is its own Metal1."""
    cell = block.pcell("ptap1", w=f"{width:g}u", l=f"{length:g}u")
    device = Device(block, cell, left, bottom, 0, False, {"tie": net}, dry)
    device.own("tie", "Metal1", largest(block, cell, "Metal1"))
    return device


def off_grid(block, cell):
    """How many vertices of the cell lie off the grid, or start an edge that is not at a multiple of 45 degrees."""
    step = int(round(GRID / block.layout.dbu))
    count = 0
    for index in block.layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_polygon() or shape.is_box() or shape.is_path():
                polygon = shape.polygon.transformed(shapes.trans())
                count += sum(1 for point in polygon.each_point_hull() if point.x % step or point.y % step)
                count += sum(1 for edge in polygon.each_edge()
                             if edge.dx() and edge.dy() and abs(edge.dx()) != abs(edge.dy()))
            shapes.next()
    return count


def spiral(block, name, w, s, d, turns, nets, left, bottom, rotation=0, mirror=False, reach=6.0, strict=True):
    """inductor2 placed by its IND marker, with each lead carried out of the marker and up to TopMetal2.

    The pads are "a" and "b", from the lead on the left of the cell as drawn. Off-grid or off-45 drawing is an
    error unless strict is False, which the spiral library uses so that the kit's deck judges such cells too."""
    if d < min_d(w, s, turns) - 1e-6:
        raise LayoutError(f"{name}: d = {d:g} um is below {min_d(w, s, turns):g} um, the least that inductor2 "
                          f"draws for w = {w:g}, s = {s:g}, nr_r = {turns}")
    cell = block.pcell("inductor2", w=f"{w:g}u", s=f"{s:g}u", d=f"{d:g}u", nr_r=int(turns))
    off = off_grid(block, cell)
    if off and strict:
        raise LayoutError(f"{name}: inductor2 w = {w:g}, s = {s:g}, d = {d:g}, nr_r = {turns} draws {off} vertices "
                          f"off the 5 nm grid or edges off 45 degrees")
    marker = largest(block, cell, "IND")
    device = Device(block, cell, left, bottom, rotation, mirror, nets, frame=marker)
    pins = sorted(local_boxes(block, cell, "IND.pin"), key=lambda box: box.left)
    if len(pins) != 2 or any(pin.bottom >= marker.bottom for pin in pins):
        raise LayoutError(f"{name}: inductor2 leads not found below the marker")
    region = db.Region(cell.begin_shapes_rec(block.layout.layer(*LAYERS["IND"]))).merged()
    device.marker = region.transformed(device.trans.to_itrans(block.layout.dbu))
    device.marker_box = device.at(marker)
    device.off_grid = off
    block.markers.append(device.marker)

    # The kit's deck joins a lead to its net only through TopMetal2 that touches the IND pin outside the marker,
    # so every lead gets a TopMetal2 pad there, on TopVia2 where the lead itself is TopMetal1.
    for pin_name, pin in zip(("a", "b"), pins):
        outer = rect(pin.left, marker.bottom - reach, pin.right, marker.bottom)
        if int(turns) > 1:
            device.metal(pin_name, "TopMetal1", rect(pin.left, outer.bottom, pin.right, pin.bottom))
            block.cuts("TopMetal1", device.at(rect(pin.left, outer.bottom, pin.right, pin.bottom)))
        device.metal(pin_name, "TopMetal2", outer, pad=True)
    return device

# LNA layout from the sized design (klayout -zz -rd sized=DESIGN.toml -rd out=LAYOUT.gds -r layout/lna.py).

import importlib.util
import math
import os
import sys
from decimal import Decimal

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import METALS, PAD, Block, LayoutError, cmim, hbt, largest, nmos, ptap, rect, rppd, snap, spiral, top_pad
from wiring import MARKER_CLEARANCE, SPACING, Router, complete, connect

# tables of the sized design that the layout draws; the others must be present
DRAWN = {"q1", "q2", "q3", "q5", "le", "lp", "lc", "cex", "c_sn", "cs", "c1", "cout", "c2", "cdec", "ct",
         "r_sn", "r_ref", "r_b", "r_cas", "r_m1", "rdec", "r_l", "r_b2", "m1", "m2"}
OPTIONAL = {"cex", "c_sn", "r_sn", "ct", "r_l", "r_b2"}

SPIRAL_SPACE = 20.0  # least distance between IND markers
LEAD_REACH = 6.0  # how far a spiral's lead pads stand out of its marker
CHANNEL = 80.0  # between the markers of Lp and Le
TRUNK = 7.0  # VSS trunk on TopMetal1 along Lp's wall
COLUMN = 12.0  # base1 via column beside Q1
GROUND = 24.0  # VSS strap along Le's wall
STRAP = 20.0  # RFIN and vb1 straps, and the pad on C1's top plate
RFOUT_STRAP = 16.0
CROSSING = 30.0  # VCC on TopMetal1 from its lead, under the out strap
GAP_SHARE = 22.0  # width in x + y of Lp's side of the gap
UNDER_OUT = 1.5  # no other net under the out strap within this
OUT_RUN = 5.0  # out from Q2 to Lc, the widest that needs no wide-line space
GROUND_RUN = 5.0  # returns of C2 and C_dec on TopMetal1
PIN = 8.0  # depth of a port shape from the block edge
TM2_ENCLOSED = 1.0

# Lc's rotation and mirror. Mirrored, its winding runs against Lp's, so that their mutual inductance is positive.
LOAD_ORIENTATION = (90, True)
TAN_PI_8 = math.tan(math.pi / 8)
PROBED = ["base1", "e1", "mid", "out", "vcas", "vb1", "ref", "m1d", "m2d", "dec", "b2", "sn"]


def read_sized(path):
    """The sized design as the schematic generator reads and checks it, lengths as floats in um."""
    here = os.path.dirname(os.path.abspath(__file__))
    spec = importlib.util.spec_from_file_location("generator", os.path.join(here, "..", "gen", "lna.py"))
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    try:
        sized = generator.read_sized(path)
    except generator.SizedError as error:
        raise LayoutError(str(error)) from None
    problems = [f"[{table}] is missing" for table in sorted(DRAWN - OPTIONAL - set(sized))]
    problems += [f"[{table}] is not drawn by the layout" for table in sorted(set(sized) - DRAWN)]
    if problems:
        raise LayoutError(f"{path}: " + "; ".join(problems))
    return {table: {key: float(value) if isinstance(value, Decimal) else value
                    for key, value in values.items() if key != "deck_d"}
            for table, values in sized.items()}


# placement
def spot(block, area, width, height, target, keep=4.0):
    """Lower-left corner for a width by height body as near target as it fits, keep clear of everything placed."""
    dbu = block.layout.dbu
    taken = db.Region()
    for marker in block.markers:
        taken += marker
    for shapes in block.owned.values():
        for _, box, _ in shapes:
            taken.insert(box.to_itype(dbu))
    half_width, half_height = int(round(width / 2 / dbu)), int(round(height / 2 / dbu))
    room = area.to_itype(dbu)
    room = db.Box(room.left + half_width, room.bottom + half_height, room.right - half_width, room.top - half_height)
    if room.empty():
        raise LayoutError(f"no room for {width:g} x {height:g} um in {area}")
    body = db.Polygon(db.Box(-half_width, -half_height, half_width, half_height))
    centres = db.Region(room) - taken.sized(int(round(keep / dbu))).minkowski_sum(body)
    point = db.Point(int(round(target.x / dbu)), int(round(target.y / dbu)))
    best = None
    for polygon in centres.each():
        if polygon.inside(point):
            best = (0, point)
            break
        for edge in polygon.each_edge():
            candidate = nearest_on(edge, point)
            if best is None or candidate.distance(point) < best[0]:
                best = (candidate.distance(point), candidate)
    if best is None:
        raise LayoutError(f"no room for {width:g} x {height:g} um near {target}")
    return snap(best[1].x * dbu - width / 2), snap(best[1].y * dbu - height / 2)


def nearest_on(edge, point):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = dx * dx + dy * dy
    t = 0 if length == 0 else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
    return db.Point(int(round(edge.p1.x + t * dx)), int(round(edge.p1.y + t * dy)))


def fit(block, make, area, target, keep=4.0):
    """Build a device, make(left, bottom, dry), where its footprint fits nearest target."""
    trial = make(0.0, 0.0, True)
    left, bottom = spot(block, area, trial.footprint.width(), trial.footprint.height(), target, keep)
    offset = trial.box.p1 - trial.footprint.p1
    return make(left + offset.x, bottom + offset.y, False)


def cmim_cell(block, size):
    """The box of the cmim PCell for a sized capacitor, before it is placed."""
    return block.pcell("cmim", w=f"{size['w']:g}u", l=f"{size['l']:g}u").dbbox()


def capacitor(block, size, nets):
    return lambda x, y, dry: cmim(block, size["w"], size["l"], nets, x, y, dry=dry)


def resistor(block, size, nets, rotation=0):
    return lambda x, y, dry: rppd(block, size["w"], size["l"], size["b"], nets, x, y, rotation, dry=dry)


def row(makers, left, bottom, gap, dry):
    """Devices side by side with their footprints bottom-aligned from (left, bottom), and the row's box."""
    devices, x = [], left
    for make in makers:
        trial = make(0.0, 0.0, True)
        offset = trial.box.p1 - trial.footprint.p1
        devices.append(make(x + offset.x, bottom + offset.y, dry))
        x += trial.footprint.width() + gap
    box = devices[0].footprint
    for device in devices[1:]:
        box = box + device.footprint
    return devices, box


def marker_clear(marker, others, distance):
    space = int(round(distance / 0.001)) - 1
    return all(marker.separation_check(other, space).is_empty() and not marker.overlapping(other) for other in others)


def place_load(block, size, nets, lower, rotation, mirror):
    """Lc across the top: for each left edge its lowest clear spot, and of those the one with the least box."""
    cell = block.pcell("inductor2", w=f"{size['w']:g}u", s=f"{size['s']:g}u", d=f"{size['d']:g}u",
                       nr_r=int(size["nr_r"]))
    marker = largest(block, cell, "IND")
    outline = db.Region(cell.begin_shapes_rec(block.layer("IND"))).merged()
    others = [spiral.marker for spiral in lower]
    width = max(spiral.marker_box.right for spiral in lower)
    height = max(spiral.marker_box.top for spiral in lower)

    def lowest(left):
        def clear(bottom):
            shift = db.DCplxTrans(1, 0, False, left - marker.left, bottom - marker.bottom)
            return marker_clear(outline.transformed(shift.to_itrans(block.layout.dbu)), others, SPIRAL_SPACE)
        low, high = 0.0, height + SPIRAL_SPACE
        while high - low > 0.25:
            middle = (low + high) / 2
            low, high = (low, middle) if clear(middle) else (middle, high)
        area = (max(width, left + marker.width()) - min(0.0, left)) * max(height, high + marker.height())
        return area, left, high

    # The octagon is the same in every orientation, so the search runs on the cell as drawn.
    # Of the spots with the least box, the one furthest from Lp, which widens the gap between Lp and Lc.
    steps = int((width + marker.width() / 2) / 5.0) + 1
    tried = [lowest(width - marker.width() / 2 - step * 5.0) for step in range(steps)]
    least = min(area for area, _, _ in tried)
    tried = [spot for spot in tried if spot[0] <= least * (1 + 1e-9)]
    _, left, bottom = max(tried, key=lambda spot: (spot[1], -spot[2]))
    return spiral(block, "Lc", *spiral_size(size), nets, snap(left), snap(bottom), rotation, mirror,
                  reach=LEAD_REACH)


def spiral_size(size):
    return [size[key] for key in ("w", "s", "d", "nr_r")]


# planned straps
def strap(block, net, layer, *boxes):
    for box in boxes:
        if box.width() > 0 and box.height() > 0:
            block.box(layer, box, net=net)


def span(first, second):
    """The box that joins two boxes: the hull of both."""
    return first + second


def flange(block, cap, side, net, reach=8.0, upper="TopMetal2", within=None):
    """Metal5 led out of a MIM's bottom plate along one side (or the part of it within), with TopMetal1 to upper
    over it on via arrays. The top metals keep their least space from the top plate, so only the outer part carries
    them."""
    footprint = cap.pad("bottom")[1]
    sense = -1 if side in ("left", "bottom") else 1
    across = side in ("left", "right")
    edge = {"left": footprint.left, "right": footprint.right, "bottom": footprint.bottom, "top": footprint.top}[side]
    along = (footprint.bottom, footprint.top) if across else (footprint.left, footprint.right)
    if within is not None:
        along = (max(along[0], within[0]), min(along[1], within[1]))

    def piece(start, stop):
        low, high = sorted((edge + sense * start, edge + sense * stop))
        return rect(low, along[0], high, along[1]) if across else rect(along[0], low, along[1], high)

    block.box("Metal5", piece(0.0, reach), net=net)
    stack = piece(2.2, reach)
    block.stack(stack, "Metal5", upper, net=net)
    return stack


def clear_of_markers(block, box, distance):
    dbu = block.layout.dbu
    region = db.Region(box.to_itype(dbu))
    return all(region.separation_check(marker, int(round(distance / dbu))).is_empty()
               and not region.overlapping(marker) for marker in block.markers)


def input_side(block, sized, parts, area):
    """Q1, Cex, Cs, C1 and the input pins in the channel between Lp and Le, joined by planned straps.

    Across the channel, from Lp's wall: the VSS trunk on TopMetal1, the base1 column, Q1 with its emitter plate, the
    mid escape and a substrate tie, and the VSS strap that carries C1's return and Le's foot to the VSS pin."""
    lp, le = parts["lp"], parts["le"]
    wall_left, wall_right = lp.marker_box.right, le.marker_box.left
    base_lead, foot_lead = lp.pad("a")[1], lp.pad("b")[1]
    emitter_lead, ground_lead = le.pad("a")[1], le.pad("b")[1]
    inner = wall_left + LEAD_REACH
    trunk = (inner + 1.7, inner + 1.7 + TRUNK)
    column = (trunk[1] + 1.7, trunk[1] + 1.7 + COLUMN)
    ground = (wall_right - GROUND, wall_right - LEAD_REACH - 1.7)

    # Q1 on its side, base towards Lp and collector towards Le, level with the two leads
    length = block.pcell("npn13G2", Nx=int(sized["q1"]["nx"])).dbbox().width()
    middle = (base_lead.center().y + emitter_lead.center().y) / 2
    q1 = hbt(block, sized["q1"]["nx"], {"C": "mid", "B": "base1", "E": "e1"}, column[1] + 3.3,
             snap(middle - length / 2), 270)
    parts["q1"] = q1
    frame = q1.box

    # e1: a plate over Q1 from its emitter strip to TopMetal2, and a strap to Le's lead
    block.stack(frame, "Metal2", "TopMetal2", net="e1")
    height = max(emitter_lead.height(), 8.0)
    centre = emitter_lead.center().y
    bar = rect(frame.left, centre - height / 2, wall_right, centre + height / 2)
    parts["e1_bar"] = bar
    strap(block, "e1", "TopMetal2", bar, span(rect(frame.left, frame.bottom, frame.right, frame.top),
                                                 rect(frame.left, bar.bottom, frame.right, bar.top)))

    # base1: Metal1 from the base bar to the column, the column up to TopMetal2, and a strap to Lp's lead
    low, high = frame.bottom, frame.top
    block.box("Metal1", rect(column[0], low, frame.left - 0.6, high), net="base1")
    block.stack(rect(column[0], low, column[1], high), "Metal1", "TopMetal2", net="base1")
    lead_strap = rect(base_lead.left, base_lead.center().y - 6.0, column[1], base_lead.center().y + 6.0)
    strap(block, "base1", "TopMetal2", lead_strap, span(rect(column[0], low, column[1], high),
                                                       rect(column[0], lead_strap.bottom, column[1], lead_strap.top)))

    # mid: Metal1 from the collector bar out to a landing on Metal3
    collector = q1.pad("C")[1]
    escape = rect(collector.left, low, collector.right + 5.0, high)
    block.box("Metal1", escape, net="mid")
    landing = rect(frame.right + 3.3, low, escape.right, high)
    block.stack(landing, "Metal1", "Metal3", net="mid")
    parts["mid_landing"] = landing

    # Cex under Q1 and the e1 strap. Its bottom plate is on base1, so that the plate's capacitance to the substrate
    # loads the input and not the emitter, where it would give the base a negative resistance at high frequency.
    top = min(low, bar.bottom) - 3.0
    if "cex" in sized:
        size = sized["cex"]
        height = cmim_cell(block, size).height()
        cex = cmim(block, size["w"], size["l"], {"top": "e1", "bottom": "base1"}, column[1] + 1.1, top - height)
        parts["cex"] = cex
        pad = top_pad(block, cex)
        strap(block, "e1", "TopMetal2", rect(frame.left, pad.top - 0.5, frame.right, bar.bottom + 0.5))
        block.box("Metal5", rect(column[0], cex.box.bottom, cex.box.left + 1.0, cex.box.top), net="base1")
        top = cex.box.bottom - 3.0
    elif "c_sn" in sized:
        # without Cex the snubber takes its place under Q1, with room for R_sn below it
        size = sized["c_sn"]
        top -= cmim_cell(block, size).height() + 12.0
    parts["column"] = column

    # Cs under them: top plate on base1, bottom plate led out below to the RFIN strap
    size = sized["cs"]
    height = cmim_cell(block, size).height()
    cs = cmim(block, size["w"], size["l"], {"top": "base1", "bottom": "RFIN"}, column[0], top - height)
    parts["cs"] = cs
    pad = top_pad(block, cs)
    strap(block, "base1", "TopMetal2", rect(column[0], pad.bottom, column[1], low))
    lead = flange(block, cs, "bottom", "RFIN")
    side = flange(block, cs, "right", "RFIN", reach=6.0)
    rfin = rect(lead.left, area.bottom, side.right, lead.top)
    strap(block, "RFIN", "TopMetal2", rect(side.left, lead.bottom, side.right, side.top))
    strap(block, "RFIN", "TopMetal2", rfin)
    pin = rect(rfin.left, area.bottom, rfin.right, area.bottom + PIN)
    block.label("TopMetal2", "RFIN", pin, port=True)

    # VSS: Le's foot straight down to the pin on TopMetal2 and TopMetal1 together
    foot = rect(ground[0], area.bottom, wall_right - MARKER_CLEARANCE, ground_lead.top)
    strap(block, "VSS", "TopMetal2", foot)
    block.stack(foot, "TopMetal1", "TopMetal2", net="VSS")
    pin = rect(ground[0], area.bottom, wall_right - MARKER_CLEARANCE, area.bottom + PIN)
    block.label("TopMetal2", "VSS", pin, port=True)
    parts["vss_pin"] = pin

    # substrate tie beside Q1, on the VSS strap
    tie = ptap(block, "VSS", escape.right + 1.5, low, ground[0] - escape.right - 1.5, high - low)
    parts["tie_q1"] = tie
    block.stack(rect(escape.right + 1.5, low, ground[0], high), "Metal1", "Metal5", net="VSS")
    block.box("Metal5", rect(ground[0] - 1.0, low, ground[1], high), net="VSS")
    block.stack(rect(ground[0], bar.top + 2.0, ground[1], high), "Metal5", "TopMetal1", net="VSS")

    # C1 beside Lp's foot lead, above Q1, clear of Lc
    size = sized["c1"]
    cell = cmim_cell(block, size)
    room = db.DBox(column[0] + 2.0, max(high, bar.top) + 12.0, wall_right + 200.0, area.top)
    target = db.DPoint(room.left + cell.width() / 2, foot_lead.center().y)
    left, bottom = spot(block, room, cell.width(), cell.height(), target, 1.0)
    c1 = cmim(block, size["w"], size["l"], {"top": "vb1", "bottom": "VSS"}, left, bottom)
    parts["c1"] = c1
    pad = top_pad(block, c1, "left", STRAP)
    centre = min(max(foot_lead.center().y, pad.bottom + STRAP / 2), pad.top - STRAP / 2)
    strap(block, "vb1", "TopMetal2", rect(foot_lead.left, centre - STRAP / 2, pad.right, centre + STRAP / 2),
          rect(foot_lead.left, min(foot_lead.bottom, centre - STRAP / 2), inner,
               max(foot_lead.top, centre + STRAP / 2)))
    block.stack(foot_lead, "Metal2", "TopMetal1", net="vb1")

    # C1's return: its bottom plate led out below, down the VSS strap to the pin, on TopMetal1 under the e1 strap
    # and on both top metals elsewhere
    lead = flange(block, c1, "bottom", "VSS", within=(ground[0] - 4.0, wall_right))
    side = flange(block, c1, "right", "VSS", reach=6.0, upper="TopMetal1")
    strap(block, "VSS", "TopMetal1", rect(side.left, lead.bottom, side.right, side.bottom + 1.0))
    down = rect(ground[0], ground_lead.bottom, ground[1], lead.top)
    strap(block, "VSS", "TopMetal1", down, rect(ground[0], lead.bottom, max(ground[1], lead.right), lead.top))
    for piece in (rect(ground[0], ground_lead.top, ground[1], bar.bottom - 5.0),
                  rect(ground[0], bar.top + 5.0, ground[1], lead.top)):
        if piece.height() > 2.0 * TM2_ENCLOSED:
            block.stack(piece, "TopMetal1", "TopMetal2", net="VSS")

    # VSS trunk up the Lp wall, from the pin along the bottom edge; the bias and decoupling grounds join it above
    # The trunk ends where the gap between Lp and Lc begins, on Lp's side of it, which the grounds keep to.
    top = foot_lead.top + STRAP
    chamfer = gap_chamfer(parts)
    while (clear_of_markers(block, rect(trunk[0], area.bottom, trunk[1], top + 1.0), 1.0)
           and trunk[1] + top + 1.0 < chamfer + GAP_SHARE - 4.0):
        top += 1.0
    trunk_box = rect(trunk[0], area.bottom, trunk[1], top)
    strap(block, "VSS", "TopMetal1", trunk_box, rect(trunk[0], area.bottom, ground[1], area.bottom + TRUNK))
    block.stack(rect(ground[0], area.bottom, ground[1], area.bottom + TRUNK), "TopMetal1", "TopMetal2", net="VSS")
    parts["trunk"] = trunk_box


def snubber(block, router, sized, parts, area):
    """C_sn and R_sn in series from e1 to VSS, under the e1 strap beside Cex. Above its self-resonance Le is a
    capacitance, and with the wiring's capacitance at e1 the base then shows a negative resistance; the snubber
    damps it."""
    if "c_sn" not in sized:
        return
    bar = parts["e1_bar"]
    size = sized["c_sn"]
    cell = cmim_cell(block, size)
    left = parts["cex"].box.right + 1.0 if "cex" in parts else parts["column"][1] + 1.1
    c_sn = cmim(block, size["w"], size["l"], {"top": "e1", "bottom": "sn"}, left, bar.bottom - 2.0 - cell.height())
    parts["c_sn"] = c_sn
    pad = top_pad(block, c_sn)
    strap(block, "e1", "TopMetal2", rect(pad.left, pad.top - 0.5, pad.right, bar.bottom + 0.5))

    # R_sn below, its upper end on a Metal5 lead from the bottom plate and its lower end to the VSS strap
    plate = c_sn.pad("bottom")[1]
    near = db.DPoint(plate.center().x, plate.bottom - 6.0)
    r_sn = fit(block, resistor(block, sized["r_sn"], {"plus": "sn", "minus": "VSS"}), area, near, 1.0)
    parts["r_sn"] = r_sn
    upper = r_sn.pad("plus")[1]
    block.stack(upper, "Metal1", "Metal5", net="sn")
    block.box("Metal5", rect(upper.left, upper.bottom, upper.right, plate.bottom + 1.0), net="sn")
    lower = r_sn.pad("minus")[1]
    foot = parts["vss_pin"]
    block.box("Metal1", rect(lower.left, lower.bottom, foot.left + 4.0, lower.top), net="VSS")
    block.stack(rect(foot.left + 0.5, lower.bottom, foot.left + 4.0, lower.top), "Metal1", "TopMetal1", net="VSS")


def cascode(block, sized, parts, area):
    """Q2 in the corner between C1, Le and Lc, so that mid stays short; its collector is led up to TopMetal2."""
    c1 = parts["c1"].box
    length = block.pcell("npn13G2", Nx=int(sized["q2"]["nx"])).dbbox().width()
    room = db.DBox(c1.right + 7.0, c1.bottom, area.right, area.top)
    target = db.DPoint(c1.right + 20.0, c1.top - length / 2)
    left, bottom = spot(block, room, 7.11 + 16.0, length + 1.0, target, 1.5)
    base = "b2" if "r_b2" in sized else "vcas"
    q2 = hbt(block, sized["q2"]["nx"], {"C": "out", "B": base, "E": "mid"}, left + 7.5, bottom + 0.5, 270)
    parts["q2"] = q2
    frame = q2.box
    low, high = frame.bottom, frame.top
    block.stack(frame, "Metal2", "Metal3", net="mid")
    parts["mid_q2"] = frame

    # out: the collector bar led out to a column up to TopMetal2
    collector = q2.pad("C")[1]
    block.box("Metal1", rect(collector.left, low, collector.right + 5.0, high), net="out")
    column = rect(frame.right + 3.3, low, collector.right + 5.0, high)
    block.stack(column, "Metal1", "TopMetal2", net="out")
    parts["out_column"] = column

    # base: the bar led out to a landing for the stopper
    bar = q2.pad("B")[1]
    block.box("Metal1", rect(bar.left - 4.0, low, bar.right, high), net=base)
    parts["b2_landing"] = ("Metal1", rect(bar.left - 4.0, low, bar.left, high))


def output_side(block, router, sized, parts, area):
    """Cout and R_L at the leads of Lc, which face the free room above Lp; RFOUT and VCC leave for the edge.

    RFOUT leaves from Cout's far side and VCC from its own lead, each to the nearest free edge. The out strap from
    Q2 then reaches the out lead through the gap between Lp and Lc, crossing the VCC strap on TopMetal1."""
    lc = parts["lc"]
    wall = lc.marker_box.left
    leads = {lc.pad(name)[2]: lc.pad(name)[1] for name in ("a", "b")}
    out_lead, supply_lead = leads["out"], leads["VCC"]
    out_up = out_lead.center().y > supply_lead.center().y

    # Cout beside the out lead, its top plate on the lead's strap, its bottom plate led out on the far side
    size = sized["cout"]
    cell = cmim_cell(block, size)
    cout = cmim(block, size["w"], size["l"], {"top": "out", "bottom": "RFOUT"}, out_lead.left - 4.0 - cell.width(),
                snap(out_lead.center().y - cell.height() / 2))
    parts["cout"] = cout
    pad = top_pad(block, cout)
    lead_strap = rect(pad.left, out_lead.center().y - 7.0, out_lead.right, out_lead.center().y + 7.0)
    strap(block, "out", "TopMetal2", lead_strap)
    lead = flange(block, cout, "left", "RFOUT")
    if out_up:
        rfout = rect(lead.right - RFOUT_STRAP, lead.bottom, lead.right, area.top)
        pin = rect(rfout.left, area.top - PIN, rfout.right, area.top)
    else:
        rfout = rect(area.left, lead.top - RFOUT_STRAP, lead.right, lead.top)
        pin = rect(area.left, rfout.bottom, area.left + PIN, rfout.top)
    strap(block, "RFOUT", "TopMetal2", rfout)
    block.label("TopMetal2", "RFOUT", pin, port=True)

    # VCC from its lead to the edge away from the output
    centre = supply_lead.center().y
    if out_up:
        # The out strap comes up from the gap past the VCC lead, so VCC leaves the lead on TopMetal1 under it.
        crossing = rect(supply_lead.left - CROSSING, centre - 6.0, supply_lead.right, centre + 6.0)
        strap(block, "VCC", "TopMetal1", crossing)
        block.stack(rect(crossing.left, crossing.bottom, crossing.left + 12.0, crossing.top), "TopMetal1",
                    "TopMetal2", net="VCC")
        supply = rect(area.left, centre - 6.0, crossing.left + 12.0, centre + 6.0)
        pin = rect(area.left, supply.bottom, area.left + PIN, supply.top)
    else:
        supply = rect(supply_lead.left - 14.0, centre - 6.0, supply_lead.right, area.top)
        strap(block, "VCC", "TopMetal2", rect(supply.left, centre - 6.0, wall - MARKER_CLEARANCE, centre + 6.0))
        supply = rect(supply.left, centre - 6.0, supply.left + 12.0, area.top)
        pin = rect(supply.left, area.top - PIN, supply.right, area.top)
    strap(block, "VCC", "TopMetal2", supply)
    block.label("TopMetal2", "VCC", pin, port=True)
    parts["vcc_strap"] = supply

    parts["out_strap"] = lead_strap
    parts["leads"] = (out_lead, supply_lead)


def gap_chamfer(parts):
    """x + y along Lp's upper right chamfer, the Lp side of the gap between Lp and Lc."""
    lp = parts["lp"].marker_box
    return lp.right + lp.top - lp.width() * (1 - TAN_PI_8) / 2


def keep_gap(block, parts, low, high, layers):
    """Keep layers off the part of the gap between Lp and Lc where low < x + y < high, in rows 2 um high."""
    lp = parts["lp"].marker_box
    for bottom in range(int(parts["c1"].box.top), int(lp.top + SPIRAL_SPACE), 2):
        left, right = max(low - bottom - 2.0, lp.left), high - bottom
        if right > left:
            block.keepout(rect(left, bottom, right, bottom + 2.0), layers)


def out_run(block, router, parts):
    """out from Q2 to the lead strap of Lc on TopMetal2 alone, along Lc's side of the gap between Lp and Lc, with
    nothing of another net under it. Lp's side of the gap is kept for the grounds and the bias runs."""
    chamfer = gap_chamfer(parts)
    keep_gap(block, parts, chamfer - 40.0, chamfer + GAP_SHARE, ["TopMetal2"])
    drawn = router.route("out", [("TopMetal2", parts["out_column"])], [("TopMetal2", parts["out_strap"])],
                         ["TopMetal2"], OUT_RUN, 1.0, 300.0)
    ends = [parts["out_column"].enlarged(20.0, 20.0), parts["out_strap"].enlarged(20.0, 20.0)]
    for _, box in drawn:
        if not any(end.overlaps(box) for end in ends):
            block.keepout(box.enlarged(UNDER_OUT, UNDER_OUT), METALS[:6])

def damping(block, router, sized, parts, area):
    """R_L across the tank, between the two lead straps."""
    out_lead, supply_lead = parts["leads"]
    if "r_l" in sized:
        between = (out_lead.center() + supply_lead.center()) * 0.5
        between = db.DPoint(out_lead.left - 10.0, between.y)
        rotation = 0 if supply_lead.center().y > out_lead.center().y else 180
        damping = resistor(block, sized["r_l"], {"plus": "VCC", "minus": "out"}, rotation)
        parts["r_l"] = fit(block, damping, area, between, 2.0)
        for net, end in (("VCC", "plus"), ("out", "minus")):
            connect(router, net, [parts["r_l"].end(end)], METALS[1:], 2.0, 1.0, 60)


def stopper(block, router, sized, parts, area):
    """R_B2 in series with the base of Q2, just beside it."""
    if "r_b2" not in sized:
        return
    layer, landing = parts["b2_landing"]
    near = db.DPoint(landing.left - 8.0, landing.center().y)
    parts["r_b2"] = fit(block, resistor(block, sized["r_b2"], {"plus": "vcas", "minus": "b2"}, 90), area, near, 1.5)
    for _, box, net in parts["r_b2"].pads.values():
        router.landing(net, ("Metal1", box), ["Metal2"])
    connect(router, "b2", [parts["r_b2"].end("minus"), (layer, landing)], ["Metal2", "Metal3"], 0.8, 0.5, 30,
            among=True)


def bias(block, sized, left, bottom, dry):
    """The bias devices in two rows: the transistors between substrate ties, and the resistors over them."""
    def feed(table, plus, minus):
        return resistor(block, sized[table], {"plus": plus, "minus": minus})

    def transistor(table, nets):
        size = sized[table]
        return lambda x, y, dry: nmos(block, size["w"], size["l"], size["ng"], nets, x, y, dry=dry)

    def bipolar(table, nets):
        return lambda x, y, dry: hbt(block, sized[table]["nx"], nets, x, y, dry=dry)

    def tie(x, y, dry):
        return ptap(block, "VSS", x, y, 1.0, 4.0, dry)

    lower = {"tie0": tie, "q3": bipolar("q3", {"C": "ref", "B": "ref", "E": "VSS"}), "tie1": tie,
             "m1": transistor("m1", {"D": "m1d", "G": "m1d", "S": "VSS"}), "tie2": tie,
             "m2": transistor("m2", {"D": "m2d", "G": "m1d", "S": "VSS"}), "tie3": tie,
             "q5": bipolar("q5", {"C": "vcas", "B": "vcas", "E": "m2d"}), "tie4": tie}
    upper = {"r_m1": feed("r_m1", "VCC", "m1d"), "r_ref": feed("r_ref", "VCC", "ref"),
             "r_cas": feed("r_cas", "VCC", "vcas"), "r_b": feed("r_b", "vb1", "ref"),
             "rdec": feed("rdec", "VCC", "dec")}
    devices, lower_box = row(lower.values(), left, bottom, 3.0, dry)
    parts = dict(zip(lower, devices))
    devices, upper_box = row(upper.values(), left, lower_box.top + 6.0, 5.0, dry)
    parts.update(zip(upper, devices))
    return parts, lower_box + upper_box


def free_room(parts, area):
    """The room above Lp and left of Lc's lead pads, where the bias and the decoupling go."""
    return db.DBox(area.left, parts["lp"].marker_box.top + 2.0, parts["lc"].marker_box.left - LEAD_REACH - 2.0,
                   area.top)


def bias_block(block, router, sized, parts, area):
    """The bias block in the free room, as low as it fits, wired inside on Metal2 and Metal3."""
    _, box = bias(block, sized, 0.0, 0.0, True)
    room = free_room(parts, area)
    near = db.DPoint(room.left + box.width() / 2 + 10.0, room.bottom + box.height() / 2)
    left, bottom = spot(block, room, box.width(), box.height(), near, 6.0)
    placed, _ = bias(block, sized, left, bottom, False)
    parts.update(placed)

    # Every pad is brought up to Metal2 first, so that no wire passes over a pad that is still to come up.
    low = ["Metal2", "Metal3"]
    block.stack(parts["q5"].pad("E")[1], "Metal2", "Metal3", net="m2d")
    block.stack(parts["q3"].pad("E")[1], "Metal2", "Metal3", net="VSS")
    for device in placed.values():
        for layer, box, net in device.pads.values():
            if layer == "Metal1":
                router.landing(net, (layer, box), low)
    ties = [device.end("tie") for name, device in placed.items() if name.startswith("tie")]
    local = {"ref": [parts["r_ref"].end("minus"), parts["r_b"].end("minus"),
                     parts["q3"].end("C"), parts["q3"].end("B")],
             "m1d": [parts["r_m1"].end("minus"), parts["m1"].end("D"), parts["m1"].end("G"), parts["m2"].end("G")],
             "m2d": [("Metal3", parts["q5"].pad("E")[1]), parts["m2"].end("D")],
             "vcas": [parts["r_cas"].end("minus"), parts["q5"].end("C"), parts["q5"].end("B")],
             "VSS": [("Metal3", parts["q3"].pad("E")[1]), parts["m1"].end("S"), parts["m2"].end("S")] + ties,
             "VCC": [parts[name].end("plus") for name in ("r_m1", "r_ref", "r_cas", "rdec")]}
    for net, pads in local.items():
        connect(router, net, pads, low, 0.8, 0.5, 20, among=True)


def capacitors(block, router, sized, parts, area):
    """C2 beside the stopper and C_dec beside R_dec, each with its bottom plate led out for a wide return."""
    room = free_room(parts, area)
    for name, nets, target in (("c2", {"top": "vcas", "bottom": "VSS"}, parts["r_cas"].box.center()),
                               ("cdec", {"top": "dec", "bottom": "VSS"}, parts["rdec"].box.center())):
        size = sized[name]
        cell = cmim_cell(block, size)
        left, bottom = spot(block, room, cell.width() + 8.0, cell.height(), target, 4.0)
        parts[name] = cmim(block, size["w"], size["l"], nets, left, bottom)
        top_pad(block, parts[name])
        parts[name + "_return"] = flange(block, parts[name], "right", "VSS", reach=12.0, upper="TopMetal1")


def grounds(block, router, parts):
    """The returns of C2 and C_dec down Lp's side of the gap to the VSS trunk, with no TopMetal2 over them."""
    chamfer = gap_chamfer(parts)
    keep_gap(block, parts, chamfer + GAP_SHARE, chamfer + 80.0, ["TopMetal1"])
    for name in ("c2_return", "cdec_return"):
        before = len(block.owned["TopMetal1"])
        connect(router, "VSS", [("TopMetal1", parts[name])], ["TopMetal1"], GROUND_RUN, 1.0, 400)
        for owner, box, _ in block.owned["TopMetal1"][before:]:
            if owner == "VSS":
                block.keepout(box.enlarged(UNDER_OUT, UNDER_OUT), ["TopMetal2"])


def feeds(block, router, parts):
    """The runs between the free room and the channel, and the grounds of the free room down the VSS trunk."""
    upper = ["Metal2", "Metal3", "Metal4"]
    landing = parts["mid_landing"]
    connect(router, "mid", [("Metal3", landing), ("Metal3", parts["mid_q2"])], upper, 2.0, 1.0, 60, among=True)
    connect(router, "vb1", [parts["r_b"].end("plus")], upper, 1.0, 1.0, 400)
    cascode = parts["r_b2"].end("plus") if "r_b2" in parts else parts["q2"].end("B")
    connect(router, "vcas", [cascode, parts["c2"].end("top")], upper + ["Metal5", "TopMetal1", "TopMetal2"], 2.0,
            1.0, 80, among=True)
    connect(router, "vcas", [parts["r_cas"].end("minus")], upper, 1.0, 1.0, 200)
    connect(router, "dec", [parts["rdec"].end("minus"), parts["cdec"].end("top")], METALS[1:], 2.0, 1.0, 80,
            among=True)
    connect(router, "VCC", [parts["r_ref"].end("plus")], METALS[1:], 2.0, 1.0, 300)
    connect(router, "VSS", [parts["tie0"].end("tie")], METALS[1:], 2.0, 1.0, 300)


# labels
def labels(block):
    """A label on every net that a bench probes, on its widest metal of the highest layer."""
    for net in PROBED:
        shapes = [(layer, box) for layer, entries in block.owned.items() for owner, box, _ in entries if owner == net]
        if shapes:
            layer, box = max(shapes, key=lambda shape: (METALS.index(shape[0]), min(shape[1].width(), shape[1].height())))
            block.label(layer, net, box)


def build(sized):
    block = Block("lna")

    # Lp and Le face each other across the channel; Lc takes the top right with its leads towards the free room
    lp = spiral(block, "Lp", *spiral_size(sized["lp"]), {"a": "base1", "b": "vb1"}, 0, 0, 90, reach=LEAD_REACH)
    le = spiral(block, "Le", *spiral_size(sized["le"]), {"a": "e1", "b": "VSS"}, snap(lp.marker_box.right + CHANNEL),
                0, 270, reach=LEAD_REACH)
    lc = place_load(block, sized["lc"], {"a": "VCC", "b": "out"}, [lp, le], *LOAD_ORIENTATION)
    parts = block.parts
    parts.update(lp=lp, le=le, lc=lc)
    area = lp.marker_box + le.marker_box + lc.marker_box
    router = Router(block, area)

    # the planned RF paths first, then the bias and what feeds it
    input_side(block, sized, parts, area)
    snubber(block, router, sized, parts, area)
    cascode(block, sized, parts, area)
    output_side(block, router, sized, parts, area)
    bias_block(block, router, sized, parts, area)
    capacitors(block, router, sized, parts, area)
    grounds(block, router, parts)
    out_run(block, router, parts)
    damping(block, router, sized, parts, area)
    stopper(block, router, sized, parts, area)
    feeds(block, router, parts)
    labels(block)

    # whatever is still apart
    for net in sorted({owner for entries in block.owned.values() for owner, _, _ in entries if owner}):
        complete(router, net, METALS[1:], 2.0, 1.0)
    return block


def main(path, out):
    try:
        if not path or not out:
            raise LayoutError("give -rd sized=DESIGN.toml -rd out=LAYOUT.gds")
        build(read_sized(path)).write(out)
    except (LayoutError, OSError) as error:
        print(f"layout/lna.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(globals().get("sized"), globals().get("out"))

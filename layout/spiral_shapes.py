# Writes the metal of one inductor2 PCell as JSON polygons in um (-rd w= s= d= turns= output=), for kiemat.field.

import json
import sys

import klayout.db as db

LAYERS = {"TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "IND.pin": (27, 2)}


def polygons(layout, cell, name):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    # each cut stays a square of its own, the metals are merged
    if name != "TopVia2":
        region = region.merged()
    scale = layout.dbu
    return [{"hull": [[point.x * scale, point.y * scale] for point in polygon.each_point_hull()],
             "holes": [[[point.x * scale, point.y * scale] for point in polygon.each_point_hole(hole)]
                       for hole in range(polygon.holes())]}
            for polygon in region.each()]


def main():
    library = db.Library.library_by_name("SG13_dev", "sg13g2") or db.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError("the SG13_dev library is not loaded: set KLAYOUT_PATH to the kit's klayout folder")
    layout = db.Layout()
    layout.dbu = 0.001
    values = {"w": float(w), "s": float(s), "d": float(d), "nr_r": int(turns)}
    params = {"w": f"{values['w']:g}u", "s": f"{values['s']:g}u", "d": f"{values['d']:g}u", "nr_r": values["nr_r"]}
    declaration = library.layout().pcell_declaration("inductor2")
    cell = layout.cell(layout.add_pcell_variant(library, declaration.id(), params))
    shapes = {"generated": f"by layout/spiral_shapes.py from the kit's inductor2 PCell, {params}", "spiral": values}
    shapes.update({name: polygons(layout, cell, name) for name in LAYERS})
    with open(output, "w") as handle:
        json.dump(shapes, handle)


try:
    main()
except Exception as error:
    print(f"spiral_shapes: {error}", file=sys.stderr)
    sys.exit(1)

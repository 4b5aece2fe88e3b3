# Spiral library: one cell per candidate inductor2 (klayout -zz -rd grid=GRID.json -rd out=FOLDER -r layout/spirals.py).

import json
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import Block, LayoutError, ptap, rect, spiral  # noqa: E402

LEAD_REACH = 6.0  # as in the block
TIE_GAP = 4.0  # from the lead pads down to the substrate tie


def draw(candidate):
    """The spiral with its leads on TopMetal2 as ports P and M, and a ptap1 as port VSS below them."""
    block = Block(candidate["cell"])
    device = spiral(block, candidate["cell"], candidate["w"], candidate["s"], candidate["d"], candidate["nr_r"],
                    {"a": "P", "b": "M"}, 0.0, 0.0, reach=LEAD_REACH, strict=False)
    for pin, net in (("a", "P"), ("b", "M")):
        layer, box, _ = device.pad(pin)
        block.label(layer, net, box, port=True)

    lowest = min(device.pad(pin)[1].bottom for pin in ("a", "b"))
    middle = device.marker_box.center().x
    tie = ptap(block, "VSS", middle - 1.0, lowest - TIE_GAP - 2.0, 2.0, 2.0)
    block.label("Metal1", "VSS", tie.pad("tie")[1], port=True)

    box = device.marker_box
    return block, {"cell": candidate["cell"], "off_grid": device.off_grid,
                   "marker_um": [round(box.width(), 3), round(box.height(), 3)]}


def main(grid, out):
    try:
        if not grid or not out:
            raise LayoutError("give -rd grid=GRID.json -rd out=FOLDER")
        with open(grid) as handle:
            candidates = json.load(handle)["candidates"]
        os.makedirs(out, exist_ok=True)
        drawn = []
        for candidate in candidates:
            block, figures = draw(candidate)
            block.write(os.path.join(out, f"{candidate['cell']}.gds"))
            drawn.append(figures)
        with open(os.path.join(out, "drawn.json"), "w") as handle:
            json.dump({"drawn": drawn}, handle, indent=1)
    except (LayoutError, OSError, KeyError, ValueError) as error:
        print(f"layout/spirals.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(globals().get("grid"), globals().get("out"))

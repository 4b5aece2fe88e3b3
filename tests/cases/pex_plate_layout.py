# Two plates over the substrate for the capacitance check, drawn with klayout -zz -rd out=FILE -r this file
import pya

out = globals().get("out", "plate.gds")
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("plate")

METAL1, METAL5 = (8, 0), (67, 0)


def plate(layer, name, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    top.shapes(layout.layer(layer[0], 2)).insert(pya.DBox(x - 1, y - 1, x + 1, y + 1))
    top.shapes(layout.layer(layer[0], 25)).insert(pya.DText(name, x, y))


# 100 um apart, far beyond kpex's 8 um halo, so the plates see only the substrate
plate(METAL1, "M1P", 0, 0, 100, 100)
plate(METAL5, "M5P", 200, 0, 400, 200)

layout.write(out)

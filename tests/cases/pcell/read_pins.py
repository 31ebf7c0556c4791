# ---------------------------------------------------------------------------
# read_pins.py  lists pin labels and devices of a GDS
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r read_pins.py -rd gds=FILE; prints one JSON line.
import json
import os

import pya

sheet = pya.Layout()
sheet.read(gds)  # noqa: F821  (set by -rd)
top = sheet.top_cell()
pins = {}
for index in sheet.layer_indexes():
    info = sheet.get_info(index)
    if info.datatype != 25:
        continue
    for shape in top.shapes(index).each():
        if shape.is_text():
            pins[shape.text.string] = info.layer
activ = pya.Region(top.begin_shapes_rec(sheet.layer(1, 0)))
poly = pya.Region(top.begin_shapes_rec(sheet.layer(5, 0)))
devices = sum(1 for instance in top.each_inst())
gates = (activ & poly).merged().count()
print(json.dumps({"pins": pins, "devices": devices, "gates": gates}))
os._exit(0)

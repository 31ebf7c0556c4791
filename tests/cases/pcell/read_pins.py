# ---------------------------------------------------------------------------
# read_pins.py  lists pins, devices and dummy ties of a GDS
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


def region(layer):
    return pya.Region(top.begin_shapes_rec(sheet.layer(layer, 0))).merged()


activ, poly, metal1, via1, implant = (region(n) for n in (1, 5, 8, 19, 14))
devices = sum(1 for instance in top.each_inst())
gates = (activ & poly).merged().count()

# dummies: device activ with no Via1 over it; tied when its Metal1 is the
# ring's own merged polygon
ring = activ.interacting(implant)
dummies = activ.not_interacting(implant).not_interacting(via1)
tied = dummies.interacting(metal1.interacting(ring))
print(json.dumps({"pins": pins, "devices": devices, "gates": gates,
                  "dummies": dummies.count(), "tied": tied.count()}))
os._exit(0)

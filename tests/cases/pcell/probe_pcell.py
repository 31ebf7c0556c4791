# ---------------------------------------------------------------------------
# probe_pcell.py  feeds raw PCell strings to the drawn-cell check
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r probe_pcell.py -rd cases=FILE -rd root=REPO
import json
import os
import sys
import tomllib

sys.path.insert(0, root)  # noqa: F821  (set by -rd)

from llaweave import layout  # noqa: E402

with open(cases, "rb") as handle:  # noqa: F821  (set by -rd)
    table = tomllib.load(handle)

sheet = layout.new_layout()
for case in table["case"]:
    cell = sheet.create_cell("nmos", "SG13_dev", {
        "model": "sg13_lv_nmos", "w": case["w"], "l": case["l"],
        "ng": case["ng"]})
    ng = case.get("ng_asked", int(case["ng"]))
    try:
        layout.check_mos(cell, "sg13_lv_nmos", case["w_nm"], case["l_nm"], ng)
        outcome = {"name": case["name"], "refused": False, "message": ""}
    except layout.DrawError as error:
        outcome = {"name": case["name"], "refused": True,
                   "message": str(error)}
    print("probe " + json.dumps(outcome), flush=True)
os._exit(0)

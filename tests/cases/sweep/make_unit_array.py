#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_unit_array.py  writes the unit-array sweep set list
# ---------------------------------------------------------------------------
# Run as: python3 tests/cases/sweep/make_unit_array.py > FILE

# ---------------------------------------------------------------------------
# hrm8-like sets
# ---------------------------------------------------------------------------
# The transconductor unit is not sized yet; change these two lines when it is.

HRM8_N_UNIT = {"unit_w_nm": 5000, "unit_l_nm": 500, "fingers": 1}
HRM8_P_UNIT = {"unit_w_nm": 5000, "unit_l_nm": 500, "fingers": 1}

SIDES = [("TCA1P", 5), ("TCA1N", 5), ("TCA2P", 7), ("TCA2N", 7),
         ("TCA3P", 5), ("TCA3N", 5), ("REP", 7)]

# nMOS sources on ground; each transconductor's two pMOS sides share one
# source node, and the replica has its own
HRM8_N_GROUPS = [(name, units, "VSS") for name, units in SIDES]
HRM8_P_GROUPS = [(name, units, name[:4] + "S" if name != "REP" else "REPS")
                 for name, units in SIDES]

# ---------------------------------------------------------------------------
# Range sets
# ---------------------------------------------------------------------------

BASE = {
    "device":    "sg13_lv_nmos",
    "unit_w_nm": 2000,
    "unit_l_nm": 130,
    "fingers":   1,
    "groups":    [("A", 2), ("B", 2)],
    "dummies":   1,
    "width_nm":  300,
    "pitch_nm":  500,
}

EIGHT_FULL = [(f"G{k}", 16) for k in range(8)]
TWELVE     = [("A", 25, "SN")] + [(f"G{k}", 2, "SN") for k in range(11)]

# name, changes from BASE; the same sets are drawn for nMOS and pMOS
RANGE = [
    # least finger, length, count, group and dummies, narrowest ring
    ("least",   dict(unit_w_nm=700, groups=[("A", 1)], dummies=0,
                     pitch_nm=340)),
    # widest finger and longest channel
    ("w20000",  dict(unit_w_nm=20000, groups=[("A", 2)])),
    ("l10000",  dict(unit_l_nm=10000, groups=[("A", 1), ("B", 2)])),
    # most fingers, most groups of most units, most dummies, widest ring
    ("f8",      dict(fingers=8, groups=[("A", 3), ("B", 3)], dummies=2)),
    ("g8_u16",  dict(unit_w_nm=6440, groups=EIGHT_FULL, dummies=0)),
    # the bias cell's extremes: twelve groups, one of 25 units
    ("g12_u25", dict(unit_w_nm=5300, groups=TWELVE, dummies=0)),
    ("u25",     dict(groups=[("A", 25)])),
    ("d4",      dict(groups=[("A", 4), ("B", 2)], dummies=4,
                     width_nm=5000, pitch_nm=2000)),
    # between: shared and default source nets, odd and even counts
    ("mid",     dict(unit_w_nm=3005, unit_l_nm=300, fingers=2,
                     groups=[("A", 3, "SN"), ("B", 3, "SN"), ("C", 4)],
                     dummies=2, width_nm=1000, pitch_nm=800)),
    ("single",  dict(unit_w_nm=3500, unit_l_nm=135, fingers=4,
                     groups=[("A", 1), ("B", 6), ("C", 5), ("D", 9)],
                     dummies=3, width_nm=2500, pitch_nm=1200)),
]

RING = {"sg13_lv_nmos": ("ptap", "n", "VSS"),
        "sg13_lv_pmos": ("ntap", "p", "VDD")}


def sets():
    """(name, values) of every set, the hrm8-like ones first."""
    found = [("ua_hrm8_n", dict(BASE, device="sg13_lv_nmos",
                                groups=HRM8_N_GROUPS, **HRM8_N_UNIT)),
             ("ua_hrm8_p", dict(BASE, device="sg13_lv_pmos",
                                groups=HRM8_P_GROUPS, **HRM8_P_UNIT))]
    for device in RING:
        _, letter, ring = RING[device]
        for name, changes in RANGE:
            values = dict(BASE, device=device, **changes)
            found.append((f"ua_{letter}_{name}", values))
        # a source on the ring net, tied to the ring inside the cell
        found.append((f"ua_{letter}_ring_source",
                      dict(BASE, device=device,
                           groups=[("A", 2, ring), ("B", 2)])))
    return found


def _group(entry):
    fields = [f'"{entry[0]}"', str(entry[1])] + [f'"{net}"'
                                                 for net in entry[2:]]
    return "[" + ", ".join(fields) + "]"


def table(name, values):
    kind = RING[values["device"]][0]
    groups = ",\n    ".join(_group(entry) for entry in values["groups"])
    return "\n".join([
        "[[set]]",
        f'name      = "{name}"',
        f'device    = "{values["device"]}"',
        f'unit_w_nm = {values["unit_w_nm"]}',
        f'unit_l_nm = {values["unit_l_nm"]}',
        f'fingers   = {values["fingers"]}',
        "groups    = [",
        f"    {groups},",
        "]",
        f'dummies   = {values["dummies"]}',
        f'guard     = {{ kind = "{kind}", width_nm = {values["width_nm"]}, '
        f'contact_pitch_nm = {values["pitch_nm"]} }}',
        "",
    ])


def main():
    rule = "# " + "-" * 75
    print(rule)
    print("# unit_array.toml  unit-array sets drawn and signed off in CI")
    print(rule)
    print("# Written by tests/cases/sweep/make_unit_array.py; rerun it "
          "rather than")
    print("# editing this file.")
    print()
    print('primitive = "unit_array"')
    print()
    for name, values in sets():
        print(table(name, values))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cascode_mirror.py  writes the cascoded mirror sweep set list
# ---------------------------------------------------------------------------
# Run as: python3 tests/cases/sweep/make_cascode_mirror.py > FILE

BASE = {
    "device":          "sg13_lv_nmos",
    "unit_w_nm":       2000,
    "unit_l_nm":       500,
    "fingers":         1,
    "reference":       2,
    "outputs":         [2],
    "cascode_w_nm":    3000,
    "cascode_l_nm":    130,
    "cascode_fingers": 1,
    "dummies":         1,
    "width_nm":        300,
    "pitch_nm":        500,
}

# least fingers: three tracks over a mirror unit and four over a cascode
# unit for one output; 16 cascode tracks for seven outputs
LEAST = dict(unit_w_nm=1110, unit_l_nm=130, reference=1, outputs=[2],
             cascode_w_nm=1520, dummies=0, pitch_nm=340)
MID   = dict(unit_w_nm=3005, unit_l_nm=300, fingers=2, reference=3,
             outputs=[4, 6], cascode_w_nm=4005, cascode_l_nm=200,
             cascode_fingers=3, dummies=2, width_nm=1000, pitch_nm=800)

# name, changes from BASE
NMOS = [
    ("least",   LEAST),
    # widest fingers, longest channels, most fingers
    ("w20000",  dict(unit_w_nm=20000, cascode_w_nm=20000, reference=1)),
    ("l10000",  dict(unit_l_nm=10000, cascode_l_nm=10000)),
    ("f8",      dict(fingers=8, cascode_fingers=8, outputs=[3])),
    # most units, most outputs, most dummies and widest ring
    ("u16",     dict(reference=16, outputs=[16], dummies=0)),
    ("o7",      dict(unit_w_nm=3570, reference=1,
                     outputs=[2, 2, 3, 2, 4, 2, 8], cascode_w_nm=6440,
                     dummies=0)),
    ("d4",      dict(dummies=4, width_nm=5000, pitch_nm=2000)),
    # between
    ("mid",     MID),
]

PMOS = [("least", LEAST), ("mid", MID)]


def sets():
    found = [(f"cm_n_{name}", dict(BASE, **changes))
             for name, changes in NMOS]
    found += [(f"cm_p_{name}", dict(BASE, device="sg13_lv_pmos", **changes))
              for name, changes in PMOS]
    return found


def table(name, values):
    kind = "ntap" if values["device"].endswith("pmos") else "ptap"
    outputs = ", ".join(str(units) for units in values["outputs"])
    return "\n".join([
        "[[set]]",
        f'name            = "{name}"',
        f'device          = "{values["device"]}"',
        f'unit_w_nm       = {values["unit_w_nm"]}',
        f'unit_l_nm       = {values["unit_l_nm"]}',
        f'fingers         = {values["fingers"]}',
        f'reference       = {values["reference"]}',
        f'outputs         = [{outputs}]',
        f'cascode_w_nm    = {values["cascode_w_nm"]}',
        f'cascode_l_nm    = {values["cascode_l_nm"]}',
        f'cascode_fingers = {values["cascode_fingers"]}',
        f'dummies         = {values["dummies"]}',
        f'guard           = {{ kind = "{kind}", width_nm = '
        f'{values["width_nm"]}, contact_pitch_nm = {values["pitch_nm"]} }}',
        "",
    ])


def main():
    rule = "# " + "-" * 75
    print(rule)
    print("# cascode_mirror.toml  cascoded mirror sets drawn and signed off "
          "in CI")
    print(rule)
    print("# Written by tests/cases/sweep/make_cascode_mirror.py; rerun it "
          "rather")
    print("# than editing this file.")
    print()
    print('primitive = "cascode_mirror"')
    print()
    for name, values in sets():
        print(table(name, values))


if __name__ == "__main__":
    main()

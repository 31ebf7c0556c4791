#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cg_pair.py  writes the common-gate pair sweep set list
# ---------------------------------------------------------------------------
# Run as: python3 tests/cases/sweep/make_cg_pair.py > FILE

BASE = {
    "device":    "sg13_lv_nmos",
    "unit_w_nm": 2000,
    "unit_l_nm": 130,
    "fingers":   1,
    "units":     2,
    "dummies":   1,
    "width_nm":  300,
    "pitch_nm":  500,
}

# name, changes from BASE
NMOS = [
    # least finger (four tracks over it), units, dummies and ring
    ("least",   dict(unit_w_nm=1520, dummies=0, pitch_nm=340)),
    # widest finger, longest channel, most fingers, units and dummies
    ("w20000",  dict(unit_w_nm=20000)),
    ("l10000",  dict(unit_l_nm=10000, units=3)),
    ("f8",      dict(fingers=8, units=3, dummies=2)),
    ("u16",     dict(units=16, dummies=0)),
    ("d4",      dict(dummies=4, width_nm=5000, pitch_nm=2000)),
    # between
    ("mid",     dict(unit_w_nm=3005, unit_l_nm=300, fingers=2, units=5,
                     dummies=2, width_nm=1000, pitch_nm=800)),
]

PMOS = [
    ("least",   dict(unit_w_nm=1520, dummies=0, pitch_nm=340)),
    ("mid",     dict(unit_w_nm=3005, unit_l_nm=300, fingers=2, units=5,
                     dummies=2, width_nm=1000, pitch_nm=800)),
]


def sets():
    found = [(f"cg_n_{name}", dict(BASE, **changes))
             for name, changes in NMOS]
    found += [(f"cg_p_{name}", dict(BASE, device="sg13_lv_pmos", **changes))
              for name, changes in PMOS]
    return found


def table(name, values):
    kind = "ntap" if values["device"].endswith("pmos") else "ptap"
    return "\n".join([
        "[[set]]",
        f'name      = "{name}"',
        f'device    = "{values["device"]}"',
        f'unit_w_nm = {values["unit_w_nm"]}',
        f'unit_l_nm = {values["unit_l_nm"]}',
        f'fingers   = {values["fingers"]}',
        f'units     = {values["units"]}',
        f'dummies   = {values["dummies"]}',
        f'guard     = {{ kind = "{kind}", width_nm = {values["width_nm"]}, '
        f'contact_pitch_nm = {values["pitch_nm"]} }}',
        "",
    ])


def main():
    rule = "# " + "-" * 75
    print(rule)
    print("# cg_pair.toml  common-gate pair sets drawn and signed off in CI")
    print(rule)
    print("# Written by tests/cases/sweep/make_cg_pair.py; rerun it rather "
          "than")
    print("# editing this file.")
    print()
    print('primitive = "cg_pair"')
    print()
    for name, values in sets():
        print(table(name, values))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cap_array.py  writes the MIM capacitor array sweep set list
# ---------------------------------------------------------------------------
# Run as: python3 tests/cases/sweep/make_cap_array.py > FILE

BASE = {
    "unit_w_nm":  5000,
    "unit_l_nm":  5000,
    "capacitors": [("A", 2, "A_P", "A_M"), ("B", 2, "B_P", "B_M")],
    "dummies":    0,
}


def caps(count, units, prefix="C"):
    return [(f"{prefix}{k}", units, f"{prefix}{k}_P", f"{prefix}{k}_M")
            for k in range(count)]


# name, changes from BASE
SETS = [
    # least unit (MIM.a and MIM.f), one capacitor of one unit
    ("least",   dict(unit_w_nm=1140, unit_l_nm=1145,
                     capacitors=[("A", 1, "A_P", "A_M")])),
    # greatest unit: the longest side and 5625 um2 (MIM.g)
    ("mim_g",   dict(unit_w_nm=56250, unit_l_nm=100000,
                     capacitors=[("A", 1, "A_P", "A_M")])),
    # most units of one capacitor, most capacitors, most dummies
    ("u32",     dict(capacitors=[("A", 32, "A_P", "A_M")])),
    ("c8",      dict(unit_l_nm=20000, capacitors=caps(8, 2))),
    ("d2",      dict(unit_l_nm=10000, dummies=2)),
    # between: odd counts on triples, one dummy ring, shared nets
    ("mid",     dict(unit_w_nm=3005, unit_l_nm=12000, dummies=1,
                     capacitors=[("A", 3, "X", "Y"), ("B", 5, "Y", "X"),
                                 ("C", 4, "Z", "Y")])),
    # rows placement: least unit on one row, most units on one row, most
    # capacitors as four bridged pairs on two rows, and a pair beside a
    # single capacitor
    ("rows_least", dict(unit_w_nm=1140, unit_l_nm=1145, placement="rows",
                        rows=1, capacitors=[("A", 1, "A_P", "A_M")])),
    ("rows_u32",   dict(placement="rows", rows=1,
                        capacitors=[("A", 32, "A_P", "A_M")])),
    ("rows_c8",    dict(placement="rows", rows=2,
                        capacitors=[("A", 2, "P0", "M0"), ("B", 2, "M0", "P0"),
                                    ("C", 2, "M1", "P1"), ("D", 2, "P1", "M1"),
                                    ("E", 2, "P2", "M2"), ("F", 2, "M2", "P2"),
                                    ("G", 2, "M3", "P3"),
                                    ("H", 2, "P3", "M3")])),
    ("rows_mid",   dict(unit_w_nm=3005, unit_l_nm=12000, placement="rows",
                        rows=2,
                        capacitors=[("A", 3, "X", "Y"), ("B", 3, "Y", "X"),
                                    ("C", 4, "Z", "W")])),
]


def table(name, values):
    entries = ", ".join(f'["{n}", {u}, "{plus}", "{minus}"]'
                        for n, u, plus, minus in values["capacitors"])
    return "\n".join([
        "[[set]]",
        f'name       = "{name}"',
        'device     = "cap_cmim"',
        f'unit_w_nm  = {values["unit_w_nm"]}',
        f'unit_l_nm  = {values["unit_l_nm"]}',
        f"capacitors = [{entries}]",
        f'dummies    = {values["dummies"]}',
        'dummy_net  = "VSS"',
    ] + ([f'placement  = "{values["placement"]}"',
          f'rows       = {values["rows"]}'] if "placement" in values
         else []) + [""])


def main():
    rule = "# " + "-" * 75
    print(rule)
    print("# cap_array.toml  MIM capacitor array sets drawn and signed off "
          "in CI")
    print(rule)
    print("# Written by tests/cases/sweep/make_cap_array.py; rerun it rather "
          "than")
    print("# editing this file.")
    print()
    print('primitive = "cap_array"')
    print()
    for name, changes in SETS:
        print(table(f"cap_{name}", dict(BASE, **changes)))


if __name__ == "__main__":
    main()

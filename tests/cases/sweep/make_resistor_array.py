#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_resistor_array.py  writes the resistor array sweep set list
# ---------------------------------------------------------------------------
# Run as: python3 tests/cases/sweep/make_resistor_array.py > FILE


def bus(count):
    return [("VDD", f"OUT{k}") for k in range(count)]


def own(count):
    return [(f"P{k}", f"M{k}") for k in range(count)]


BASE = {
    "w_nm":      500,
    "l_nm":      1000,
    "segments":  1,
    "resistors": bus(2),
    "pairs":     [],
    "dummies":   1,
    "width_nm":  300,
    "pitch_nm":  500,
}

# name, changes from BASE
SETS = [
    # least of every field, one resistor with its own ends
    ("least", dict(l_nm=500, resistors=[("A", "B")], dummies=0,
                   pitch_nm=340)),
    # widest segments, most dummies, widest ring at its greatest pitch
    ("wide",  dict(w_nm=10000, l_nm=2000, segments=2, pairs=[(0, 1)],
                   dummies=4, width_nm=5000, pitch_nm=2000)),
    # longest segments
    ("long",  dict(l_nm=50000)),
    # most segments in series, most resistors side by side
    ("s16",   dict(segments=16, resistors=[("A", "B")])),
    ("r16",   dict(resistors=own(16))),
    # between: two pairs on a bus, and an odd chain
    ("mid",   dict(w_nm=1505, l_nm=3005, segments=4, resistors=bus(4),
                   pairs=[(0, 2), (3, 1)], dummies=2, width_nm=1000,
                   pitch_nm=800)),
    ("odd",   dict(w_nm=805, l_nm=1505, segments=3, resistors=bus(3))),
]


def sets():
    return [(f"rs_{name}", dict(BASE, **changes)) for name, changes in SETS]


def table(name, values):
    resistors = ", ".join(f'["{plus}", "{minus}"]'
                          for plus, minus in values["resistors"])
    pairs = ", ".join(f"[{a}, {b}]" for a, b in values["pairs"])
    return "\n".join([
        "[[set]]",
        f'name      = "{name}"',
        'device    = "rppd"',
        f'w_nm      = {values["w_nm"]}',
        f'l_nm      = {values["l_nm"]}',
        f'segments  = {values["segments"]}',
        f"resistors = [{resistors}]",
        f"pairs     = [{pairs}]",
        f'dummies   = {values["dummies"]}',
        f'guard     = {{ kind = "ptap", width_nm = {values["width_nm"]}, '
        f'contact_pitch_nm = {values["pitch_nm"]} }}',
        "",
    ])


def main():
    rule = "# " + "-" * 75
    print(rule)
    print("# resistor_array.toml  resistor array sets drawn and signed off "
          "in CI")
    print(rule)
    print("# Written by tests/cases/sweep/make_resistor_array.py; rerun it "
          "rather")
    print("# than editing this file.")
    print()
    print('primitive = "resistor_array"')
    print()
    for name, values in sets():
        print(table(name, values))


if __name__ == "__main__":
    main()

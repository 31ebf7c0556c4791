#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_switch_array.py  writes the switch-array sweep set list
# ---------------------------------------------------------------------------
# Run as: python3 tests/cases/sweep/make_switch_array.py > FILE
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from llaweave.params import ideal_weights  # noqa: E402

BASE = {
    "device":    "sg13_lv_nmos",
    "unit_w_nm": 2000,
    "unit_l_nm": 130,
    "fingers":   1,
    "phases":    8,
    "phi0_deg":  0,
    "weights":   None,
    "dummies":   1,
    "width_nm":  300,
    "pitch_nm":  500,
}


def sine(phases, phi0_deg, scale):
    return [round(scale * w) for w in ideal_weights(phases, phi0_deg)]


# name, changes from BASE; weights default to the sine law at scale 7
SETS = [
    # the four sets of the first random draw
    ("h1_set1", dict(unit_w_nm=2500, phases=6, weights=[0, 6, 6, 0, 6, 6],
                     dummies=0)),
    ("h1_set2", dict(unit_l_nm=150, phases=6, weights=[0, 7, 7, 0, 7, 7],
                     dummies=2)),
    ("h1_set3", dict(unit_w_nm=2500, unit_l_nm=200, fingers=2, phases=12,
                     weights=[0, 3, 6, 7, 6, 3, 0, 3, 6, 7, 6, 4],
                     dummies=0, width_nm=1000)),
    ("h1_set4", dict(unit_w_nm=1500, unit_l_nm=300, phases=8,
                     weights=[0, 7, 10, 7, 0, 7, 10, 7], dummies=2,
                     width_nm=1000)),

    # phase counts with sine-law weights at two scales
    ("sw_p4_s3",   dict(phases=4, weights=sine(4, 0, 3))),
    ("sw_p4_s16",  dict(phases=4, weights=sine(4, 0, 16), dummies=3)),
    ("sw_p6_s3",   dict(phases=6, weights=sine(6, 0, 3), fingers=3)),
    ("sw_p6_s12",  dict(phases=6, weights=sine(6, 0, 12))),
    ("sw_p8_s3",   dict(phases=8, weights=sine(8, 0, 3))),
    ("sw_p8_s12",  dict(phases=8, weights=sine(8, 0, 12), dummies=4)),
    ("sw_p12_s3",  dict(phases=12, phi0_deg=15, weights=sine(12, 15, 3))),
    ("sw_p12_s12", dict(phases=12, weights=sine(12, 0, 12), dummies=0)),
    ("sw_p16_s3",  dict(phases=16, weights=sine(16, 0, 3))),
    # the widest ring that keeps this set within the area limit
    ("sw_p16_cap", dict(phases=16, weights=sine(16, 0, 24), dummies=0,
                        width_nm=1470)),
    ("sw_p32",     dict(phases=32, weights=[0, 1] + [0] * 14 + [1, 2]
                        + [0] * 14, unit_w_nm=880, width_nm=340)),

    # finger size, length and count at their ends and between
    ("sw_w880",    dict(unit_w_nm=880)),
    ("sw_w3500",   dict(unit_w_nm=3500, fingers=2)),
    # a finger of an odd multiple of 5 nm, whose half is off the grid
    ("sw_w2005",   dict(unit_w_nm=2005, phases=4, weights=sine(4, 0, 3),
                        dummies=2)),
    ("sw_w20000",  dict(unit_w_nm=20000, phases=4, weights=sine(4, 0, 2))),
    ("sw_l135",    dict(unit_l_nm=135, weights=sine(8, 0, 3))),
    ("sw_l500",    dict(unit_l_nm=500, fingers=4, phases=4,
                        weights=sine(4, 0, 2))),
    ("sw_l10000",  dict(unit_l_nm=10000, phases=4, weights=[0, 1, 0, 1],
                        dummies=0)),
    # a set of a random draw whose gate bars ran 205 nm under the tap strip
    # and failed M1.e beside eleven other cells; it passed alone, so it
    # stands here as coverage of long fingers and four dummies
    ("sw_l905_d4", dict(unit_w_nm=3265, unit_l_nm=905, fingers=4, phases=6,
                        weights=[0, 0, 0, 1, 0, 9], dummies=4,
                        width_nm=1535, pitch_nm=1100)),
    ("sw_f5",      dict(fingers=5, phases=4, weights=[0, 1, 0, 1])),
    ("sw_f6",      dict(fingers=6, phases=4, weights=[0, 2, 0, 1])),
    ("sw_f7",      dict(fingers=7, phases=6, weights=sine(6, 0, 1))),
    ("sw_f8",      dict(fingers=8, phases=4, weights=[1, 1, 1, 1],
                        dummies=2)),

    # weights, phase offset, dummies and ring at their ends and between
    ("sw_weight64", dict(phases=4, weights=[0, 64, 0, 64], dummies=0)),
    ("sw_ramp",     dict(weights=[0, 1, 2, 3, 4, 5, 6, 7], dummies=3)),
    ("sw_phi90",    dict(phases=4, phi0_deg=90, weights=sine(4, 90, 3))),
    ("sw_phi359",   dict(phi0_deg=359, weights=sine(8, 359, 7))),
    ("sw_ring5000", dict(phases=4, weights=sine(4, 0, 3), width_nm=5000,
                         pitch_nm=2000)),
    ("sw_ring340",  dict(phases=6, weights=sine(6, 0, 3), pitch_nm=340,
                         dummies=4)),
]


def table(name, changes):
    values = dict(BASE, **changes)
    if values["weights"] is None:
        values["weights"] = sine(values["phases"], values["phi0_deg"], 7)
    weights = ", ".join(str(w) for w in values["weights"])
    return "\n".join([
        "[[set]]",
        f'name      = "{name}"',
        f'device    = "{values["device"]}"',
        f'unit_w_nm = {values["unit_w_nm"]}',
        f'unit_l_nm = {values["unit_l_nm"]}',
        f'fingers   = {values["fingers"]}',
        f'phases    = {values["phases"]}',
        f'phi0_deg  = {values["phi0_deg"]}',
        f'weights   = [{weights}]',
        f'dummies   = {values["dummies"]}',
        f'guard     = {{ kind = "ptap", width_nm = {values["width_nm"]}, '
        f'contact_pitch_nm = {values["pitch_nm"]} }}',
        "",
    ])


def main():
    rule = "# " + "-" * 75
    print(rule)
    print("# switch_array.toml  switch-array sets drawn and signed off in CI")
    print(rule)
    print("# Written by tests/cases/sweep/make_switch_array.py; rerun it "
          "rather than")
    print("# editing this file. The random draw of design review finding H1 "
          "gave no")
    print("# phase offset or ring contact pitch for its four sets, so 0 deg "
          "and 500 nm")
    print("# are taken.")
    print()
    for name, changes in SETS:
        print(table(name, changes))


if __name__ == "__main__":
    main()

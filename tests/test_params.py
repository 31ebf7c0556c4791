# ---------------------------------------------------------------------------
# test_params.py  limits, types and names of the parameter sets
# ---------------------------------------------------------------------------
"""Field checks of GuardRing and SwitchArray, and of reading design files."""

import copy
import dataclasses
from pathlib import Path

import pytest

from llaweave import design
from llaweave.params import (AREA_FIELDS, GuardRing, ParamError, SwitchArray,
                             finger_width, guard_ring_from, switch_array_from)

CASES = Path(__file__).resolve().parent / "cases" / "params"

BASE_GUARD = {
    "kind":             "ptap",
    "width_nm":         300,
    "contact_pitch_nm": 500,
}

BASE_ARRAY = {
    "name":      "hrm8_sw",
    "device":    "sg13_lv_nmos",
    "unit_w_nm": 2000,
    "unit_l_nm": 130,
    "fingers":   1,
    "phases":    8,
    "phi0_deg":  0,
    "weights":   [0, 5, 7, 5, 0, 5, 7, 5],
    "dummies":   1,
    "guard":     BASE_GUARD,
}


def array_table(**changes):
    table = copy.deepcopy(BASE_ARRAY)
    table.update(changes)
    return table


def guard_table(**changes):
    table = copy.deepcopy(BASE_GUARD)
    table.update(changes)
    return table


def refused(field, build, *args):
    with pytest.raises(ParamError) as caught:
        build(*args)
    assert caught.value.field == field, str(caught.value)
    return caught.value


# ---------------------------------------------------------------------------
# Base sets
# ---------------------------------------------------------------------------

def test_base_array_accepted():
    array = switch_array_from(array_table())

    assert array.weights == (0, 5, 7, 5, 0, 5, 7, 5)
    assert array.guard == GuardRing("ptap", 300, 500)


def test_base_guard_accepted():
    assert guard_ring_from(guard_table()) == GuardRing("ptap", 300, 500)


def test_param_error_is_value_error():
    error = refused("SwitchArray.fingers", switch_array_from,
                    array_table(fingers=0))

    assert isinstance(error, ValueError)
    assert str(error).startswith("SwitchArray.fingers: ")


def test_array_frozen():
    array = switch_array_from(array_table())

    with pytest.raises(dataclasses.FrozenInstanceError):
        array.fingers = 2


# ---------------------------------------------------------------------------
# SwitchArray limits
# ---------------------------------------------------------------------------

ARRAY_ACCEPTED = [
    ("unit_w_nm", 880),
    ("unit_w_nm", 885),
    ("unit_w_nm", 20000),
    ("unit_l_nm", 130),
    ("unit_l_nm", 10000),
    ("fingers",   1),
    ("fingers",   8),
    ("phi0_deg",  0),
    ("phi0_deg",  359),
    ("dummies",   0),
    ("dummies",   4),
    ("name",      "sw"),
    ("name",      "_hrm8_sw_2"),
]


@pytest.mark.parametrize("name, value", ARRAY_ACCEPTED)
def test_array_value_accepted(name, value):
    array = switch_array_from(array_table(**{name: value}))

    assert getattr(array, name) == value


ARRAY_REFUSED = [
    ("unit_w_nm", 875),
    ("unit_w_nm", 300),
    ("unit_w_nm", 145),
    ("unit_w_nm", 20005),
    ("unit_w_nm", 2001),
    ("unit_w_nm", 155),
    ("unit_w_nm", 285),
    ("unit_w_nm", 295),
    ("unit_w_nm", 0),
    ("unit_w_nm", -1000),
    ("unit_l_nm", 125),
    ("unit_l_nm", 10005),
    ("unit_l_nm", 131),
    ("unit_l_nm", 50),
    ("fingers",   0),
    ("fingers",   9),
    ("phases",    2),
    ("phases",    34),
    ("phi0_deg",  -1),
    ("phi0_deg",  360),
    ("dummies",   -1),
    ("dummies",   5),
    ("name",      ""),
    ("name",      "2sw"),
    ("name",      "hrm8-sw"),
    ("name",      "hrm8 sw"),
    ("name",      5),
    ("name",      None),
    ("device",    "nokit"),
    ("device",    ""),
    ("device",    5),
    ("device",    True),
    ("device",    "sg13_lv_pmos"),
]


@pytest.mark.parametrize("name, value", ARRAY_REFUSED)
def test_array_value_refused(name, value):
    refused(f"SwitchArray.{name}", switch_array_from,
            array_table(**{name: value}))


# ---------------------------------------------------------------------------
# SwitchArray types
# ---------------------------------------------------------------------------

INTEGER_FIELDS = ["unit_w_nm", "unit_l_nm", "fingers", "phases",
                  "phi0_deg", "dummies"]


def wrong_types(value):
    return [f"{value}n", str(value), float(value), True, False, None,
            [value]]


ARRAY_WRONG_TYPES = [(name, bad) for name in INTEGER_FIELDS
                     for bad in wrong_types(BASE_ARRAY[name])]
ARRAY_WRONG_TYPES.append(("unit_w_nm", "2000n"))
ARRAY_WRONG_TYPES.append(("unit_l_nm", "0.13u"))


@pytest.mark.parametrize("name, value", ARRAY_WRONG_TYPES)
def test_array_wrong_type_refused(name, value):
    error = refused(f"SwitchArray.{name}", switch_array_from,
                    array_table(**{name: value}))

    assert "integer" in str(error)


# ---------------------------------------------------------------------------
# Finger width rules
# ---------------------------------------------------------------------------

# R5: the PCell draws no contacts on such a finger; the rule is shared by
# every primitive, though the switch array refuses these widths anyway
@pytest.mark.parametrize("width, accepted", [
    (150, True),
    (155, False),
    (280, True),
    (285, False),
    (290, True),
    (295, False),
    (300, True),
    (305, True),
    (315, True),
])
def test_narrow_finger_rule(width, accepted):
    if accepted:
        assert finger_width("Unit", "w_nm", width, "sg13_lv_nmos") == width
    else:
        error = refused("Unit.w_nm", finger_width, "Unit", "w_nm", width,
                        "sg13_lv_nmos")
        assert "10 nm" in str(error)


@pytest.mark.parametrize("width, accepted", [(875, False), (880, True)])
def test_switch_finger_holds_two_straps(width, accepted):
    table = array_table(unit_w_nm=width)

    if accepted:
        assert switch_array_from(table).unit_w_nm == width
    else:
        error = refused("SwitchArray.unit_w_nm", switch_array_from, table)
        assert "880 nm" in str(error) and "M2.b" in str(error)


# ---------------------------------------------------------------------------
# Area limit
# ---------------------------------------------------------------------------

# 16 phases at the sine law of scale 24; the ring width moves the area
# across the limit in one 5 nm step
WIDE_RING = array_table(
    phases=16, dummies=0,
    weights=[0, 9, 17, 22, 24, 22, 17, 9, 0, 9, 17, 22, 24, 22, 17, 9])


def test_array_just_under_area_limit_accepted():
    table = copy.deepcopy(WIDE_RING)
    table["guard"]["width_nm"] = 1470

    assert switch_array_from(table).guard.width_nm == 1470


def test_array_just_over_area_limit_refused():
    table = copy.deepcopy(WIDE_RING)
    table["guard"]["width_nm"] = 1475

    error = refused(AREA_FIELDS, switch_array_from, table)
    assert "(40,002.3 um2)" in str(error) and "CI's time" in str(error)


@pytest.mark.parametrize("change", [
    {"unit_l_nm": 10000, "fingers": 2},
    {"fingers": 8, "weights": [0, 64, 0, 64, 0, 64, 0, 64]},
])
def test_array_far_over_area_limit_refused(change):
    refused(AREA_FIELDS, switch_array_from, array_table(**change))


# ---------------------------------------------------------------------------
# Phases and weights
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("phases", [4, 6, 8, 16, 32])
def test_even_phases_accepted(phases):
    weights = [1] + [0] * (phases - 1)
    array = switch_array_from(array_table(phases=phases, weights=weights))

    assert array.phases == phases
    assert len(array.weights) == phases


@pytest.mark.parametrize("phases", [5, 7, 9, 31])
def test_odd_phases_refused(phases):
    table = array_table(phases=phases, weights=[1] * phases)

    error = refused("SwitchArray.phases", switch_array_from, table)
    assert "even" in str(error)


@pytest.mark.parametrize("phases", [3, 33])
def test_phases_past_range_refused(phases):
    table = array_table(phases=phases, weights=[1] * phases)

    refused("SwitchArray.phases", switch_array_from, table)


@pytest.mark.parametrize("weights", [
    [0, 5, 7, 5, 0, 5, 7],
    [0, 5, 7, 5, 0, 5, 7, 5, 0],
    [],
    [0] * 8,
    "05750575",
    5,
    None,
    {"0": 5},
])
def test_bad_weights_refused(weights):
    refused("SwitchArray.weights", switch_array_from,
            array_table(weights=weights))


@pytest.mark.parametrize("weight, accepted", [
    (0,    True),
    (64,   True),
    (65,   False),
    (-1,   False),
    (5.0,  False),
    ("5",  False),
    (True, False),
    (None, False),
])
def test_single_weight_limits(weight, accepted):
    weights = [0, weight, 7, 5, 0, 5, 7, 5]
    table = array_table(weights=weights)

    if accepted:
        assert switch_array_from(table).weights[1] == weight
    else:
        refused("SwitchArray.weights[1]", switch_array_from, table)


def test_one_nonzero_weight_accepted():
    weights = [0, 0, 0, 0, 0, 0, 0, 1]
    array = switch_array_from(array_table(weights=weights))

    assert array.paths == [(7, 1)]


def test_weights_list_refused_by_constructor():
    values = array_table(guard=GuardRing("ptap"))

    refused("SwitchArray.weights", lambda: SwitchArray(**values))


# ---------------------------------------------------------------------------
# Guard ring of the array
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_pmos_switches_refused(kind):
    table = array_table(device="sg13_lv_pmos", guard=guard_table(kind=kind))

    error = refused("SwitchArray.device", switch_array_from, table)
    assert "only nMOS switches" in str(error)


def test_ntap_ring_around_nmos_switches_refused():
    table = array_table(guard=guard_table(kind="ntap"))

    error = refused("SwitchArray.guard", switch_array_from, table)
    assert "does not fit" in str(error)


def test_guard_dict_refused_by_constructor():
    values = array_table(weights=tuple(BASE_ARRAY["weights"]))

    refused("SwitchArray.guard", lambda: SwitchArray(**values))


@pytest.mark.parametrize("guard", ["ptap", 300, ["ptap"]])
def test_guard_not_table_names_array_field(guard):
    refused("SwitchArray.guard", switch_array_from, array_table(guard=guard))


@pytest.mark.parametrize("guard", ["ptap", 300, ["ptap"]])
def test_guard_not_table_refused(guard):
    with pytest.raises(ParamError):
        switch_array_from(array_table(guard=guard))


def test_guard_field_error_names_ring_field():
    table = array_table(guard=guard_table(width_nm=295))

    refused("GuardRing.width_nm", switch_array_from, table)


# ---------------------------------------------------------------------------
# Missing and unknown fields
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(BASE_ARRAY))
def test_array_missing_field_refused(name):
    table = array_table()
    del table[name]

    error = refused(f"SwitchArray.{name}", switch_array_from, table)
    assert "missing" in str(error)


@pytest.mark.parametrize("name", ["colour", "unit_w", "Fingers", "guard_ring"])
def test_array_unknown_field_refused(name):
    table = array_table(**{name: 1})

    error = refused(f"SwitchArray.{name}", switch_array_from, table)
    assert "unknown" in str(error)


@pytest.mark.parametrize("table", [None, 5, "hrm8_sw", [BASE_ARRAY]])
def test_array_not_table_refused(table):
    refused("SwitchArray", switch_array_from, table)


def test_array_fields_all_tested():
    names = {f.name for f in dataclasses.fields(SwitchArray)}

    assert names == set(BASE_ARRAY)


# ---------------------------------------------------------------------------
# GuardRing limits and types
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [
    ("kind",             "ptap"),
    ("kind",             "ntap"),
    ("width_nm",         300),
    ("width_nm",         5000),
    ("contact_pitch_nm", 340),
    ("contact_pitch_nm", 2000),
])
def test_guard_value_accepted(name, value):
    ring = guard_ring_from(guard_table(**{name: value}))

    assert getattr(ring, name) == value


GUARD_REFUSED = [
    ("kind",             "nokit"),
    ("kind",             "PTAP"),
    ("kind",             ""),
    ("kind",             5),
    ("kind",             None),
    ("width_nm",         295),
    ("width_nm",         5005),
    ("width_nm",         301),
    ("contact_pitch_nm", 335),
    ("contact_pitch_nm", 2005),
    ("contact_pitch_nm", 501),
]


@pytest.mark.parametrize("name, value", GUARD_REFUSED)
def test_guard_value_refused(name, value):
    refused(f"GuardRing.{name}", guard_ring_from, guard_table(**{name: value}))


GUARD_WRONG_TYPES = [(name, bad) for name in ["width_nm", "contact_pitch_nm"]
                     for bad in wrong_types(BASE_GUARD[name])]


@pytest.mark.parametrize("name, value", GUARD_WRONG_TYPES)
def test_guard_wrong_type_refused(name, value):
    error = refused(f"GuardRing.{name}", guard_ring_from,
                    guard_table(**{name: value}))

    assert "integer" in str(error)


@pytest.mark.parametrize("name, value", GUARD_REFUSED)
def test_guard_constructor_refused(name, value):
    values = guard_table(**{name: value})

    refused(f"GuardRing.{name}", lambda: GuardRing(**values))


def test_guard_missing_kind_refused():
    table = guard_table()
    del table["kind"]

    error = refused("GuardRing.kind", guard_ring_from, table)
    assert "missing" in str(error)


@pytest.mark.parametrize("name, default", [
    ("width_nm",         300),
    ("contact_pitch_nm", 500),
])
def test_guard_missing_sized_field_takes_default(name, default):
    table = guard_table()
    del table[name]

    assert getattr(guard_ring_from(table), name) == default


@pytest.mark.parametrize("name", ["colour", "width", "pitch_nm"])
def test_guard_unknown_field_refused(name):
    error = refused(f"GuardRing.{name}", guard_ring_from,
                    guard_table(**{name: 1}))

    assert "unknown" in str(error)


@pytest.mark.parametrize("table", [None, "ptap", 300, ["ptap"]])
def test_guard_not_table_refused_alone(table):
    refused("GuardRing", guard_ring_from, table)


def test_guard_fields_all_tested():
    names = {f.name for f in dataclasses.fields(GuardRing)}

    assert names == set(BASE_GUARD)


# ---------------------------------------------------------------------------
# Design files
# ---------------------------------------------------------------------------

def test_real_design_file_loads():
    cells = design.load()

    assert set(cells) == {"switch_array", "gm_cell", "cb_cell", "bias_cell",
                          "load_array", *design.CAP_CELLS}
    assert isinstance(cells["switch_array"], SwitchArray)
    assert cells["switch_array"].name == "hrm8_sw"


# R5: bad PCell strings gave a broken device and exit status 0
@pytest.mark.parametrize("case, field", [
    ("r5_width_abc.toml",      "SwitchArray.unit_w_nm"),
    ("r5_width_0285u.toml",    "SwitchArray.unit_w_nm"),
    ("r5_width_2uu.toml",      "SwitchArray.unit_w_nm"),
    ("r5_width_minus_1u.toml", "SwitchArray.unit_w_nm"),
    ("r5_length_005u.toml",    "SwitchArray.unit_l_nm"),
])
def test_bad_pcell_value_refused(case, field):
    path = CASES / case

    assert path.is_file()
    refused(field, design.load, path)


def test_garbled_design_file_refused():
    path = CASES / "garbled.toml"

    assert path.is_file()
    error = refused(str(path), design.load, path)
    assert "not TOML" in str(error)


def test_missing_design_file_refused(tmp_path):
    path = tmp_path / "absent.toml"

    error = refused(str(path), design.load, path)
    assert "cannot be read" in str(error)


def test_design_directory_refused(tmp_path):
    refused(str(tmp_path), design.load, tmp_path)


def test_design_without_switch_array_refused():
    path = CASES / "no_switch_array.toml"

    refused("no_switch_array.toml.switch_array", design.load, path)


def test_empty_design_file_refused(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("")

    refused("empty.toml.switch_array", design.load, path)

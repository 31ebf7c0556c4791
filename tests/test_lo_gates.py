# ---------------------------------------------------------------------------
# test_lo_gates.py  LO driver parameter set and its gates
# ---------------------------------------------------------------------------
import pytest

from llaweave import lo_gates
from llaweave.params import ParamError, lo_driver_from

GOOD = {"name": "lo_test", "kit": "ihp-sg13g2", "phases": 8,
        "nmos_w_nm": 1000, "pmos_w_nm": 2000, "l_nm": 130,
        "inverter": [1, 1], "delay_stages": 2, "nand": [2, 1],
        "chain": [[2, 2], [8, 8], [32, 32]], "guard": {"kind": "ptap"}}


def with_field(**changes):
    table = dict(GOOD)
    table.update(changes)
    return table


def test_good_set_and_its_channel():
    p = lo_driver_from(GOOD)
    gates = lo_gates.channel_gates(p, 7)
    assert [g.kind for g in gates] == ["inv", "inv", "inv", "nand2", "inv",
                                       "inv", "inv"]
    # P7 = LO7 and not LO0
    assert gates[0].inputs == ("LO7",) and gates[2].inputs == ("LO0",)
    assert gates[-1].output == "P7"
    assert len(lo_gates.devices(p)) == 8 * (2 * 6 + 4)


@pytest.mark.parametrize("changes, field", [
    ({"kit": "nokit"}, "LoDriver.kit"),
    ({"phases": 7}, "LoDriver.phases"),
    ({"phases": 2}, "LoDriver.phases"),
    ({"phases": 34}, "LoDriver.phases"),
    ({"nmos_w_nm": 145}, "LoDriver.nmos_w_nm"),
    ({"pmos_w_nm": 20005}, "LoDriver.pmos_w_nm"),
    ({"l_nm": 125}, "LoDriver.l_nm"),
    ({"l_nm": "130"}, "LoDriver.l_nm"),
    ({"delay_stages": 1}, "LoDriver.delay_stages"),
    ({"delay_stages": 8}, "LoDriver.delay_stages"),
    ({"inverter": [1]}, "LoDriver.inverter"),
    ({"nand": [0, 1]}, "LoDriver.nand[0]"),
    ({"chain": [[2, 2], [8, 8]]}, "LoDriver.chain"),
    ({"chain": []}, "LoDriver.chain"),
    ({"chain": [[2, 2], [8, 129], [32, 32]]}, "LoDriver.chain[1][1]"),
    ({"guard": {"kind": "ntap"}}, "LoDriver.guard"),
    ({"colour": 1}, "LoDriver.colour"),
])
def test_bad_fields_are_refused_by_name(changes, field):
    with pytest.raises(ParamError) as error:
        lo_driver_from(with_field(**changes))
    assert error.value.field == field


def test_missing_field_is_refused():
    table = dict(GOOD)
    del table["chain"]
    with pytest.raises(ParamError, match="LoDriver.chain: missing"):
        lo_driver_from(table)

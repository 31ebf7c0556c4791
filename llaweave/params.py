# ---------------------------------------------------------------------------
# params.py  typed parameter sets of the layout primitives
# ---------------------------------------------------------------------------
"""Frozen parameter sets, checked field by field on construction."""

from dataclasses import MISSING, dataclass, fields
import math

# ---------------------------------------------------------------------------
# Kit devices and limits
# ---------------------------------------------------------------------------

KIT = "ihp-sg13g2"

# model name -> (minimum finger width, minimum length, guard ring that fits)
DEVICES = {
    "sg13_lv_nmos": {"w_min_nm": 150, "l_min_nm": 130, "ring": "ptap"},
    "sg13_lv_pmos": {"w_min_nm": 150, "l_min_nm": 130, "ring": "ntap"},
}

GRID_NM          = 5
FINGER_W_MAX_NM  = 20000
LENGTH_MAX_NM    = 10000
CONTACT_W_MIN_NM = 300
RING_W_MIN_NM    = 300
RING_W_MAX_NM    = 5000
PITCH_MIN_NM     = 340
PITCH_MAX_NM     = 2000
WEIGHT_MAX       = 64
PHASES_MAX       = 32
DUMMIES_MAX      = 4
SWITCH_W_MIN_NM  = 880
AREA_MAX_UM2     = 40000
AREA_FIELDS      = ("SwitchArray.phases, weights, fingers, unit_w_nm, "
                    "unit_l_nm, dummies, guard")
GROUPS_MAX       = 8
UNITS_MAX        = 16
ARRAY_GROUPS_MAX = 12            # unit array alone; the bias cell's 11 groups
ARRAY_UNITS_MAX  = 25            # unit array alone; a bias sink's 25 units
UNIT_AREA_FIELDS = ("UnitArray.groups, fingers, unit_w_nm, unit_l_nm, "
                    "dummies, guard")
GAP_MIN_NM       = 600
GAP_MAX_NM       = 5000
FEED_W_MIN_NM    = 500
FEED_W_MAX_NM    = 5000
FEED_L_MIN_NM    = 500
FEED_L_MAX_NM    = 60000
GM_AREA_FIELDS   = "GmCell.sizes, dummies, ring_width_nm, gap_nm"
BIAS_AREA_FIELDS = "BiasCell.sizes, dummies, ring_width_nm, gap_nm"
PAIR_UNITS_MIN   = 2
PAIR_AREA_FIELDS = "CgPair.units, fingers, unit_w_nm, unit_l_nm, dummies, guard"
OUTPUTS_MAX      = GROUPS_MAX - 1
CB_AREA_FIELDS   = "CbCell.sizes, dummies, ring_width_nm, gap_nm"
MIRROR_AREA_FIELDS = ("CascodeMirror.reference, outputs, fingers, unit_w_nm, "
                      "unit_l_nm, cascode_fingers, cascode_w_nm, "
                      "cascode_l_nm, dummies, guard")
RESISTOR_DEVICES = {"rppd"}
RES_W_MIN_NM     = 500           # Rppd.a
RES_W_MAX_NM     = 10000
RES_L_MIN_NM     = 500           # Rppd.e, SalBlock length
RES_L_MAX_NM     = 50000
SEGMENTS_MAX     = 16
RESISTORS_MAX    = 16
RES_AREA_FIELDS  = ("ResistorArray.w_nm, l_nm, segments, resistors, "
                    "dummies, guard")


class ParamError(ValueError):
    """A parameter set field that is missing, garbled or out of range."""

    def __init__(self, field, message):
        super().__init__(f"{field}: {message}")
        self.field = field


# ---------------------------------------------------------------------------
# Field checks
# ---------------------------------------------------------------------------

def _integer(owner, name, value, low, high):
    field = f"{owner}.{name}"
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParamError(field, f"must be an integer, got {value!r}")
    if not low <= value <= high:
        raise ParamError(field, f"{value} is outside {low} to {high}")
    return value


def _size(owner, name, value, low, high):
    value = _integer(owner, name, value, low, high)
    if value % GRID_NM:
        raise ParamError(f"{owner}.{name}",
                         f"{value} nm is off the {GRID_NM} nm grid")
    return value


def _cell_name(owner, value):
    if not isinstance(value, str) or not value.isidentifier():
        raise ParamError(f"{owner}.name",
                         f"must be a cell name, got {value!r}")
    return value


def _fitting_ring(owner, guard, device):
    if not isinstance(guard, GuardRing):
        raise ParamError(f"{owner}.guard",
                         f"must be a GuardRing, got {guard!r}")
    if guard.kind != DEVICES[device]["ring"]:
        raise ParamError(f"{owner}.guard",
                         f"{guard.kind} ring does not fit {device}")


def _choice(owner, name, value, allowed):
    field = f"{owner}.{name}"
    if not isinstance(value, str):
        raise ParamError(field, f"must be a name, got {value!r}")
    if value not in allowed:
        raise ParamError(field, f"unknown {value!r}, expected one of "
                                f"{', '.join(sorted(allowed))}")
    return value


def finger_width(owner, name, value, device):
    value = _size(owner, name, value, DEVICES[device]["w_min_nm"],
                  FINGER_W_MAX_NM)
    # the PCells draw no contacts on such a finger and do not complain
    if value < CONTACT_W_MIN_NM and value % 10:
        raise ParamError(f"{owner}.{name}",
                         f"{value} nm finger under {CONTACT_W_MIN_NM} nm must "
                         f"be a multiple of 10 nm")
    return value


# ---------------------------------------------------------------------------
# Parameter sets
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class GuardRing:
    kind: str
    width_nm: int = 300
    contact_pitch_nm: int = 500

    def __post_init__(self):
        _choice("GuardRing", "kind", self.kind, {"ptap", "ntap"})
        _size("GuardRing", "width_nm", self.width_nm,
              RING_W_MIN_NM, RING_W_MAX_NM)
        _size("GuardRing", "contact_pitch_nm", self.contact_pitch_nm,
              PITCH_MIN_NM, PITCH_MAX_NM)


@dataclass(frozen=True)
class SwitchArray:
    name: str
    device: str
    unit_w_nm: int
    unit_l_nm: int
    fingers: int
    phases: int
    phi0_deg: int
    weights: tuple
    dummies: int
    guard: GuardRing

    def __post_init__(self):
        owner = "SwitchArray"
        _cell_name(owner, self.name)
        _choice(owner, "device", self.device, set(DEVICES))
        # the switch array's tap strips, shields and straps are drawn for
        # the p-tap ring and the substrate only
        if DEVICES[self.device]["ring"] != "ptap":
            raise ParamError(f"{owner}.device",
                             f"{self.device} switch arrays are not drawn "
                             f"yet, only nMOS switches")
        finger_width(owner, "unit_w_nm", self.unit_w_nm, self.device)
        if self.unit_w_nm < SWITCH_W_MIN_NM:
            raise ParamError(f"{owner}.unit_w_nm",
                             f"{self.unit_w_nm} nm is under "
                             f"{SWITCH_W_MIN_NM} nm, the least finger that "
                             f"keeps its source and drain Metal2 straps and "
                             f"the gate pad 210 nm apart (M2.b)")
        _size(owner, "unit_l_nm", self.unit_l_nm,
              DEVICES[self.device]["l_min_nm"], LENGTH_MAX_NM)
        _integer(owner, "fingers", self.fingers, 1, 8)
        _integer(owner, "phases", self.phases, 4, PHASES_MAX)
        if self.phases % 2:
            raise ParamError(f"{owner}.phases",
                             f"{self.phases} must be even")
        _integer(owner, "phi0_deg", self.phi0_deg, 0, 359)
        if not isinstance(self.weights, tuple):
            raise ParamError(f"{owner}.weights",
                             f"must be a tuple, got {self.weights!r}")
        if len(self.weights) != self.phases:
            raise ParamError(f"{owner}.weights",
                             f"{len(self.weights)} weights for "
                             f"{self.phases} phases")
        for k, weight in enumerate(self.weights):
            _integer(owner, f"weights[{k}]", weight, 0, WEIGHT_MAX)
        if not any(self.weights):
            raise ParamError(f"{owner}.weights", "every weight is zero")
        _integer(owner, "dummies", self.dummies, 0, DUMMIES_MAX)
        _fitting_ring(owner, self.guard, self.device)
        self._check_area(owner)

    def _check_area(self, owner):
        from .switch_plan import outline_nm
        width, height = outline_nm(self)
        area = width * height / 1e6
        if area > AREA_MAX_UM2:
            raise ParamError(AREA_FIELDS,
                             f"the array would measure {width / 1000:.2f} x "
                             f"{height / 1000:.2f} um ({area:,.1f} um2), over "
                             f"the {AREA_MAX_UM2:,} um2 that its sweep can "
                             f"sign off within CI's time")

    @property
    def paths(self):
        """Path indices that carry a switch, with their weights."""
        return [(i, w) for i, w in enumerate(self.weights) if w]

    def slot(self, path, buffer):
        """LO slot in which the switch from path to buffer conducts."""
        return (buffer - path) % self.phases


@dataclass(frozen=True)
class UnitArray:
    name: str
    device: str
    unit_w_nm: int
    unit_l_nm: int
    fingers: int
    groups: tuple
    dummies: int
    guard: GuardRing

    def __post_init__(self):
        owner = "UnitArray"
        _cell_name(owner, self.name)
        _choice(owner, "device", self.device, set(DEVICES))
        finger_width(owner, "unit_w_nm", self.unit_w_nm, self.device)
        _size(owner, "unit_l_nm", self.unit_l_nm,
              DEVICES[self.device]["l_min_nm"], LENGTH_MAX_NM)
        _integer(owner, "fingers", self.fingers, 1, 8)
        self._check_groups(owner)
        _integer(owner, "dummies", self.dummies, 0, DUMMIES_MAX)
        _fitting_ring(owner, self.guard, self.device)
        self._check_routing(owner)
        self._check_area(owner)

    def _check_groups(self, owner):
        field = f"{owner}.groups"
        if not isinstance(self.groups, tuple):
            raise ParamError(field, f"must be a tuple, got {self.groups!r}")
        if not 1 <= len(self.groups) <= ARRAY_GROUPS_MAX:
            raise ParamError(field, f"{len(self.groups)} groups, 1 to "
                                    f"{ARRAY_GROUPS_MAX} fit the gate "
                                    f"tracks")
        for k, entry in enumerate(self.groups):
            where = f"{field}[{k}]"
            if not isinstance(entry, tuple) or not 2 <= len(entry) <= 5:
                raise ParamError(where, f"must be (name, units[, source[, "
                                        f"gate[, drain]]]), got {entry!r}")
            name = entry[0]
            if not isinstance(name, str) or not name.isidentifier():
                raise ParamError(where, f"{name!r} is not a group name")
            _integer(owner, f"groups[{k}].units", entry[1], 1,
                     ARRAY_UNITS_MAX)
            for net in entry[2:]:
                if not isinstance(net, str) or not net.isidentifier():
                    raise ParamError(where, f"{net!r} is not a net name")
        names = [entry[0] for entry in self.groups]
        for name in names:
            if names.count(name) > 1:
                raise ParamError(field, f"group {name} is named twice")

        from .unit_plan import group_nets
        ring = "VDD" if DEVICES[self.device]["ring"] == "ntap" else "VSS"
        nets = group_nets(self)
        gates = {gate for _, _, gate, _, _ in nets}
        drains = {drain for _, _, _, drain, _ in nets}
        own = gates | drains
        if ring in own:
            raise ParamError(field, f"a gate or drain net is the ring net "
                                    f"{ring}")
        for name, _, _, _, source in nets:
            if source in own:
                raise ParamError(field, f"source net {source} of {name} is "
                                        f"a gate or drain net")
        # a gate on its own drain track would need a diode strap, not drawn
        for name, _, gate, _, _ in nets:
            if gate in drains:
                raise ParamError(field, f"gate net {gate} of {name} is a "
                                        f"drain net")
        terminals = [(gate, drain, source) for _, _, gate, drain, source
                     in nets]
        for name, _, gate, drain, source in nets:
            if terminals.count((gate, drain, source)) > 1:
                raise ParamError(field, f"group {name} shares its gate, "
                                        f"drain and source with another "
                                        f"group")

    def _check_routing(self, owner):
        from .unit_plan import finger_w_min, track_nets
        tracks = len(track_nets(self))
        least = finger_w_min(tracks)
        if self.unit_w_nm < least:
            raise ParamError(f"{owner}.unit_w_nm",
                             f"{self.unit_w_nm} nm finger is under the "
                             f"{least} nm that its {tracks} source and "
                             f"drain tracks need over it")

    def _check_area(self, owner):
        from .unit_plan import outline_nm
        outline = outline_nm(self)
        if outline is None:
            raise ParamError(f"{owner}.groups",
                             "no grid places every group on one centroid "
                             "(at most one group may have a single unit)")
        width, height = outline
        area = width * height / 1e6
        if area > AREA_MAX_UM2:
            raise ParamError(UNIT_AREA_FIELDS,
                             f"the array would measure {width / 1000:.2f} x "
                             f"{height / 1000:.2f} um ({area:,.1f} um2), over "
                             f"the {AREA_MAX_UM2:,} um2 that its sweep can "
                             f"sign off within CI's time")

    @property
    def units(self):
        return sum(entry[1] for entry in self.groups)


@dataclass(frozen=True)
class GmCell:
    """The transconductor cell; its device sizes come from a block table."""
    name: str
    kit: str
    sizes: object
    dummies: int
    ring_width_nm: int
    contact_pitch_nm: int
    gap_nm: int

    def __post_init__(self):
        owner = "GmCell"
        _cell_name(owner, self.name)
        _choice(owner, "kit", self.kit, {KIT})
        from .gm_block import Transconductor
        if not isinstance(self.sizes, Transconductor):
            raise ParamError(f"{owner}.sizes",
                             f"must be a Transconductor, got {self.sizes!r}")
        # one n-well holds every unit pMOS, so their bulks share VDD
        if self.sizes.well != "vdd":
            raise ParamError(f"{owner}.sizes",
                             f"well = {self.sizes.well!r} needs an n-well for "
                             f"each source node, which the unit array does "
                             f"not draw")
        _integer(owner, "dummies", self.dummies, 0, DUMMIES_MAX)
        _size(owner, "ring_width_nm", self.ring_width_nm,
              RING_W_MIN_NM, RING_W_MAX_NM)
        _size(owner, "contact_pitch_nm", self.contact_pitch_nm,
              PITCH_MIN_NM, PITCH_MAX_NM)
        _size(owner, "gap_nm", self.gap_nm, GAP_MIN_NM, GAP_MAX_NM)
        feed = self.sizes.feed
        _size(owner, "sizes.feed.w_nm", feed.w_nm, FEED_W_MIN_NM,
              FEED_W_MAX_NM)
        _size(owner, "sizes.feed.l_nm", feed.l_nm, FEED_L_MIN_NM,
              FEED_L_MAX_NM)

        # every array is a unit-array set, refused by its own checks
        from . import gm_plan
        try:
            gm_plan.arrays(self)
        except ParamError as error:
            raise ParamError(f"{owner}.sizes", f"({error.field}) {error}")
        try:
            outline = gm_plan.plan(self).outline
        except gm_plan.PlanError as error:
            raise ParamError(GM_AREA_FIELDS, str(error))
        width, height = outline[2] - outline[0], outline[3] - outline[1]
        area = width * height / 1e6
        if area > AREA_MAX_UM2:
            raise ParamError(GM_AREA_FIELDS,
                             f"the cell would measure {width / 1000:.2f} x "
                             f"{height / 1000:.2f} um ({area:,.1f} um2), over "
                             f"the {AREA_MAX_UM2:,} um2 that its sign-off can "
                             f"run within CI's time")


@dataclass(frozen=True)
class CbCell:
    """The common-gate buffers as matched pairs; sizes from a block table."""
    kit: str
    sizes: object
    dummies: int
    ring_width_nm: int
    contact_pitch_nm: int
    gap_nm: int

    @property
    def name(self):
        return self.sizes.name

    def __post_init__(self):
        owner = "CbCell"
        _choice(owner, "kit", self.kit, {KIT})
        from .cb_block import Buffers
        if not isinstance(self.sizes, Buffers):
            raise ParamError(f"{owner}.sizes",
                             f"must be a Buffers, got {self.sizes!r}")
        _cell_name(f"{owner}.sizes", self.sizes.name)
        # each pair holds buffer j and buffer j + buffers / 2
        if self.sizes.buffers % 2:
            raise ParamError(f"{owner}.sizes.buffers",
                             f"{self.sizes.buffers} buffers do not pair")
        _integer(owner, "dummies", self.dummies, 0, DUMMIES_MAX)
        _size(owner, "ring_width_nm", self.ring_width_nm,
              RING_W_MIN_NM, RING_W_MAX_NM)
        _size(owner, "contact_pitch_nm", self.contact_pitch_nm,
              PITCH_MIN_NM, PITCH_MAX_NM)
        _size(owner, "gap_nm", self.gap_nm, GAP_MIN_NM, GAP_MAX_NM)

        # every pair is a common-gate pair set, refused by its own checks
        from . import cb_plan
        try:
            cb_plan.pairs(self)
        except ParamError as error:
            raise ParamError(f"{owner}.sizes", f"({error.field}) {error}")
        width, height = cb_plan.outline_nm(self)
        area = width * height / 1e6
        if area > AREA_MAX_UM2:
            raise ParamError(CB_AREA_FIELDS,
                             f"the cell would measure {width / 1000:.2f} x "
                             f"{height / 1000:.2f} um ({area:,.1f} um2), over "
                             f"the {AREA_MAX_UM2:,} um2 that its sign-off can "
                             f"run within CI's time")


@dataclass(frozen=True)
class BiasCell:
    """The buffers' bias cell; its device sizes come from the buffer table."""
    name: str
    kit: str
    sizes: object
    dummies: int
    ring_width_nm: int
    contact_pitch_nm: int
    gap_nm: int

    def __post_init__(self):
        owner = "BiasCell"
        _cell_name(owner, self.name)
        _choice(owner, "kit", self.kit, {KIT})
        from .cb_block import Buffers
        if not isinstance(self.sizes, Buffers):
            raise ParamError(f"{owner}.sizes",
                             f"must be a Buffers, got {self.sizes!r}")
        if self.name != self.sizes.bias_name:
            raise ParamError(f"{owner}.name",
                             f"{self.name} is not the buffer table's "
                             f"bias_name {self.sizes.bias_name}")
        _integer(owner, "dummies", self.dummies, 0, DUMMIES_MAX)
        _size(owner, "ring_width_nm", self.ring_width_nm,
              RING_W_MIN_NM, RING_W_MAX_NM)
        _size(owner, "contact_pitch_nm", self.contact_pitch_nm,
              PITCH_MIN_NM, PITCH_MAX_NM)
        _size(owner, "gap_nm", self.gap_nm, GAP_MIN_NM, GAP_MAX_NM)

        # every array is a unit-array set, refused by its own checks
        from . import bias_plan
        try:
            bias_plan.arrays(self)
        except ParamError as error:
            raise ParamError(f"{owner}.sizes", f"({error.field}) {error}")
        try:
            outline = bias_plan.plan(self).outline
        except bias_plan.PlanError as error:
            raise ParamError(BIAS_AREA_FIELDS, str(error))
        width, height = outline[2] - outline[0], outline[3] - outline[1]
        area = width * height / 1e6
        if area > AREA_MAX_UM2:
            raise ParamError(BIAS_AREA_FIELDS,
                             f"the cell would measure {width / 1000:.2f} x "
                             f"{height / 1000:.2f} um ({area:,.1f} um2), over "
                             f"the {AREA_MAX_UM2:,} um2 that its sign-off can "
                             f"run within CI's time")


def _derived(owner, p, fields_of, area_fields, make):
    """A unit-array set built from p, its refusals named by p's fields."""
    try:
        return make(p)
    except ParamError as error:
        field = error.field
        if field == UNIT_AREA_FIELDS:
            raise ParamError(area_fields, str(error).split(": ", 1)[1])
        name = field.split(".", 1)[1].split("[")[0]
        raise ParamError(f"{owner}.{fields_of.get(name, name)}",
                         str(error).split(": ", 1)[1])


def _check_area_of(outline, area_fields, what):
    width, height = outline
    area = width * height / 1e6
    if area > AREA_MAX_UM2:
        raise ParamError(area_fields,
                         f"the {what} would measure {width / 1000:.2f} x "
                         f"{height / 1000:.2f} um ({area:,.1f} um2), over "
                         f"the {AREA_MAX_UM2:,} um2 that its sweep can "
                         f"sign off within CI's time")


@dataclass(frozen=True)
class CgPair:
    """Two common-gate halves A and B on one gate net and one centroid."""
    name: str
    device: str
    unit_w_nm: int
    unit_l_nm: int
    fingers: int
    units: int
    dummies: int
    guard: GuardRing

    def __post_init__(self):
        owner = "CgPair"
        _cell_name(owner, self.name)
        _choice(owner, "device", self.device, set(DEVICES))
        finger_width(owner, "unit_w_nm", self.unit_w_nm, self.device)
        _size(owner, "unit_l_nm", self.unit_l_nm,
              DEVICES[self.device]["l_min_nm"], LENGTH_MAX_NM)
        _integer(owner, "fingers", self.fingers, 1, 8)
        # one unit a half cannot share a centroid with the other half
        _integer(owner, "units", self.units, PAIR_UNITS_MIN, UNITS_MAX)
        _integer(owner, "dummies", self.dummies, 0, DUMMIES_MAX)
        _fitting_ring(owner, self.guard, self.device)
        from .cg_pair import array
        _derived(owner, self, {"groups": "units"}, PAIR_AREA_FIELDS, array)


@dataclass(frozen=True)
class CascodeMirror:
    """Low-voltage cascoded mirror: reference, outputs and their cascodes."""
    name: str
    device: str
    unit_w_nm: int
    unit_l_nm: int
    fingers: int
    reference: int
    outputs: tuple
    cascode_w_nm: int
    cascode_l_nm: int
    cascode_fingers: int
    dummies: int
    guard: GuardRing

    def __post_init__(self):
        owner = "CascodeMirror"
        _cell_name(owner, self.name)
        _choice(owner, "device", self.device, set(DEVICES))
        finger_width(owner, "unit_w_nm", self.unit_w_nm, self.device)
        _size(owner, "unit_l_nm", self.unit_l_nm,
              DEVICES[self.device]["l_min_nm"], LENGTH_MAX_NM)
        _integer(owner, "fingers", self.fingers, 1, 8)
        _integer(owner, "reference", self.reference, 1, UNITS_MAX)
        if not isinstance(self.outputs, tuple):
            raise ParamError(f"{owner}.outputs",
                             f"must be a tuple, got {self.outputs!r}")
        if not 1 <= len(self.outputs) <= OUTPUTS_MAX:
            raise ParamError(f"{owner}.outputs",
                             f"{len(self.outputs)} outputs, 1 to "
                             f"{OUTPUTS_MAX} fit the array beside the "
                             f"reference")
        for k, units in enumerate(self.outputs):
            _integer(owner, f"outputs[{k}]", units, 1, UNITS_MAX)
        finger_width(owner, "cascode_w_nm", self.cascode_w_nm, self.device)
        _size(owner, "cascode_l_nm", self.cascode_l_nm,
              DEVICES[self.device]["l_min_nm"], LENGTH_MAX_NM)
        _integer(owner, "cascode_fingers", self.cascode_fingers, 1, 8)
        _integer(owner, "dummies", self.dummies, 0, DUMMIES_MAX)
        _fitting_ring(owner, self.guard, self.device)

        # a single-unit reference and a single-unit output both want the
        # centre slot
        from .cascode_plan import cascode_array, mirror_array, outline_nm
        _derived(owner, self, {"groups": "outputs"}, MIRROR_AREA_FIELDS,
                 mirror_array)
        _derived(owner, self, {"groups": "outputs",
                               "unit_w_nm": "cascode_w_nm"},
                 MIRROR_AREA_FIELDS, cascode_array)
        _check_area_of(outline_nm(self), MIRROR_AREA_FIELDS, "mirror")


@dataclass(frozen=True)
class ResistorArray:
    """Straight rppd segments side by side; each resistor in series."""
    name: str
    device: str
    w_nm: int
    l_nm: int
    segments: int
    resistors: tuple            # (plus net, minus net) of each resistor
    dummies: int
    guard: GuardRing
    pairs: tuple = ()           # (index, index) of each matched pair

    def __post_init__(self):
        owner = "ResistorArray"
        _cell_name(owner, self.name)
        _choice(owner, "device", self.device, RESISTOR_DEVICES)
        _size(owner, "w_nm", self.w_nm, RES_W_MIN_NM, RES_W_MAX_NM)
        _size(owner, "l_nm", self.l_nm, RES_L_MIN_NM, RES_L_MAX_NM)
        _integer(owner, "segments", self.segments, 1, SEGMENTS_MAX)
        self._check_resistors(owner)
        self._check_pairs(owner)
        _integer(owner, "dummies", self.dummies, 0, DUMMIES_MAX)
        if not isinstance(self.guard, GuardRing):
            raise ParamError(f"{owner}.guard",
                             f"must be a GuardRing, got {self.guard!r}")
        # the body of an rppd sits in the substrate, tied by a p-tap ring
        if self.guard.kind != "ptap":
            raise ParamError(f"{owner}.guard",
                             f"{self.guard.kind} ring does not fit "
                             f"{self.device}, whose body is the substrate")
        from .resistor_plan import outline_nm
        _check_area_of(outline_nm(self), RES_AREA_FIELDS, "array")

    def _check_resistors(self, owner):
        field = f"{owner}.resistors"
        if not isinstance(self.resistors, tuple):
            raise ParamError(field, f"must be a tuple, got "
                                    f"{self.resistors!r}")
        if not 1 <= len(self.resistors) <= RESISTORS_MAX:
            raise ParamError(field, f"{len(self.resistors)} resistors, 1 to "
                                    f"{RESISTORS_MAX} fit one row")
        for k, entry in enumerate(self.resistors):
            where = f"{field}[{k}]"
            if not isinstance(entry, tuple) or len(entry) != 2:
                raise ParamError(where, f"must be (plus, minus), got "
                                        f"{entry!r}")
            for net in entry:
                if not isinstance(net, str) or not net.isidentifier():
                    raise ParamError(where, f"{net!r} is not a net name")
                if net == "VSS":
                    raise ParamError(where, "an end on the ring net VSS "
                                            "would short a segment head "
                                            "to the ring")
        pluses = {plus for plus, _ in self.resistors}
        minuses = [minus for _, minus in self.resistors]
        # a plus net may be a bus of several resistors, a minus net is one
        # resistor's own end
        for k, minus in enumerate(minuses):
            if minuses.count(minus) > 1 or minus in pluses:
                raise ParamError(f"{field}[{k}]",
                                 f"minus net {minus} is not the resistor's "
                                 f"own")
        from .resistor_plan import join_nets
        ends = pluses | set(minuses)
        for k in range(len(self.resistors)):
            for net in join_nets(self, k):
                if net in ends:
                    raise ParamError(f"{field}[{k}]",
                                     f"end net {net} is an inner join net")

    def _check_pairs(self, owner):
        field = f"{owner}.pairs"
        if not isinstance(self.pairs, tuple):
            raise ParamError(field, f"must be a tuple, got {self.pairs!r}")
        seen = []
        for k, pair in enumerate(self.pairs):
            where = f"{field}[{k}]"
            if not isinstance(pair, tuple) or len(pair) != 2:
                raise ParamError(where, f"must be (index, index), got "
                                        f"{pair!r}")
            for index in pair:
                _integer(owner, f"pairs[{k}]", index, 0,
                         len(self.resistors) - 1)
                if index in seen:
                    raise ParamError(where, f"resistor {index} is paired "
                                            f"twice")
                seen.append(index)
        # a row of ABBA blocks shares one centroid only with whole blocks
        if self.pairs and self.segments % 2:
            raise ParamError(f"{owner}.segments",
                             f"{self.segments} segments: a pair on one "
                             f"centroid needs an even number")

    @property
    def ring_net(self):
        return "VSS"


# ---------------------------------------------------------------------------
# MIM capacitor array: kit cmim units, see the kit deck's MIM rules
CAP_DEVICES      = {"cap_cmim"}
CAP_SIDE_MIN_NM  = 1140          # MIM.a
CAP_SIDE_MAX_NM  = 100000
CAP_AREA_MIN_NM2 = 1300000       # MIM.f, 1.30 um2
CAP_AREA_MAX_NM2 = 5625000000    # MIM.g, 5625 um2
CAPS_MAX         = 8
CAP_UNITS_MAX    = 32
CAP_TOTAL_MAX    = 64
CAP_DUMMIES_MAX  = 2
CAP_AREA_FIELDS  = "CapArray.capacitors, unit_w_nm, unit_l_nm, dummies"
CAP_PLACEMENTS   = {"centroid", "rows"}
CAP_ROWS_MAX     = 2


@dataclass(frozen=True)
class CapArray:
    """Kit cmim units of several capacitors, on one centroid or in rows."""
    name: str
    device: str
    unit_w_nm: int
    unit_l_nm: int
    capacitors: tuple
    dummies: int
    dummy_net: str
    placement: str = "centroid"
    rows: int = 0

    def __post_init__(self):
        owner = "CapArray"
        _cell_name(owner, self.name)
        _choice(owner, "device", self.device, CAP_DEVICES)
        _size(owner, "unit_w_nm", self.unit_w_nm, CAP_SIDE_MIN_NM,
              CAP_SIDE_MAX_NM)
        _size(owner, "unit_l_nm", self.unit_l_nm, CAP_SIDE_MIN_NM,
              CAP_SIDE_MAX_NM)
        area = self.unit_w_nm * self.unit_l_nm
        if not CAP_AREA_MIN_NM2 <= area <= CAP_AREA_MAX_NM2:
            raise ParamError(f"{owner}.unit_w_nm, unit_l_nm",
                             f"a {area / 1e6:.4f} um2 unit is outside the "
                             f"kit's {CAP_AREA_MIN_NM2 / 1e6} to "
                             f"{CAP_AREA_MAX_NM2 / 1e6:.0f} um2 (MIM.f, "
                             f"MIM.g)")
        self._check_capacitors(owner)
        _integer(owner, "dummies", self.dummies, 0, CAP_DUMMIES_MAX)
        if not isinstance(self.dummy_net, str) or \
                not self.dummy_net.isidentifier():
            raise ParamError(f"{owner}.dummy_net",
                             f"{self.dummy_net!r} is not a net name")
        # a dummy on a signal net would add its plate capacitance there
        for _, _, plus, minus in self.capacitors:
            if self.dummy_net in (plus, minus):
                raise ParamError(f"{owner}.dummy_net",
                                 f"{self.dummy_net} is a capacitor net")
        self._check_placement(owner)

        from .cap_plan import PlanError, outline_nm
        try:
            outline = outline_nm(self)
        except PlanError as error:
            raise ParamError(error.field or CAP_AREA_FIELDS, str(error))
        _check_area_of(outline, CAP_AREA_FIELDS, "array")

    def _check_capacitors(self, owner):
        field = f"{owner}.capacitors"
        if not isinstance(self.capacitors, tuple):
            raise ParamError(field, f"must be a tuple, got "
                                    f"{self.capacitors!r}")
        if not 1 <= len(self.capacitors) <= CAPS_MAX:
            raise ParamError(field, f"{len(self.capacitors)} capacitors, "
                                    f"1 to {CAPS_MAX} are drawn")
        for k, entry in enumerate(self.capacitors):
            where = f"{field}[{k}]"
            if not isinstance(entry, tuple) or len(entry) != 4:
                raise ParamError(where, f"must be (name, units, plus, "
                                        f"minus), got {entry!r}")
            name, units, plus, minus = entry
            for text in (name, plus, minus):
                if not isinstance(text, str) or not text.isidentifier():
                    raise ParamError(where, f"{text!r} is not a name")
            _integer(owner, f"capacitors[{k}].units", units, 1,
                     CAP_UNITS_MAX)
            if plus == minus:
                raise ParamError(where, f"both plates on {plus}")
        names = [entry[0] for entry in self.capacitors]
        for name in names:
            if names.count(name) > 1:
                raise ParamError(field, f"capacitor {name} is named twice")
        total = sum(entry[1] for entry in self.capacitors)
        if total > CAP_TOTAL_MAX:
            raise ParamError(field, f"{total} units, at most "
                                    f"{CAP_TOTAL_MAX} are drawn")

    def _check_placement(self, owner):
        _choice(owner, "placement", self.placement, CAP_PLACEMENTS)
        if self.placement == "centroid":
            if isinstance(self.rows, bool) or self.rows != 0:
                raise ParamError(f"{owner}.rows",
                                 f"{self.rows!r}, the centroid placement "
                                 f"chooses its own rows (0)")
            return
        _integer(owner, "rows", self.rows, 1, CAP_ROWS_MAX)
        # a dummy ring needs the centroid grid around it
        if self.dummies != 0:
            raise ParamError(f"{owner}.dummies",
                             f"{self.dummies}, the rows placement draws no "
                             f"dummies")

    @property
    def units(self):
        return sum(entry[1] for entry in self.capacitors)


def ideal_weights(phases, phi0_deg):
    """Exact sine-law weights |sin(2 pi i / N + phi0)|."""
    phi0 = math.radians(phi0_deg)
    return [abs(math.sin(2 * math.pi * i / phases + phi0))
            for i in range(phases)]


# ---------------------------------------------------------------------------
# Reading from TOML tables
# ---------------------------------------------------------------------------

def _build(cls, table, owner):
    if not isinstance(table, dict):
        raise ParamError(owner, f"must be a table, got {table!r}")
    known = {f.name: f for f in fields(cls)}
    for key in table:
        if key not in known:
            raise ParamError(f"{owner}.{key}", "unknown field")
    values = {}
    for name, spec in known.items():
        if name in table:
            values[name] = table[name]
        elif spec.default is MISSING:
            raise ParamError(f"{owner}.{name}", "missing")
    return values


def guard_ring_from(table):
    return GuardRing(**_build(GuardRing, table, "GuardRing"))


def _guard_from(table, owner):
    if not isinstance(table, dict):
        raise ParamError(f"{owner}.guard", f"must be a table, got {table!r}")
    return guard_ring_from(table)


def switch_array_from(table):
    values = _build(SwitchArray, table, "SwitchArray")
    if isinstance(values["weights"], list):
        values["weights"] = tuple(values["weights"])
    values["guard"] = _guard_from(values["guard"], "SwitchArray")
    return SwitchArray(**values)


def unit_array_from(table):
    values = _build(UnitArray, table, "UnitArray")
    groups = values["groups"]
    if isinstance(groups, list):
        values["groups"] = tuple(tuple(entry) if isinstance(entry, list)
                                 else entry for entry in groups)
    values["guard"] = _guard_from(values["guard"], "UnitArray")
    return UnitArray(**values)


def _sized_cell(cls, table, tables, block):
    """A cell set whose sizes field names a block table, read by block."""
    owner = cls.__name__
    values = _build(cls, table, owner)
    sizes = values["sizes"]
    if not isinstance(sizes, str) or not sizes.isidentifier():
        raise ParamError(f"{owner}.sizes",
                         f"must name a table, got {sizes!r}")
    if sizes not in tables:
        raise ParamError(f"{owner}.sizes", f"no table [{sizes}]")
    try:
        values["sizes"] = block.from_table(tables[sizes], sizes)
    except block.BlockError as error:
        raise ParamError(f"{owner}.sizes", str(error))
    return cls(**values)


def gm_cell_from(table, tables):
    """The transconductor cell from its table and the block table it names."""
    from . import gm_block
    return _sized_cell(GmCell, table, tables, gm_block)


def bias_cell_from(table, tables):
    """The bias cell from its table and the buffer table it names."""
    from . import cb_block
    return _sized_cell(BiasCell, table, tables, cb_block)


def cg_pair_from(table):
    values = _build(CgPair, table, "CgPair")
    values["guard"] = _guard_from(values["guard"], "CgPair")
    return CgPair(**values)


def cascode_mirror_from(table):
    values = _build(CascodeMirror, table, "CascodeMirror")
    if isinstance(values["outputs"], list):
        values["outputs"] = tuple(values["outputs"])
    values["guard"] = _guard_from(values["guard"], "CascodeMirror")
    return CascodeMirror(**values)


def resistor_array_from(table):
    values = _build(ResistorArray, table, "ResistorArray")
    for key in ("resistors", "pairs"):
        entries = values.get(key)
        if isinstance(entries, list):
            values[key] = tuple(tuple(entry) if isinstance(entry, list)
                                else entry for entry in entries)
    values["guard"] = _guard_from(values["guard"], "ResistorArray")
    return ResistorArray(**values)


def cb_cell_from(table, tables):
    """The buffer cell from its table and the block table it names."""
    from . import cb_block
    return _sized_cell(CbCell, table, tables, cb_block)


def cap_array_from(table):
    values = _build(CapArray, table, "CapArray")
    capacitors = values["capacitors"]
    if isinstance(capacitors, list):
        values["capacitors"] = tuple(tuple(entry) if isinstance(entry, list)
                                     else entry for entry in capacitors)
    return CapArray(**values)


# ---------------------------------------------------------------------------
# LO slot-pulse driver
# ---------------------------------------------------------------------------

LO_PHASES_MIN     = 4
LO_DELAY_MAX      = 6
LO_CHAIN_MAX      = 7
LO_FINGERS_MAX    = 128


def _finger_pair(owner, name, value):
    """(nMOS fingers, pMOS fingers) of one gate."""
    if isinstance(value, list):
        value = tuple(value)
    if not isinstance(value, tuple) or len(value) != 2:
        raise ParamError(f"{owner}.{name}",
                         f"must be (nMOS fingers, pMOS fingers), got "
                         f"{value!r}")
    for k, fingers in enumerate(value):
        _integer(owner, f"{name}[{k}]", fingers, 1, LO_FINGERS_MAX)
    return value


@dataclass(frozen=True)
class LoDriver:
    """Eight (phases) slot-pulse channels, Pm = LOm and not LOm+1.

    Each channel delays LOm through delay_stages inverters, inverts LOm+1
    once, joins the two in a NAND2 and drives Pm through the odd buffer
    chain, whose stages give their (nMOS, pMOS) finger counts. Every finger
    is nmos_w_nm or pmos_w_nm wide and l_nm long.
    """
    name: str
    kit: str
    phases: int
    nmos_w_nm: int
    pmos_w_nm: int
    l_nm: int
    inverter: tuple             # (n, p) fingers of the input inverters
    delay_stages: int           # even, on the LOm input
    nand: tuple                 # (n, p) fingers of the NAND2, per input
    chain: tuple                # ((n, p), ...) of each buffer stage
    guard: GuardRing

    def __post_init__(self):
        owner = "LoDriver"
        _cell_name(owner, self.name)
        if self.kit != KIT:
            raise ParamError(f"{owner}.kit",
                             f"unknown kit {self.kit!r}, expected {KIT}")
        _integer(owner, "phases", self.phases, LO_PHASES_MIN, PHASES_MAX)
        if self.phases % 2:
            raise ParamError(f"{owner}.phases", f"{self.phases} must be even")
        finger_width(owner, "nmos_w_nm", self.nmos_w_nm, "sg13_lv_nmos")
        finger_width(owner, "pmos_w_nm", self.pmos_w_nm, "sg13_lv_pmos")
        _size(owner, "l_nm", self.l_nm, DEVICES["sg13_lv_nmos"]["l_min_nm"],
              LENGTH_MAX_NM)
        object.__setattr__(self, "inverter",
                           _finger_pair(owner, "inverter", self.inverter))
        _integer(owner, "delay_stages", self.delay_stages, 0, LO_DELAY_MAX)
        if self.delay_stages % 2:
            raise ParamError(f"{owner}.delay_stages",
                             f"{self.delay_stages} would invert LOm; it "
                             f"must be even")
        object.__setattr__(self, "nand",
                           _finger_pair(owner, "nand", self.nand))
        chain = self.chain
        if isinstance(chain, list):
            chain = tuple(chain)
        if not isinstance(chain, tuple) or not chain:
            raise ParamError(f"{owner}.chain",
                             f"must be a list of (n, p) stages, got "
                             f"{self.chain!r}")
        if len(chain) > LO_CHAIN_MAX or len(chain) % 2 == 0:
            raise ParamError(f"{owner}.chain",
                             f"{len(chain)} stages: an odd count from 1 to "
                             f"{LO_CHAIN_MAX} keeps Pm = LOm and not LOm+1")
        object.__setattr__(self, "chain", tuple(
            _finger_pair(owner, f"chain[{k}]", stage)
            for k, stage in enumerate(chain)))
        if not isinstance(self.guard, GuardRing) or self.guard.kind != "ptap":
            raise ParamError(f"{owner}.guard",
                             f"must be a p-tap GuardRing, got {self.guard!r}")


def lo_driver_from(table):
    values = _build(LoDriver, table, "LoDriver")
    values["guard"] = _guard_from(values["guard"], "LoDriver")
    return LoDriver(**values)

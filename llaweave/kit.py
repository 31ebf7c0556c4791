# ---------------------------------------------------------------------------
# kit.py  SG13G2 layer numbers and drawing rules
# ---------------------------------------------------------------------------
"""Layers and the few rule values that the generators draw to, in nm."""

# ---------------------------------------------------------------------------
# Layers (layer, datatype)
# ---------------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
NSD       = (7, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
MIM       = (36, 0)
TOPVIA1   = (125, 0)
METAL5    = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
POLYRES   = (128, 0)

# keyed by the kit's LEF layer names, from the bottom up
METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3,
          "Metal4": METAL4, "Metal5": METAL5, "TopMetal1": TOPMETAL1,
          "TopMetal2": TOPMETAL2}
PIN_DATATYPE  = 2
TEXT_DATATYPE = 25

# ---------------------------------------------------------------------------
# Rule values
# ---------------------------------------------------------------------------

CONT_W          = 160
CONT_SPACE      = 180
ACTIV_ENC_CONT  = 70
POLY_ENC_CONT   = 70
CONT_POLY_ACTIV = 140
POLY_ACTIV      = 70
M1_W            = 160
M1_SPACE        = 180
VIA_W           = 190
VIA_ENC_END     = 50
VIA_ENC_SIDE    = 5
MX_W            = 200
MX_SPACE        = 210
MX_AREA         = 144000      # nm^2, Metal2 to Metal5
M1_AREA         = 90000       # nm^2
PSD_ENC_ACTIV   = 30
NWELL_ENC_TAP   = 240         # NW.e
PSD_GATE_SPACE  = 300
TAP_BAR_H       = 300

# space beside a wide line: rule, layer, space, the width and the parallel
# run that a line must exceed for it to apply
WIDE_SPACE_RULES = (
    ("M1.e",   METAL1,    220,  300,   1000),
    ("M1.f",   METAL1,    600,  10000, 10000),
    ("M2.e",   METAL2,    240,  390,   1000),
    ("M2.f",   METAL2,    600,  10000, 10000),
    ("M3.e",   METAL3,    240,  390,   1000),
    ("M3.f",   METAL3,    600,  10000, 10000),
    ("M4.e",   METAL4,    240,  390,   1000),
    ("M4.f",   METAL4,    600,  10000, 10000),
    ("M5.e",   METAL5,    240,  390,   1000),
    ("M5.f",   METAL5,    600,  10000, 10000),
    ("TM2.bR", TOPMETAL2, 5000, 5000,  50000),
)


def pcell_size(nm):
    """A PCell size string written from integer nanometres."""
    if isinstance(nm, bool) or not isinstance(nm, int) or nm <= 0:
        raise ValueError(f"size must be a positive integer nm, got {nm!r}")
    return f"{nm}n"

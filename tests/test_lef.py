# ---------------------------------------------------------------------------
# test_lef.py  LEF abstracts written from drawn cells
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from llaweave import kit
from llaweave.lef import LefError, write_lefs

ROOT      = Path(__file__).resolve().parent.parent
GENERATOR = "tests/test_lef.py"
PIN       = kit.PIN_DATATYPE
TEXT      = kit.TEXT_DATATYPE

HAND_LEF = """\
# ---------------------------------------------------------------------------
# hand.lef  LEF abstract of hand
# ---------------------------------------------------------------------------
# Generated from hand.gds by tests/test_lef.py.
# Rebuild it rather than edit it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hand
  CLASS BLOCK ;
  ORIGIN 0.5 0.2 ;
  FOREIGN hand 0 0 ;
  SIZE 3.1 BY 3.3 ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.5 0.3 ;
    END
  END A
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 1 2.6 1.3 3 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.5 0 2 0.3 ;
      RECT 1.5 1 2.5 1.2 ;
    LAYER Metal2 ;
      RECT 1 1 1.3 2.6 ;
  END
END hand

END LIBRARY
"""


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

class Sheet:
    """One cell of a fresh layout, drawn in nm."""

    def __init__(self, name="hand"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(x1, y1, x2, y2))

    def label(self, metal, net, x, y):
        index = self.layout.layer(kit.METALS[metal][0], TEXT)
        self.cell.shapes(index).insert(db.Text(net, db.Trans(x, y)))

    def pin(self, metal, net, x1, y1, x2, y2):
        self.box((kit.METALS[metal][0], PIN), x1, y1, x2, y2)
        self.label(metal, net, (x1 + x2) // 2, (y1 + y2) // 2)

    def write(self, folder):
        path = Path(folder) / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def hand_cell():
    """Two pins on different metals, an inner wire and a wider Activ."""
    sheet = Sheet()
    sheet.box(kit.ACTIV, -500, -200, 2600, 3100)
    sheet.box(kit.METAL1, 0, 0, 2000, 300)
    sheet.pin("Metal1", "A", 0, 0, 500, 300)
    sheet.box(kit.METAL2, 1000, 1000, 1300, 3000)
    sheet.pin("Metal2", "VSS", 1000, 2600, 1300, 3000)
    sheet.box(kit.METAL1, 1500, 1000, 2500, 1200)
    return sheet


def lef_of(tmp_path, sheet, **options):
    gds = sheet.write(tmp_path)
    [path] = write_lefs(gds, [sheet.cell.name], tmp_path / "lef", GENERATOR,
                        **options)
    return path.read_text()


def read_back(path):
    """KLayout's own LEF reader: {layer name: region} of one macro."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.macro_resolution_mode = 1
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(path), options)
    top = layout.top_cell()
    return {layout.get_info(index).name:
            db.Region(top.begin_shapes_rec(index)).merged()
            for index in layout.layer_indexes()}


def agrees(lef_path, gds_path, cell):
    """Outline and PIN plus OBS metal of a LEF against its GDS cell."""
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell)
    read = read_back(lef_path)
    faults = []
    if read["OUTLINE"].bbox() != top.bbox():
        faults.append(f"outline {read['OUTLINE'].bbox()} against {top.bbox()}")
    for metal, layer in kit.METALS.items():
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
        written = (read.get(f"{metal}.PIN", db.Region())
                   + read.get(f"{metal}.OBS", db.Region()))
        if not (drawn ^ written).is_empty():
            faults.append(f"{metal} differs")
    return faults


# ---------------------------------------------------------------------------
# Hand case
# ---------------------------------------------------------------------------

def test_hand_cell_gives_the_hand_written_lef(tmp_path):
    assert lef_of(tmp_path, hand_cell()) == HAND_LEF


def test_size_and_origin_are_the_gds_bounding_box(tmp_path):
    text = lef_of(tmp_path, hand_cell())
    width, height = map(float, re.search(r"SIZE (\S+) BY (\S+) ;",
                                         text).groups())
    x, y = map(float, re.search(r"ORIGIN (\S+) (\S+) ;", text).groups())
    layout = db.Layout()
    layout.read(str(tmp_path / "hand.gds"))
    box = layout.cell("hand").dbbox()
    assert (width, height) == pytest.approx((box.width(), box.height()))
    assert (-x, -y) == pytest.approx((box.left, box.bottom))


def test_klayout_reads_the_hand_lef_as_the_gds(tmp_path):
    lef_of(tmp_path, hand_cell())
    assert agrees(tmp_path / "lef" / "hand.lef", tmp_path / "hand.gds",
                  "hand") == []


def test_slanted_metal_is_a_polygon(tmp_path):
    sheet = hand_cell()
    index = sheet.layout.layer(*kit.METAL3)
    sheet.cell.shapes(index).insert(db.Polygon(
        [db.Point(0, 1000), db.Point(600, 1000), db.Point(0, 1600)]))
    text = lef_of(tmp_path, sheet)
    assert "    LAYER Metal3 ;\n      POLYGON " in text
    assert agrees(tmp_path / "lef" / "hand.lef", tmp_path / "hand.gds",
                  "hand") == []


def test_rings_keep_their_holes(tmp_path):
    sheet = hand_cell()
    ring = db.Region(db.Box(0, 0, 2000, 2000)) - db.Region(
        db.Box(300, 300, 1700, 1700))
    sheet.cell.shapes(sheet.layout.layer(*kit.METAL4)).insert(ring)
    sheet.cell.shapes(sheet.layout.layer(*kit.METAL5)).insert(ring)
    sheet.cell.shapes(sheet.layout.layer(67, PIN)).insert(ring)
    sheet.label("Metal5", "RING", 150, 1000)
    text = lef_of(tmp_path, sheet)
    assert "  PIN RING\n" in text and "POLYGON" not in text
    assert agrees(tmp_path / "lef" / "hand.lef", tmp_path / "hand.gds",
                  "hand") == []


# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("net, use", [("VSS", "GROUND"), ("vss", "GROUND"),
                                      ("VDD", "POWER"), ("vdd", "POWER"),
                                      ("VSSA", "SIGNAL"), ("P0", "SIGNAL")])
def test_use_follows_the_net_name(tmp_path, net, use):
    sheet = Sheet()
    sheet.box(kit.METAL1, 0, 0, 1000, 300)
    sheet.pin("Metal1", net, 0, 0, 500, 300)
    text = lef_of(tmp_path, sheet)
    assert f"  PIN {net}\n    DIRECTION INOUT ;\n    USE {use} ;" in text


@pytest.mark.parametrize("order", [["PATH10", "PATH9", "PATH2"],
                                   ["PATH2", "PATH9", "PATH10"]])
def test_pins_in_natural_order_whatever_the_drawing_order(tmp_path, order):
    sheet = Sheet()
    for k, net in enumerate(order):
        sheet.box(kit.METAL2, 0, k * 1000, 1000, k * 1000 + 300)
        sheet.pin("Metal2", net, 0, k * 1000, 400, k * 1000 + 300)
    text = lef_of(tmp_path, sheet)
    assert re.findall(r"PIN (\S+)", text) == ["PATH2", "PATH9", "PATH10"]


@pytest.mark.parametrize("x, y, fine", [(500, 300, True), (505, 300, False),
                                        (500, 305, False), (0, 0, True),
                                        (-5, 0, False)])
def test_label_on_the_pin_box_edge_counts(tmp_path, x, y, fine):
    sheet = Sheet()
    sheet.box(kit.METAL1, -1000, -1000, 2000, 1000)
    sheet.box((8, PIN), 0, 0, 500, 300)
    sheet.label("Metal1", "A", x, y)
    if fine:
        assert "  PIN A\n" in lef_of(tmp_path, sheet)
    else:
        assert "is on no Metal1 pin box" in refusal(tmp_path, sheet)


def test_known_direction_is_written(tmp_path):
    text = lef_of(tmp_path, hand_cell(), directions={"A": "INPUT"})
    assert "  PIN A\n    DIRECTION INPUT ;" in text
    assert "  PIN VSS\n    DIRECTION INOUT ;" in text


def test_pin_boxes_of_one_net_share_its_pin(tmp_path):
    sheet = hand_cell()
    sheet.box(kit.METAL3, 2000, 2000, 2400, 3000)
    sheet.pin("Metal3", "A", 2000, 2600, 2400, 3000)
    text = lef_of(tmp_path, sheet)
    assert ("      LAYER Metal1 ;\n        RECT 0 0 0.5 0.3 ;\n"
            "      LAYER Metal3 ;\n        RECT 2 2.6 2.4 3 ;\n    END\n"
            "  END A") in text


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def refusal(tmp_path, sheet, **options):
    with pytest.raises(LefError) as caught:
        lef_of(tmp_path, sheet, **options)
    return str(caught.value)


def test_label_without_pin_box_fails(tmp_path):
    sheet = hand_cell()
    sheet.label("Metal1", "B", 1600, 1100)
    assert ("the Metal1 label B at (1.6, 1.1) um is on no Metal1 pin box"
            in refusal(tmp_path, sheet))


def test_pin_box_without_label_fails(tmp_path):
    sheet = hand_cell()
    sheet.box((8, PIN), 1500, 1000, 1700, 1200)
    assert ("the Metal1 pin box at (1.5, 1; 1.7, 1.2) um has no label"
            in refusal(tmp_path, sheet))


def test_label_over_metal_of_another_layer_fails(tmp_path):
    sheet = hand_cell()
    sheet.label("Metal2", "B", 1600, 1100)
    assert ("the Metal2 label B at (1.6, 1.1) um is on no Metal2 pin box, "
            "it lies over Metal1" in refusal(tmp_path, sheet))


def test_pin_box_over_metal_of_another_layer_fails(tmp_path):
    sheet = hand_cell()
    sheet.pin("Metal2", "B", 1500, 1000, 1700, 1200)
    assert ("the Metal2 pin box of B at (1.5, 1; 1.7, 1.2) um is not on "
            "Metal2 metal (part of it lies over Metal1 only)"
            in refusal(tmp_path, sheet))


def test_pin_box_over_no_metal_fails(tmp_path):
    sheet = hand_cell()
    sheet.pin("Metal1", "B", 2000, 2000, 2200, 2200)
    assert ("the Metal1 pin box of B at (2, 2; 2.2, 2.2) um is not on "
            "Metal1 metal (part of it lies over no metal)"
            in refusal(tmp_path, sheet))


def test_pin_box_partly_off_its_metal_fails(tmp_path):
    sheet = hand_cell()
    sheet.pin("Metal1", "B", 2400, 1000, 2700, 1200)
    assert "the Metal1 pin box of B at (2.4, 1; 2.7, 1.2) um is not on" in \
        refusal(tmp_path, sheet)


def test_two_labels_on_one_pin_box_fail(tmp_path):
    sheet = hand_cell()
    sheet.label("Metal1", "C", 100, 100)
    assert ("the Metal1 pin box at (0, 0; 0.5, 0.3) um has the labels A and C"
            in refusal(tmp_path, sheet))


def test_label_that_is_no_lef_name_fails(tmp_path):
    sheet = hand_cell()
    sheet.label("Metal1", "A B", 100, 100)
    assert "the Metal1 label 'A B' is no LEF pin name" in \
        refusal(tmp_path, sheet)


def test_cell_without_pins_fails(tmp_path):
    sheet = Sheet()
    sheet.box(kit.METAL1, 0, 0, 1000, 300)
    assert "cell hand has no labelled pin box" in refusal(tmp_path, sheet)


def test_empty_cell_fails(tmp_path):
    sheet = Sheet()
    sheet.box(kit.METAL1, 0, 0, 1000, 300)
    sheet.layout.create_cell("empty")
    gds = sheet.write(tmp_path)
    with pytest.raises(LefError, match="cell empty is empty"):
        write_lefs(gds, ["empty"], tmp_path / "lef", GENERATOR)


@pytest.mark.parametrize("directions, says", [
    ({"A": "SIDEWAYS"}, "A has the direction 'SIDEWAYS', not one of"),
    ({"Q": "INPUT"}, "a direction is given for Q, which has no pin"),
])
def test_bad_direction_fails(tmp_path, directions, says):
    assert says in refusal(tmp_path, hand_cell(), directions=directions)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LefError, match="absent.gds: no such GDS"):
        write_lefs(tmp_path / "absent.gds", ["hand"], tmp_path, GENERATOR)


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream")
    with pytest.raises(LefError, match="garbled.gds: cannot be read as GDS"):
        write_lefs(gds, ["hand"], tmp_path, GENERATOR)


def test_missing_cell_fails(tmp_path):
    gds = hand_cell().write(tmp_path)
    with pytest.raises(LefError, match="no cell 'absent'"):
        write_lefs(gds, ["absent"], tmp_path / "lef", GENERATOR)
    assert not (tmp_path / "lef").exists()


# ---------------------------------------------------------------------------
# Command and the drawn switch core
# ---------------------------------------------------------------------------

def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" /
                                               "write_lef.py"), *arguments],
                          capture_output=True, text=True, timeout=120)


def test_script_writes_every_top_cell(tmp_path):
    sheet = hand_cell()
    other = sheet.layout.create_cell("other")
    other.shapes(sheet.layout.layer(*kit.METAL1)).insert(
        db.Box(0, 0, 1000, 300))
    other.shapes(sheet.layout.layer(8, PIN)).insert(db.Box(0, 0, 300, 300))
    other.shapes(sheet.layout.layer(8, TEXT)).insert(
        db.Text("Y", db.Trans(150, 150)))
    gds = sheet.write(tmp_path)
    result = run_script(str(gds), "--out", str(tmp_path / "lef"))
    assert result.returncode == 0, result.stderr
    assert sorted(p.name for p in (tmp_path / "lef").iterdir()) == \
        ["hand.lef", "other.lef"]
    assert (tmp_path / "lef" / "hand.lef").read_text() == HAND_LEF.replace(
        "tests/test_lef.py", "python3 scripts/write_lef.py")


def test_script_fails_on_a_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("garbled")
    result = run_script(str(gds), "--out", str(tmp_path / "lef"))
    assert result.returncode == 1
    assert "cannot be read as GDS" in result.stderr


def test_committed_switch_core_lef_is_its_layout():
    """The committed abstract, read by KLayout, against make's GDS."""
    gds = ROOT / "build" / "gds" / "hrm8_sw.gds"
    assert gds.is_file(), "build/gds/hrm8_sw.gds is missing: run make"
    assert agrees(ROOT / "lef" / "hrm8_sw.lef", gds, "hrm8_sw") == []

import re

import klayout.db as db
import pytest

from onpitch import cells, cli, kit
from onpitch.views import lef

NAME = "inv"
PORTS = ("VSS", "Y", "A", "VDD")
SCHEMATIC = f""".SUBCKT {NAME} {' '.join(PORTS)}
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
"""

BOUNDARY = db.Box(0, 0, 1920, 3780)
PINS = {
    "VDD": ("Metal1", [db.Box(0, 3560, 1920, 4000)]),
    "A": ("Metal1", [db.Box(310, 1520, 625, 1850)]),
    "Y": ("Metal2", [db.Box(1000, 600, 1200, 3000), db.Box(1000, 2800, 1700, 3000)]),
    "VSS": ("Metal1", [db.Box(0, -220, 1920, 220)]),
}
STUB = db.Box(500, 1600, 900, 1700)
STRAP = db.Box(1400, 600, 1600, 1400)
VIA = db.Box(1005, 605, 1195, 795)


def shapes(layout: db.Layout, name: str, purpose: str = "drawing") -> db.Shapes:
    return layout.top_cell().shapes(layout.layer(*kit.layer(name, purpose)))


def label(layout: db.Layout, layer: str, text: str, box: db.Box) -> None:
    centre = box.center()
    shapes(layout, layer, "text").insert(db.Text(text, db.Trans(centre.x, centre.y)))


def draw_inverter() -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell(NAME)
    shapes(layout, "prBoundary", "boundary").insert(BOUNDARY)
    for port, (layer, boxes) in PINS.items():
        for box in boxes:
            shapes(layout, layer).insert(box)
            shapes(layout, layer, "pin").insert(box)
        label(layout, layer, port, boxes[0])
    shapes(layout, "Metal1").insert(STUB)
    shapes(layout, "Metal1").insert(STRAP)
    shapes(layout, "Via1").insert(VIA)
    return layout


@pytest.fixture
def schematic(tmp_path):
    path = tmp_path / f"{NAME}.cdl"
    path.write_text(SCHEMATIC)
    return cells.read_schematic(path, NAME)


def parse(text: str):
    """SIZE, pin order, pin rectangles and OBS rectangles of a one-macro LEF."""
    size, order, pins, obstructions = None, [], {}, {}
    section = layer = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (words[1], words[3])
        elif words[0] == "PIN":
            order.append(words[1])
            section = pins.setdefault(words[1], {})
        elif words[0] == "OBS":
            section = obstructions
        elif words[0] == "LAYER":
            layer = section.setdefault(words[1], db.Region())
        elif words[0] == "RECT":
            layer.insert(db.Box(*(round(float(word) * 1000) for word in words[1:5])))
    return size, order, pins, obstructions


def test_size_pins_and_order(schematic):
    size, order, pins, _ = parse(lef.lef_text(draw_inverter(), schematic))
    assert size == ("1.92", "3.78")
    assert order == list(PORTS)
    for port, (layer, boxes) in PINS.items():
        assert list(pins[port]) == [layer]
        assert (pins[port][layer] ^ db.Region(boxes)).is_empty(), port


def test_obstructions_leave_pins_out(schematic):
    _, _, _, obstructions = parse(lef.lef_text(draw_inverter(), schematic))
    metal1_pins = db.Region([box for layer, boxes in PINS.values() if layer == "Metal1" for box in boxes])
    assert (obstructions["Metal1"] & metal1_pins).is_empty()
    assert (obstructions["Metal1"] ^ (db.Region([STUB, STRAP]) - metal1_pins)).is_empty()
    assert (obstructions["Via1"] ^ db.Region(VIA)).is_empty()
    assert "Metal2" not in obstructions


def test_text_is_stable(schematic):
    text = lef.lef_text(draw_inverter(), schematic)
    assert text == lef.lef_text(draw_inverter(), schematic)
    assert "SITE CoreSite ;" in text and "CLASS CORE ;" in text
    assert "    USE POWER ;\n    SHAPE ABUTMENT ;" in text


def test_missing_label_fails(schematic):
    layout = draw_inverter()
    shapes(layout, "Metal1", "pin").insert(STRAP)
    with pytest.raises(lef.LefError, match=f"{NAME}: Metal1 pin shape .* has no label"):
        lef.lef_text(layout, schematic)


def test_label_without_shape_fails(schematic):
    layout = draw_inverter()
    label(layout, "Metal1", "A", STRAP)
    with pytest.raises(lef.LefError, match=f"{NAME}: Metal1 label A .* no Metal1 pin shape"):
        lef.lef_text(layout, schematic)


def test_port_without_pin_fails(tmp_path):
    path = tmp_path / f"{NAME}.cdl"
    path.write_text(SCHEMATIC.replace("VDD\n", "VDD B\n").replace("A:I", "A:I B:I"))
    with pytest.raises(lef.LefError, match=f"{NAME}: port B of the schematic has no pin"):
        lef.lef_text(draw_inverter(), cells.read_schematic(path, NAME))


def test_missing_gds_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cells, "BUILD", tmp_path / "build")
    monkeypatch.setattr(cells, "CELLS", tmp_path / "cells")
    (tmp_path / "cells" / NAME).mkdir(parents=True)
    (tmp_path / "cells" / NAME / f"{NAME}.cdl").write_text(SCHEMATIC)
    with pytest.raises(lef.LefError, match=f"{NAME}: GDS .* is missing"):
        lef.write_cell_lef(NAME, tmp_path / f"{NAME}.lef")
    assert not (tmp_path / f"{NAME}.lef").exists()


# Row cells and blocks from the configuration

def config(tmp_path, text: str):
    path = tmp_path / "cells.toml"
    path.write_text('[library]\ncells = ["inv"]\n' + text)
    return path


@pytest.mark.parametrize("text, row", [
    ("", True),
    ('[[cell]]\nname = "inv"\nrow = false\n', False),
    ('[[cell]]\nname = "inv"\nrow = true\n', True),
    ('[[cell]]\nname = "other"\nrow = false\n', True),
    ('[[cell]]\nname = "inv"\nstep_ns = 50\n', True),
])
def test_row_read_from_the_cell_entry(tmp_path, text, row):
    assert lef.is_row_cell(NAME, config(tmp_path, text)) is row


@pytest.mark.parametrize("text, words", [
    ('[[cell]]\nname = "inv"\nrow = "no"\n', "row of cell inv is not true or false"),
    ('[[cell]]\nname = "inv"\nrow = false\n[[cell]]\nname = "inv"\n', "2 [[cell]] entries"),
    ('[[cell]\nname = "inv"\n', "not readable as TOML"),
])
def test_garbled_row_fails(tmp_path, text, words):
    with pytest.raises(lef.LefError, match=re.escape(words)):
        lef.is_row_cell(NAME, config(tmp_path, text))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(lef.LefError, match="missing"):
        lef.is_row_cell(NAME, tmp_path / "none.toml")


@pytest.mark.parametrize("row, kind", [(True, "CORE"), (False, "BLOCK")])
def test_command_writes_the_class_of_the_configuration(tmp_path, monkeypatch, row, kind):
    layout = draw_inverter()
    monkeypatch.setattr(cells, "CELLS", tmp_path / "cells")
    monkeypatch.setattr(cells, "BUILD", tmp_path / "build")
    (tmp_path / "cells" / NAME).mkdir(parents=True)
    (tmp_path / "cells" / NAME / f"{NAME}.cdl").write_text(SCHEMATIC)
    cells.gds_path(NAME).parent.mkdir(parents=True)
    layout.write(str(cells.gds_path(NAME)))
    entry = "" if row else '[[cell]]\nname = "inv"\nrow = false\n'
    code = cli.main(["lef", "--config", str(config(tmp_path, entry)), "--out", str(tmp_path / "lef"), NAME])
    assert code == 0
    text = (tmp_path / "lef" / f"{NAME}.lef").read_text()
    assert f"CLASS {kind} ;" in text
    assert ("SITE CoreSite ;" in text) is row


def test_command_fails_on_a_garbled_row(tmp_path, capsys):
    code = cli.main(["lef", "--config", str(config(tmp_path, '[[cell]]\nname = "inv"\nrow = 0\n')),
                     "--out", str(tmp_path / "lef"), NAME])
    assert code == 2
    assert "row of cell inv" in capsys.readouterr().err
    assert not (tmp_path / "lef").exists()

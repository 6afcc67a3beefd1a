import dataclasses

import klayout.db as db
import pytest

from onpitch import kit, spec
from onpitch.generator import CellBuilder
from onpitch.pcells import LIBRARY_NAME, register
from onpitch.pcells.draw import DrawError, Painter, nm
from onpitch.pcells.frame import draw_row_frame
from onpitch.pcells.mos import DEVICES, stack_geometry

SPEC = spec.current()
GRID = nm(SPEC.grid)
SITE = SPEC.site_width


def region(builder: CellBuilder, name: str, purpose: str = "drawing") -> db.Region:
    index = builder.layout.find_layer(*kit.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(builder.top.begin_shapes_rec(index)).merged()


def off_grid_points(builder: CellBuilder) -> list:
    points = []
    for index in builder.layout.layer_indexes():
        shapes = builder.top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                found = [shape.text.transformed(shapes.trans()).trans.disp]
            else:
                found = list(shape.polygon.transformed(shapes.trans()).each_point_hull())
            points += [point for point in found if point.x % GRID or point.y % GRID]
            shapes.next()
    return points


def row_bottom(device: str) -> int:
    kind = "nmos" if device.endswith("nmos") else "pmos"
    return round(spec.current().template["devices"][f"{kind}_bottom_um"] * 1000)


def drawn_stack(device: str, fingers: int) -> tuple[CellBuilder, object]:
    builder = CellBuilder(f"stack_{device}_{fingers}")
    geometry = builder.stack(0, row_bottom(device), device, 0.74, fingers, "c" * (fingers + 1))
    return builder, geometry


def drawn_frame(width_um: float) -> CellBuilder:
    builder = CellBuilder("frame")
    builder.row_frame(width_um)
    return builder


# MOS stack

@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_stack_fingers(device, fingers):
    builder, geometry = drawn_stack(device, fingers)
    activ = region(builder, "Activ")
    poly = region(builder, "GatPoly")
    assert activ.count() == 1
    assert poly.count() == fingers

    box = activ.bbox()
    for finger in poly.each():
        assert finger.bbox().bottom < box.bottom and finger.bbox().top > box.top

    gates = poly & activ
    assert gates.count() == fingers
    for gate in gates.each():
        assert gate.bbox().width() == nm(SPEC["template"]["l_um"])
        assert gate.bbox().height() == box.height()
    assert sorted(gate.bbox().left for gate in gates.each()) == list(geometry.gate_left)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_stack_on_grid(device, fingers):
    builder, _ = drawn_stack(device, fingers)
    assert not builder.top.bbox().empty()
    assert off_grid_points(builder) == []


def test_stack_without_contacts():
    builder = CellBuilder("stack")
    builder.stack(0, row_bottom("sg13_lv_pmos"), "sg13_lv_pmos", 0.2, 1, "oo")
    activ = region(builder, "Activ")
    assert activ.count() == 1
    assert region(builder, "GatPoly").count() == 1
    assert region(builder, "Cont").is_empty()
    assert (activ - region(builder, "pSD")).is_empty()


def test_stack_device_not_in_kit():
    with pytest.raises(DrawError, match="nokit_nmos"):
        CellBuilder("stack").stack(0, 0, "nokit_nmos", 0.74)


def test_stack_device_not_in_spec(monkeypatch):
    values = {**SPEC.values, "template": {**SPEC["template"], "devices": ["sg13_lv_nmos"]}}
    monkeypatch.setattr(spec, "current", lambda: dataclasses.replace(SPEC, values=values))
    stack_geometry(0, 0, "sg13_lv_nmos", 0.74, 1, "cc")
    with pytest.raises(DrawError, match="sg13_lv_pmos.*spec.toml"):
        stack_geometry(0, 0, "sg13_lv_pmos", 0.74, 1, "cc")


def test_stack_width_off_grid():
    with pytest.raises(DrawError, match="grid"):
        CellBuilder("stack").stack(0, 0, "sg13_lv_nmos", 0.742)


# Row frame

@pytest.mark.parametrize("sites", [1, 2, SPEC.template["slice"]["bit_pitch_sites"]])
def test_frame_boundary_is_template_size(sites):
    width = sites * SITE
    boundary = region(drawn_frame(width), "prBoundary", "boundary")
    assert boundary.count() == 1
    assert boundary.is_box()
    assert boundary.bbox() == db.Box(0, 0, nm(width), nm(SPEC.row_height))


@pytest.mark.parametrize("sites", [1, 2, 5])
def test_frame_on_grid(sites):
    builder = drawn_frame(sites * SITE)
    assert off_grid_points(builder) == []


def test_frame_taps():
    builder = drawn_frame(2 * SITE)
    taps = SPEC.template["taps"]
    activ = region(builder, "Activ")
    nwell = region(builder, "NWell")
    psd = region(builder, "pSD")
    ntap1 = activ.interacting(db.Region(db.Box(0, nm(taps["ntap1_y_um"]), 1, nm(taps["ntap1_y_um"]) + 1)))
    ptap1 = activ.interacting(db.Region(db.Box(0, nm(taps["ptap1_y_um"]), 1, nm(taps["ptap1_y_um"]) + 1)))
    assert ntap1.count() == 1 and ptap1.count() == 1

    assert (ntap1 - nwell).is_empty()
    assert (ntap1 & psd).is_empty()
    assert (ptap1 & nwell).is_empty()
    assert (ptap1 - psd).is_empty()


def test_tap_cells():
    builder = CellBuilder("taps")
    builder.pcell("Ntap1", {"length": 2 * SITE})
    builder.pcell("Ptap1", {"length": 2 * SITE}, 0, nm(-2 * SPEC.row_height))
    activ = region(builder, "Activ")
    nwell = region(builder, "NWell")
    psd = region(builder, "pSD")
    ntap1 = activ.interacting(nwell)
    ptap1 = activ.interacting(psd)
    assert activ.count() == 2 and ntap1.count() == 1 and ptap1.count() == 1

    assert (ntap1 - nwell).is_empty()
    assert (ntap1 & psd).is_empty()
    assert (ptap1 & nwell).is_empty()
    assert (ptap1 - psd).is_empty()
    assert off_grid_points(builder) == []


@pytest.mark.parametrize("width", [SITE + SPEC.grid, SITE - SPEC.grid, 1.5 * SITE, SITE + 0.0001, 0.0, -SITE])
def test_frame_width_not_multiple_of_site(width):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("frame")
    with pytest.raises(DrawError, match="multiple"):
        draw_row_frame(Painter(layout, cell), width)
    assert cell.bbox().empty()


# Library

def test_library_registered():
    register()
    library = db.Library.library_by_name(LIBRARY_NAME)
    assert library is not None
    assert sorted(library.layout().pcell_names()) == ["MosStack", "Ntap1", "Ptap1", "RowFrame", "SliceFrame"]


@pytest.mark.parametrize("device, y, w_um, fits", [
    ("sg13_lv_nmos", 500, 0.90, True), ("sg13_lv_nmos", 495, 0.50, False), ("sg13_lv_nmos", 500, 0.905, False),
    ("sg13_lv_pmos", 2100, 1.15, True), ("sg13_lv_pmos", 2095, 0.50, False), ("sg13_lv_pmos", 2100, 1.155, False),
])
def test_stacks_stay_inside_their_template_row(device, y, w_um, fits):
    builder = CellBuilder("rows")
    if fits:
        builder.stack(0, y, device, w_um)
    else:
        with pytest.raises(DrawError, match="leaves its row"):
            builder.stack(0, y, device, w_um)

import klayout.db as db
import pytest

from onpitch import cells, generator, kit, spec
from onpitch.pcells.draw import DrawError, nm
from onpitch.pcells.slice import least_sites, slice_tracks
from onpitch.spec import CLOSED, OPEN
from onpitch.spice.netlist import read_netlist

CELL = "onp_endcap"
SPEC = spec.current()
TEMPLATE = SPEC.template
SITE = nm(SPEC.site_width)
HEIGHT = nm(TEMPLATE["slice"]["height_um"])


@pytest.fixture(scope="module")
def layout():
    return generator.build_layout(CELL)


def region(layout, name, purpose="drawing"):
    index = layout.find_layer(*kit.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def labels(layout, name):
    index = layout.find_layer(*kit.layer(name, "text"))
    return {shape.text.string: (shape.text.x, shape.text.y) for shape in layout.top_cell().shapes(index).each()}


def width(layout) -> int:
    return region(layout, "prBoundary", "boundary").bbox().width()


def test_fewest_sites_that_close_and_hold_the_decap(layout):
    generator = cells.load_generator(CELL)
    sites = width(layout) // SITE
    assert width(layout) == sites * SITE
    assert sites >= least_sites(CLOSED, OPEN)
    assert generator.fingers_in(sites * SITE) >= generator.LEAST_FINGERS
    fewer = sites - 1
    assert fewer < least_sites(CLOSED, OPEN) or generator.fingers_in(fewer * SITE) < generator.LEAST_FINGERS


def test_carry_is_one_polygon_from_edge_to_edge(layout):
    carry = TEMPLATE["carry"]
    metal3 = region(layout, carry["layer"])
    y = nm(carry["track"] * carry["track_pitch_um"])
    half = nm(carry["width_um"]) // 2
    assert metal3.count() == 1
    assert metal3.bbox() == db.Box(0, y - half, width(layout), y + half)
    assert list(labels(layout, carry["layer"])) == [carry["through_pin"]]


def test_outer_side_closed_and_inner_side_open(layout):
    wells = TEMPLATE["wells"]
    nwell = region(layout, "NWell").bbox()
    assert nwell.left == nm(wells["nwell_closed_inset_um"])
    assert nwell.right == width(layout) + nm(wells["nwell_side_overhang_um"])
    for polygon in region(layout, "pSD").each():
        assert polygon.bbox().left == nm(wells["psd_closed_inset_um"])
        assert polygon.bbox().right == width(layout) + nm(wells["psd_side_overhang_um"])
    rails = region(layout, TEMPLATE["rails"]["layer"], "pin")
    assert rails.count() == 2 and all(polygon.bbox().left == 0 for polygon in rails.each())


def test_ports_are_the_template_pins(layout):
    schematic = cells.read_schematic(cells.schematic_path(CELL), CELL)
    assert set(schematic.ports) == {TEMPLATE["carry"]["through_pin"], "VDD", "VSS"}
    found = {**labels(layout, "Metal1"), **labels(layout, TEMPLATE["carry"]["layer"])}
    assert set(found) == set(schematic.ports)


def test_decap_gate_area_is_the_schematic_one(layout):
    gates = region(layout, "GatPoly") & region(layout, "Activ")
    length = nm(SPEC["template"]["l_um"])
    assert all(gate.bbox().width() == length for gate in gates.each())
    devices = read_netlist(cells.schematic_path(CELL).read_text(), CELL).devices
    assert sum(gate.bbox().height() for gate in gates.each()) == round(sum(d.width for d in devices) * 1e9)
    assert (gates & region(layout, "NWell")).is_empty() and (gates & region(layout, "pSD")).is_empty()


def test_on_grid(layout):
    step = nm(SPEC.grid)
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            points = [shape.text.trans.disp] if shape.is_text() else list(shape.polygon.each_point_hull())
            assert all(point.x % step == 0 and point.y % step == 0 for point in points)


@pytest.mark.parametrize("left, right", [(CLOSED, OPEN), (OPEN, CLOSED), (CLOSED, CLOSED), (OPEN, OPEN)])
def test_narrower_than_the_least_sites_has_no_tap_contact(left, right):
    from onpitch.generator import CellBuilder
    from onpitch.pcells.slice import draw_slice_frame

    least = least_sites(left, right)
    builder = CellBuilder("narrow")
    draw_slice_frame(builder.paint, least, left, right, buses=False, carry_through=True)
    if least > 1:
        with pytest.raises(DrawError, match="no room for a Cont"):
            draw_slice_frame(CellBuilder("narrower").paint, least - 1, left, right, buses=False,
                             carry_through=True)
    slice_tracks(least, left, right, buses=False, carry_through=True)

import copy
import dataclasses

import klayout.db as db
import pytest

from onpitch import kit, spec
from onpitch.generator import CellBuilder
from onpitch.pcells.draw import DrawError, nm, rule_nm
from onpitch.pcells.slice import draw_slice_frame, slice_tracks
from onpitch.spec import SpecError

SPEC = spec.current()
TEMPLATE = SPEC.template
GRID = nm(SPEC.grid)
PITCH = nm(SPEC.bit_pitch)
HEIGHT = nm(TEMPLATE["slice"]["height_um"])
SIDES = [("open", "open"), ("closed", "open"), ("open", "closed"), ("closed", "closed")]


def drawn(left="open", right="open", **options) -> tuple[CellBuilder, object]:
    builder = CellBuilder("slice")
    tracks = builder.slice_frame(left, right, **options)
    builder.finish()
    return builder, tracks


def drawn_apart(left="open", right="open") -> tuple[CellBuilder, object]:
    """The frame drawn straight into the cell, since the library keeps variants it drew before."""
    builder = CellBuilder("slice")
    sites = spec.current().template["slice"]["bit_pitch_sites"]
    return builder, draw_slice_frame(builder.paint, sites, left, right)


def region(builder: CellBuilder, name: str, purpose: str = "drawing") -> db.Region:
    index = builder.layout.find_layer(*kit.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(builder.top.begin_shapes_rec(index)).merged()


def labels(builder: CellBuilder, name: str) -> dict[str, list[tuple[int, int]]]:
    index = builder.layout.find_layer(*kit.layer(name, "text"))
    found: dict[str, list[tuple[int, int]]] = {}
    if index is None:
        return found
    for shape in builder.top.shapes(index).each():
        if shape.is_text():
            found.setdefault(shape.text.string, []).append((shape.text.x, shape.text.y))
    return found


def off_grid_points(builder: CellBuilder) -> list:
    points = []
    for index in builder.layout.layer_indexes():
        for shape in builder.top.shapes(index).each():
            found = [shape.text.trans.disp] if shape.is_text() else list(shape.polygon.each_point_hull())
            points += [point for point in found if point.x % GRID or point.y % GRID]
    return points


def with_template(monkeypatch, table: str, key: str, value) -> None:
    template = copy.deepcopy(TEMPLATE)
    template[table][key] = value
    monkeypatch.setattr(spec, "current", lambda: dataclasses.replace(SPEC, template=template))


def centre(value_um: float) -> int:
    return nm(value_um)


# Frame

def test_boundary_is_one_bit_pitch():
    builder, tracks = drawn()
    boundary = region(builder, "prBoundary", "boundary")
    assert boundary.count() == 1 and boundary.is_box()
    assert boundary.bbox() == db.Box(0, 0, PITCH, HEIGHT)
    assert tracks.width == PITCH


def test_bit_pitch_comes_from_the_template(monkeypatch):
    with_template(monkeypatch, "slice", "bit_pitch_sites", TEMPLATE["slice"]["bit_pitch_sites"] + 2)
    builder, tracks = drawn()
    wider = PITCH + 2 * nm(SPEC.site_width)
    assert region(builder, "prBoundary", "boundary").bbox() == db.Box(0, 0, wider, HEIGHT)
    assert tracks.carry[-1].x2 == wider


@pytest.mark.parametrize("left, right", SIDES)
def test_rails_over_the_full_width(left, right):
    builder, _ = drawn(left, right)
    rails = TEMPLATE["rails"]
    metal1 = region(builder, rails["layer"])
    pins = region(builder, rails["layer"], "pin")
    half = nm(rails["width_um"]) // 2
    found = labels(builder, rails["layer"])
    for name, key in (("VDD", "vdd_y_um"), ("VSS", "vss_y_um")):
        y = nm(rails[key])
        rail = db.Region(db.Box(0, y - half, PITCH, y + half))
        assert (rail - metal1).is_empty()
        assert ((pins & rail) ^ rail).is_empty()
        assert found[name] == [(PITCH // 2, y)]
    assert set(found) == {"VDD", "VSS"}


@pytest.mark.parametrize("left, right", SIDES)
def test_one_ntap1_and_one_ptap1(left, right):
    builder, _ = drawn(left, right)
    taps = TEMPLATE["taps"]
    activ = region(builder, "Activ")
    nwell, psd, cont = region(builder, "NWell"), region(builder, "pSD"), region(builder, "Cont")
    assert activ.count() == 2
    ntap1 = activ.interacting(db.Region(db.Box(PITCH // 2, nm(taps["ntap1_y_um"]) - 1, PITCH // 2 + 1,
                                               nm(taps["ntap1_y_um"]) + 1)))
    ptap1 = activ.interacting(db.Region(db.Box(PITCH // 2, nm(taps["ptap1_y_um"]) - 1, PITCH // 2 + 1,
                                               nm(taps["ptap1_y_um"]) + 1)))
    assert ntap1.count() == 1 and ptap1.count() == 1
    assert (ntap1 - nwell).is_empty() and (ntap1 & psd).is_empty()
    assert (ptap1 - psd).is_empty() and (ptap1 & nwell).is_empty()
    assert not (cont & ntap1).is_empty() and not (cont & ptap1).is_empty()


@pytest.mark.parametrize("left, right", SIDES)
def test_wells_at_template_y_and_side_profile(left, right):
    builder, _ = drawn(left, right)
    wells = TEMPLATE["wells"]
    nwell = region(builder, "NWell")
    assert nwell.count() == 1 and nwell.is_box()
    box = nwell.bbox()
    assert (box.bottom, box.top) == (nm(wells["nwell_bottom_um"]), nm(wells["nwell_top_um"]))
    over, inset = nm(wells["nwell_side_overhang_um"]), nm(wells["nwell_closed_inset_um"])
    assert box.left == (-over if left == "open" else inset)
    assert box.right == (PITCH + over if right == "open" else PITCH - inset)

    psd = sorted((polygon.bbox() for polygon in region(builder, "pSD").each()), key=lambda box: box.bottom)
    assert [(box.bottom, box.top) for box in psd] == [
        (nm(wells["psd_tie_bottom_um"]), nm(wells["psd_tie_top_um"])),
        (nm(wells["psd_bottom_um"]), nm(wells["psd_top_um"]))]
    over, inset = nm(wells["psd_side_overhang_um"]), nm(wells["psd_closed_inset_um"])
    for box in psd:
        assert box.left == (-over if left == "open" else inset)
        assert box.right == (PITCH + over if right == "open" else PITCH - inset)


def test_closed_insets_keep_the_kit_spaces():
    wells = TEMPLATE["wells"]
    assert 2 * nm(wells["nwell_closed_inset_um"]) >= rule_nm("NW_b")
    assert 2 * nm(wells["psd_closed_inset_um"]) >= rule_nm("pSD_b")


def test_closed_inset_under_half_the_kit_space_fails(monkeypatch):
    with_template(monkeypatch, "wells", "nwell_closed_inset_um", rule_nm("NW_b") / 2000 - SPEC.grid)
    with pytest.raises(DrawError, match="nwell_closed_inset_um"):
        CellBuilder("slice").slice_frame("closed", "open")


# Buses and carry

def bus_pieces(builder: CellBuilder, x: int) -> db.Region:
    metal2 = region(builder, TEMPLATE["buses"]["layer"])
    return metal2.interacting(db.Region(db.Box(x - 1, 0, x + 1, HEIGHT)))


@pytest.mark.parametrize("name, key, top", [("A", "a_track", True), ("B", "b_track", True), ("S", "s_track", False)])
def test_bus_touches_exactly_its_edges(name, key, top):
    builder, tracks = drawn()
    buses = TEMPLATE["buses"]
    x = nm(buses["first_x_um"] + buses[key] * buses["pitch_um"])
    assert tracks.bus_x(name) == x
    pieces = bus_pieces(builder, x)
    assert pieces.count() == 1
    box = pieces.bbox()
    assert box.width() == nm(buses["width_um"]) and box.center().x == x
    assert box.bottom == 0
    assert (box.top == HEIGHT) is top
    if not top:
        assert box.top == nm(buses["s_top_um"])
    assert ((region(builder, buses["layer"], "pin") & pieces) ^ pieces).is_empty()
    assert labels(builder, buses["layer"])[name] == [(x, box.top // 2)]


def test_only_buses_on_metal2_and_carry_on_metal3():
    builder, tracks = drawn()
    buses = TEMPLATE["buses"]
    metal2 = region(builder, buses["layer"])
    assert metal2.count() == 3
    wires = db.Region()
    for wire in tracks.buses.values():
        wires.insert(db.Box(wire.x1, wire.y1, wire.x2, wire.y2))
    assert (metal2 ^ wires).is_empty()
    assert region(builder, TEMPLATE["carry"]["layer"]).count() == 2
    for layer in ("Via1", "Via2", "GatPoly"):
        assert region(builder, layer).is_empty()


def carry_at(builder: CellBuilder, x: int) -> db.Region:
    metal3 = region(builder, TEMPLATE["carry"]["layer"])
    return metal3.interacting(db.Region(db.Box(x - 1, 0, x + 1, HEIGHT)))


@pytest.mark.parametrize("left, right", SIDES)
def test_carry_at_its_y_on_each_side(left, right):
    builder, tracks = drawn(left, right)
    carry = TEMPLATE["carry"]
    y = nm(carry["track"] * carry["track_pitch_um"])
    half = nm(carry["width_um"]) // 2
    length = nm(carry["pin_length_um"])
    assert tracks.carry_y == y
    found = labels(builder, carry["layer"])
    for x, name, side in ((0, carry["in_pin"], left), (PITCH, carry["out_pin"], right)):
        piece = carry_at(builder, x)
        reaches = TEMPLATE["sides"][side]["carry"]
        assert piece.count() == (1 if reaches else 0)
        wire = next(wire for wire in tracks.carry if wire.name == name)
        assert (wire.y1, wire.y2) == (y - half, y + half)
        assert wire.x2 - wire.x1 == length
        assert found[name] == [(wire.centre[0], y)]
    assert carry_at(builder, PITCH // 2).is_empty()


def test_carry_through_is_one_polygon_from_edge_to_edge():
    builder, tracks = drawn("closed", "open", sites=4, buses=False, carry_through=True)
    carry = TEMPLATE["carry"]
    metal3 = region(builder, carry["layer"])
    width = 4 * nm(SPEC.site_width)
    y = nm(carry["track"] * carry["track_pitch_um"])
    half = nm(carry["width_um"]) // 2
    assert metal3.count() == 1
    assert metal3.bbox() == db.Box(0, y - half, width, y + half)
    assert labels(builder, carry["layer"]) == {carry["through_pin"]: [(width // 2, y)]}
    assert region(builder, TEMPLATE["buses"]["layer"]).is_empty()


@pytest.mark.parametrize("key, layer", [("rails", "Metal1"), ("carry", "Metal3")])
def test_closed_side_without_rails_or_carry_stops_inside(monkeypatch, key, layer):
    template = copy.deepcopy(TEMPLATE)
    template["sides"]["closed"][key] = False
    monkeypatch.setattr(spec, "current", lambda: dataclasses.replace(SPEC, template=template))
    builder, tracks = drawn_apart("closed", "open")
    shapes = region(builder, layer)
    assert shapes.bbox().left > 0
    assert shapes.bbox().right == PITCH
    assert (shapes & db.Region(db.Box(0, -HEIGHT, 1, 2 * HEIGHT))).is_empty()


# Grid and template

@pytest.mark.parametrize("left, right", SIDES)
def test_frame_on_grid(left, right):
    builder, _ = drawn(left, right)
    assert off_grid_points(builder) == []


def test_end_cap_form_on_grid():
    builder, _ = drawn("closed", "open", sites=3, buses=False, carry_through=True)
    assert off_grid_points(builder) == []


@pytest.mark.parametrize("side", ["shut", "", "Open"])
def test_unknown_profile_fails(side):
    with pytest.raises(DrawError, match="profile"):
        slice_tracks(TEMPLATE["slice"]["bit_pitch_sites"], side, "open")


@pytest.mark.parametrize("sites", [0, -1, 2.0, True])
def test_sites_not_a_whole_positive_number_fail(sites):
    with pytest.raises(DrawError, match="sites"):
        slice_tracks(sites)


def test_bus_outside_a_narrow_slice_fails():
    with pytest.raises(DrawError, match="bus"):
        slice_tracks(TEMPLATE["buses"]["s_track"])


def test_carry_pins_that_meet_fail():
    with pytest.raises(DrawError, match="CI and CO"):
        slice_tracks(2 * round(TEMPLATE["carry"]["pin_length_um"] / SPEC.site_width), buses=False)


@pytest.mark.parametrize("table, key", [
    ("buses", "s_top_um"), ("carry", "pin_length_um"),
    ("wells", "nwell_closed_inset_um"), ("wells", "psd_closed_inset_um"),
])
def test_template_value_off_grid_fails_with_its_name(table, key):
    data = copy.deepcopy(TEMPLATE)
    data[table][key] += SPEC.grid / 5
    with pytest.raises(SpecError, match=f"{table}.{key}.*grid"):
        spec.check_template(data)


@pytest.mark.parametrize("table, key", [
    ("buses", "a_track"), ("buses", "b_track"), ("buses", "s_track"), ("buses", "s_top_um"),
    ("carry", "pin_length_um"), ("carry", "in_pin"), ("carry", "out_pin"), ("carry", "through_pin"),
    ("wells", "nwell_closed_inset_um"), ("wells", "psd_closed_inset_um"),
])
def test_missing_template_key_fails_with_its_name(table, key):
    data = copy.deepcopy(TEMPLATE)
    del data[table][key]
    with pytest.raises(SpecError, match=f"{table}.{key} is missing"):
        spec.check_template(data)


def test_bus_track_past_the_bit_pitch_fails():
    data = copy.deepcopy(TEMPLATE)
    data["buses"]["s_track"] = data["slice"]["bit_pitch_sites"]
    with pytest.raises(SpecError, match="buses.s_track"):
        spec.check_template(data)
    data["buses"]["s_track"] = data["slice"]["bit_pitch_sites"] - 1
    spec.check_template(data)


@pytest.mark.parametrize("first, second", [("a_track", "b_track"), ("b_track", "a_track"), ("s_track", "a_track")])
def test_two_buses_on_one_track_fail(first, second):
    data = copy.deepcopy(TEMPLATE)
    data["buses"][first] = data["buses"][second]
    with pytest.raises(SpecError, match="three tracks"):
        spec.check_template(data)


@pytest.mark.parametrize("value", [0.0, TEMPLATE["slice"]["height_um"]])
def test_s_top_outside_the_slice_fails(value):
    data = copy.deepcopy(TEMPLATE)
    data["buses"]["s_top_um"] = value
    with pytest.raises(SpecError, match="s_top_um"):
        spec.check_template(data)


def test_carry_pins_longer_than_half_the_pitch_fail():
    data = copy.deepcopy(TEMPLATE)
    data["carry"]["pin_length_um"] = SPEC.bit_pitch / 2
    with pytest.raises(SpecError, match="pin_length_um"):
        spec.check_template(data)


def test_carry_pin_names_must_differ():
    data = copy.deepcopy(TEMPLATE)
    data["carry"]["through_pin"] = data["carry"]["in_pin"]
    with pytest.raises(SpecError, match="three names"):
        spec.check_template(data)


def test_carry_pins_leave_room_for_a_via2_beside_every_bus():
    builder, tracks = drawn()
    pad = rule_nm("Vn_a") + 2 * rule_nm("Vn_c1")
    reach = pad // 2 + rule_nm("Mn_b")
    metal2 = region(builder, TEMPLATE["buses"]["layer"])
    for wire in tracks.carry:
        around = db.Region(db.Box(wire.x1 - reach, wire.y1 - reach, wire.x2 + reach, wire.y2 + reach))
        assert (metal2 & around).is_empty(), wire.name

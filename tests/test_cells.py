import klayout.db as db
import pytest

from onpitch import cells, generator, kit, spec
from onpitch.spice.netlist import read_netlist
from onpitch.views import lef

NAMES = cells.cell_names()


@pytest.fixture(scope="module", params=NAMES)
def built(request):
    name = request.param
    layout = generator.build_layout(name)
    return name, layout, layout.cell(name)


def region(layout, cell, name, purpose="drawing"):
    index = layout.find_layer(*kit.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def lef_size(name):
    width, height = lef.macro_size(spec.ROOT / "lef" / f"{name}.lef", name)
    return round(width * 1000), round(height * 1000)


def test_boundary_is_the_lef_size(built):
    name, layout, cell = built
    boundary = region(layout, cell, "prBoundary", "boundary")
    assert boundary.count() == 1
    box = boundary.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert (box.width(), box.height()) == lef_size(name)


def test_boundary_is_a_row_of_sites(built):
    _, layout, cell = built
    box = region(layout, cell, "prBoundary", "boundary").bbox()
    template = spec.current().template
    assert box.height() == round(template["row"]["height_um"] * 1000)
    assert box.width() % round(template["row"]["site_width_um"] * 1000) == 0


def test_every_port_has_a_pin_and_label(built):
    name, layout, cell = built
    schematic = cells.read_schematic(cells.schematic_path(name), name)
    # Row cells have their pins on Metal1, slices their buses on Metal2 and their carry on Metal3
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        pins = region(layout, cell, metal, "pin")
        index = layout.find_layer(*kit.layer(metal, "text"))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            found[shape.text.string] = (metal, shape.text.trans.disp, pins)
    for port in schematic.ports:
        assert port in found, f"{name}: no label for {port}"
        metal, place, pins = found[port]
        point = db.Box(place, place).enlarged(1, 1)
        assert not (pins & db.Region(point)).is_empty(), f"{name}: label {port} is not on a {metal} pin shape"


def test_gates_are_kit_length(built):
    name, layout, cell = built
    gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    length = round(spec.current()["template"]["l_um"] * 1000)
    assert gates.count() > 0
    for polygon in gates.each():
        assert polygon.is_box(), f"{name}: gate at {polygon.bbox()} is not a rectangle"
        assert polygon.bbox().width() == length, f"{name}: gate at {polygon.bbox()} is not {length} nm long"


def test_gate_widths_and_kinds_match_the_schematic(built):
    # A wide device is drawn as fingers, so compare the summed gate width of each kind
    name, layout, cell = built
    gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    pmos = gates & region(layout, cell, "pSD") & region(layout, cell, "NWell")
    nmos = gates - region(layout, cell, "pSD") - region(layout, cell, "NWell")
    netlist = read_netlist(cells.flat_schematic(name), name)
    widths = {}
    for device in netlist.devices:
        widths[device.model] = widths.get(device.model, 0) + round(device.width * 1e9)
    assert set(widths) <= set(spec.current()["template"]["devices"])
    assert sum(gate.bbox().height() for gate in pmos.each()) == widths.get("sg13_lv_pmos", 0)
    assert sum(gate.bbox().height() for gate in nmos.each()) == widths.get("sg13_lv_nmos", 0)
    assert pmos.count() + nmos.count() == gates.count()


def test_schematic_devices_are_allowed_at_kit_length(built):
    name, _, _ = built
    length = spec.current()["template"]["l_um"]
    for line in cells.schematic_path(name).read_text().splitlines():
        if not line.startswith("M"):
            continue
        words = line.split()
        assert words[5] in spec.current()["template"]["devices"], line
        values = dict(word.split("=") for word in words[6:])
        assert values["L"] == f"{length}u", line


def test_every_device_of_the_flat_schematic_is_at_kit_length(built):
    name, _, _ = built
    length = spec.current()["template"]["l_um"] * 1e-6
    for device in read_netlist(cells.flat_schematic(name), name).devices:
        assert abs(device.length - length) < 1e-12, f"{name}: {device.name} is {device.length * 1e6:g} um long"


def test_every_shape_is_on_the_grid(built):
    name, layout, cell = built
    step = round(spec.current().grid * 1000)
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                continue
            for point in shape.polygon.each_point_hull():
                assert point.x % step == 0 and point.y % step == 0, f"{name}: {point} off grid"


def test_a_flat_schematic_holds_every_device_of_its_instances():
    flat = read_netlist(cells.flat_schematic("onp_rca8"), "onp_rca8")
    one = read_netlist(cells.flat_schematic("onp_fa28"), "onp_fa28")
    endcap = read_netlist(cells.flat_schematic("onp_endcap"), "onp_endcap")
    assert len(flat.devices) == 8 * len(one.devices) + 2 * len(endcap.devices)
    gates = {device.gate for device in flat.devices}
    assert {"A[0]", "B[7]", "CI", "XBIT3.CO_N"} <= gates


def test_a_flat_schematic_refuses_a_wrong_instance(tmp_path, monkeypatch):
    folder = tmp_path / "broken"
    folder.mkdir()
    (folder / "broken.cdl").write_text(".SUBCKT broken A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
                                       "X1 A Y onp_endcap\n.ENDS\n")
    original = cells.schematic_path
    monkeypatch.setattr(cells, "schematic_path",
                        lambda name: folder / "broken.cdl" if name == "broken" else original(name))
    with pytest.raises(cells.CellError, match="X1 joins 2 nets to the 3 ports of onp_endcap"):
        cells.flat_schematic("broken")

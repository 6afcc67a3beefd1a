import klayout.db as db
import pytest

from onpitch import cells, generator, kit, spec
from onpitch.decks import abut
from onpitch.decks.layout import Source

SITE = round(spec.current().site_width * 1000)


@pytest.fixture(scope="module")
def array():
    for name in ("onp_fa28", "onp_endcap"):
        if not cells.gds_path(name).is_file():
            pytest.fail(f"{cells.gds_path(name)} is missing: run `make gds` first")
    layout = generator.build_layout("onp_rca8")
    return layout, layout.cell("onp_rca8")


def test_slices_sit_at_the_bit_pitch_between_the_end_caps(array):
    layout, top = array
    pitch = spec.current().template["slice"]["bit_pitch_sites"] * SITE
    placed = sorted((instance.trans.disp.x, instance.cell.name, instance.trans.is_mirror())
                    for instance in top.each_inst())
    endcap = placed[1][0]
    assert placed[0] == (0, "onp_endcap", False)
    assert placed[1:9] == [(endcap + bit * pitch, "onp_fa28", False) for bit in range(8)]
    assert placed[9] == (2 * endcap + 8 * pitch, "onp_endcap", True)
    assert endcap % SITE == 0


def test_the_slices_stay_cells_of_their_own(array):
    layout, top = array
    assert sorted(cell.name for cell in layout.each_cell()) == ["onp_endcap", "onp_fa28", "onp_rca8"]
    assert layout.cell("onp_fa28").child_instances() == 0


def test_every_port_is_labelled_in_the_top_cell(array):
    layout, top = array
    labels = set()
    for index in layout.layer_indexes():
        labels |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    schematic = cells.read_schematic(cells.schematic_path("onp_rca8"), "onp_rca8")
    assert labels == set(schematic.ports)


def test_the_array_draws_no_rail_between_its_end_caps(array, tmp_path):
    layout, top = array
    path = tmp_path / "onp_rca8.gds"
    layout.write(str(path))
    source = Source.read(path, "onp_rca8")
    own = db.Region(top.shapes(layout.find_layer(*kit.layer("Metal1"))))
    inner = db.Box(1920, -220, own.bbox().right - 1920, 220)
    assert (own & db.Region(inner)).is_empty()
    assert abut.check_array(source) == []


def test_a_slice_off_its_place_fails_the_abutment_deck(array, tmp_path):
    layout, top = array
    moved = next(instance for instance in top.each_inst() if instance.cell.name == "onp_fa28")
    moved.transform(db.Trans(-5, 0))
    path = tmp_path / "onp_rca8.gds"
    layout.write(str(path))
    rules = {finding.rule for finding in abut.check_array(Source.read(path, "onp_rca8"))}
    moved.transform(db.Trans(5, 0))
    assert "abut.origin" in rules

import dataclasses
import json
import random
import shutil

import klayout.db as db
import pytest

from onpitch import cells, mutate
from onpitch.decks.layout import DeckError, Source
from onpitch.decks.tiling import slice_names
from onpitch.spice.netlist import Device, read_netlist


@pytest.fixture(scope="module")
def library():
    for name in cells.cell_names():
        if not cells.gds_path(name).is_file():
            pytest.fail(f"{cells.gds_path(name)} is missing: run `make gds` first")
    return mutate.read_library()


def run(capsys, seed, count, out):
    assert mutate.main(seed, count, out) == 0
    return capsys.readouterr().out, (out / f"mutate_seed{seed}.json").read_text()


def devices(path, name):
    return {device.name: device for device in read_netlist(path.read_text(), name).devices}


# The draw

def test_the_same_seed_gives_the_same_mutations_and_report(capsys, tmp_path):
    first = run(capsys, 3, 6, tmp_path)
    second = run(capsys, 3, 6, tmp_path)
    assert first == second
    report = json.loads(first[1])
    assert len(report["mutations"]) == 6
    assert report["scored"] == 6 - report["equivalent"] - report["left_to_drc_and_lvs"]
    assert first[0].splitlines()[-4:] == ["mutations = 6", f"scored = {report['scored']}",
                                          f"caught = {report['caught']}", f"score_pct = {report['score_pct']}"]


def test_another_seed_gives_other_mutations(capsys, tmp_path):
    changes = {}
    for seed in (3, 4):
        report = json.loads(run(capsys, seed, 6, tmp_path)[1])
        changes[seed] = [(entry["kind"], entry["cell"], entry["change"]) for entry in report["mutations"]]
    assert changes[3] != changes[4]


def small_library(choices):
    return {"onp_small": mutate.Cell("onp_small", None, False, False, None, None, set(), choices, {})}


def test_the_draw_is_distinct_up_to_every_mutation_and_refuses_one_more():
    choices = {mutate.SHAPE_MOVED: [("Metal1", index, direction) for index in range(2)
                                    for direction in mutate.DIRECTIONS],
               mutate.DEVICE_DELETED: [("X0",), ("X1",)]}
    drawn = mutate.draw(random.Random(1), small_library(choices), 10)
    assert len(set(drawn)) == 10
    with pytest.raises(DeckError, match="11"):
        mutate.draw(random.Random(1), small_library(choices), 11)


@pytest.mark.parametrize("count", [0, -1])
def test_no_mutation_or_fewer_is_refused(count, tmp_path):
    with pytest.raises(DeckError, match="count"):
        mutate.main(1, count, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_one_mutation_is_made(capsys, tmp_path):
    assert "mutations = 1" in run(capsys, 1, 1, tmp_path)[0]


# What each cell takes

def test_cells_without_a_pass_device_take_no_polarity_swap(library):
    assert library["onp_fa28"].skipped == {mutate.POLARITY_SWAPPED: "no pass device"}
    assert {choice for (choice,) in library["onp_xor2tg_1"].choices[mutate.POLARITY_SWAPPED]} == {
        "X1", "X4", "X7", "X9"}


def test_the_array_takes_its_placement_and_its_own_shapes_only(library):
    array = library["onp_rca8"]
    assert {kind for kind, choices in array.choices.items() if choices} == {mutate.SHAPE_MOVED, mutate.SLICE_MOVED}
    assert set(array.skipped) == {mutate.TAP_REMOVED, mutate.DEVICE_DELETED, mutate.POLARITY_SWAPPED}


# Each kind of mutation

def test_a_rail_moved_one_step_is_caught_and_moves_by_one_step(library, tmp_path):
    layout = Source.read(cells.gds_path("onp_fa28"), "onp_fa28")
    rails = [index for index, shape in enumerate(mutate.own_polygons(layout.layout, layout.cell, "Metal1"))
             if shape.bbox().bottom == -220 and shape.bbox().width() == 10560]
    outcome = mutate.run_mutation(library["onp_fa28"], 1, mutate.SHAPE_MOVED, ("Metal1", rails[0], "+y"), tmp_path)
    assert "abut.rail" in outcome.rules and outcome.status == mutate.CAUGHT

    rail = db.Region(mutate.own_polygons(layout.layout, layout.cell, "Metal1")[rails[0]].polygon)
    others = db.Region(layout.cell.shapes(layout.index("Metal1", "drawing"))) - rail
    moved = Source.read(outcome.path, "onp_fa28")
    after = db.Region(moved.cell.shapes(moved.index("Metal1", "drawing")))
    assert (after ^ (others + rail.moved(0, 5))).is_empty()


def test_a_contact_moved_inside_a_row_cell_is_left_to_drc_and_lvs(library, tmp_path):
    outcome = mutate.run_mutation(library["onp_xnor2_1"], 1, mutate.SHAPE_MOVED, ("Cont", 20, "-x"), tmp_path)
    assert outcome.status == mutate.LEFT_TO_DRC_LVS and not outcome.rules
    assert str(outcome).endswith("left to DRC and LVS, it reaches no side edge, pin or tap")


def test_a_slice_moved_one_step_is_caught_off_its_place(library, tmp_path):
    outcome = mutate.run_mutation(library["onp_rca8"], 1, mutate.SLICE_MOVED, (3, "+x"), tmp_path)
    assert "abut.origin" in outcome.rules
    moved = Source.read(outcome.path, "onp_rca8")
    placed = mutate.placed_instances(moved.cell)
    assert placed[3].trans.disp == db.Vector(23040 + 5, 0)


def test_the_ntap1_removed_from_the_adder_slice_is_caught_by_the_well_rule(library, tmp_path):
    outcome = mutate.run_mutation(library["onp_fa28"], 1, mutate.TAP_REMOVED, ("ntap1", 0), tmp_path)
    assert "taps.nwell" in outcome.rules
    assert Source.read(outcome.path, "onp_fa28").region("Activ").interacting(
        db.Region(db.Box(0, 3630, 10560, 3930))).is_empty()


def test_a_device_deleted_leaves_the_others_as_they_were(library, tmp_path):
    outcome = mutate.run_mutation(library["onp_xor2_1"], 1, mutate.DEVICE_DELETED, ("X0",), tmp_path)
    clean = devices(cells.BUILD / "extracted" / "onp_xor2_1.spice", "onp_xor2_1")
    assert devices(outcome.path, "onp_xor2_1") == {name: device for name, device in clean.items() if name != "X0"}
    assert "erc.floating" in outcome.rules


def test_a_polarity_swap_changes_exactly_one_device(library, tmp_path):
    outcome = mutate.run_mutation(library["onp_xor2tg_1"], 1, mutate.POLARITY_SWAPPED, ("X9",), tmp_path)
    clean = devices(cells.BUILD / "extracted" / "onp_xor2tg_1.spice", "onp_xor2tg_1")
    swapped = devices(outcome.path, "onp_xor2tg_1")
    changed = [name for name in clean if clean[name] != swapped[name]]
    assert changed == ["X9"] and set(swapped) == set(clean)
    assert (clean["X9"].kind, swapped["X9"].kind) == ("nmos", "pmos")
    assert outcome.rules


def test_a_finding_the_clean_cell_has_already_does_not_count(library, tmp_path):
    # Two parallel halves of one pass device: either alone still passes, with the clean cell's weak level
    outcome = mutate.run_mutation(library["onp_mux2pt2_1"], 1, mutate.DEVICE_DELETED, ("X3",), tmp_path)
    assert library["onp_mux2pt2_1"].baseline and not outcome.rules


def test_a_deck_that_cannot_run_is_no_catch():
    outcome = mutate.Outcome(1, mutate.TAP_REMOVED, "onp_fa28", "ntap1 removed", None, (), ("taps: label missing",))
    assert outcome.status == mutate.DECK_ERROR
    assert "deck error, not counted caught" in str(outcome)
    assert mutate.Outcome(1, mutate.TAP_REMOVED, "onp_fa28", "", None, ("taps.nwell",),
                          ("abut: label missing",)).status == mutate.CAUGHT


# Mutations out of the score

def device(name, kind="pmos", drain="Y", gate="S", source="D0", width=1e-6):
    return Device(name, kind, drain, gate, source, width, 0.13e-6)


def test_a_deletion_with_a_twin_on_swapped_drain_and_source_is_equivalent(library, tmp_path):
    assert mutate.twins([device("X2"), device("X3", drain="D0", source="Y", width=0.5e-6)], "X2") == ["X3"]
    outcome = mutate.run_mutation(library["onp_mux2pt2_1"], 1, mutate.DEVICE_DELETED, ("X3",), tmp_path)
    assert outcome.status == mutate.EQUIVALENT
    assert str(outcome).endswith("deleted: equivalent, its parallel twin X2")
    assert outcome.to_json()["reason"] == "its parallel twin X2"


@pytest.mark.parametrize("other", [device("X3", kind="nmos"), device("X3", gate="A"), device("X3", drain="D1")])
def test_a_device_of_the_other_kind_or_on_another_gate_or_drain_is_no_twin(other):
    assert mutate.twins([device("X2"), other], "X2") == []


def test_the_pass_device_of_the_3t_xor_has_no_twin(library, tmp_path):
    # X0 joins the same nets as X2, with A on its gate where X2 has B
    outcome = mutate.run_mutation(library["onp_xor2pt3_1"], 1, mutate.DEVICE_DELETED, ("X2",), tmp_path)
    assert outcome.category is None and outcome.status != mutate.EQUIVALENT


@pytest.fixture(scope="module")
def xor_places():
    source = Source.read(cells.gds_path("onp_xor2_1"), "onp_xor2_1")
    return mutate.DeckPlaces(source, False, False)


@pytest.mark.parametrize("steps, reached", [(2, None), (1, "the right side edge")])
def test_a_shape_moved_to_a_side_edge_is_scored(steps, reached, xor_places):
    step = mutate.grid_step()
    right = 3840 - steps * step
    box = db.Box(right - 200, 1600, right, 1800)
    assert xor_places.reached("Metal2", [box, box.moved(step, 0)]) == reached


def test_a_shape_moved_onto_a_pin_is_scored_on_its_layer(xor_places):
    # The A pin's Metal1 starts at x = 1.075 um
    box = db.Box(900, 1300, 1075 - mutate.grid_step(), 1400)
    moved = box.moved(mutate.grid_step(), 0)
    assert xor_places.reached("Metal1", [box]) is None
    assert xor_places.reached("Metal1", [box, moved]) == "a Metal1 pin"
    assert xor_places.reached("Metal2", [box, moved]) is None


def test_the_score_leaves_out_equivalent_mutations_and_those_for_drc_and_lvs():
    def outcome(kind, rules=(), errors=(), category=None):
        return mutate.Outcome(1, kind, "onp_small", "", None, rules, errors, category, category and "why")

    outcomes = ([outcome(mutate.TAP_REMOVED, ("taps.nwell",))] * 3 + [outcome(mutate.SHAPE_MOVED)] * 2
                + [outcome(mutate.TAP_REMOVED, errors=("taps: label missing",))]
                + [outcome(mutate.DEVICE_DELETED, category=mutate.EQUIVALENT)] * 4
                + [outcome(mutate.SHAPE_MOVED, category=mutate.LEFT_TO_DRC_LVS)] * 5
                + [outcome(mutate.SHAPE_MOVED, errors=("abut: label missing",), category=mutate.LEFT_TO_DRC_LVS)])
    totals = mutate.summary(outcomes)
    assert (totals["mutations"], totals["equivalent"], totals["left_to_drc_and_lvs"]) == (16, 4, 5)
    assert (totals["scored"], totals["caught"], totals["deck_error"], totals["score_pct"]) == (7, 3, 2, 42.9)
    assert mutate.tally(outcomes)[mutate.SHAPE_MOVED] == {
        "made": 8, "caught": 0, "survived": 2, "deck_error": 1, "equivalent": 0, "left_to_drc_and_lvs": 5}


def test_a_garbled_netlist_is_refused_before_a_deletion(library, tmp_path):
    cell = library["onp_mux2pt2_1"]
    garbled = dataclasses.replace(cell, netlist=cell.netlist.replace("w=1u", "w=wide", 1))
    with pytest.raises(DeckError, match="onp_mux2pt2_1: unreadable number 'wide'"):
        mutate.run_mutation(garbled, 1, mutate.DEVICE_DELETED, ("X2",), tmp_path)
    assert not list(tmp_path.iterdir())


# Garbled inputs

def test_a_missing_gds_is_refused(monkeypatch, tmp_path):
    built = cells.gds_path
    monkeypatch.setattr(cells, "gds_path", lambda name: tmp_path / f"{name}.gds" if name == "onp_xor2_1"
                        else built(name))
    with pytest.raises(DeckError, match="onp_xor2_1.gds is missing"):
        mutate.main(1, 2, tmp_path / "out")


def test_a_missing_netlist_is_refused(monkeypatch, tmp_path):
    (tmp_path / "gds").mkdir()
    shutil.copy(cells.gds_path("onp_xor2_1"), tmp_path / "gds")
    monkeypatch.setattr(cells, "BUILD", tmp_path)
    with pytest.raises(DeckError, match="onp_xor2_1: netlist .* is missing"):
        mutate.read_cell("onp_xor2_1", slice_names())


@pytest.mark.parametrize("garble, message", [
    ("gds", "onp_xor2_1.gds is not readable as GDS"),
    ("spice", "onp_xor2_1: .*unreadable line"),
])
def test_a_garbled_input_is_refused(garble, message, monkeypatch, tmp_path):
    for folder, path in (("gds", cells.gds_path("onp_xor2_1")),
                         ("extracted", cells.BUILD / "extracted" / "onp_xor2_1.spice")):
        (tmp_path / folder).mkdir()
        shutil.copy(path, tmp_path / folder)
    if garble == "gds":
        (tmp_path / "gds" / "onp_xor2_1.gds").write_bytes(b"not a stream")
    else:
        netlist = tmp_path / "extracted" / "onp_xor2_1.spice"
        netlist.write_text(netlist.read_text().replace("Cw0 ", "Q0 ", 1))
    monkeypatch.setattr(cells, "BUILD", tmp_path)
    with pytest.raises(DeckError, match=message):
        mutate.read_cell("onp_xor2_1", slice_names())

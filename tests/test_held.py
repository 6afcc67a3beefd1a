import pytest

from onpitch import corners, kit
from onpitch.bench import schematic as converter
from onpitch.bench import sweep
from onpitch.decks import erc
from onpitch.studies import held

LEVELS = {"vol_max": 0.1, "voh_min": 0.9}
VDD = 1.2
LOW, HIGH = (0, 0), (1, 0)


def reading(node, vector, volts, previous=(1, 1)):
    return sweep.Reading(node, previous, vector, volts, None, erc.HELD)


def outcome(rows, others=()):
    corner = corners.Corner("tt", "tt", VDD, 25)
    return held.Outcome(corner, held.WORK / "run", rows, list(others), 12, 1.0)


def test_table_counts_each_reading_past_a_band_limit():
    readings = [reading("qint", LOW, 0.1199), reading("qint", LOW, 0.1201, (0, 1)),
                reading("qint", HIGH, 1.0801), reading("qint", HIGH, 1.0799, (0, 1)),
                reading("Q", LOW, 0.0), reading("Q", HIGH, VDD)]
    rows = held.held_readings("tt", {"qint": [LOW, HIGH], "Q": [LOW, HIGH]}, readings, VDD, LEVELS)
    lines = held.held_table([outcome(rows)])
    assert lines[2] == "| tt | qint | 00 10 | 4 | 0.120 | 1.080 | 2 of 4 out of band |"
    assert lines[3] == "| tt | Q | 00 10 | 2 | 0.000 | 1.200 | in band |"
    assert held.summary([outcome(rows)]).startswith("2 held readings at tt lie out of band")


@pytest.mark.parametrize("first, second", [(0.3, 0.05), (0.05, 0.3)])
def test_lowest_and_highest_whatever_the_order(first, second):
    readings = [reading("qint_b", LOW, first), reading("qint_b", LOW, second, (0, 1))]
    row, = held.held_readings("ss", {"qint_b": [LOW]}, readings, VDD, LEVELS)
    assert (row.lowest, row.highest) == (0.05, 0.3)
    assert row.out_of_band == 1


def test_level_a_hair_under_ground_reads_zero():
    assert held.volts(-0.0004) == "0.000"


def test_other_nodes_keep_a_held_node_out_of_band_only_where_it_is_driven():
    rows = [held.Held("tt", "qint", (LOW,), (0.6,), 1), held.Held("tt", "Q", (LOW,), (0.0,), 0)]
    counts = sweep.Counts(["Q", "qint"], ["Q", "qint"], ["db"])
    assert held.others_out_of_band(counts, rows) == ["Q", "db"]


# Failures

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(held.HeldError, match="absent.spice is missing"):
        held.build(tmp_path, tmp_path / "absent.spice")


def test_missing_node_column_fails():
    readings = [reading("Q", LOW, 0.0), reading("qint", LOW, 0.0)]
    with pytest.raises(held.HeldError, match="no level of qint_b in vector 00"):
        held.held_readings("tt", {"Q": [LOW], "qint": [LOW], "qint_b": [LOW]}, readings, VDD, LEVELS)


def test_deck_that_brings_the_kit_latch_first_fails(tmp_path):
    netlist = tmp_path / "latch.spice"
    deck = tmp_path / "deck.sp"
    deck.write_text(f'title\n.include "{kit.stdcell_spice()}"\n.include "{netlist}"\n')
    with pytest.raises(held.HeldError, match="comes first"):
        held.check_definition(deck, netlist)


# Simulation

def test_latch_schematic_holds_its_loop_in_band_at_tt(tmp_path):
    schematic = held.kit_schematic()
    netlist = tmp_path / f"{held.LATCH}.spice"
    netlist.write_text(converter.convert(kit.stdcell_cdl().read_text(), held.LATCH))
    nodes = held.read_report(netlist, schematic).held
    assert nodes == {"Q": [LOW, HIGH], "qint": [LOW, HIGH], "qint_b": [LOW, HIGH]}
    found = held.run_corner(corners.read()["tt"], netlist, schematic, nodes, tmp_path)
    assert [row.node for row in found.rows] == ["Q", "qint", "qint_b"]
    assert all(len(row.volts) == 6 and not row.out_of_band for row in found.rows)
    assert found.others == []

import tomllib

import pytest

from onpitch import kit, logic, spec
from onpitch.spice.netlist import read_pininfo, read_subcircuits

TABLE = spec.ROOT / "tests" / "cases" / "erc" / "kit_library.toml"
KINDS = {"combinational", "sequential", "three_state", "tie", "keeper", "decap", "antenna", "no_device"}
FINDINGS = {"weak", "fight", "floating", "unknown", "short"}
KEYS = {"kind", "why", "flags", "held", "three_state"}


@pytest.fixture(scope="module")
def library():
    path = kit.stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl"
    text = path.read_text()
    return read_subcircuits(text, path.name), read_pininfo(text, path.name)


def nets(subcircuit) -> set[str]:
    found = set(subcircuit.ports)
    for words in subcircuit.lines:
        if words[0][0].upper() == "M":
            found.update(words[1:5])
    return found


def entry_problems(name, entry, subcircuit, schematic) -> list[str]:
    found = [f"{name}: unknown key {key}" for key in sorted(set(entry) - KEYS)]
    if entry.get("kind") not in KINDS:
        found.append(f"{name}: kind {entry.get('kind')!r} is not one of {', '.join(sorted(KINDS))}")
    if not isinstance(entry.get("why"), str) or not entry["why"].strip():
        found.append(f"{name}: no why")
    cell_nets = nets(subcircuit)

    for flag in entry.get("flags", []):
        words = flag.split()
        if len(words) != 2 or words[1] not in FINDINGS:
            found.append(f"{name}: flag {flag!r} is not NODE KIND with a kind of {', '.join(sorted(FINDINGS))}")
        elif words[0] not in cell_nets:
            found.append(f"{name}: flag {flag!r} names no net of the cell")

    held = entry.get("held", [])
    if held != sorted(set(held)):
        found.append(f"{name}: held is not sorted and unique")
    found += [f"{name}: held {node} is no net of the cell" for node in held if node not in cell_nets]

    three_state = entry.get("three_state", {})
    if (entry.get("kind") == "three_state") != bool(three_state):
        found.append(f"{name}: three_state goes with kind three_state and only with it")
    for pin, enable in three_state.items():
        if pin not in schematic.outputs:
            found.append(f"{name}: three_state names {pin}, which is not an output")
            continue
        try:
            logic.parse(pin, enable, tuple(schematic.inputs))
        except logic.LogicError as error:
            found.append(f"{name}: enable of {pin}: {error}")
    return found


def problems(table, subcircuits, schematics) -> list[str]:
    entries = table.get("cell", {})
    found = [f"{name}: no entry" for name in subcircuits if name not in entries]
    found += [f"{name}: not a cell of the CDL" for name in entries if name not in subcircuits]
    if not found and list(entries) != list(subcircuits):
        found.append("entries are not in the order of the CDL")
    for name, entry in entries.items():
        if name in subcircuits:
            found += entry_problems(name, entry, subcircuits[name], schematics[name])
    return found


def test_table_covers_the_kit_in_form(library):
    assert problems(tomllib.loads(TABLE.read_text()), *library) == []


@pytest.mark.parametrize("old, new, message", [
    ('kind = "tie"', 'kind = "tie_cell"', "sg13g2_tiehi: kind 'tie_cell' is not one of"),
    ('"net1 weak"', '"net1 leaky"', "sg13g2_tiehi: flag 'net1 leaky' is not NODE KIND"),
    ('"net1 weak"', '"net9 weak"', "sg13g2_tiehi: flag 'net9 weak' names no net"),
    ('held = ["SH", "net1"]', 'held = ["net1", "SH"]', "sg13g2_sighold: held is not sorted"),
    ('{ Z = "!TE_B" }', '{ Z = "!TE_B &" }', "sg13g2_ebufn_2: enable of Z"),
    ("[cell.sg13g2_fill_8]", "[cell.sg13g2_fill_16]", "sg13g2_fill_8: no entry"),
], ids=["unknown kind", "unknown finding", "foreign node", "unsorted held", "garbled enable", "missing cell"])
def test_garbled_table_fails(tmp_path, library, old, new, message):
    path = tmp_path / "kit_library.toml"
    path.write_text(TABLE.read_text().replace(old, new, 1))
    found = problems(tomllib.loads(path.read_text()), *library)
    assert any(problem.startswith(message) for problem in found), found

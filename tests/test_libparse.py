import re

import pytest

from onpitch import corners, libparse, spec

TEXT = """/* a comment */
library (test) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (one) {
    area : 2.5;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (T) { index_1 ("0.1, 0.2"); values ("1, 2", \\
          "3, 4"); }
      }
    }
  }
}
"""

TABLE = ("index_1", "index_2", "values")
PROPERTIES = ("area", "direction", "function", "capacitance")
STATEMENT = re.compile(r'(\w+)\s*(?:\((.*)\)\s*(\{|;)|:\s*"?(.*?)"?\s*;)')


def numbers(text: str) -> list[float]:
    return [float(item) for item in text.replace('"', "").split(",") if item.strip()]


def scan(text: str) -> dict:
    """Tables and cell and pin properties of a file laid out one statement a line."""
    lines = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", "").splitlines()
    found, path, counts = {}, [], [0]
    for line in filter(None, map(str.strip, lines)):
        if line == "}":
            path.pop()
            counts.pop()
            continue
        match = STATEMENT.fullmatch(line)
        assert match, line
        name, arguments, end, value = match.groups()
        if end == "{":
            path.append((name, arguments.strip().strip('"'), counts[-1]))
            counts[-1] += 1
            counts.append(0)
        elif name in TABLE and arguments is not None:
            found[tuple(path), name] = numbers(arguments)
        elif name in PROPERTIES and path[-1][0] in ("cell", "pin"):
            found[tuple(path), name] = value
    assert not path, "unclosed groups"
    return found


def records(group: libparse.Group, path: tuple) -> dict:
    found = {(path, name): group.floats(name) for name in TABLE if name in group.attributes}
    if group.kind in ("cell", "pin"):
        found |= {(path, name): group.attributes[name] for name in PROPERTIES if name in group.attributes}
    for index, child in enumerate(group.groups):
        found |= records(child, path + ((child.kind, child.name, index),))
    return found


def test_groups_and_attributes():
    library = libparse.parse(TEXT)
    assert library.name == "test"
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["capacitive_load_unit"] == ["1", "pf"]
    timing = library.child("cell", "one").child("pin", "Y").children("timing")[0]
    assert timing.attributes["related_pin"] == "A"
    assert timing.child("cell_rise").floats("values") == [1, 2, 3, 4]


def test_bare_words_stay_text():
    # A reader that parses numbers with units through float() reads 0_1k as 1.0k
    library = libparse.parse("library (test) { time_unit : 1ns; wire_load_selection (s) {"
                             " wire_load_from_area (0, 635, 0_1k); } }")
    assert library.attributes["time_unit"] == "1ns"
    assert library.child("wire_load_selection").attributes["wire_load_from_area"] == ["0", "635", "0_1k"]


@pytest.mark.parametrize("path", [
    corners.kit_liberty(corners.typical()),
    spec.ROOT / "lib" / "onpitch_tt_1p20V_25C.lib",
    spec.ROOT / "lib" / "onpitch_ss_1p08V_125C.lib",
], ids=lambda path: path.name)
def test_whole_file_matches_its_text(path):
    text = path.read_text()
    library = libparse.read(path)
    expected = scan(text)
    assert records(library, (("library", library.name, 0),)) == expected
    tables = sum(1 for _, name in expected if name == "values")
    assert tables == len(re.findall(r"\bvalues\s*\(", text)) > 0
    assert {name for _, name in expected} == set(TABLE + PROPERTIES)


@pytest.mark.parametrize("text, words", [
    (TEXT.rstrip()[:-1], "file ends"),
    (TEXT.replace("area : 2.5;", "area : 2.5; )"), "expected"),
    (TEXT + "/* open", "expected"),
    (TEXT + TEXT, "2 library groups"),
    ("", "0 library groups"),
])
def test_garbled_text_fails(text, words):
    with pytest.raises(libparse.LibertyError, match=words):
        libparse.parse(text)


def test_garbled_file_fails_naming_it(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(TEXT.rstrip()[:-1])
    with pytest.raises(libparse.LibertyError, match="garbled.lib: file ends"):
        libparse.read(path)


def test_missing_child_and_file_fail(tmp_path):
    with pytest.raises(libparse.LibertyError, match="no cell two"):
        libparse.parse(TEXT).child("cell", "two")
    with pytest.raises(libparse.LibertyError, match="none.lib"):
        libparse.read(tmp_path / "none.lib")

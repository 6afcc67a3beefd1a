import pytest

from onpitch.views import libparse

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


def test_groups_and_attributes():
    library = libparse.parse(TEXT)
    assert library.name == "test"
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["capacitive_load_unit"] == ["1", "pf"]
    timing = library.child("cell", "one").child("pin", "Y").children("timing")[0]
    assert timing.attributes["related_pin"] == "A"
    assert timing.child("cell_rise").floats("values") == [1, 2, 3, 4]


@pytest.mark.parametrize("text, words", [
    (TEXT.rstrip()[:-1], "file ends"),
    (TEXT.replace("area : 2.5;", "area : 2.5; )"), "expected"),
    (TEXT + TEXT, "2 library groups"),
])
def test_garbled_text_fails(text, words):
    with pytest.raises(libparse.LibertyError, match=words):
        libparse.parse(text)


def test_missing_child_and_file_fail(tmp_path):
    with pytest.raises(libparse.LibertyError, match="no cell two"):
        libparse.parse(TEXT).child("cell", "two")
    with pytest.raises(libparse.LibertyError, match="none.lib"):
        libparse.read(tmp_path / "none.lib")

"""onp_fa28 with a second A label on Metal2 between bus A and bus B, away from pin A."""

from onpitch.cases import add_label

BASE = "onp_fa28"
EXPECT = "abut.label"


def transform(layout, cell):
    add_label(layout, cell, "Metal2", "A", 3600, 1890)

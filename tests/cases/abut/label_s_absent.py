"""onp_fa28 with its S label removed."""

from onpitch.cases import remove_label

BASE = "onp_fa28"
EXPECT = "abut.label"


def transform(layout, cell):
    remove_label(layout, cell, "Metal2", "S")

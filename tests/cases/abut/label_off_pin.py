"""onp_fa28 with its CO label moved 1 um left, off the CO pin."""

from onpitch.cases import move_label

BASE = "onp_fa28"
EXPECT = "abut.label"


def transform(layout, cell):
    move_label(layout, cell, "Metal3", "CO", -1000, 0)

"""onp_fa28 with a second VSS label on the VDD rail."""

from onpitch.cases import add_label

BASE = "onp_fa28"
EXPECT = "abut.label"


def transform(layout, cell):
    add_label(layout, cell, "Metal1", "VSS", 1000, 3780)

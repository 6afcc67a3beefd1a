"""onp_fa28 with a second A label on bus A near its top, which LVS reads as the same net."""

from onpitch.cases import add_label

BASE = "onp_fa28"
EXPECT = "clean"


def transform(layout, cell):
    add_label(layout, cell, "Metal2", "A", 2160, 3400)

"""onp_fa28 with its S label on Metal2's pin purpose, where the kit's LVS reads no label."""

from onpitch.cases import relabel

BASE = "onp_fa28"
EXPECT = "abut.label"


def transform(layout, cell):
    relabel(layout, cell, "Metal2", "S", "Metal2", "pin")

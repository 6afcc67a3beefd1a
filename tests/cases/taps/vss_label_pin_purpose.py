"""onp_mux2pt2_1 with its VSS label on Metal1's pin purpose, where the kit's LVS reads no label."""

from onpitch.cases import relabel

BASE = "onp_mux2pt2_1"
EXPECT = "taps.label"


def transform(layout, cell):
    relabel(layout, cell, "Metal1", "VSS", "Metal1", "pin")

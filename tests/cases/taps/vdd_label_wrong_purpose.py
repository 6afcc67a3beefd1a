"""onp_xor2_1 with its VDD label on Metal1's drawing purpose instead of its text purpose."""

from onpitch.cases import relabel

BASE = "onp_xor2_1"
EXPECT = "taps.label"


def transform(layout, cell):
    relabel(layout, cell, "Metal1", "VDD", "Metal1", "drawing")

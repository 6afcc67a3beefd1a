"""onp_xnor2_1 with its VDD label on Metal2's text purpose, over the VDD rail."""

from onpitch.cases import relabel

BASE = "onp_xnor2_1"
EXPECT = "taps.label"


def transform(layout, cell):
    relabel(layout, cell, "Metal1", "VDD", "Metal2", "text")

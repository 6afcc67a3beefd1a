"""onp_fa28 with its VDD label on Metal2's text purpose, over the VDD rail, instead of on Metal1."""

from onpitch.cases import relabel

BASE = "onp_fa28"
EXPECT = "abut.label"


def transform(layout, cell):
    relabel(layout, cell, "Metal1", "VDD", "Metal2", "text")

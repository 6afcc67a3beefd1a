"""onp_endcap with its carry label C on Metal3's drawing purpose instead of its text purpose."""

from onpitch.cases import relabel

BASE = "onp_endcap"
EXPECT = "abut.label"


def transform(layout, cell):
    relabel(layout, cell, "Metal3", "C", "Metal3", "drawing")

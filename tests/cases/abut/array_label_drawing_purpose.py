"""onp_fa28_x8 whose onp_fa28 has its S label on Metal2's drawing purpose, so the array's other checks must still run."""

from onpitch.cases import relabel

BASE = "onp_fa28_x8"
EXPECT = "abut.label"


def transform(layout, cell):
    relabel(layout, layout.cell("onp_fa28"), "Metal2", "S", "Metal2", "drawing")

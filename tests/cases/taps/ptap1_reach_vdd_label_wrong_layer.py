"""onp_xnor2_1 with its VDD label on Metal2 and the Conts of its ptap1 strip removed, so the reach is checked beside the label's finding."""

import klayout.db as db

from onpitch.cases import cut, relabel

BASE = "onp_xnor2_1"
EXPECT = "taps.ptap1_reach"


def transform(layout, cell):
    relabel(layout, cell, "Metal1", "VDD", "Metal2", "text")
    cut(layout, cell, "Cont", db.Box(-10, -100, 3850, 100))

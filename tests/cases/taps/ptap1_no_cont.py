"""onp_xnor2_1 with the Conts of its ptap1 strip removed, so the strip is no tap and no N+ Activ has a ptap1 in reach."""

import klayout.db as db

from onpitch.cases import cut

BASE = "onp_xnor2_1"
EXPECT = "taps.ptap1_reach"


def transform(layout, cell):
    cut(layout, cell, "Cont", db.Box(-10, -100, 3850, 100))

"""onp_fa28 with its ntap1 strip cut in two between two Conts, so the slice holds two ntap1."""

import klayout.db as db

from onpitch.cases import cut

BASE = "onp_fa28"
EXPECT = "taps.ntap1_count"
SLICE = True


def transform(layout, cell):
    cut(layout, cell, "Activ", db.Box(5200, 3600, 5360, 3960))

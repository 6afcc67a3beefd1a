"""onp_fa28 with the Conts of its ptap1 strip moved up until they only touch the strip's top edge, so the slice holds no ptap1."""

import klayout.db as db

from onpitch.cases import move

BASE = "onp_fa28"
EXPECT = "taps.ptap1_count"
SLICE = True


def transform(layout, cell):
    move(layout, cell, "Cont", db.Box(-10, -90, 10570, 90), 0, 230)

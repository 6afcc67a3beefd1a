"""onp_fa28_x8 with a one-step gap in VDD at the right end of each onp_fa28."""

import klayout.db as db

from onpitch.cases import cut

BASE = "onp_fa28_x8"
EXPECT = "abut.array_rail"


def transform(layout, cell):
    # Cut the slice cell, since the array draws no rail of its own; the slice then fails abut.rail too
    cut(layout, layout.cell("onp_fa28"), "Metal1", db.Box(10555, 3560, 10560, 4000))

"""onp_fa28 with its VSS rail cut over one site in the middle."""

import klayout.db as db

from onpitch.cases import cut

BASE = "onp_fa28"
EXPECT = "abut.rail"


def transform(layout, cell):
    cut(layout, cell, "Metal1", db.Box(4800, -220, 5280, 220))

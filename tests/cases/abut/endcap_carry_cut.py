"""onp_endcap with its carry wire cut into two pieces under an unbroken pin shape."""

import klayout.db as db

from onpitch.cases import cut

BASE = "onp_endcap"
EXPECT = "abut.carry"


def transform(layout, cell):
    cut(layout, cell, "Metal3", db.Box(900, 2000, 1000, 2200))

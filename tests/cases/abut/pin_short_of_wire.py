"""onp_fa28 with the pin shape of bus A ending 0.78 um below the top edge, where its wire goes on."""

import klayout.db as db

from onpitch.cases import cut

BASE = "onp_fa28"
EXPECT = "abut.pin"


def transform(layout, cell):
    cut(layout, cell, "Metal2", db.Box(2060, 3000, 2260, 3780), "pin")

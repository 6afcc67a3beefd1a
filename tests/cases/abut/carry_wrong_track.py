"""onp_fa28 with CI and CO, their pins and their labels one carry track up, on track 6."""

import klayout.db as db

from onpitch.cases import move, move_label

BASE = "onp_fa28"
EXPECT = "abut.carry"


def transform(layout, cell):
    track = db.Box(0, 2000, 10560, 2200)
    move(layout, cell, "Metal3", track, 0, 420)
    move(layout, cell, "Metal3", track, 0, 420, "pin")
    move_label(layout, cell, "Metal3", "CI", 0, 420)
    move_label(layout, cell, "Metal3", "CO", 0, 420)

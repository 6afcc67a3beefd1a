"""onp_fa28 with bus A, its pin and its label one grid step right of its track."""

import klayout.db as db

from onpitch.cases import move, move_label

BASE = "onp_fa28"
EXPECT = "abut.bus"


def transform(layout, cell):
    bus = db.Box(2060, 0, 2260, 3780)
    move(layout, cell, "Metal2", bus, 5, 0)
    move(layout, cell, "Metal2", bus, 5, 0, "pin")
    move_label(layout, cell, "Metal2", "A", 5, 0)

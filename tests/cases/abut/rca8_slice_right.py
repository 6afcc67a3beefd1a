"""onp_rca8 with its fourth slice placed one grid step right of its place."""

import klayout.db as db

BASE = "onp_rca8"
EXPECT = "abut.origin"


def transform(layout, cell):
    place = 1920 + 3 * 10560
    for instance in cell.each_inst():
        if instance.cell.name == "onp_fa28" and instance.trans.disp.x == place:
            instance.transform(db.Trans(5, 0))

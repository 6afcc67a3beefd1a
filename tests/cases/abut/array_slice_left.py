"""onp_fa28_x8 with its fifth onp_fa28 placed one grid step left of its place, as a tiler 5 nm short would."""

import klayout.db as db

BASE = "onp_fa28_x8"
EXPECT = "abut.origin"


def transform(layout, cell):
    place = 1920 + 4 * 10560
    for instance in cell.each_inst():
        if instance.cell.name == "onp_fa28" and instance.trans.disp.x == place:
            instance.transform(db.Trans(-5, 0))

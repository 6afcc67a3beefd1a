"""onp_fa28_x8 with its right end-cap placed as drawn, not mirrored, so its closed side faces the slices."""

import klayout.db as db

BASE = "onp_fa28_x8"
EXPECT = "abut.profile"


def transform(layout, cell):
    for instance in cell.each_inst():
        if instance.trans.is_mirror():
            instance.trans = db.Trans(instance.trans.disp.x - 1920, 0)

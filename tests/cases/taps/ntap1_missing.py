"""onp_fa28 with its ntap1 Activ and Cont removed, so its NWell holds no ntap1."""

import klayout.db as db

from onpitch.cases import cut

BASE = "onp_fa28"
EXPECT = "taps.nwell"
SLICE = True


def transform(layout, cell):
    strip = db.Box(-10, 3630, 10570, 3930)
    cut(layout, cell, "Activ", strip)
    cut(layout, cell, "Cont", strip)

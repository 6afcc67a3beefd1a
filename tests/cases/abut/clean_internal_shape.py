"""onp_fa28 with an extra Metal2 wire well away from every edge, which the template leaves to the slice."""

from onpitch.cases import painter

BASE = "onp_fa28"
EXPECT = "clean"


def transform(layout, cell):
    painter(layout, cell).box("Metal2", 3200, 1200, 3400, 2600)

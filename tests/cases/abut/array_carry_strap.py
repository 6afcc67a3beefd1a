"""onp_fa28_x8 with a Metal3 strap joining CO of the first onp_fa28 to CO of the second as well."""

from onpitch.cases import painter

BASE = "onp_fa28_x8"
EXPECT = "abut.array_carry"


def transform(layout, cell):
    paint = painter(layout, cell)
    paint.box("Metal3", 11600, 2000, 11800, 2800)
    paint.box("Metal3", 11600, 2600, 22300, 2800)
    paint.box("Metal3", 22100, 2000, 22300, 2800)

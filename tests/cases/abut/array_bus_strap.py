"""onp_fa28_x8 with a Metal2 strap joining bus B of the first onp_fa28 to bus A of the second."""

from onpitch.cases import painter

BASE = "onp_fa28_x8"
EXPECT = "abut.array_bus"


def transform(layout, cell):
    painter(layout, cell).box("Metal2", 1920 + 4940, 3450, 12480 + 2260, 3650)

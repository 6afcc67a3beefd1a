"""onp_fa28 with its prBoundary one grid step wider than the bit pitch."""

from onpitch.cases import painter, shapes_of

BASE = "onp_fa28"
EXPECT = "abut.boundary"


def transform(layout, cell):
    shapes_of(layout, cell, "prBoundary", "boundary").clear()
    painter(layout, cell).box("prBoundary", 0, 0, 10565, 3780, "boundary")

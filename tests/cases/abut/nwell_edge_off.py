"""onp_fa28 with the bottom edge of its NWell one grid step low."""

from onpitch.cases import painter

BASE = "onp_fa28"
EXPECT = "abut.well"


def transform(layout, cell):
    painter(layout, cell).box("NWell", -240, 1745, 10800, 1750)

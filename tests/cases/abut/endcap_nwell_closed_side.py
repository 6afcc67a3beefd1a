"""onp_endcap with its NWell drawn out to its closed left side."""

from onpitch.cases import painter

BASE = "onp_endcap"
EXPECT = "abut.well"


def transform(layout, cell):
    painter(layout, cell).box("NWell", 0, 1750, 310, 4170)

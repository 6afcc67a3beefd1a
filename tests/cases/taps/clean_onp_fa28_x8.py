"""The array of eight onp_fa28 between an end-cap and its mirror, as the deck tiles it."""

BASE = "onp_fa28_x8"
EXPECT = "clean"


def transform(layout, cell):
    pass

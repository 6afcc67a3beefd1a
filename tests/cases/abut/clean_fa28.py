"""onp_fa28 as built."""

BASE = "onp_fa28"
EXPECT = "clean"


def transform(layout, cell):
    pass

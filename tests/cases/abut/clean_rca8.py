"""onp_rca8 as the array generator draws it."""

BASE = "onp_rca8"
EXPECT = "clean"


def transform(layout, cell):
    pass

"""onp_rca8 as the array generator draws it, checked whole."""

BASE = "onp_rca8"
EXPECT = "clean"


def transform(layout, cell):
    pass

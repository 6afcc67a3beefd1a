"""onp_endcap as built."""

BASE = "onp_endcap"
EXPECT = "clean"


def transform(layout, cell):
    pass

"""onp_fa28 as built, held to one slice's taps."""

BASE = "onp_fa28"
EXPECT = "clean"
SLICE = True


def transform(layout, cell):
    pass

"""onp_endcap as built, held to one slice's taps."""

BASE = "onp_endcap"
EXPECT = "clean"
SLICE = True


def transform(layout, cell):
    pass

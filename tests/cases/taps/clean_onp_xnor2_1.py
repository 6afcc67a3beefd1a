"""onp_xnor2_1 as built, with both taps on their rails and every Activ in reach."""

BASE = "onp_xnor2_1"
EXPECT = "clean"


def transform(layout, cell):
    pass

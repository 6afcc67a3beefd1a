"""onp_fa8n_x8, the deck's own array of eight onp_fa8n between two end-caps, as built."""

BASE = "onp_fa8n_x8"
EXPECT = "clean"


def transform(layout, cell):
    pass

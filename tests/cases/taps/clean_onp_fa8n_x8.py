"""The array of eight onp_fa8n between an end-cap and its mirror, as the deck tiles it."""

BASE = "onp_fa8n_x8"
EXPECT = "clean"


def transform(layout, cell):
    pass

"""onp_fa28 with a label B on bus A besides bus A's own label, as a copied label left unrenamed would be."""

from onpitch.cases import add_label

BASE = "onp_fa28"
EXPECT = "abut.label"


def transform(layout, cell):
    add_label(layout, cell, "Metal2", "B", 2160, 3400)

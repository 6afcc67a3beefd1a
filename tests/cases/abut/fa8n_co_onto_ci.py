"""onp_fa8n_x8 with each slice's CO run on along the carry track onto its own CI, which the slice
alone keeps clear of both side edges."""

from onpitch.cases import painter

BASE = "onp_fa8n_x8"
EXPECT = "abut.array_carry"


def transform(layout, cell):
    painter(layout, layout.cell("onp_fa8n")).box("Metal3", 900, 2000, 1300, 2200)

"""onp_fa28 with a Metal2 stub that the template does not place crossing its open right side."""

from onpitch.cases import painter

BASE = "onp_fa28"
EXPECT = "abut.side"


def transform(layout, cell):
    painter(layout, cell).box("Metal2", 10400, 2600, 10700, 2800)

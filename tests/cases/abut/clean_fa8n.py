"""onp_fa8n as built, whose CO runs along the carry track from its mux to the right edge."""

BASE = "onp_fa8n"
EXPECT = "clean"


def transform(layout, cell):
    pass

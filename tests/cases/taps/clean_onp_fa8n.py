"""onp_fa8n as built, with its dogbone PMOS."""

BASE = "onp_fa8n"
EXPECT = "clean"


def transform(layout, cell):
    pass

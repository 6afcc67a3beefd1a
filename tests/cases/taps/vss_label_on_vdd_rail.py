"""onp_xor2_1 with a second VSS label on its VDD rail, so its ntap1 lands on Metal1 that names both supplies."""

from onpitch.cases import add_label

BASE = "onp_xor2_1"
EXPECT = "taps.ntap1_net"


def transform(layout, cell):
    add_label(layout, cell, "Metal1", "VSS", 600, 3780)

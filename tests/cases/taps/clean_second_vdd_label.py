"""onp_xor2tg_1 with a second VDD label on its VDD rail, which LVS reads as the same net."""

from onpitch.cases import add_label

BASE = "onp_xor2tg_1"
EXPECT = "clean"


def transform(layout, cell):
    add_label(layout, cell, "Metal1", "VDD", 600, 3780)

"""onp_fa28 with a second VDD label on the top edge of the VDD pin, still on the pin."""

from onpitch.cases import add_label

BASE = "onp_fa28"
EXPECT = "clean"


def transform(layout, cell):
    # The VDD pin spans y 3560 to 4000
    add_label(layout, cell, "Metal1", "VDD", 1000, 4000)

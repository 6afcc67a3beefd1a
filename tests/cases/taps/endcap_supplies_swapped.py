"""onp_endcap with its VDD and VSS labels swapped, so its ntap1 lands on the rail labelled VSS."""

from onpitch.cases import move_label

BASE = "onp_endcap"
EXPECT = "taps.ntap1_net"
SLICE = True


def transform(layout, cell):
    move_label(layout, cell, "Metal1", "VDD", 0, -3780)
    move_label(layout, cell, "Metal1", "VSS", 0, 3780)

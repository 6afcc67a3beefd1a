"""onp_endcap with its VDD label removed, so its ntap1 lands on unlabelled Metal1."""

from onpitch.cases import remove_label

BASE = "onp_endcap"
EXPECT = "taps.label"
SLICE = True


def transform(layout, cell):
    remove_label(layout, cell, "Metal1", "VDD")

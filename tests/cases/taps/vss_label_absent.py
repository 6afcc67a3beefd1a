"""onp_mux2pt2_1 with its VSS label removed, so its ptap1 lands on unlabelled Metal1."""

from onpitch.cases import remove_label

BASE = "onp_mux2pt2_1"
EXPECT = "taps.label"


def transform(layout, cell):
    remove_label(layout, cell, "Metal1", "VSS")

"""onp_mux2pt2_1 with an N+ Activ above its ptap1 whose far corner lies 0.115 um right and 10.000 um above the ptap1's corner, 10.00066 um away."""

from onpitch.cases import painter

BASE = "onp_mux2pt2_1"
EXPECT = "taps.ptap1_reach"


def transform(layout, cell):
    # The ptap1's corner is at (1920, 150), the Activ's far corner at (2035, 10150)
    painter(layout, cell).box("Activ", 1735, 9850, 2035, 10150)

"""onp_mux2pt2_1 with an N+ Activ above and right of its ptap1 whose far corner lies 2.8 um right and 9.6 um above the ptap1's corner, exactly 10.000 um away."""

from onpitch.cases import painter

BASE = "onp_mux2pt2_1"
EXPECT = "clean"


def transform(layout, cell):
    # The ptap1's corner is at (1920, 150), the Activ's far corner at (4720, 9750)
    painter(layout, cell).box("Activ", 4420, 9450, 4720, 9750)

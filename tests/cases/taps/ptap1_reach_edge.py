"""onp_mux2pt2_1 with an N+ Activ on each side along its ptap1, the right one's far edge 10.005 um and the left one's 10.000 um from the ptap1."""

from onpitch.cases import painter

BASE = "onp_mux2pt2_1"
EXPECT = "taps.ptap1_reach"

# The ptap1 spans x 0 to 1920 and y -150 to 150
FAR = (11425, -150, 11925, 150)
NEAR = (-10000, -150, -9500, 150)


def transform(layout, cell):
    draw = painter(layout, cell)
    draw.box("Activ", *FAR)
    draw.box("Activ", *NEAR)

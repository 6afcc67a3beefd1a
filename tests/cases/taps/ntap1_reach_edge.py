"""onp_xor2pt3_1 with its NWell grown along its ntap1 to hold a P+ Activ on each side, the right one's far edge 10.005 um and the left one's 10.000 um from the ntap1."""

from onpitch.cases import painter

BASE = "onp_xor2pt3_1"
EXPECT = "taps.ntap1_reach"

# The ntap1 spans x 0 to 2400 and y 3630 to 3930
FAR = (11905, 3630, 12405, 3930)
NEAR = (-10000, 3630, -9500, 3930)


def transform(layout, cell):
    draw = painter(layout, cell)
    draw.box("NWell", 2640, 1750, 12900, 4170)
    draw.box("NWell", -10800, 1750, -240, 4170)
    for x1, y1, x2, y2 in (FAR, NEAR):
        draw.box("pSD", x1 - 70, y1 - 70, x2 + 70, y2 + 70)
        draw.box("Activ", x1, y1, x2, y2)

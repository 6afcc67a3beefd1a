"""onp_xor2_1 with a second ptap1 above its NWell, its Cont landed on a Metal1 stub of the VDD rail."""

from onpitch.cases import painter

BASE = "onp_xor2_1"
EXPECT = "taps.ptap1_net"


def transform(layout, cell):
    draw = painter(layout, cell)
    draw.box("pSD", 330, 4380, 1070, 4820)
    draw.box("Activ", 400, 4450, 1000, 4750)
    draw.cont(700, 4600)
    draw.box("Metal1", 330, 3900, 1070, 4820)

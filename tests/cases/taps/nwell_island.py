"""onp_xor2tg_1 with a second NWell island beside its own, holding a P+ Activ and no ntap1."""

from onpitch.cases import painter

BASE = "onp_xor2tg_1"
EXPECT = "taps.nwell"


def transform(layout, cell):
    draw = painter(layout, cell)
    draw.box("NWell", 5520, 1750, 6960, 4170)
    draw.box("pSD", 5810, 2260, 6670, 3140)
    draw.box("Activ", 5880, 2330, 6600, 3070)

"""onp_xnor2pt3_1: three-transistor XNOR2, an inverter on A sourced from B and an NMOS passing A."""

from onpitch.pcells.draw import rule_nm, via1_landing

FUNCTIONS = {"Y": "!(A^B)"}
FULL_SWING_INPUTS = ("A", "B")

WIDTH_UM = 1.92
NMOS_W = 0.80
PMOS_W = 0.30

# Device rows, contacts and routing levels (nm)
ACTIV_LEFT = 490
NMOS_Y = 600
PMOS_Y = 2150
B_TRACK = (440, 600)
A_CONTACT_Y = 1910
# A and Y contacts sit in the upper part of their diffusions, a Metal1 space above the B track
UPPER_CONTACTS = (910, 1250)
WIRE = rule_nm("M1_a")
PIN_LANDING = via1_landing()


def draw(cell):
    paint = cell.paint
    cell.row_frame(WIDTH_UM)
    nmos_top = NMOS_Y + round(NMOS_W * 1000)
    pad = rule_nm("Cnt_a") + 2 * rule_nm("Cnt_d")
    enclosure = rule_nm("Cnt_a") // 2 + rule_nm("M1_c1")

    # Shared NMOS stack (A | B | Y | A | B); the B finger drops to a poly bar, the A finger runs up to the PMOS
    b_bar = (NMOS_Y - rule_nm("Gat_d") - rule_nm("Gat_a"), NMOS_Y - rule_nm("Gat_d"))
    pull_down = cell.stack(ACTIV_LEFT, NMOS_Y, "sg13_lv_nmos", NMOS_W, 2, "ooc", (340, 380, 340),
                           gate_below=(NMOS_Y - b_bar[0], rule_nm("Gat_c")),
                           gate_above=(rule_nm("Gat_c"), PMOS_Y - nmos_top))
    a_x, y_x, b_x = pull_down.diffusion_centre
    b_gate, a_gate = pull_down.gate_left
    length = pull_down.length

    # Inverter PMOS (Y | A | VDD) on the A finger
    pull_up = cell.stack(a_gate - 340, PMOS_Y, "sg13_lv_pmos", PMOS_W, 1, "cc", (340, 340))
    if pull_up.diffusion_centre != (y_x, b_x):
        raise ValueError("PMOS diffusions are not over the NMOS Y and B diffusions")

    # A and Y diffusion contacts
    for x in (a_x, y_x):
        for y in UPPER_CONTACTS:
            paint.cont(x, y)
    strip = (UPPER_CONTACTS[0] - enclosure, UPPER_CONTACTS[-1] + enclosure)
    if strip[0] - B_TRACK[1] < rule_nm("M1_b"):
        raise ValueError("A and Y contacts are too close to the B track")

    # B: the pass gate reaches its contact left of the stack by a poly bar under the Activ
    b_contact_x = ACTIV_LEFT - rule_nm("Cnt_e") - rule_nm("Cnt_a") // 2
    b_y = (B_TRACK[0] + B_TRACK[1]) // 2
    paint.box("GatPoly", b_contact_x - pad // 2, b_bar[0], b_gate + length, b_bar[1])
    paint.centred("GatPoly", b_contact_x, b_y, pad, pad)
    paint.cont(b_contact_x, b_y)
    paint.box("Metal1", b_contact_x - enclosure, B_TRACK[0], b_x + WIRE // 2, B_TRACK[1])
    paint.pin("Metal1", "B", b_x - PIN_LANDING[0] // 2, B_TRACK[0], b_x + PIN_LANDING[0] // 2,
              B_TRACK[1] + PIN_LANDING[1])

    # A: the inverter gate reaches its contact over the A diffusion by a poly bar above the B finger
    a_bar_bottom = nmos_top + rule_nm("Gat_c") + rule_nm("Gat_b")
    paint.box("GatPoly", a_x - pad // 2, a_bar_bottom, a_gate + length, a_bar_bottom + pad)
    paint.cont(a_x, A_CONTACT_Y)
    if A_CONTACT_Y - pad // 2 != a_bar_bottom:
        raise ValueError("A contact is not centred on its poly bar")
    paint.pin("Metal1", "A", a_x - PIN_LANDING[0] // 2, strip[0], a_x + PIN_LANDING[0] // 2,
              A_CONTACT_Y + enclosure)

    # Y: the NMOS middle diffusion up to the PMOS drain, over the A bar
    paint.vertical(y_x, strip[0], PMOS_Y + round(PMOS_W * 1000) // 2)
    paint.pin("Metal1", "Y", y_x - PIN_LANDING[0] // 2, strip[1], y_x + PIN_LANDING[0] // 2, PMOS_Y)

    # VDD
    paint.vertical(b_x, PMOS_Y + 100, cell.vdd_rail_bottom + 40)
    cell.rail_pins()

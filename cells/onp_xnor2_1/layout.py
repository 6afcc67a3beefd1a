"""onp_xnor2_1: static CMOS XNOR2, a NAND2 feeding an OAI21 (Y = !((A + B) & !(A & B)))."""

from onpitch.pcells.draw import rule_nm, via1_landing

FUNCTIONS = {"Y": "!(A^B)"}
FULL_SWING_INPUTS = ()

WIDTH_UM = 3.84
NMOS_W = 0.71
PMOS_W = 0.74

# Device rows and routing tracks (nm)
NMOS_Y = 500
PMOS_Y = 2330
TRACK_LOW = (1350, 1510)
TRACK_MIDDLE = (1690, 1850)
TRACK_HIGH = (2030, 2190)
B_STRAP = (3430, 3560)
WIRE = rule_nm("M1_a")
PIN_LANDING = via1_landing()


def draw(cell):
    paint = cell.paint
    cell.row_frame(WIDTH_UM)
    to_pmos = PMOS_Y - (NMOS_Y + round(NMOS_W * 1000))

    # NAND2 pull-down (VSS | B | x | A | N1) and OAI21 pull-down (m | A | VSS | B | m | N1 | Y)
    nand = cell.stack(140, NMOS_Y, "sg13_lv_nmos", NMOS_W, 2, "coc", (340, 380, 340),
                      gate_above=to_pmos)
    oai = cell.stack(1670, NMOS_Y, "sg13_lv_nmos", NMOS_W, 3, "cccc", (340, 380, 380, 540),
                     gate_above=to_pmos)

    # Shared pull-up (VDD | B | N1 | A | VDD | A | p | B | Y | N1 | VDD); B fingers reach the strap
    strap = B_STRAP[1] - (PMOS_Y + round(PMOS_W * 1000))
    pull_up = cell.stack(140, PMOS_Y, "sg13_lv_pmos", PMOS_W, 5, "cccocc", (340, 380, 890, 380, 380, 540),
                         gate_above=(strap, 180, 180, strap, 180))

    b_left, a_left = nand.gate_left
    a_right, b_right, n1_gate = oai.gate_left
    length = nand.length
    assert (b_left, a_left, a_right, b_right, n1_gate) == pull_up.gate_left

    # B fingers joined over the pull-up, A fingers joined in the channel
    paint.box("GatPoly", b_left, B_STRAP[0], b_right + length, B_STRAP[1])
    paint.box("GatPoly", a_left, TRACK_HIGH[0] - 70, a_right + length, TRACK_HIGH[1] + 70)

    nmos_top = nand.top
    strip_top = NMOS_Y + 655
    strip_bottom = PMOS_Y + 70

    # Supplies
    paint.vertical(nand.diffusion_centre[0], cell.vss_rail_top - 40, NMOS_Y + 200)
    paint.vertical(oai.diffusion_centre[1], cell.vss_rail_top - 40, NMOS_Y + 200)
    for x in (pull_up.diffusion_centre[0], pull_up.diffusion_centre[2], pull_up.diffusion_centre[5]):
        paint.vertical(x, PMOS_Y + 500, cell.vdd_rail_bottom + 40)

    # N1: NAND outputs to the OAI21's N1 gate
    n1_nmos = nand.diffusion_centre[2]
    n1_pmos = pull_up.diffusion_centre[1]
    paint.vertical(n1_nmos, strip_top - 100, TRACK_MIDDLE[1])
    paint.vertical(n1_pmos, TRACK_MIDDLE[0], strip_bottom + 100)
    n1_x = n1_gate + length // 2
    paint.track(TRACK_MIDDLE, n1_pmos - WIRE // 2, n1_x + 130)
    paint.gate_contact(n1_x, TRACK_MIDDLE)

    # m: both ends of the parallel pair
    m_left, m_right = oai.diffusion_centre[0], oai.diffusion_centre[2]
    paint.vertical(m_left, strip_top - 100, TRACK_LOW[1])
    paint.vertical(m_right, strip_top - 100, TRACK_LOW[1])
    paint.track(TRACK_LOW, m_left - WIRE // 2, m_right + WIRE // 2)

    # Y: pull-down end to pull-up node
    y_nmos = oai.diffusion_centre[3]
    y_pmos = pull_up.diffusion_centre[4]
    paint.vertical(y_nmos, strip_top - 100, TRACK_HIGH[1])
    paint.vertical(y_pmos, TRACK_HIGH[0], strip_bottom + 100)
    paint.track(TRACK_HIGH, y_pmos - WIRE // 2, y_nmos + WIRE // 2)

    # Inputs
    b_x = b_left + length // 2
    paint.gate_contact(b_x, TRACK_LOW)
    a_x = pull_up.diffusion_centre[2]
    paint.gate_contact(a_x, TRACK_HIGH)

    # Pins
    # Each signal pin holds a landing for a Via1 from the router
    paint.pin("Metal1", "A", 1100, TRACK_HIGH[0], 1900, TRACK_HIGH[1])
    paint.pin("Metal1", "A", 1075, TRACK_HIGH[0], 1075 + PIN_LANDING[0], TRACK_HIGH[0] + PIN_LANDING[1], label=False)
    paint.pin("Metal1", "B", 120, TRACK_LOW[0], 1050, TRACK_LOW[1])
    paint.pin("Metal1", "B", 560, TRACK_LOW[1] - PIN_LANDING[1], 560 + PIN_LANDING[0], TRACK_LOW[1], label=False)
    paint.pin("Metal1", "Y", y_nmos - PIN_LANDING[0] // 2, 800, y_nmos + PIN_LANDING[0] // 2, TRACK_HIGH[1])
    cell.rail_pins()

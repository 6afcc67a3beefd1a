"""onp_xor2_1: static CMOS XOR2, a NOR2 feeding an AOI21 (Y = !(A & B | !(A | B)))."""

from onpitch.pcells.draw import rule_nm, via1_landing

FUNCTIONS = {"Y": "A^B"}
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

    # Shared pull-down (VSS | B | N1 | A | VSS | A | p | B | Y | N1 | VSS)
    pull_down = cell.stack(140, NMOS_Y, "sg13_lv_nmos", NMOS_W, 5, "cccocc", (340, 380, 890, 380, 380, 540),
                           gate_above=to_pmos)

    # NOR2 pull-up (VDD | B | x | A | N1) and AOI21 pull-up (m | A | VDD | B | m | N1 | Y); B fingers reach the strap
    strap = B_STRAP[1] - (PMOS_Y + round(PMOS_W * 1000))
    nor = cell.stack(140, PMOS_Y, "sg13_lv_pmos", PMOS_W, 2, "coc", (340, 380, 340), gate_above=(strap, 180))
    aoi = cell.stack(1670, PMOS_Y, "sg13_lv_pmos", PMOS_W, 3, "cccc", (340, 380, 380, 540),
                     gate_above=(180, strap, 180))

    b_left, a_left = nor.gate_left
    a_right, b_right, n1_gate = aoi.gate_left
    length = nor.length
    if (b_left, a_left, a_right, b_right, n1_gate) != pull_down.gate_left:
        raise ValueError("pull-up and pull-down fingers are not aligned")

    # B fingers joined over the pull-up, A fingers joined in the channel
    paint.box("GatPoly", b_left, B_STRAP[0], b_right + length, B_STRAP[1])
    paint.box("GatPoly", a_left, TRACK_LOW[0] - 70, a_right + length, TRACK_LOW[1] + 70)

    strip_top = NMOS_Y + 655
    strip_bottom = PMOS_Y + 70

    # Supplies
    for x in (pull_down.diffusion_centre[0], pull_down.diffusion_centre[2], pull_down.diffusion_centre[5]):
        paint.vertical(x, cell.vss_rail_top - 40, NMOS_Y + 200)
    paint.vertical(nor.diffusion_centre[0], PMOS_Y + 500, cell.vdd_rail_bottom + 40)
    paint.vertical(aoi.diffusion_centre[1], PMOS_Y + 500, cell.vdd_rail_bottom + 40)

    # N1: NOR outputs to the AOI21's N1 gate
    n1_pmos = nor.diffusion_centre[2]
    n1_nmos = pull_down.diffusion_centre[1]
    paint.vertical(n1_pmos, TRACK_MIDDLE[0], strip_bottom + 100)
    paint.vertical(n1_nmos, strip_top - 100, TRACK_MIDDLE[1])
    n1_x = n1_gate + length // 2
    paint.track(TRACK_MIDDLE, n1_nmos - WIRE // 2, n1_x + 130)
    paint.gate_contact(n1_x, TRACK_MIDDLE)

    # m: both ends of the parallel pull-up pair
    m_left, m_right = aoi.diffusion_centre[0], aoi.diffusion_centre[2]
    paint.vertical(m_left, TRACK_HIGH[0], strip_bottom + 100)
    paint.vertical(m_right, TRACK_HIGH[0], strip_bottom + 100)
    paint.track(TRACK_HIGH, m_left - WIRE // 2, m_right + WIRE // 2)

    # Y: pull-up end to pull-down node
    y_pmos = aoi.diffusion_centre[3]
    y_nmos = pull_down.diffusion_centre[4]
    paint.vertical(y_pmos, TRACK_LOW[0], strip_bottom + 100)
    paint.vertical(y_nmos, strip_top - 100, TRACK_LOW[1])
    paint.track(TRACK_LOW, y_nmos - WIRE // 2, y_pmos + WIRE // 2)

    # Inputs
    paint.gate_contact(b_left + length // 2, TRACK_HIGH)
    a_x = pull_down.diffusion_centre[2]
    paint.gate_contact(a_x, TRACK_LOW)

    # Pins
    # Each signal pin holds a landing for a Via1 from the router
    paint.pin("Metal1", "A", 1100, TRACK_LOW[0], 1900, TRACK_LOW[1])
    paint.pin("Metal1", "A", 1075, TRACK_LOW[1] - PIN_LANDING[1], 1075 + PIN_LANDING[0], TRACK_LOW[1], label=False)
    paint.pin("Metal1", "B", 120, TRACK_HIGH[0], 1050, TRACK_HIGH[1])
    paint.pin("Metal1", "B", 560, TRACK_HIGH[0], 560 + PIN_LANDING[0], TRACK_HIGH[0] + PIN_LANDING[1], label=False)
    paint.pin("Metal1", "Y", y_pmos - PIN_LANDING[0] // 2, TRACK_LOW[0], y_pmos + PIN_LANDING[0] // 2, 2400)
    cell.rail_pins()

"""onp_xor2pt3_1: three-transistor XOR2, an inverter on A sourced from B and a PMOS passing A."""

from onpitch.pcells.draw import rule_nm, via1_landing

FUNCTIONS = {"Y": "A^B"}
FULL_SWING_INPUTS = ("A", "B")

WIDTH_UM = 2.40
NMOS_W = 0.30
PASS_W = 0.96
INVERTER_PMOS_W = 0.75

# Device rows, poly and routing levels (nm)
NMOS_Y = 500
PMOS_TOP = 3060
A_TRACK = (1010, 1170)
B_TRACK = (1400, 1560)
Y_TRACK = (3180, 3340)
WIRE = rule_nm("M1_a")
PIN_LANDING = via1_landing()
ACTIV_LEFT = 140
INVERTER_LEFT = 1460


def draw(cell):
    paint = cell.paint
    cell.row_frame(WIDTH_UM)
    pass_bottom = PMOS_TOP - round(PASS_W * 1000)
    inverter_bottom = PMOS_TOP - round(INVERTER_PMOS_W * 1000)
    nmos_top = NMOS_Y + round(NMOS_W * 1000)

    # Pass PMOS (Y | B | A), and the inverter (B | A | Y over VSS | A | Y)
    passing = cell.stack(ACTIV_LEFT, pass_bottom, "sg13_lv_pmos", PASS_W, 1, "cc", (340, 340),
                         gate_below=pass_bottom - B_TRACK[0] + 70)
    pull_up = cell.stack(INVERTER_LEFT, inverter_bottom, "sg13_lv_pmos", INVERTER_PMOS_W, 1, "cc", (340, 340))
    pull_down = cell.stack(INVERTER_LEFT, NMOS_Y, "sg13_lv_nmos", NMOS_W, 1, "cc", (340, 340),
                           gate_above=inverter_bottom - nmos_top)
    length = passing.length
    b_gate = passing.gate_left[0]
    a_gate = pull_up.gate_left[0]
    if pull_down.gate_left != pull_up.gate_left:
        raise ValueError("inverter fingers are not aligned")

    # B: the pass gate reaches its contact under the B source by a poly bar
    b_y = (B_TRACK[0] + B_TRACK[1]) // 2
    b_x = 1220
    paint.box("GatPoly", b_gate, b_y - 150, b_x + 150, b_y + 150)
    paint.cont(b_x, b_y)
    b_source = pull_up.diffusion_centre[0]
    paint.box("Metal1", b_x - 130, B_TRACK[0], b_source + WIRE // 2, B_TRACK[1])
    paint.pin("Metal1", "B", b_source - PIN_LANDING[0] // 2, B_TRACK[0], b_source + PIN_LANDING[0] // 2,
              inverter_bottom + 300)

    # A: the inverter gate's contact sits left of the gate, clear of Y
    a_y = (A_TRACK[0] + A_TRACK[1]) // 2
    a_x = 1700
    paint.box("GatPoly", a_x - 150, a_y - 150, a_gate + length, a_y + 150)
    paint.cont(a_x, a_y)
    paint.vertical(a_x, A_TRACK[0] - 50, A_TRACK[1] + 50)
    a_source = passing.diffusion_centre[1]
    paint.box("Metal1", a_source - WIRE // 2, A_TRACK[0], a_x + WIRE // 2, A_TRACK[1])
    paint.pin("Metal1", "A", a_source - PIN_LANDING[0] // 2, A_TRACK[0], a_source + PIN_LANDING[0] // 2,
              pass_bottom + 300)

    # Y: both drains and the NMOS, joined over the pull-ups
    y_left = passing.diffusion_centre[0]
    y_right = pull_up.diffusion_centre[1]
    paint.vertical(y_left, pass_bottom + 300, Y_TRACK[1])
    paint.vertical(y_right, NMOS_Y + 100, Y_TRACK[1])
    paint.box("Metal1", y_left - WIRE // 2, Y_TRACK[0], y_right + WIRE // 2, Y_TRACK[1])

    # VSS
    paint.vertical(pull_down.diffusion_centre[0], cell.vss_rail_top - 40, NMOS_Y + 200)

    # Pins, each with a landing for a Via1 from the router
    paint.pin("Metal1", "Y", y_right - PIN_LANDING[0] // 2, A_TRACK[0], y_right + PIN_LANDING[0] // 2, 2900)
    cell.rail_pins()

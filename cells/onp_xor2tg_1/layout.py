"""onp_xor2tg_1: transmission-gate XOR2 with select, data and output inverters."""

from onpitch.pcells.draw import rule_nm, via1_landing

FUNCTIONS = {"Y": "A^B"}
FULL_SWING_INPUTS = ("A", "B")

WIDTH_UM = 4.80
NMOS_W = 0.50
PMOS_W = 0.74

# Device rows, poly straps and routing tracks (nm)
NMOS_Y = 710
PMOS_Y = 2330
TRACK_LOW = (1350, 1510)
TRACK_MIDDLE = (1690, 1850)
LOWER_STRAP = (220, 350)
UPPER_STRAP = (3430, 3560)
A_BRIDGE = (1280, 1410)
AN_BAR = (1590, 1720)
WIRE = rule_nm("M1_a")
PIN_LANDING = via1_landing()
TRACK_HIGH = (2030, 2190)
ACTIV_LEFT = 140


def draw(cell):
    paint = cell.paint
    cell.row_frame(WIDTH_UM)
    nmos_top = NMOS_Y + round(NMOS_W * 1000)
    pmos_top = PMOS_Y + round(PMOS_W * 1000)
    to_pmos = PMOS_Y - nmos_top
    to_lower_strap = NMOS_Y - LOWER_STRAP[0]
    to_upper_strap = UPPER_STRAP[1] - pmos_top

    # Pull-down rows: A_N | A | VSS, then B | A | M, then M | A_N | B_N | B | VSS | M | Y
    select_n = cell.stack(ACTIV_LEFT, NMOS_Y, "sg13_lv_nmos", NMOS_W, 1, "cc", (540, 340),
                          gate_above=to_pmos)
    tg2_n = cell.stack(select_n.right + 320, NMOS_Y, "sg13_lv_nmos", NMOS_W, 1, "cc", (340, 340),
                       gate_above=A_BRIDGE[1] - nmos_top)
    # Leave room between the two M ends for the output gate's riser and its contact
    tail_n = cell.stack(tg2_n.right + 440, NMOS_Y, "sg13_lv_nmos", NMOS_W, 3, "cccc", (340, 380, 380, 340),
                        gate_above=(AN_BAR[1] - nmos_top, to_pmos, to_pmos),
                        gate_below=(180, 180, to_lower_strap))

    # Pull-up rows: A_N | A | VDD, then B | A_N | M | A | B_N | B | VDD | M | Y
    select_p = cell.stack(ACTIV_LEFT, PMOS_Y, "sg13_lv_pmos", PMOS_W, 1, "cc", (540, 340),
                          gate_above=to_upper_strap)
    tail_p = cell.stack(tg2_n.x, PMOS_Y, "sg13_lv_pmos", PMOS_W, 4, "ccccc",
                        (340, tail_n.gate_left[0] - tg2_n.gate_left[0] - tg2_n.length, 380, 380, 340),
                        gate_below=(PMOS_Y - AN_BAR[0], 180, 180, 180),
                        gate_above=(180, to_upper_strap, 180, 180))

    select_gate = select_n.gate_left[0]
    tg2_gate = tg2_n.gate_left[0]
    tg1_gate, data_gate, output_gate = tail_n.gate_left
    length = select_n.length
    if (select_gate,) != select_p.gate_left or (tg2_gate, tg1_gate, data_gate, output_gate) != tail_p.gate_left:
        raise ValueError("pull-up and pull-down fingers are not aligned")

    # A: select gate, TG2 pull-down by a bridge, TG1 pull-up by the upper strap
    paint.box("GatPoly", select_gate, A_BRIDGE[0], tg2_gate + length, A_BRIDGE[1])
    paint.box("GatPoly", select_gate, UPPER_STRAP[0], tg1_gate + length, UPPER_STRAP[1])
    a_x = select_gate + length // 2
    paint.gate_pad(a_x, (TRACK_LOW[0] + TRACK_LOW[1]) // 2)

    # A_N: TG2 pull-up and TG1 pull-down by one bar, reached from the select output
    an_pad = select_gate + length + 265 + 150
    paint.box("GatPoly", an_pad - 150, AN_BAR[0], tg1_gate + length, AN_BAR[1])
    paint.gate_pad(an_pad, (TRACK_MIDDLE[0] + TRACK_MIDDLE[1]) // 2)
    an_x = select_n.diffusion_centre[0]
    paint.vertical(an_x, NMOS_Y + 120, PMOS_Y + 620)
    paint.vertical(an_pad, TRACK_MIDDLE[0] - 50, TRACK_HIGH[1])
    paint.box("Metal1", an_x - WIRE // 2, TRACK_HIGH[0], an_pad + WIRE // 2, TRACK_HIGH[1])

    # M: both TG ends joined over the riser of the output gate, which the lower strap feeds
    m_left, m_right = tg2_n.diffusion_centre[1], tail_n.diffusion_centre[0]
    m_x = (m_left + m_right) // 2
    contact_y = NMOS_Y + round(NMOS_W * 1000) // 2
    paint.box("GatPoly", m_x - length // 2, LOWER_STRAP[0], output_gate + length, LOWER_STRAP[1])
    paint.box("GatPoly", m_x - length // 2, LOWER_STRAP[0], m_x + length // 2, contact_y)
    paint.gate_pad(m_x, contact_y)
    paint.box("Metal1", m_left - WIRE // 2, contact_y - 80, m_right + WIRE // 2, contact_y + 80)
    paint.vertical(m_x, contact_y - 80, PMOS_Y + 620)

    # B_N, B and Y run straight from pull-down to pull-up
    b_x = tg2_n.diffusion_centre[0]
    bn_x = tail_n.diffusion_centre[1]
    y_x = tail_n.diffusion_centre[3]
    for x in (bn_x, y_x):
        paint.vertical(x, NMOS_Y + 120, PMOS_Y + 620)

    # Supplies
    for x in (select_n.diffusion_centre[1], tail_n.diffusion_centre[2]):
        paint.vertical(x, cell.vss_rail_top - 40, NMOS_Y + 300)
        paint.vertical(x, PMOS_Y + 300, cell.vdd_rail_bottom + 40)

    # B: data gate, and a Metal2 jumper to the TG2 end over M and B_N
    data_x = data_gate + length // 2 + 115
    middle_y = (TRACK_MIDDLE[0] + TRACK_MIDDLE[1]) // 2
    paint.gate_pad(data_x, middle_y)
    jumper_x = data_x + 135
    jumper_y = 2500
    paint.via1(jumper_x, middle_y)
    paint.via1(b_x, jumper_y)
    paint.box("Metal2", b_x - 145, jumper_y - 100, jumper_x + 100, jumper_y + 100)
    paint.box("Metal2", jumper_x - 100, middle_y, jumper_x + 100, jumper_y + 100)

    # Pins, each with a landing for a Via1 from the router, which reaches B at the TG2 end
    paint.box("Metal1", data_x - 80, middle_y - 145, jumper_x + 145, middle_y + 145)
    paint.pin("Metal1", "A", a_x - 195, TRACK_LOW[0], a_x + 155, TRACK_MIDDLE[1])
    paint.pin("Metal1", "B", b_x - PIN_LANDING[0] // 2, NMOS_Y + 120, b_x + PIN_LANDING[0] // 2, PMOS_Y + 620)
    paint.pin("Metal1", "Y", y_x - PIN_LANDING[0] // 2, NMOS_Y + 120, y_x + PIN_LANDING[0] // 2, PMOS_Y + 620)
    cell.rail_pins()

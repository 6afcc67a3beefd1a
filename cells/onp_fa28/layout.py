"""onp_fa28: 28T complementary full adder slice, a mirror adder with an inverter on each output.

The carry stage gives CO_N = !(A & B | CI & (A | B)) and the sum stage S_N = !(A & B & CI | CO_N & (A | B | CI)),
each with a pull-up that mirrors its pull-down, so every node is driven by a full-swing stack."""

from onpitch.pcells.draw import rule_nm, via1_landing
from onpitch.spec import OPEN

FUNCTIONS = {"S": "A^B^CI", "CO": "A&B | CI&(A|B)"}
FULL_SWING_INPUTS = ()
SIDES = (OPEN, OPEN)

NMOS_W = 0.30
PMOS_CARRY_W = 0.45
PMOS_SUM_OR_W = 0.40
PMOS_SUM_AND_W = 0.45
NMOS_INVERTER_W = 0.30
PMOS_INVERTER_W = 0.30

# Device rows (nm): every NMOS contact at one height, every PMOS contact at another
NMOS_Y = 760
NMOS_CONTACT_Y = 910
PMOS_CONTACT_Y = 2810

# Horizontal Metal1 tracks (bottom, top) and the input GatPoly bars under the rails
TRACK_1 = (1220, 1380)
TRACK_2 = (1560, 1770)
TRACK_3 = (1950, 2160)
TRACK_4 = (2340, 2500)
TRACK_HIGH = (3180, 3340)
A_BAR = (220, 350)
B_BAR = (3430, 3560)

# Stack origins (nm): carry and sum AND, sum OR, S inverter, CO inverter
CARRY_X = 950
SUM_OR_X = 5340
S_INVERTER_X = 7890
CO_INVERTER_X = 9050

# Diffusion spans (nm)
CARRY_SPANS = (340, 380, 380, 380, 180, 380, 380, 380, 340)
SUM_OR_SPANS = (340, 380, 380, 380, 340)
# An inverter's supply diffusion is widened so its gate pad over the PMOS clears the supply strap
INVERTER_SPANS = (340, 480)

# Via positions (nm)
CI_VIA_X = 600
CO_VIA_X = 9900
CO_N_HOP_X = 7200
CO_N_HOP_Y = (2200, 2400)
S_VIA_Y = 1500
PAD_TO_VIA = 300
LANDING_REACH = 215

WIRE = rule_nm("M1_a")
HALF = WIRE // 2


def centre(track):
    return (track[0] + track[1]) // 2


def pmos_y(w_um):
    return PMOS_CONTACT_Y - round(w_um * 1000) // 2


def via1(paint, x, y):
    """Via1 with a Metal1 landing that keeps its endcaps along x."""
    cut = rule_nm("V1_a")
    paint.centred("Via1", x, y, cut, cut)
    paint.box("Metal1", x - cut // 2 - rule_nm("V1_c1"), y - cut // 2 - rule_nm("V1_c"),
              x + cut // 2 + rule_nm("V1_c1"), y + cut // 2 + rule_nm("V1_c"))


def via2(paint, x, y):
    cut = rule_nm("Vn_a")
    paint.centred("Via2", x, y, cut, cut)


def metal2(paint, x1, y1, x2, y2):
    paint.box("Metal2", x1, y1, x2, y2)


def metal2_vertical(paint, x, y1, y2):
    """A Metal2 wire centred on x from the via at y1 to the via at y2, with endcaps."""
    half = rule_nm("Mn_a") // 2
    reach = rule_nm("V1_a") // 2 + rule_nm("Vn_c1")
    metal2(paint, x - half, min(y1, y2) - reach, x + half, max(y1, y2) + reach)


def gate_contact(paint, x, track):
    paint.gate_pad(x, centre(track))
    half = rule_nm("Cnt_a") // 2 + rule_nm("M1_c1")
    paint.track(track, x - half, x + half)


def to_vss(paint, x):
    paint.vertical(x, 0, NMOS_CONTACT_Y)


def to_vdd(paint, x, rail):
    paint.vertical(x, PMOS_CONTACT_Y, rail)


def nmos_to_track(paint, x, track):
    paint.vertical(x, NMOS_CONTACT_Y, track[1])


def pmos_to_track(paint, x, track):
    paint.vertical(x, track[0], PMOS_CONTACT_Y)


def draw(cell):
    if PMOS_SUM_AND_W != PMOS_CARRY_W:
        raise ValueError("the carry and the sum AND share one PMOS stack, so their widths must agree")
    paint = cell.paint
    tracks = cell.slice_frame(*SIDES)
    rail = tracks.height
    nmos_top = NMOS_Y + round(NMOS_W * 1000)
    endcap = rule_nm("Gat_c")
    down_to_a = NMOS_Y - A_BAR[0]

    # Carry and sum AND, C_OR | A | VSS | B | C_OR | CI | CO_N | B | C_AND | A | VSS | A | N2 | B | N1 | CI | S_N
    carry_pmos_y = pmos_y(PMOS_CARRY_W)
    carry_top = carry_pmos_y + round(PMOS_CARRY_W * 1000)
    a_fingers, b_fingers = (0, 4, 5), (1, 3, 6)
    carry_n = cell.stack(CARRY_X, NMOS_Y, "sg13_lv_nmos", NMOS_W, 8, "ccccocooc", CARRY_SPANS,
                         gate_below=tuple(down_to_a if f in a_fingers else endcap for f in range(8)),
                         gate_above=carry_pmos_y - nmos_top)
    carry_p = cell.stack(CARRY_X, carry_pmos_y, "sg13_lv_pmos", PMOS_CARRY_W, 8, "ccccocooc", CARRY_SPANS,
                         gate_above=tuple(B_BAR[1] - carry_top if f in b_fingers else endcap for f in range(8)))

    # Sum OR, S_N | CO_N | S_OR | CI | VSS | B | S_OR | A | VSS
    or_pmos_y = pmos_y(PMOS_SUM_OR_W)
    or_top = or_pmos_y + round(PMOS_SUM_OR_W * 1000)
    sum_n = cell.stack(SUM_OR_X, NMOS_Y, "sg13_lv_nmos", NMOS_W, 4, "ccccc", SUM_OR_SPANS,
                       gate_below=(endcap, endcap, endcap, down_to_a), gate_above=or_pmos_y - nmos_top)
    sum_p = cell.stack(SUM_OR_X, or_pmos_y, "sg13_lv_pmos", PMOS_SUM_OR_W, 4, "ccccc", SUM_OR_SPANS,
                       gate_above=(endcap, endcap, B_BAR[1] - or_top, endcap))

    # Output inverters, S | S_N | VSS and CO | CO_N | VSS, gates contacted over the PMOS
    inverter_pmos_y = pmos_y(PMOS_INVERTER_W)
    inverter_top = inverter_pmos_y + round(PMOS_INVERTER_W * 1000)
    inverters = []
    for x in (S_INVERTER_X, CO_INVERTER_X):
        n = cell.stack(x, NMOS_Y, "sg13_lv_nmos", NMOS_INVERTER_W, 1, "cc", INVERTER_SPANS,
                       gate_above=inverter_pmos_y - nmos_top)
        p = cell.stack(x, inverter_pmos_y, "sg13_lv_pmos", PMOS_INVERTER_W, 1, "cc", INVERTER_SPANS,
                       gate_above=centre(TRACK_HIGH) - inverter_top)
        inverters.append((n, p))

    d = carry_n.diffusion_centre
    e = sum_n.diffusion_centre
    gate = [carry_n.gate_centre(f) for f in range(8)] + [sum_n.gate_centre(f) for f in range(4)]

    # A and B bars join every A and every B finger
    paint.box("GatPoly", carry_n.gate_left[0], A_BAR[0], sum_n.gate_left[3] + carry_n.length, A_BAR[1])
    paint.box("GatPoly", carry_n.gate_left[1], B_BAR[0], sum_n.gate_left[2] + carry_n.length, B_BAR[1])

    # Supplies
    for x in (d[1], d[5], e[2], e[4], inverters[0][0].diffusion_centre[1], inverters[1][0].diffusion_centre[1]):
        to_vss(paint, x)
        to_vdd(paint, x, rail)

    # C_OR and S_OR straps over the supply between them
    for left, right in ((d[0], d[2]), (e[1], e[3])):
        for x in (left, right):
            nmos_to_track(paint, x, TRACK_1)
            pmos_to_track(paint, x, TRACK_4)
        paint.track(TRACK_1, left - HALF, right + HALF)
        paint.track(TRACK_4, left - HALF, right + HALF)

    # CI: down from the carry by Via2 and Via1, along track 2 to its three gates
    ci_y = centre(TRACK_2)
    via2(paint, CI_VIA_X, tracks.carry_y)
    metal2_vertical(paint, CI_VIA_X, ci_y, tracks.carry_y)
    via1(paint, CI_VIA_X, ci_y)
    for f in (2, 7, 9):
        gate_contact(paint, gate[f], TRACK_2)
    paint.track(TRACK_2, CI_VIA_X, gate[9])

    # A: from its bus along track 3 to the first A gate
    a_x = tracks.bus_x("A")
    gate_contact(paint, gate[0], TRACK_3)
    via1(paint, a_x, centre(TRACK_3))
    paint.track(TRACK_3, gate[0], a_x)

    # B: from its bus along the high track to the sum AND's B gate
    b_x = tracks.bus_x("B")
    pad = rule_nm("Cnt_a") + 2 * rule_nm("Cnt_d")
    paint.gate_pad(gate[6], centre(TRACK_HIGH))
    paint.box("GatPoly", gate[6] - pad // 2, centre(TRACK_HIGH), gate[6] + pad // 2, B_BAR[1])
    via1(paint, b_x, centre(TRACK_HIGH))
    paint.track(TRACK_HIGH, gate[6] - pad // 2, b_x)

    # CO_N: both rows joined on Metal2, along track 3 to the sum gate, hopping over S on Metal2
    co_n_x = d[3]
    for y in (NMOS_CONTACT_Y, centre(TRACK_3), PMOS_CONTACT_Y):
        via1(paint, co_n_x, y)
    # Each landing alone is under the Metal1 area rule, so it reaches out of the channel
    landing = via1_landing()
    paint.box("Metal1", co_n_x - landing[1] // 2, NMOS_CONTACT_Y - LANDING_REACH, co_n_x + landing[1] // 2,
              NMOS_CONTACT_Y + landing[0] // 2)
    paint.box("Metal1", co_n_x - landing[1] // 2, PMOS_CONTACT_Y - landing[0] // 2, co_n_x + landing[1] // 2,
              PMOS_CONTACT_Y + LANDING_REACH)
    metal2_vertical(paint, co_n_x, NMOS_CONTACT_Y, PMOS_CONTACT_Y)
    gate_contact(paint, gate[8], TRACK_3)
    paint.track(TRACK_3, co_n_x, CO_N_HOP_X)
    via1(paint, CO_N_HOP_X, centre(TRACK_3))
    co_gate = inverters[1][0].gate_centre(0)
    co_n_via = co_gate - PAD_TO_VIA
    half2 = rule_nm("Mn_a") // 2
    metal2_vertical(paint, CO_N_HOP_X, centre(TRACK_3), (CO_N_HOP_Y[0] + CO_N_HOP_Y[1]) // 2)
    metal2(paint, CO_N_HOP_X - half2, CO_N_HOP_Y[0], co_n_via + half2, CO_N_HOP_Y[1])
    metal2_vertical(paint, co_n_via, (CO_N_HOP_Y[0] + CO_N_HOP_Y[1]) // 2, centre(TRACK_HIGH))
    via1(paint, co_n_via, centre(TRACK_HIGH))
    gate_contact(paint, co_gate, TRACK_HIGH)
    paint.track(TRACK_HIGH, co_n_via, co_gate)

    # S_N: both ends of the sum joined in each row, the rows on Metal2, then over to the S inverter
    s_n_left, s_n_right = d[8], e[0]
    for y in (NMOS_CONTACT_Y, PMOS_CONTACT_Y):
        paint.box("Metal1", s_n_left - HALF, y - 130, s_n_right + HALF, y + 130)
        via1(paint, s_n_right, y)
    s_gate = inverters[0][0].gate_centre(0)
    s_n_via = s_gate - PAD_TO_VIA
    high = centre(TRACK_HIGH)
    metal2_vertical(paint, s_n_right, NMOS_CONTACT_Y, high)
    reach = rule_nm("V1_a") // 2 + rule_nm("Vn_c1")
    metal2(paint, s_n_right - half2, high - half2, s_n_via + reach, high + half2)
    via1(paint, s_n_via, high)
    gate_contact(paint, s_gate, TRACK_HIGH)
    paint.track(TRACK_HIGH, s_n_via, s_gate)

    # S: both rows joined, down to its bus by Via1
    s_x = inverters[0][0].diffusion_centre[0]
    paint.vertical(s_x, NMOS_CONTACT_Y, PMOS_CONTACT_Y)
    via1(paint, tracks.bus_x("S"), S_VIA_Y)

    # CO: both rows joined, along track 2 and up to the carry by Via1 and Via2
    co_x = inverters[1][0].diffusion_centre[0]
    paint.vertical(co_x, NMOS_CONTACT_Y, PMOS_CONTACT_Y)
    paint.track(TRACK_2, co_x - HALF, CO_VIA_X)
    via1(paint, CO_VIA_X, ci_y)
    # Reach 50 nm further down so the Metal2 between the vias keeps the area rule
    metal2_vertical(paint, CO_VIA_X, ci_y - 50, tracks.carry_y)
    via2(paint, CO_VIA_X, tracks.carry_y)

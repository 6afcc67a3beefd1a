"""onp_mux2pt2_1: 2T carry mux, an NMOS passing D1 while S is high and a PMOS passing D0 while S is low."""

from onpitch import spec
from onpitch.pcells.draw import rule_nm, snap_nm, via1_landing
from onpitch.pcells.mos import contact_rows

FUNCTIONS = {"Y": "(S&D1)|(!S&D0)"}
FULL_SWING_INPUTS = ("D0", "D1", "S")

WIDTH_UM = 1.92
NMOS_W = 1.50
PMOS_W = 2.00
FINGERS = 2

# Placement and pins (nm)
ACTIV_LEFT = 300
S_X = 480
S_PIN_LEFT = 150
DATA_PIN_WIDTH = 240
WIRE = rule_nm("M1_a")
PIN_LANDING = via1_landing()


def finger_um(total_um: float) -> float:
    return round(total_um / FINGERS, 3)


def draw(cell):
    paint = cell.paint
    cell.row_frame(WIDTH_UM)
    rows = spec.current().template["devices"]
    nmos_w, pmos_w = finger_um(NMOS_W), finger_um(PMOS_W)
    nmos_y = round(rows["nmos_top_um"] * 1000) - round(nmos_w * 1000)
    pmos_y = round(rows["pmos_bottom_um"] * 1000)
    nmos_top = round(rows["nmos_top_um"] * 1000)
    pmos_top = pmos_y + round(pmos_w * 1000)
    spans = (340, 380, 340)

    # Data | S | Y | S | data in each row, the S fingers running through both rows
    pull_down = cell.stack(ACTIV_LEFT, nmos_y, "sg13_lv_nmos", nmos_w, FINGERS, "coc", spans,
                           gate_above=pmos_y - nmos_top)
    pull_up = cell.stack(ACTIV_LEFT, pmos_y, "sg13_lv_pmos", pmos_w, FINGERS, "coc", spans)
    if pull_down.gate_left != pull_up.gate_left:
        raise ValueError("pull-up and pull-down fingers are not aligned")
    length = pull_down.length
    left_x, y_x, right_x = pull_down.diffusion_centre

    # Straps that join the outer diffusions, a wide-metal space from the rails
    rail_space = rule_nm("M1_e")
    space = rule_nm("M1_b")
    d1_strap = (cell.vss_rail_top + rail_space, cell.vss_rail_top + rail_space + WIRE)
    d0_strap = (cell.vdd_rail_bottom - rail_space - WIRE, cell.vdd_rail_bottom - rail_space)

    # Y contacts fill each middle diffusion from its channel end up to a space from the strap
    cont = rule_nm("Cnt_a")
    pitch = cont + rule_nm("Cnt_b")
    edge = rule_nm("Cnt_c") + cont // 2
    enclosure = cont // 2 + rule_nm("M1_c1")
    nmos_conts = [y for y in range(nmos_top - edge, nmos_y + edge - 1, -pitch)
                  if y - enclosure >= d1_strap[1] + space]
    pmos_conts = [y for y in range(pmos_y + edge, pmos_top - edge + 1, pitch)
                  if y + enclosure <= d0_strap[0] - space]
    if not nmos_conts or not pmos_conts:
        raise ValueError("a middle diffusion has no room for a contact clear of its strap")
    for y in nmos_conts + pmos_conts:
        paint.cont(y_x, y)
    y_low = nmos_conts[-1] - enclosure
    y_high = pmos_conts[-1] + enclosure
    channel = (nmos_conts[0] + enclosure, pmos_conts[0] - enclosure)

    # Y: both middle diffusions, widened in the channel for a Via1
    half = PIN_LANDING[0] // 2
    paint.pin("Metal1", "Y", y_x - WIRE // 2, y_low, y_x + WIRE // 2, y_high, label=False)
    paint.pin("Metal1", "Y", y_x - half, channel[0], y_x + half, channel[1])

    # D1 and D0: outer strips, widened for a Via1, joined over and under the rows
    nmos_rows = contact_rows(pull_down.gate_width)
    pmos_rows = contact_rows(pull_up.gate_width)
    d1_top = nmos_y + nmos_rows[-1] + enclosure
    d0_bottom = pmos_y + pmos_rows[0] - enclosure
    strip = DATA_PIN_WIDTH // 2
    for x in (left_x, right_x):
        paint.pin("Metal1", "D1", x - strip, d1_strap[0], x + strip, d1_top, label=x == left_x)
        paint.pin("Metal1", "D0", x - strip, d0_bottom, x + strip, d0_strap[1], label=x == left_x)
    paint.pin("Metal1", "D1", left_x - strip, d1_strap[0], right_x + strip, d1_strap[1], label=False)
    paint.pin("Metal1", "D0", left_x - strip, d0_strap[0], right_x + strip, d0_strap[1], label=False)

    # S: both fingers joined in the channel, the contact left of Y
    s_bottom = d1_top + space
    s_top = d0_bottom - space
    s_y = snap_nm((s_bottom + s_top) / 2)
    if S_X + PIN_LANDING[1] // 2 + space > y_x - half:
        raise ValueError("S pin is too close to Y")
    pad = cont + 2 * rule_nm("Cnt_d")
    paint.box("GatPoly", S_X - pad // 2, s_y - pad // 2, pull_down.gate_left[-1] + length, s_y + pad // 2)
    paint.cont(S_X, s_y)
    paint.pin("Metal1", "S", S_PIN_LEFT, s_bottom, S_X + PIN_LANDING[1] // 2, s_top)

    cell.rail_pins()

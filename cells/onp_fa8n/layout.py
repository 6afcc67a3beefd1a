"""onp_fa8n: 16T full adder slice from two 3T XNORs, with H restored to HN and the sum restored to S.

The first XNOR gives H = !(A ^ B), an inverter restores it to HN, the sum XNOR gives SN = !(CI ^ HN) and an
inverter restores SN to S. A 2T mux that HN selects passes CI or A to CO, the slice's one output of stated
swing. Each XNOR's high passes through NMOS devices alone, so each inverter has a series NMOS pair that pulls
its output down in the vector in which that weak high is due."""

import math

from onpitch import kit, spec
from onpitch.pcells.draw import rule_nm
from onpitch.pcells.mos import contact_rows
from onpitch.spec import OPEN

FUNCTIONS = {"S": "A^B^CI", "CO": "A&B | CI&(A|B)"}
FULL_SWING_INPUTS = ("A", "B", "CI")
SIDES = (OPEN, OPEN)

# Each XNOR's PMOS fights its pass NMOS for the whole of every period in which A (or CI) is low and
# B (or HN) high, which is most of the adder's energy, so it takes the kit's least width
XNOR_PMOS_W = 0.15
XNOR_NMOS_W = 0.50
# H and SN rise only to vdd less an NMOS threshold, which a slow die at 25 C reads late, so HN is pulled
# down while A and B are high and S while CI and HN are high, by series pairs beside the inverters' NMOS
INVERTER_NMOS_W = 0.30
INVERTER_PMOS_W = 0.30
# The mux passes a weak level into the largest pass load, so its devices fill the rows beside the
# HN gate's pad
MUX_NMOS_W = 1.70
MUX_PMOS_W = 2.15
MUX_FINGERS = 2

# Device rows (nm): every NMOS Activ ends at one top, every PMOS Activ at one top
NMOS_TOP = 1370
PMOS_TOP = 3250

# Horizontal Metal1 tracks (bottom, top): one under the NMOS row, four between the rows a via's
# landing apart, and one over the mux's PMOS a wide-metal space under the VDD rail
TRACK_LOW = (470, 630)
TRACK_2 = (1510, 1670)
TRACK_3 = (1875, 2035)
TRACK_4 = (2240, 2400)
TRACK_5 = (2605, 2765)
TRACK_HIGH = (3150, 3310)

# Metal2 over the rows, clear of the S bus's top: SN, H, then HN
SN_Y = 2320
H_Y = 2760
HN_Y = 3190

# Metal3 under the carry: A and B from their buses to the pull-down pair of HN
A_Y = 420
B_Y = 1260

# Activ left edges (nm): the mux, the first XNOR, the sum XNOR, the S stack, the S inverter's PMOS, the HN
# stack and the H inverter's PMOS
MUX_X = 700
H_XNOR_X = 2600
SUM_X = 5000
S_STACK_X = 6950
S_PMOS_X = 7770
HN_STACK_X = 8790
H_PMOS_X = 9610

# Diffusion spans (nm)
MUX_SPANS = (340, 380, 340)
# A | B gate | H | A gate | B, with H centred under its PMOS contact and B clear of the A gate's pad
H_XNOR_SPANS = (340, 440, 480)
# CI | HN gate | SN | CI gate | HN, with SN centred under its PMOS contact
SUM_SPANS = (340, 440, 340)
# VSS | HN gate | open | CI gate | S | SN gate | VSS, with S centred under its bus
S_STACK_SPANS = (340, 180, 380, 340)
# VSS | B gate | open | A gate | HN | H gate | VSS
HN_STACK_SPANS = (340, 180, 380, 340)
# The inverters' PMOS, output | gate | VDD over the NMOS's output and gate
INVERTER_PMOS_SPANS = (340, 340)

# Via positions (nm)
CI_VIA_X = 600
HN_HOP_X = 2400
H_HOP_X = 6750

WIRE = rule_nm("M1_a")
HALF = WIRE // 2


def centre(track):
    return (track[0] + track[1]) // 2


def width_nm(w_um):
    return round(w_um * 1000)


def via1(paint, x, y):
    """Via1 with a Metal1 landing that keeps its endcaps along x."""
    cut = rule_nm("V1_a")
    paint.centred("Via1", x, y, cut, cut)
    paint.box("Metal1", x - cut // 2 - rule_nm("V1_c1"), y - cut // 2 - rule_nm("V1_c"),
              x + cut // 2 + rule_nm("V1_c1"), y + cut // 2 + rule_nm("V1_c"))


def landing_half():
    """Half the length and half the width of a Via1's Metal1 landing."""
    cut = rule_nm("V1_a") // 2
    return cut + rule_nm("V1_c1"), cut + rule_nm("V1_c")


def via1_alone(paint, x, y):
    """A Via1 on a contact with no other Metal1, its landing lengthened along x to the Metal1 area rule."""
    via1(paint, x, y)
    height = rule_nm("Cnt_a") + 2 * rule_nm("M1_c1")
    # Twice the grid, so that a centred landing keeps both edges on it
    step = 2 * round(spec.current().grid * 1000)
    length = math.ceil(kit.rule("M1_d") * 1e6 / height / step) * step
    paint.centred("Metal1", x, y, length, height)


def via2(paint, x, y):
    cut = rule_nm("Vn_a")
    paint.centred("Via2", x, y, cut, cut)


def reach():
    """How far a Metal2 wire runs past the middle of its end via."""
    return rule_nm("V1_a") // 2 + rule_nm("Vn_c1")


def metal2_vertical(paint, x, y1, y2):
    half = rule_nm("Mn_a") // 2
    paint.box("Metal2", x - half, min(y1, y2) - reach(), x + half, max(y1, y2) + reach())


def metal2_horizontal(paint, y, x1, x2):
    half = rule_nm("Mn_a") // 2
    paint.box("Metal2", min(x1, x2) - reach(), y - half, max(x1, x2) + reach(), y + half)


def metal2_drop(paint, x, y1, y2):
    """A short Metal2 wire between vias, as wide as a via's landing and lengthened upwards to the Metal2 area
    rule, away from the bottom edge."""
    width = rule_nm("V1_a") + 2 * rule_nm("Vn_c1")
    step = 2 * round(spec.current().grid * 1000)
    length = max(abs(y2 - y1) + 2 * reach(), math.ceil(kit.rule("Mn_d") * 1e6 / width / step) * step)
    bottom = min(y1, y2) - reach()
    paint.box("Metal2", x - width // 2, bottom, x + width // 2, bottom + length)


def metal3_horizontal(paint, y, x1, x2):
    half = rule_nm("Mn_a") // 2
    paint.box("Metal3", min(x1, x2) - reach(), y - half, max(x1, x2) + reach(), y + half)


def contact(paint, x, y):
    """A diffusion Cont under Metal1 that keeps its endcaps above and below."""
    paint.cont(x, y)
    half = rule_nm("Cnt_a") // 2
    paint.box("Metal1", x - half, y - half - rule_nm("M1_c1"), x + half, y + half + rule_nm("M1_c1"))


def contact_y(stack):
    """The top row of a stack's diffusion contacts."""
    return stack.y + contact_rows(stack.gate_width)[-1]


def dogbone(cell, gate_left):
    """The least-width PMOS of an XNOR, one finger whose diffusions widen around their contacts.

    Each wide end keeps the GatPoly space from the gate, so that the gate's channel is the narrow
    Activ alone. Returns the x of the left and right contacts."""
    paint = cell.paint
    length = width_nm(spec.current()["template"]["l_um"])
    wide = rule_nm("Cnt_a") + 2 * rule_nm("Cnt_c")
    span = rule_nm("Gat_d") + wide
    narrow = width_nm(XNOR_PMOS_W)
    cell.stack(gate_left - span, PMOS_TOP - narrow, "sg13_lv_pmos", XNOR_PMOS_W, 1, "oo", (span, span))
    contacts = (gate_left - rule_nm("Gat_d") - wide // 2, gate_left + length + rule_nm("Gat_d") + wide // 2)
    for x in contacts:
        paint.centred("Activ", x, PMOS_TOP - wide // 2, wide, wide)
        contact(paint, x, PMOS_TOP - wide // 2)
    return contacts


def draw(cell):
    paint = cell.paint
    tracks = cell.slice_frame(*SIDES)
    rail = tracks.height
    endcap = rule_nm("Gat_c")
    pmos_contact_y = PMOS_TOP - (rule_nm("Cnt_a") + 2 * rule_nm("Cnt_c")) // 2
    xnor_nmos_y = NMOS_TOP - width_nm(XNOR_NMOS_W)
    xnor_pmos_y = PMOS_TOP - width_nm(XNOR_PMOS_W)

    # Mux, CI | HN | CO | HN | CI over A | HN | CO | HN | A, each CO contact clear of the straps
    mux_nmos_w = round(MUX_NMOS_W / MUX_FINGERS, 3)
    mux_pmos_w = round(MUX_PMOS_W / MUX_FINGERS, 3)
    mux_nmos_y = NMOS_TOP - width_nm(mux_nmos_w)
    mux_pmos_y = PMOS_TOP - width_nm(mux_pmos_w)
    mux_n = cell.stack(MUX_X, mux_nmos_y, "sg13_lv_nmos", mux_nmos_w, MUX_FINGERS, "coc", MUX_SPANS,
                       gate_above=mux_pmos_y - NMOS_TOP)
    mux_p = cell.stack(MUX_X, mux_pmos_y, "sg13_lv_pmos", mux_pmos_w, MUX_FINGERS, "coc", MUX_SPANS)
    ci_left, co_x, ci_right = mux_n.diffusion_centre
    co_nmos_y = contact_y(mux_n)
    co_pmos_ys = [mux_pmos_y + row for row in contact_rows(mux_p.gate_width)[:2]]
    contact(paint, co_x, co_nmos_y)
    for y in co_pmos_ys:
        contact(paint, co_x, y)
    paint.vertical(co_x, co_pmos_ys[0], co_pmos_ys[-1])

    # First XNOR, A | B gate | H | A gate | B, with its PMOS H | A gate | VDD over the A gate
    h_n = cell.stack(H_XNOR_X, xnor_nmos_y, "sg13_lv_nmos", XNOR_NMOS_W, 2, "ccc", H_XNOR_SPANS,
                     gate_above=(centre(TRACK_3) - NMOS_TOP, xnor_pmos_y - NMOS_TOP))
    a_x, h_x, b_x = h_n.diffusion_centre
    b_gate, a_gate = (h_n.gate_centre(finger) for finger in range(2))
    h_pmos, h_vdd = dogbone(cell, h_n.gate_left[1])
    if h_pmos != h_x:
        raise ValueError(f"the first XNOR's PMOS H contact at {h_pmos} nm is not over its NMOS H at {h_x} nm")

    # Sum XNOR, CI | HN gate | SN | CI gate | HN, with its PMOS SN | CI gate | VDD over the CI gate
    sum_n = cell.stack(SUM_X, xnor_nmos_y, "sg13_lv_nmos", XNOR_NMOS_W, 2, "ccc", SUM_SPANS,
                       gate_below=(endcap, xnor_nmos_y - centre(TRACK_LOW)),
                       gate_above=(centre(TRACK_4) - NMOS_TOP, xnor_pmos_y - NMOS_TOP))
    ci_x, sn_x, hn_x = sum_n.diffusion_centre
    hn_gate, ci_gate = (sum_n.gate_centre(finger) for finger in range(2))
    sn_pmos, shared_vdd = dogbone(cell, sum_n.gate_left[1])
    if sn_pmos != sn_x:
        raise ValueError(f"the sum XNOR's PMOS SN contact at {sn_pmos} nm is not over its NMOS SN at {sn_x} nm")

    # S stack, VSS | HN gate | open | CI gate | S | SN gate | VSS: the pull-down pair of S beside the S
    # inverter's NMOS, S under its bus, with the S inverter's PMOS S | SN gate | VDD over it
    inverter_nmos_y = NMOS_TOP - width_nm(INVERTER_NMOS_W)
    inverter_pmos_y = PMOS_TOP - width_nm(INVERTER_PMOS_W)
    low = centre(TRACK_LOW)
    s_n = cell.stack(S_STACK_X, inverter_nmos_y, "sg13_lv_nmos", INVERTER_NMOS_W, 3, "cocc", S_STACK_SPANS,
                     gate_below=(endcap, inverter_nmos_y - low, endcap),
                     gate_above=(SN_Y - NMOS_TOP, endcap, inverter_pmos_y - NMOS_TOP))
    s_p = cell.stack(S_PMOS_X, inverter_pmos_y, "sg13_lv_pmos", INVERTER_PMOS_W, 1, "cc", INVERTER_PMOS_SPANS)
    s_pull_vss, _, s_x, s_vss = s_n.diffusion_centre
    s_hn_gate, s_ci_gate, sn_gate = (s_n.gate_centre(finger) for finger in range(3))
    if s_x != tracks.bus_x("S"):
        raise ValueError(f"the S inverter's output at {s_x} nm is not under the S bus at {tracks.bus_x('S')} nm")
    if s_p.diffusion_centre[0] != s_x or s_p.gate_left[0] != s_n.gate_left[2]:
        raise ValueError("the S inverter's PMOS is not over its NMOS")

    # HN stack, VSS | B gate | open | A gate | HN | H gate | VSS: the pull-down pair of HN beside the H
    # inverter's NMOS, with the H inverter's PMOS HN | H gate | VDD over it
    hn_n = cell.stack(HN_STACK_X, inverter_nmos_y, "sg13_lv_nmos", INVERTER_NMOS_W, 3, "cocc", HN_STACK_SPANS,
                      gate_below=(endcap, inverter_nmos_y - low, endcap),
                      gate_above=(centre(TRACK_3) - NMOS_TOP, endcap, inverter_pmos_y - NMOS_TOP))
    h_p = cell.stack(H_PMOS_X, inverter_pmos_y, "sg13_lv_pmos", INVERTER_PMOS_W, 1, "cc", INVERTER_PMOS_SPANS)
    hn_pull_vss, _, hn_inverter, h_vss = hn_n.diffusion_centre
    hn_b_gate, hn_a_gate, h_gate = (hn_n.gate_centre(finger) for finger in range(3))
    hn_pmos, h_pmos_vdd = h_p.diffusion_centre
    if hn_pmos != hn_inverter or h_p.gate_left[0] != hn_n.gate_left[2]:
        raise ValueError("the H inverter's PMOS is not over its NMOS")

    # Supplies
    for x, stack in ((s_vss, s_n), (hn_pull_vss, hn_n), (h_vss, hn_n)):
        paint.vertical(x, 0, contact_y(stack))
    for x in (h_vdd, shared_vdd, s_p.diffusion_centre[1], h_pmos_vdd):
        paint.vertical(x, pmos_contact_y, rail)
    # The S stack's left VSS crosses the CI track on Metal2 to a Via1 on the rail, placed so that its
    # Metal2 starts one enclosure above the slice's bottom edge
    rail_via_y = 2 * rule_nm("Vn_c") + rule_nm("V1_a") // 2
    via1_alone(paint, s_pull_vss, contact_y(s_n))
    paint.centred("Via1", s_pull_vss, rail_via_y, rule_nm("V1_a"), rule_nm("V1_a"))
    landing = landing_half()
    paint.box("Metal2", s_pull_vss - landing[0], rail_via_y - rule_nm("V1_a") // 2 - rule_nm("Vn_c"),
              s_pull_vss + landing[0], contact_y(s_n) + reach())

    # CI: down from the carry by Via2 and Via1 to the low track, which joins the mux's CI diffusions,
    # the sum XNOR's CI diffusion and its CI gate and the S stack's CI gate, contacted under the NMOS row
    via2(paint, CI_VIA_X, tracks.carry_y)
    metal2_vertical(paint, CI_VIA_X, low, tracks.carry_y)
    via1(paint, CI_VIA_X, low)
    landing = landing_half()
    paint.box("Metal1", CI_VIA_X, low - landing[1], ci_left + HALF, low + landing[1])
    for x, stack in ((ci_left, mux_n), (ci_right, mux_n), (ci_x, sum_n)):
        paint.vertical(x, TRACK_LOW[0], contact_y(stack))
    paint.gate_contact(ci_gate, TRACK_LOW)
    paint.gate_contact(s_ci_gate, TRACK_LOW)
    paint.track(TRACK_LOW, CI_VIA_X, s_ci_gate)

    # A: the mux's PMOS diffusions joined on the high track, up to its bus, and from the bus along
    # track 2 to the first XNOR's A diffusion and A gate
    a_bus = tracks.bus_x("A")
    for x in (ci_left, ci_right):
        paint.vertical(x, contact_y(mux_p), TRACK_HIGH[1])
    paint.track(TRACK_HIGH, ci_left - HALF, a_bus)
    via1(paint, a_bus, centre(TRACK_HIGH))
    # The via's landing reaches past the track, so it meets the mux's right diffusion in full
    paint.box("Metal1", ci_right - HALF, centre(TRACK_HIGH) - landing[1], a_bus, centre(TRACK_HIGH) + landing[1])
    via1(paint, a_bus, centre(TRACK_2))
    paint.vertical(a_x, contact_y(h_n), TRACK_2[1])
    paint.gate_contact(a_gate, TRACK_2)
    paint.track(TRACK_2, a_bus, a_gate)

    # B: from its bus along track 3 to the first XNOR's B diffusion and B gate
    b_bus = tracks.bus_x("B")
    paint.vertical(b_x, contact_y(h_n), TRACK_3[1])
    paint.gate_contact(b_gate, TRACK_3)
    paint.track(TRACK_3, b_gate, b_bus)
    via1(paint, b_bus, centre(TRACK_3))

    # A and B: from their buses along Metal3 under the carry to the HN stack, A contacted under its NMOS
    # and B over it
    for bus, y, gate, pad_y in ((a_bus, A_Y, hn_a_gate, low), (b_bus, B_Y, hn_b_gate, centre(TRACK_3))):
        via2(paint, bus, y)
        metal3_horizontal(paint, y, bus, gate)
        via2(paint, gate, y)
        metal2_drop(paint, gate, y, pad_y)
        paint.gate_pad(gate, pad_y)
        via1_alone(paint, gate, pad_y)

    # H: the first XNOR's rows joined on Metal2, then along track 5, up to Metal2 over the S stack, and
    # down to a pad of the H gate beyond the H inverter's VSS diffusion
    via1_alone(paint, h_x, contact_y(h_n))
    via1(paint, h_x, pmos_contact_y)
    metal2_vertical(paint, h_x, contact_y(h_n), pmos_contact_y)
    paint.vertical(h_x, TRACK_5[0], pmos_contact_y)
    paint.track(TRACK_5, h_x, H_HOP_X)
    via1(paint, H_HOP_X, H_Y)
    metal2_horizontal(paint, H_Y, H_HOP_X, h_vss)
    metal2_vertical(paint, h_vss, SN_Y, H_Y)
    pad = rule_nm("Cnt_a") + 2 * rule_nm("Cnt_d")
    paint.box("GatPoly", hn_n.gate_left[2], SN_Y - pad // 2, h_vss + pad // 2, SN_Y + pad // 2)
    paint.gate_pad(h_vss, SN_Y)
    via1_alone(paint, h_vss, SN_Y)

    # HN: from the mux's gates on track 3, hopping up to track 4 past the A via, to the sum XNOR's HN gate
    # and diffusion and the S stack's HN gate, then up to Metal2 over the S inverter to the H inverter's rows
    mux_gates = mux_n.gate_left
    paint.box("GatPoly", mux_gates[0], centre(TRACK_3) - pad // 2, mux_gates[-1] + mux_n.length,
              centre(TRACK_3) + pad // 2)
    paint.gate_contact(co_x, TRACK_3)
    paint.track(TRACK_3, co_x, HN_HOP_X + HALF)
    paint.vertical(HN_HOP_X, TRACK_3[0], TRACK_4[1])
    paint.gate_contact(hn_gate, TRACK_4)
    paint.gate_contact(s_hn_gate, TRACK_4)
    paint.track(TRACK_4, HN_HOP_X - HALF, s_hn_gate)
    paint.vertical(hn_x, contact_y(sum_n), TRACK_4[1])
    paint.vertical(s_hn_gate, TRACK_4[0], HN_Y)
    via1(paint, s_hn_gate, HN_Y)
    metal2_horizontal(paint, HN_Y, s_hn_gate, hn_inverter)
    via1(paint, hn_inverter, HN_Y)
    paint.vertical(hn_inverter, contact_y(hn_n), pmos_contact_y)

    # SN: the sum XNOR's rows joined on Metal2, then along Metal2 to a gate pad of the S inverter beyond
    # its VSS diffusion, clear of S
    via1_alone(paint, sn_x, contact_y(sum_n))
    via1_alone(paint, sn_x, pmos_contact_y)
    metal2_vertical(paint, sn_x, contact_y(sum_n), pmos_contact_y)
    metal2_horizontal(paint, SN_Y, sn_x, s_vss)
    paint.box("GatPoly", s_n.gate_left[2], SN_Y - pad // 2, s_vss + pad // 2, SN_Y + pad // 2)
    paint.gate_pad(s_vss, SN_Y)
    via1_alone(paint, s_vss, SN_Y)

    # S: both rows joined and down to its bus
    paint.vertical(s_x, contact_y(s_n), pmos_contact_y)
    via1(paint, s_x, centre(TRACK_2))

    # CO: both rows joined on Metal2, up to the carry by Via2, along Metal3 to the right edge
    via1_alone(paint, co_x, co_nmos_y)
    via1(paint, co_x, co_pmos_ys[0])
    metal2_vertical(paint, co_x, co_nmos_y, co_pmos_ys[0])
    via2(paint, co_x, tracks.carry_y)
    half = rule_nm("Mn_a") // 2
    paint.box("Metal3", co_x - reach(), tracks.carry_y - half, tracks.width, tracks.carry_y + half)

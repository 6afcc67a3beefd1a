"""onp_endcap: end-cap and tap slice, closed on its left side, with a decoupling NMOS between the rails.

The NMOS's gate is on VDD and its source, drain and bulk on VSS. An array's right end
uses the same cell mirrored."""

from onpitch import spec
from onpitch.pcells.draw import nm, rule_nm
from onpitch.pcells.mos import contact_rows, least_spans
from onpitch.pcells.slice import half_space, least_sites
from onpitch.spec import CLOSED, OPEN

FUNCTIONS = {}
FULL_SWING_INPUTS = ()
SIDES = (CLOSED, OPEN)

DEVICE = "sg13_lv_nmos"

# One finger of the full NMOS row reads 1.72 fF at tt and 1.66 fF at ss with the wiring,
# under the stated 2 fF, so the slice holds at least two
LEAST_FINGERS = 2


def activ_margin() -> int:
    """Keep the decap's Activ half the kit's Activ space from either side edge."""
    return half_space("Act_b")


def row_width() -> int:
    rows = spec.current().template["devices"]
    return nm(rows["nmos_top_um"]) - nm(rows["nmos_bottom_um"])


def stack_width(fingers: int) -> int:
    return sum(least_spans(fingers, "c" * (fingers + 1))) + fingers * nm(spec.current()["template"]["l_um"])


def fingers_in(width: int) -> int:
    room = width - 2 * activ_margin()
    fingers = 0
    while stack_width(fingers + 1) <= room:
        fingers += 1
    return fingers


def sites() -> int:
    """The fewest sites that close NWell and pSD on the outer side and hold the least fingers."""
    site = nm(spec.current().site_width)
    count = least_sites(CLOSED, OPEN)
    while fingers_in(count * site) < LEAST_FINGERS:
        count += 1
    return count


def draw(cell):
    paint = cell.paint
    count = sites()
    cell.slice_frame(*SIDES, sites=count, buses=False, carry_through=True)
    fingers = fingers_in(cell.width)
    rows = spec.current().template["devices"]
    gate_width = row_width()

    # Decap stack centred in the slice, filling the NMOS row
    x = (cell.width - stack_width(fingers)) // 2
    x -= x % nm(spec.current().grid)
    y = nm(rows["nmos_bottom_um"])
    endcap = rule_nm("Gat_c")
    pad = rule_nm("Cnt_a") + 2 * rule_nm("Cnt_d")
    stack = cell.stack(x, y, DEVICE, gate_width / 1000, fingers, "c" * (fingers + 1), gate_above=endcap)

    # Gates joined by one GatPoly bar above the Activ, contacted under a Metal1 strap to VDD
    bar_bottom = stack.top + endcap
    bar_top = bar_bottom + pad
    bar_left = stack.gate_centre(0) - pad // 2
    bar_right = stack.gate_centre(fingers - 1) + pad // 2
    paint.box("GatPoly", bar_left, bar_bottom, bar_right, bar_top)
    bar_y = (bar_bottom + bar_top) // 2
    bar_y -= bar_y % nm(spec.current().grid)
    for index in range(fingers):
        paint.cont(stack.gate_centre(index), bar_y)
    landing = rule_nm("Cnt_a") // 2 + rule_nm("M1_c1")
    paint.box("Metal1", bar_left, bar_y - landing, bar_right, bar_y + landing)
    strap = rule_nm("M1_a")
    for index in range(fingers):
        centre = stack.gate_centre(index)
        paint.box("Metal1", centre - strap // 2, bar_y, centre - strap // 2 + strap, cell.vdd_rail_bottom + strap)

    # Every diffusion down to VSS
    first_contact = stack.y + contact_rows(gate_width)[0]
    for centre in stack.diffusion_centre:
        paint.box("Metal1", centre - strap // 2, cell.vss_rail_top - strap, centre - strap // 2 + strap,
                  first_contact)

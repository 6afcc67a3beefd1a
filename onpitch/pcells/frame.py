"""Taps and the row-cell frame of the template."""

from onpitch import spec
from onpitch.pcells.draw import DrawError, Painter, nm, rule_nm
from onpitch.spec import template


def tap_contacts(painter: Painter, x1: int, x2: int, y: int) -> None:
    taps = template()["taps"]
    pitch = nm(taps["cont_pitch_um"])
    x = x1 + nm(taps["cont_first_x_um"])
    while x + rule_nm("Cnt_a") // 2 + rule_nm("Cnt_c") <= x2:
        painter.cont(x, y)
        x += pitch


def draw_ntap1(painter: Painter, x1: int, x2: int, y: int, well: bool = True) -> None:
    """N+ Activ strip centred on y with a Cont on every site, in its own NWell if asked."""
    height = nm(template()["taps"]["activ_height_um"])
    painter.box("Activ", x1, y - height // 2, x2, y + height // 2)
    tap_contacts(painter, x1, x2, y)
    landing = rule_nm("Cnt_a") + 2 * rule_nm("M1_c1")
    painter.box("Metal1", x1, y - landing // 2, x2, y + landing // 2)
    if well:
        margin = rule_nm("NW_e")
        painter.box("NWell", x1 - margin, y - height // 2 - margin, x2 + margin, y + height // 2 + margin)


def draw_ptap1(painter: Painter, x1: int, x2: int, y: int, implant: bool = True) -> None:
    """P+ Activ strip centred on y with a Cont on every site, in its own pSD if asked."""
    height = nm(template()["taps"]["activ_height_um"])
    painter.box("Activ", x1, y - height // 2, x2, y + height // 2)
    tap_contacts(painter, x1, x2, y)
    landing = rule_nm("Cnt_a") + 2 * rule_nm("M1_c1")
    painter.box("Metal1", x1, y - landing // 2, x2, y + landing // 2)
    if implant:
        margin = max(rule_nm("pSD_c1"), rule_nm("Cnt_g2") - (height - rule_nm("Cnt_a")) // 2)
        painter.box("pSD", x1 - margin, y - height // 2 - margin, x2 + margin, y + height // 2 + margin)


def check_row_width(width_um: float) -> int:
    site = spec.current().site_width
    if width_um <= 0 or not spec.on_grid(width_um, site):
        raise DrawError(f"width {width_um} um is not a positive multiple of the {site} um site")
    return nm(width_um)


def draw_row_frame(painter: Painter, width_um: float) -> None:
    """Boundary, rails, NWell and pSD bands, and the ntap1 and ptap1 of a row cell."""
    width = check_row_width(width_um)
    t = template()
    height = nm(t["row"]["height_um"])
    painter.box("prBoundary", 0, 0, width, height, "boundary")

    rail = nm(t["rails"]["width_um"])
    for y in (nm(t["rails"]["vss_y_um"]), nm(t["rails"]["vdd_y_um"])):
        painter.box(t["rails"]["layer"], 0, y - rail // 2, width, y + rail // 2)

    wells = t["wells"]
    over = nm(wells["nwell_side_overhang_um"])
    painter.box("NWell", -over, nm(wells["nwell_bottom_um"]), width + over, nm(wells["nwell_top_um"]))
    over = nm(wells["psd_side_overhang_um"])
    painter.box("pSD", -over, nm(wells["psd_bottom_um"]), width + over, nm(wells["psd_top_um"]))
    painter.box("pSD", -over, nm(wells["psd_tie_bottom_um"]), width + over, nm(wells["psd_tie_top_um"]))

    draw_ntap1(painter, 0, width, nm(t["taps"]["ntap1_y_um"]), well=False)
    draw_ptap1(painter, 0, width, nm(t["taps"]["ptap1_y_um"]), implant=False)

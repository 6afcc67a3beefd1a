"""The slice frame of the template: a block one row high with rails, taps, buses and the carry."""

import math
from dataclasses import dataclass

from onpitch import spec
from onpitch.pcells.draw import DrawError, Painter, nm, rule_nm
from onpitch.spec import CLOSED, OPEN, PROFILES, template

BUSES = {"A": "a_track", "B": "b_track", "S": "s_track"}
RAIL_PINS = (("VDD", "vdd_y_um"), ("VSS", "vss_y_um"))


@dataclass(frozen=True)
class Wire:
    """A pin wire of the frame, in nm from the slice origin."""

    name: str
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int

    @property
    def centre(self) -> tuple[int, int]:
        return (self.x1 + self.x2) // 2, (self.y1 + self.y2) // 2


@dataclass(frozen=True)
class SliceTracks:
    """Where a slice's generator finds the frame's pins, in nm.

    Each bus is a vertical Metal2 wire centred on its x, the carry a horizontal Metal3
    wire centred on carry_y."""

    width: int
    height: int
    left: str
    right: str
    rails: tuple[Wire, ...]
    buses: dict[str, Wire]
    carry: tuple[Wire, ...]
    carry_y: int

    def bus_x(self, name: str) -> int:
        return self.buses[name].centre[0]

    @property
    def wires(self) -> tuple[Wire, ...]:
        return self.rails + tuple(self.buses.values()) + self.carry


def profile(name: str) -> dict[str, bool]:
    if name not in PROFILES:
        raise DrawError(f"side profile {name!r} is not one of {', '.join(PROFILES)}")
    return template()["sides"][name]


def half_space(rule: str) -> int:
    """Half of a space rule, rounded up to the grid, so two such ends keep the rule."""
    step = nm(spec.current().grid)
    return math.ceil(rule_nm(rule) / 2 / step) * step


def side_ends(width: int, left: dict, right: dict, key: str, over: int, inset: int) -> tuple[int, int]:
    """Where a shape that runs over the full width ends on each side: past an open edge by
    over, inside a closed one by inset."""
    return (-over if left[key] else inset), (width + over if right[key] else width - inset)


def check_sites(sites: int) -> int:
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
        raise DrawError(f"a slice is a whole number of sites, at least one, not {sites!r}")
    return sites * nm(spec.current().site_width)


def slice_tracks(sites: int, left: str = OPEN, right: str = OPEN, buses: bool = True,
                 carry_through: bool = False) -> SliceTracks:
    """The frame's pin wires for a slice of this many sites and these side profiles."""
    width = check_sites(sites)
    sides = profile(left), profile(right)
    if CLOSED in (left, right):
        check_closed_insets()
    t = template()
    height = nm(t["slice"]["height_um"])

    rails = []
    half = nm(t["rails"]["width_um"]) // 2
    x1, x2 = side_ends(width, *sides, "rails", 0, half_space("M1_b"))
    for name, key in RAIL_PINS:
        y = nm(t["rails"][key])
        rails.append(Wire(name, t["rails"]["layer"], x1, y - half, x2, y + half))

    found = {}
    if buses:
        bus = t["buses"]
        half = nm(bus["width_um"]) // 2
        for name, key in BUSES.items():
            x = nm(bus["first_x_um"] + bus[key] * bus["pitch_um"])
            if x - half < 0 or x + half > width:
                raise DrawError(f"bus {name} on track {bus[key]} leaves a slice of {sites} sites")
            top = height if name != "S" else nm(bus["s_top_um"])
            found[name] = Wire(name, bus["layer"], x - half, 0, x + half, top)

    carry = t["carry"]
    y = nm(carry["track"] * carry["track_pitch_um"])
    half = nm(carry["width_um"]) // 2
    if not half < y < height - half:
        raise DrawError(f"carry track {carry['track']} at {y} nm is outside the slice")
    x1, x2 = side_ends(width, *sides, "carry", 0, half_space("Mn_b"))
    if carry_through:
        wires = (Wire(carry["through_pin"], carry["layer"], x1, y - half, x2, y + half),)
    else:
        length = nm(carry["pin_length_um"])
        if x1 + length + rule_nm("Mn_b") > x2 - length:
            raise DrawError(f"CI and CO of {carry['pin_length_um']} um do not fit a slice of {sites} sites")
        wires = (Wire(carry["in_pin"], carry["layer"], x1, y - half, x1 + length, y + half),
                 Wire(carry["out_pin"], carry["layer"], x2 - length, y - half, x2, y + half))
    return SliceTracks(width, height, left, right, tuple(rails), found, wires, y)


def contact_xs(x1: int, x2: int) -> list[int]:
    """Site centres where a tap Cont fits inside a strip from x1 to x2."""
    taps = template()["taps"]
    reach = rule_nm("Cnt_a") // 2 + rule_nm("Cnt_c")
    pitch = nm(taps["cont_pitch_um"])
    first = nm(taps["cont_first_x_um"])
    return [x for x in range(first, x2 - reach + 1, pitch) if x - reach >= x1]


def tap_strip(painter: Painter, x1: int, x2: int, y: int) -> None:
    """An Activ tap strip from x1 to x2 with a Cont on every site centre inside it."""
    height = nm(template()["taps"]["activ_height_um"])
    contacts = contact_xs(x1, x2)
    if not contacts:
        raise DrawError(f"tap strip from {x1} to {x2} nm has no room for a Cont")
    painter.box("Activ", x1, y - height // 2, x2, y + height // 2)
    for x in contacts:
        painter.cont(x, y)
    landing = rule_nm("Cnt_a") + 2 * rule_nm("M1_c1")
    painter.box("Metal1", x1, y - landing // 2, x2, y + landing // 2)


def draw_wells(painter: Painter, width: int, left: dict, right: dict) -> None:
    wells = template()["wells"]
    x1, x2 = side_ends(width, left, right, "nwell", nm(wells["nwell_side_overhang_um"]),
                       nm(wells["nwell_closed_inset_um"]))
    painter.box("NWell", x1, nm(wells["nwell_bottom_um"]), x2, nm(wells["nwell_top_um"]))
    x1, x2 = side_ends(width, left, right, "psd", nm(wells["psd_side_overhang_um"]),
                       nm(wells["psd_closed_inset_um"]))
    painter.box("pSD", x1, nm(wells["psd_bottom_um"]), x2, nm(wells["psd_top_um"]))
    painter.box("pSD", x1, nm(wells["psd_tie_bottom_um"]), x2, nm(wells["psd_tie_top_um"]))


def check_closed_insets() -> None:
    wells = template()["wells"]
    for key, rule in (("nwell_closed_inset_um", "NW_b"), ("psd_closed_inset_um", "pSD_b")):
        if nm(wells[key]) < half_space(rule):
            raise DrawError(f"wells.{key} = {wells[key]} um is under half of the kit's {rule} "
                            f"({rule_nm(rule)} nm)")


def tap_ends(width: int, left: dict, right: dict) -> dict[str, tuple[int, int]]:
    """Where the ntap1 and ptap1 strips end, on a closed side inside their NWell or pSD."""
    wells = template()["wells"]
    height = nm(template()["taps"]["activ_height_um"])
    ntap_margin = nm(wells["nwell_closed_inset_um"]) + rule_nm("NW_e")
    ptap_margin = nm(wells["psd_closed_inset_um"]) + max(
        rule_nm("pSD_c1"), rule_nm("Cnt_g2") - (height - rule_nm("Cnt_a")) // 2)
    return {"ntap1": side_ends(width, left, right, "nwell", 0, ntap_margin),
            "ptap1": side_ends(width, left, right, "psd", 0, ptap_margin)}


def least_sites(left: str, right: str) -> int:
    """The fewest sites whose ntap1 and ptap1 each hold a Cont with these side profiles."""
    sides = profile(left), profile(right)
    site = nm(spec.current().site_width)
    sites = 1
    while not all(contact_xs(*ends) for ends in tap_ends(sites * site, *sides).values()):
        sites += 1
    return sites


def draw_taps(painter: Painter, width: int, left: dict, right: dict) -> None:
    taps = template()["taps"]
    ends = tap_ends(width, left, right)
    tap_strip(painter, *ends["ntap1"], nm(taps["ntap1_y_um"]))
    tap_strip(painter, *ends["ptap1"], nm(taps["ptap1_y_um"]))


def draw_slice_frame(painter: Painter, sites: int, left: str = OPEN, right: str = OPEN,
                     buses: bool = True, carry_through: bool = False) -> SliceTracks:
    """Boundary, rails, NWell and pSD, ntap1 and ptap1, buses and carry, with their pins."""
    tracks = slice_tracks(sites, left, right, buses, carry_through)
    sides = profile(left), profile(right)
    painter.box("prBoundary", 0, 0, tracks.width, tracks.height, "boundary")
    draw_wells(painter, tracks.width, *sides)
    draw_taps(painter, tracks.width, *sides)
    for wire in tracks.wires:
        painter.pin(wire.layer, wire.name, wire.x1, wire.y1, wire.x2, wire.y2)
    return tracks

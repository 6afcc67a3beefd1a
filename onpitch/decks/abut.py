"""Abutment deck: each slice against the template, and each array against its slices' places."""

from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from onpitch import cells
from onpitch.decks.layout import DeckError, Finding, Label, Source, at, layer_names, publish, um, where
from onpitch.decks.tiling import (bit_pitch, boundary, declared_sides, library_array, nm, read_sides, slice_names,
                                  template)
from onpitch.spec import CLOSED, OPEN

DECK = "abut"

# The template item that a layer carries at a side or an edge
ITEMS = {"Metal1": "rail", "Metal2": "bus", "Metal3": "carry", "Activ": "tap", "NWell": "well", "pSD": "well"}
BUSES = {"A": "a_track", "B": "b_track", "S": "s_track"}
LEFT, RIGHT, BOTTOM, TOP = "left", "right", "bottom", "top"


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    box: db.Box

    @property
    def place(self) -> db.Point:
        """The label's place, the pin's centre on the grid."""
        step = nm(template()["grid"]["step_um"])
        return db.Point(round(self.box.center().x / step) * step, round(self.box.center().y / step) * step)

    def transformed(self, trans: db.Trans) -> "Pin":
        return Pin(self.name, self.layer, self.box.transformed(trans))


class Frame:
    """What the template puts on a slice of this width and these side profiles, in nm.

    A slice with a closed side is an end-cap: it has no buses and carries one carry net
    from edge to edge."""

    def __init__(self, width: int, left: str, right: str):
        t = template()
        self.width = width
        self.height = nm(t["slice"]["height_um"])
        self.sides = {LEFT: left, RIGHT: right}
        for side in (left, right):
            for key in ("rails", "carry"):
                if not t["sides"][side][key]:
                    raise DeckError(f"template.toml: sides.{side}.{key} is false, and the deck reads only "
                                    f"profiles whose rails and carry reach the edge")
        self.endcap = CLOSED in (left, right)
        self.step = nm(t["grid"]["step_um"])
        self.pins = self.rail_pins() + self.bus_pins() + self.carry_pins()
        self.shapes = self.template_shapes()

    def rail_pins(self) -> list[Pin]:
        rails = template()["rails"]
        half = nm(rails["width_um"]) // 2
        return [Pin(name, rails["layer"], db.Box(0, nm(rails[key]) - half, self.width, nm(rails[key]) + half))
                for name, key in (("VDD", "vdd_y_um"), ("VSS", "vss_y_um"))]

    def bus_pins(self) -> list[Pin]:
        if self.endcap:
            return []
        buses = template()["buses"]
        half = nm(buses["width_um"]) // 2
        pins = []
        for name, key in BUSES.items():
            x = nm(buses["first_x_um"] + buses[key] * buses["pitch_um"])
            top = nm(buses["s_top_um"]) if name == "S" else self.height
            pins.append(Pin(name, buses["layer"], db.Box(x - half, 0, x + half, top)))
        return pins

    @property
    def carry_y(self) -> int:
        carry = template()["carry"]
        return nm(carry["track"] * carry["track_pitch_um"])

    def carry_pins(self) -> list[Pin]:
        carry = template()["carry"]
        half = nm(carry["width_um"]) // 2
        y1, y2 = self.carry_y - half, self.carry_y + half
        if self.endcap:
            return [Pin(carry["through_pin"], carry["layer"], db.Box(0, y1, self.width, y2))]
        length = nm(carry["pin_length_um"])
        return [Pin(carry["in_pin"], carry["layer"], db.Box(0, y1, length, y2)),
                Pin(carry["out_pin"], carry["layer"], db.Box(self.width - length, y1, self.width, y2))]

    def side_ends(self, over: int, inset: int) -> tuple[int, int]:
        """A full-width shape's ends: past an open side by over, inside a closed one by inset."""
        return (-over if self.sides[LEFT] == OPEN else inset,
                self.width + over if self.sides[RIGHT] == OPEN else self.width - inset)

    def inset(self, layer: str) -> int:
        """How far inside a closed side a layer must end."""
        wells = template()["wells"]
        return {"NWell": nm(wells["nwell_closed_inset_um"]), "pSD": nm(wells["psd_closed_inset_um"])}.get(
            layer, self.step)

    def template_shapes(self) -> dict[tuple[str, str], db.Region]:
        """The template's shapes that reach a side or an edge, by layer and purpose."""
        t = template()
        shapes: dict[tuple[str, str], db.Region] = {}

        def add(layer: str, box: db.Box, purpose: str = "drawing") -> None:
            shapes.setdefault((layer, purpose), db.Region()).insert(box)

        for pin in self.pins:
            add(pin.layer, pin.box)
            add(pin.layer, pin.box, "pin")
        wells, taps = t["wells"], t["taps"]
        half = nm(taps["activ_height_um"]) // 2
        x1, x2 = self.side_ends(0, self.inset("NWell"))
        add("Activ", db.Box(x1, nm(taps["ntap1_y_um"]) - half, x2, nm(taps["ntap1_y_um"]) + half))
        x1, x2 = self.side_ends(0, self.inset("pSD"))
        add("Activ", db.Box(x1, nm(taps["ptap1_y_um"]) - half, x2, nm(taps["ptap1_y_um"]) + half))
        x1, x2 = self.side_ends(nm(wells["nwell_side_overhang_um"]), self.inset("NWell"))
        add("NWell", db.Box(x1, nm(wells["nwell_bottom_um"]), x2, nm(wells["nwell_top_um"])))
        x1, x2 = self.side_ends(nm(wells["psd_side_overhang_um"]), self.inset("pSD"))
        add("pSD", db.Box(x1, nm(wells["psd_bottom_um"]), x2, nm(wells["psd_top_um"])))
        add("pSD", db.Box(x1, nm(wells["psd_tie_bottom_um"]), x2, nm(wells["psd_tie_top_um"])))
        for region in shapes.values():
            region.merge()
        return shapes

    def window(self, edge: str, depth: int, far: int) -> db.Box:
        """The strip from depth inside an edge to far outside it."""
        return {
            LEFT: db.Box(-far, -far, depth, self.height + far),
            RIGHT: db.Box(self.width - depth, -far, self.width + far, self.height + far),
            BOTTOM: db.Box(-far, -far, self.width + far, depth),
            TOP: db.Box(-far, self.height - depth, self.width + far, self.height + far),
        }[edge]


def expected_width(sides: tuple[str, str], box: db.Box) -> int:
    """A slice with two open sides is one bit pitch wide, an end-cap any whole number of sites."""
    if CLOSED not in sides:
        return bit_pitch()
    return box.width()


def boundary_findings(source: Source, sides: tuple[str, str]) -> tuple[list[Finding], int]:
    region = source.region("prBoundary", "boundary")
    box = region.bbox()
    t = template()
    width = expected_width(sides, box)
    height = nm(t["slice"]["height_um"])
    site = nm(t["row"]["site_width_um"])
    expected = db.Box(0, 0, width, height)
    findings = []
    if region.count() != 1 or not region.is_box() or box != expected:
        findings.append(Finding(f"{DECK}.boundary", source.name, box,
                                f"prBoundary is {where(box)}, the template's is {where(expected)}"))
    elif width % site:
        findings.append(Finding(f"{DECK}.boundary", source.name, box,
                                f"prBoundary is {um(width)} um wide, not a whole number of {um(site)} um sites"))
    return findings, width


def coverage_findings(source: Source, frame: Frame) -> list[Finding]:
    """Each template wire and its pin drawn over its whole length, and its label at its place."""
    findings = []
    for pin in frame.pins:
        item = ITEMS[pin.layer]
        for gap in (db.Region(pin.box) - source.region(pin.layer)).each():
            findings.append(Finding(f"{DECK}.{item}", source.name, gap.bbox(),
                                    f"{pin.layer} of {item} {pin.name} leaves {where(gap.bbox())} of its template "
                                    f"place {where(pin.box)} undrawn"))
        for gap in (db.Region(pin.box) - source.region(pin.layer, "pin")).each():
            findings.append(Finding(f"{DECK}.pin", source.name, gap.bbox(),
                                    f"pin {pin.name} on {pin.layer}.pin leaves {where(gap.bbox())} of "
                                    f"{where(pin.box)} uncovered"))
    labels = source.labels()
    for pin in frame.pins:
        findings += label_findings(source.name, pin, labels)
    return findings


def label_findings(cell: str, pin: Pin, labels: list[Label]) -> list[Finding]:
    """A pin's label at its template place on its layer's text purpose, and no label of another net on it.

    A second label of the pin's name on the pin itself is legal, since LVS reads it as the same net. The
    kit's LVS reads labels from the text purpose alone, so one on the pin purpose names no net."""
    read = f"{pin.layer}.text"
    named = [label.point for label in labels if label.layer == read and label.text == pin.name]
    placed = pin.place in named
    findings = []

    for point in named:
        on_pin = pin.box.contains(point)
        if point == pin.place or (placed and on_pin):
            continue
        away = "" if on_pin else f", away from its pin {where(pin.box)}"
        message = (f"a second label {pin.name} is at {at(point)}" if placed else
                   f"label {pin.name} is at {at(point)}, its template place is {at(pin.place)}")
        findings.append(Finding(f"{DECK}.label", cell, db.Box(point, point), message + away))

    if not placed:
        strays = [label for label in labels
                  if label.text == pin.name and label.layer != read and pin.box.contains(label.point)]
        wrong = [f"on the wrong {'purpose' if stray.layer.partition('.')[0] == pin.layer else 'layer'}, "
                 f"{stray.layer}, at {at(stray.point)}" for stray in strays]
        message = (f"label {pin.name} is {' and '.join(wrong)}, not on {read} at its template place "
                   f"{at(pin.place)}" if wrong else
                   f"no label {pin.name} on {read} at its template place {at(pin.place)}")
        findings.append(Finding(f"{DECK}.label", cell, db.Box(pin.place, pin.place), message))

    for label in labels:
        if label.layer == read and label.text != pin.name and pin.box.contains(label.point):
            findings.append(Finding(f"{DECK}.label", cell, db.Box(label.point, label.point),
                                    f"label {label.text} at {at(label.point)} names another net on pin {pin.name} "
                                    f"{where(pin.box)}"))
    return findings


def edge_findings(source: Source, frame: Frame) -> list[Finding]:
    """Every shape at a side or at the top and bottom edges is the template's, and no more."""
    names = layer_names()
    actual = {}
    for number, datatype, index in source.layers():
        named = names.get((number, datatype), f"{number}/{datatype}")
        if not named.startswith("prBoundary."):
            region = db.Region(source.cell.begin_shapes_rec(index))
            region.merge()
            actual[named] = region
    for layer, purpose in frame.shapes:
        if f"{layer}.{purpose}" not in actual:
            raise DeckError(f"{source.path}: layer {layer}.{purpose} of {source.name} is missing")
    box = source.cell.bbox()
    far = max(abs(value) for value in (box.left, box.bottom, box.right, box.top)) + frame.width + frame.height
    findings = []
    for named, region in actual.items():
        layer, _, purpose = named.partition(".")
        expected = frame.shapes.get((layer, purpose), db.Region())
        edges = [LEFT, RIGHT] + ([BOTTOM, TOP] if layer == template()["buses"]["layer"] else [])
        for edge in edges:
            closed = edge in frame.sides and frame.sides[edge] == CLOSED
            window = db.Region(frame.window(edge, frame.inset(layer) if closed else frame.step, far))
            findings += window_findings(source.name, named, layer, purpose, edge, region & window,
                                        expected & window)
    return findings


def window_findings(cell: str, named: str, layer: str, purpose: str, edge: str, actual: db.Region,
                    expected: db.Region) -> list[Finding]:
    item = "pin" if purpose == "pin" else ITEMS.get(layer, "side")
    # The template places all of NWell and pSD, so any more of them at an edge is the well's fault
    owned = item == "well"
    findings = []
    missing = expected - actual
    if not missing.is_empty():
        findings.append(Finding(f"{DECK}.{item}", cell, missing.bbox(),
                                f"{named} of the template's {item} is missing at the {edge} edge, "
                                f"{where(missing.bbox())}"))
    extra = actual - expected
    extra.merge()
    touching = extra if owned else extra.interacting(expected)
    if not touching.is_empty():
        findings.append(Finding(f"{DECK}.{item}", cell, touching.bbox(),
                                f"{named} of the template's {item} is off its place at the {edge} edge, "
                                f"{where(touching.bbox())}"))
    for polygon in (extra - touching).each():
        findings.append(Finding(f"{DECK}.side", cell, polygon.bbox(),
                                f"{named} that the template does not place crosses the {edge} edge, "
                                f"{where(polygon.bbox())}"))
    return findings


def check_slice(source: Source, sides: tuple[str, str]) -> list[Finding]:
    """A slice against the template of its side profiles."""
    findings, width = boundary_findings(source, sides)
    frame = Frame(width, *sides)
    return findings + coverage_findings(source, frame) + edge_findings(source, frame)


@dataclass(frozen=True)
class Placed:
    """A slice instance of an array, its boundary and profiles as placed."""

    number: int
    name: str
    trans: db.Trans
    box: db.Box
    sides: tuple[str, str]
    frame: Frame

    @property
    def label(self) -> str:
        return f"{self.name} #{self.number}"

    def pins(self) -> list[Pin]:
        return [pin.transformed(self.trans) for pin in self.frame.pins]

    def carry_at(self, x: int) -> Pin:
        """The carry pin that reaches the placed side at x."""
        carry = template()["carry"]["layer"]
        found = [pin for pin in self.pins() if pin.layer == carry and x in (pin.box.left, pin.box.right)]
        return found[0]


def placed_slices(source: Source) -> tuple[list[Placed], list[Finding]]:
    """The array's slice instances from left to right, and any placed rotated or scaled."""
    placed, findings = [], []
    children: dict[int, tuple[tuple[str, str], int]] = {}
    for instance in source.cell.each_inst():
        child = instance.cell
        if instance.is_complex():
            findings.append(Finding(f"{DECK}.origin", source.name, instance.bbox(),
                                    f"{child.name} is placed rotated by an angle or scaled"))
            continue
        if child.cell_index() not in children:
            sides = declared_sides(child.name)
            child_source = Source(source.layout, child, source.path)
            children[child.cell_index()] = sides, expected_width(sides, boundary(child_source))
        sides, width = children[child.cell_index()]
        for trans in instance.cell_inst.each_trans():
            if trans.rot not in (db.Trans.R0.rot, db.Trans.M90.rot):
                findings.append(Finding(f"{DECK}.origin", source.name, instance.bbox(),
                                        f"{child.name} is placed rotated; slices are placed as drawn or "
                                        f"mirrored left to right"))
                continue
            mirrored = trans.is_mirror()
            box = db.Box(0, 0, width, nm(template()["slice"]["height_um"])).transformed(trans)
            placed.append(Placed(0, child.name, trans, box, sides[::-1] if mirrored else sides,
                                 Frame(width, *sides)))
    placed.sort(key=lambda piece: (piece.box.left, piece.box.bottom))
    return [replace(piece, number=number) for number, piece in enumerate(placed)], findings


def order_findings(array: str, placed: list[Placed]) -> list[Finding]:
    """Each slice at the template's pitch from the last, closed sides outward and open sides inward."""
    findings = []
    if not placed:
        raise DeckError(f"array {array} places no slice")
    x = 0
    for index, piece in enumerate(placed):
        if (piece.box.left, piece.box.bottom) != (x, 0):
            findings.append(Finding(f"{DECK}.origin", array, piece.box,
                                    f"{piece.label} starts at ({um(piece.box.left)}, {um(piece.box.bottom)}) um, "
                                    f"the template's place is ({um(x)}, 0) um"))
        x += piece.box.width()
        outer = {LEFT: index == 0, RIGHT: index == len(placed) - 1}
        for side, profile in zip((LEFT, RIGHT), piece.sides):
            wanted = CLOSED if outer[side] else OPEN
            if profile != wanted:
                findings.append(Finding(f"{DECK}.profile", array, piece.box,
                                        f"{piece.label} has a {profile} {side} side where the array needs "
                                        f"{'an' if wanted == OPEN else 'a'} {wanted} one"))
    return findings


def touched(region: db.Region, pins: list[Pin]) -> list[tuple[db.Polygon, list[Pin]]]:
    """Each polygon of a merged layer with the pins it touches."""
    found = []
    for polygon in region.each():
        box = polygon.bbox()
        near = [pin for pin in pins if box.overlaps(pin.box) or box.touches(pin.box)]
        shape = db.Region(polygon)
        found.append((polygon, [pin for pin in near if not shape.interacting(db.Region(pin.box)).is_empty()]))
    return found


def rail_findings(source: Source, placed: list[Placed]) -> list[Finding]:
    metal = source.region(template()["rails"]["layer"])
    right = placed[-1].box.right
    findings = []
    rails = {}
    for pin in placed[0].frame.rail_pins():
        rail = db.Box(0, pin.box.bottom, right, pin.box.top)
        rails[pin.name] = rail
        for gap in (db.Region(rail) - metal).each():
            findings.append(Finding(f"{DECK}.array_rail", source.name, gap.bbox(),
                                    f"{pin.name} rail is not one polygon from end to end: {where(gap.bbox())} "
                                    f"is undrawn"))
    if not findings and not metal.interacting(db.Region(rails["VDD"])).interacting(
            db.Region(rails["VSS"])).is_empty():
        findings.append(Finding(f"{DECK}.array_rail", source.name, rails["VDD"], "VDD and VSS rails are one polygon"))
    return findings


def carry_findings(source: Source, placed: list[Placed]) -> list[Finding]:
    """The carry that leaves each slice touches the carry into the next, and nothing else."""
    layer = template()["carry"]["layer"]
    pins, owner = [], {}
    for piece in placed:
        for pin in piece.pins():
            if pin.layer == layer:
                pins.append(pin)
                owner[id(pin)] = piece
    polygons = touched(source.region(layer, required=False), pins)
    findings = []
    for before, after in zip(placed, placed[1:]):
        out_pin, in_pin = before.carry_at(before.box.right), after.carry_at(after.box.left)
        holding = [(polygon, found) for polygon, found in polygons if out_pin in found]
        if not holding or in_pin not in holding[0][1]:
            findings.append(Finding(f"{DECK}.array_carry", source.name, out_pin.box,
                                    f"{out_pin.name} of {before.label} does not touch {in_pin.name} of "
                                    f"{after.label}"))
            continue
        strangers = [pin for pin in holding[0][1] if pin not in (out_pin, in_pin)]
        for pin in strangers:
            findings.append(Finding(f"{DECK}.array_carry", source.name, pin.box,
                                    f"{out_pin.name} of {before.label} touches {pin.name} of "
                                    f"{owner[id(pin)].label} as well as {in_pin.name} of {after.label}"))
    return findings


def bus_findings(source: Source, placed: list[Placed]) -> list[Finding]:
    """No bus touches another, a neighbour's least of all."""
    layer = template()["buses"]["layer"]
    pins = []
    for piece in placed:
        pins += [(piece, pin) for pin in piece.pins() if pin.layer == layer]
    boxes = [pin for _, pin in pins]
    owner = {id(pin): piece for piece, pin in pins}
    findings = []
    for polygon, found in touched(source.region(layer, required=False), boxes):
        if len(found) > 1:
            names = ", ".join(f"{pin.name} of {owner[id(pin)].label}" for pin in found)
            findings.append(Finding(f"{DECK}.array_bus", source.name, polygon.bbox(), f"one {layer} polygon "
                                    f"touches {names}"))
    return findings


def check_array(source: Source) -> list[Finding]:
    """An array's slices, each checked once as drawn, then their places and what joins them."""
    placed, findings = placed_slices(source)
    findings += order_findings(source.name, placed)
    for child in dict.fromkeys(piece.name for piece in placed):
        findings += check_slice(Source(source.layout, source.layout.cell(child), source.path),
                                declared_sides(child))
    return findings + rail_findings(source, placed) + carry_findings(source, placed) + bus_findings(source, placed)


def is_array(source: Source) -> bool:
    return source.cell.child_instances() > 0


def run(names: list[str], gds: Path | None, sides: str | None, folder: Path) -> int:
    """Check each slice and array, and the deck's own array of each slice with two open sides, or one GDS file."""
    if gds:
        if names:
            raise DeckError("--gds reads one file alone, without cells")
        source = Source.read(gds)
        if is_array(source):
            if sides:
                raise DeckError("--sides is for a slice; an array's slices declare theirs")
            findings = check_array(source)
        else:
            findings = check_slice(source, read_sides(sides) if sides else declared_sides(source.name))
        return 1 if publish(DECK, gds.stem, gds, findings, folder) else 0
    if sides:
        raise DeckError("--sides is for a slice read with --gds")
    total = 0
    for name in names or slice_names():
        path = cells.gds_path(name)
        source = Source.read(path, name)
        if is_array(source):
            total += publish(DECK, name, path, check_array(source), folder)
            continue
        total += publish(DECK, name, path, check_slice(source, declared_sides(name)), folder)
        if declared_sides(name) == (OPEN, OPEN):
            array = library_array(name)
            total += publish(DECK, array.stem, array, check_array(Source.read(array)), folder)
    return 1 if total else 0

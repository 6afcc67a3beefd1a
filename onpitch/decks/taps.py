"""Tap and well deck: ntap1 and ptap1 in each cell and array, their nets, and their reach."""

import math
from pathlib import Path

import klayout.db as db

from onpitch import cells, spec
from onpitch.decks.layout import DeckError, Finding, Label, Source, at, publish, where
from onpitch.decks.tiling import declared_sides, library_array, slice_names
from onpitch.spec import OPEN

DECK = "taps"
SUPPLY_OF = {"ntap1": "VDD", "ptap1": "VSS"}
# The kit's LVS reads labels from the text purpose alone
READ = "Metal1.text"

# The reach is measured on a grid ten times finer than the database unit, with a polygon of
# many sides that holds the whole circle of the reach, so a point exactly at the reach is
# within it and one a grid step past it is not
FINE = 10
CIRCLE_VERTICES = 1024


class Taps:
    """A flattened cell's taps and the Activ they must reach, derived from its layers."""

    def __init__(self, source: Source):
        activ = source.region("Activ")
        cont = source.region("Cont")
        self.nwell = source.region("NWell")
        psd = source.region("pSD")
        self.metal = source.region("Metal1")
        self.source = source
        self.cont = cont
        self.taps = {
            "ntap1": ((activ & self.nwell) - psd).covering(cont),
            "ptap1": ((activ & psd) - self.nwell).covering(cont),
        }
        self.n_activ = activ - self.nwell - psd
        self.p_activ = activ & self.nwell & psd
        labels = [label for label in source.labels() if label.text in SUPPLY_OF.values()]
        self.labels = [label for label in labels if label.layer == READ]
        self.strays = [label for label in labels if label.layer != READ]


def circle(radius: int) -> db.Polygon:
    """A polygon centred on the origin whose every edge lies at least radius from it, in units of 1/FINE nm."""
    step = math.pi / CIRCLE_VERTICES
    outer = radius / math.cos(step) + 1
    while True:
        points = [db.Point(round(outer * math.cos(2 * step * k)), round(outer * math.sin(2 * step * k)))
                  for k in range(CIRCLE_VERTICES)]
        polygon = db.Polygon(points)
        if least_edge_distance(polygon) >= radius:
            return polygon
        outer += 1


def least_edge_distance(polygon: db.Polygon) -> float:
    """The least distance from the origin to the line of any edge."""
    distances = []
    for edge in polygon.each_edge():
        dx, dy = edge.dx(), edge.dy()
        distances.append(abs(edge.p1.x * dy - edge.p1.y * dx) / math.hypot(dx, dy))
    return min(distances)


def reach_tolerance_nm(reach_um: float) -> float:
    """How far past the reach a point may lie and still count within it."""
    polygon = circle(int(round(reach_um * 1000 * FINE)))
    farthest = max(math.hypot(point.x, point.y) for point in polygon.each_point_hull())
    return farthest / FINE - reach_um * 1000


def reach_um() -> dict[str, float]:
    values = spec.current()["taps"]
    return {"ptap1": values["ptap1_reach_um"], "ntap1": values["ntap1_reach_um"]}


def within(taps: db.Region, reach_um: float) -> db.Region:
    """Every point no farther than the reach from a tap, on the fine grid."""
    if taps.is_empty():
        return db.Region()
    return taps.transformed(db.ICplxTrans(FINE)).minkowski_sum(circle(int(round(reach_um * 1000 * FINE))))


def well_findings(cell: str, found: Taps) -> list[Finding]:
    findings = []
    for polygon in found.nwell.each():
        if found.taps["ntap1"].interacting(db.Region(polygon)).is_empty():
            findings.append(Finding(f"{DECK}.nwell", cell, polygon.bbox(),
                                    f"NWell {where(polygon.bbox())} holds no ntap1"))
    return findings


def net_findings(cell: str, found: Taps) -> list[Finding]:
    """Each tap joins only Metal1 labelled with its supply, through its Cont."""
    findings = []
    for kind, supply in SUPPLY_OF.items():
        for polygon in found.taps[kind].each():
            contacts = found.cont & db.Region(polygon)
            landed = list(found.metal.interacting(contacts).each())
            names = {label.text for label in found.labels if any(metal.inside(label.point) for metal in landed)}
            if not names:
                findings.append(label_finding(cell, kind, polygon, landed, found.strays))
            if names != {supply}:
                on = " and ".join(sorted(names)) if names else "no labelled Metal1"
                findings.append(Finding(f"{DECK}.{kind}_net", cell, polygon.bbox(),
                                        f"{kind} {where(polygon.bbox())} is on {on}, not on {supply} alone"))
    return findings


def label_finding(cell: str, kind: str, tap: db.Polygon, landed: list[db.Polygon], strays: list[Label]) -> Finding:
    """A tap whose Metal1 carries no supply label, with any that lie on it on another layer or purpose."""
    message = f"{kind} {where(tap.bbox())} lands on Metal1 with no VDD or VSS label on {READ}"
    wrong = [f"a {stray.text} label on the wrong {'purpose' if stray.layer.startswith('Metal1.') else 'layer'}, "
             f"{stray.layer}, at {at(stray.point)}"
             for stray in strays if any(metal.inside(stray.point) for metal in landed)]
    if wrong:
        message += f", only {' and '.join(wrong)}"
    return Finding(f"{DECK}.label", cell, tap.bbox(), message)


def reach_findings(cell: str, found: Taps) -> list[Finding]:
    """Every N+ Activ outside NWell near a ptap1 and every P+ Activ inside NWell near an ntap1."""
    findings = []
    reach = reach_um()
    for kind, activ, what in (("ptap1", found.n_activ, "N+ Activ outside NWell"),
                              ("ntap1", found.p_activ, "P+ Activ inside NWell")):
        fine = activ.transformed(db.ICplxTrans(FINE))
        beyond = fine.interacting(fine - within(found.taps[kind], reach[kind]))
        for polygon in beyond.transformed(db.ICplxTrans(1 / FINE)).each():
            findings.append(Finding(f"{DECK}.{kind}_reach", cell, polygon.bbox(),
                                    f"{what} at {where(polygon.bbox())} is farther than {reach[kind]:g} um "
                                    f"from every {kind}"))
    return findings


def count_findings(cell: str, found: Taps) -> list[Finding]:
    """A slice holds the specification's number of each tap."""
    findings = []
    for kind in SUPPLY_OF:
        wanted = spec.current()["template"][f"{kind}_per_slice"]
        count = found.taps[kind].count()
        if count != wanted:
            box = found.taps[kind].bbox() if count else found.source.cell.bbox()
            findings.append(Finding(f"{DECK}.{kind}_count", cell, box,
                                    f"the slice holds {count} {kind}, the specification asks for {wanted}"))
    return findings


def check(source: Source, one_slice: bool = False) -> list[Finding]:
    """A cell alone, as if its neighbours had no taps, or an array whole."""
    found = Taps(source)
    findings = well_findings(source.name, found) + net_findings(source.name, found) + reach_findings(
        source.name, found)
    if one_slice:
        findings += count_findings(source.name, found)
    return findings


def run(names: list[str], gds: Path | None, one_slice: bool, folder: Path) -> int:
    """Check each cell and array, and the deck's own array of each slice with two open sides, or one GDS file."""
    if gds:
        if names:
            raise DeckError("--gds reads one file alone, without cells")
        return 1 if publish(DECK, gds.stem, gds, check(Source.read(gds), one_slice), folder) else 0
    if one_slice:
        raise DeckError("--slice is for a cell read with --gds; the configuration says which cells are slices")
    slices = slice_names()
    total = 0
    for name in names or cells.cell_names():
        path = cells.gds_path(name)
        source = Source.read(path, name)
        whole = source.cell.child_instances() > 0
        total += publish(DECK, name, path, check(source, name in slices and not whole), folder)
        if name in slices and not whole and declared_sides(name) == (OPEN, OPEN):
            array = library_array(name)
            total += publish(DECK, array.stem, array, check(Source.read(array)), folder)
    return 1 if total else 0

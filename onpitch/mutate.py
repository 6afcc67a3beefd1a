"""Mutation score: small random faults in the library's cells, and the share of them that the decks find."""

import json
import random
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from onpitch import cells, kit, spec
from onpitch.cases import shapes_of
from onpitch.decks import abut, erc, taps
from onpitch.decks.layout import DeckError, Finding, Source, um, where
from onpitch.decks.tiling import boundary, declared_sides, nm, slice_names, template
from onpitch.spice.netlist import Device, Netlist, NetlistError, Schematic, read_netlist

SHAPE_MOVED = "shape_moved"
SLICE_MOVED = "slice_moved"
TAP_REMOVED = "tap_removed"
DEVICE_DELETED = "device_deleted"
POLARITY_SWAPPED = "polarity_swapped"
KINDS = (SHAPE_MOVED, SLICE_MOVED, TAP_REMOVED, DEVICE_DELETED, POLARITY_SWAPPED)
NETLIST_KINDS = (DEVICE_DELETED, POLARITY_SWAPPED)

DRAWN = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "NWell", "pSD")
DIRECTIONS = {"+x": (1, 0), "-x": (-1, 0), "+y": (0, 1), "-y": (0, -1)}
SWAPPED = {"sg13_lv_nmos": "sg13_lv_pmos", "sg13_lv_pmos": "sg13_lv_nmos"}

CAUGHT, SURVIVED, DECK_ERROR = "caught", "survived", "deck error"
EQUIVALENT, LEFT_TO_DRC_LVS = "equivalent", "left to DRC and LVS"
STATUSES = (CAUGHT, SURVIVED, DECK_ERROR, EQUIVALENT, LEFT_TO_DRC_LVS)
UNSCORED = (EQUIVALENT, LEFT_TO_DRC_LVS)
CATEGORY_OF = {DEVICE_DELETED: EQUIVALENT, SHAPE_MOVED: LEFT_TO_DRC_LVS}


@dataclass
class Cell:
    """A library cell's clean inputs, what the decks find on them, and the mutations it can take."""

    name: str
    gds: Path
    is_slice: bool
    array: bool
    netlist: str | None
    schematic: Schematic | None
    baseline: set
    choices: dict[str, list[tuple]]
    skipped: dict[str, str]


@dataclass(frozen=True)
class Outcome:
    number: int
    kind: str
    cell: str
    change: str
    path: Path
    rules: tuple[str, ...]
    errors: tuple[str, ...]
    category: str | None = None
    reason: str | None = None

    @property
    def status(self) -> str:
        """Out of the score by its category, unless a deck could not run on it; else caught on any new finding."""
        if self.category and not self.errors:
            return self.category
        if self.rules:
            return CAUGHT
        return DECK_ERROR if self.errors else SURVIVED

    def to_json(self) -> dict:
        return {"number": self.number, "kind": self.kind, "cell": self.cell, "change": self.change,
                "file": str(self.path), "status": self.status, "reason": self.reason, "rules": list(self.rules),
                "errors": list(self.errors)}

    def __str__(self) -> str:
        verdict = {CAUGHT: f"caught by {', '.join(self.rules)}", SURVIVED: "survived",
                   DECK_ERROR: "deck error, not counted caught", EQUIVALENT: f"equivalent, {self.reason}",
                   LEFT_TO_DRC_LVS: f"left to DRC and LVS, {self.reason}"}[self.status]
        if self.status in UNSCORED and self.rules:
            verdict += f", though {', '.join(self.rules)} found it"
        if self.errors:
            verdict += f" ({'; '.join(self.errors)})"
        return f"{self.number} {self.kind} {self.cell}: {self.change}: {verdict}"


# Findings of the clean and of the mutated cells

def layout_key(finding: Finding) -> tuple:
    return finding.rule, finding.cell, tuple(finding.place), finding.message


def erc_keys(report: erc.Report) -> list[tuple]:
    return [(finding["rule"], finding["node"], tuple(finding["vectors"])) for finding in report.to_json()["findings"]]


def layout_decks(name: str, is_slice: bool, array: bool) -> list[tuple[str, object]]:
    """The abutment deck for slices and arrays, and the tap and well deck for every cell."""
    decks = []
    if is_slice:
        if array:
            decks.append((abut.DECK, abut.check_array))
        else:
            decks.append((abut.DECK, lambda source: abut.check_slice(source, declared_sides(name))))
    decks.append((taps.DECK, lambda source: taps.check(source, is_slice and not array)))
    return decks


def run_layout_decks(cell: Cell, source: Source) -> tuple[list[Finding], list[str]]:
    findings, errors = [], []
    for deck, check in layout_decks(cell.name, cell.is_slice, cell.array):
        try:
            findings += check(source)
        except DeckError as error:
            errors.append(f"{deck}: {error}")
    return findings, errors


# What each cell can take

def grid_step() -> int:
    return nm(template()["grid"]["step_um"])


def own_polygons(layout: db.Layout, top: db.Cell, layer: str) -> list[db.Shape]:
    return [shape for shape in shapes_of(layout, top, layer).each() if not shape.is_text()]


def placed_instances(top: db.Cell) -> list[db.Instance]:
    return sorted(top.each_inst(), key=lambda instance: (instance.bbox().left, instance.bbox().bottom))


def tap_strips(layout: db.Layout, top: db.Cell, tap: db.Polygon) -> list[db.Shape]:
    """The cell's own Activ shapes that make up a tap."""
    area = db.Region(tap)
    return [shape for shape in own_polygons(layout, top, "Activ")
            if not db.Region(shape.polygon).interacting(area).is_empty()]


def own_taps(source: Source) -> list[tuple[str, int]]:
    found = taps.Taps(source)
    return [(kind, index) for kind in taps.SUPPLY_OF for index, polygon in enumerate(found.taps[kind].each())
            if tap_strips(source.layout, source.cell, polygon)]


def pass_devices(netlist: Netlist, inputs) -> list[Device]:
    """Devices whose channel lies between nets that an input reaches through channels."""
    joined = set().union(*netlist.pass_groups(inputs))
    return [device for device in netlist.devices if device.drain in joined and device.source in joined]


def layout_choices(source: Source, array: bool) -> dict[str, list[tuple]]:
    choices = {SHAPE_MOVED: [(layer, index, direction) for layer in DRAWN
                             for index in range(len(own_polygons(source.layout, source.cell, layer)))
                             for direction in DIRECTIONS]}
    if array:
        choices[SLICE_MOVED] = [(index, direction) for index in range(len(placed_instances(source.cell)))
                                for direction in DIRECTIONS]
    choices[TAP_REMOVED] = own_taps(source)
    return choices


def add_netlist(cell: Cell) -> None:
    """The cell's clean netlist, its ERC findings and its netlist mutations, or why the ERC can't cover it."""
    try:
        cell.schematic = cells.read_schematic(cells.schematic_path(cell.name), cell.name)
    except cells.CellError as error:
        raise DeckError(f"{cell.name}: {error}") from None
    limit = spec.current()["erc"]["exhaustive_inputs"]
    inputs = cell.schematic.inputs
    if len(inputs) > limit:
        reason = f"the ERC covers at most {limit} inputs, it has {len(inputs)}"
        cell.skipped.update({kind: reason for kind in NETLIST_KINDS})
        return
    path = cells.BUILD / "extracted" / f"{cell.name}.spice"
    if not path.is_file():
        raise DeckError(f"{cell.name}: netlist {path} is missing")
    cell.netlist = path.read_text(errors="replace")
    try:
        netlist = read_netlist(cell.netlist, cell.name)
        report = erc.analyse(netlist, cell.schematic)
    except (erc.ErcError, NetlistError) as error:
        raise DeckError(f"{cell.name}: {path}: {error}") from None
    cell.baseline |= set(erc_keys(report))
    cell.choices[DEVICE_DELETED] = [(device.name,) for device in netlist.devices]
    cell.choices[POLARITY_SWAPPED] = [(device.name,) for device in pass_devices(netlist, inputs)]
    if not cell.choices[POLARITY_SWAPPED]:
        cell.skipped[POLARITY_SWAPPED] = "no pass device"


def read_cell(name: str, slices: list[str]) -> Cell:
    """A cell's clean GDS and netlist, the decks' findings on them, and its mutations; a garbled input fails."""
    gds = cells.gds_path(name)
    source = Source.read(gds, name)
    array = abut.is_array(source)
    is_slice = name in slices
    cell = Cell(name, gds, is_slice, array, None, None, set(), {}, {})
    for _, check in layout_decks(name, is_slice, array):
        cell.baseline |= {layout_key(finding) for finding in check(source)}
    cell.choices = layout_choices(Source.read(gds, name), array)
    if not cell.choices[TAP_REMOVED]:
        cell.skipped[TAP_REMOVED] = "its ntap1 and ptap1 lie in its slices" if array else "no ntap1 or ptap1"
    add_netlist(cell)
    return cell


def read_library(names: list[str] | None = None) -> dict[str, Cell]:
    try:
        names = names or cells.cell_names()
    except cells.CellError as error:
        raise DeckError(str(error)) from None
    slices = slice_names()
    return {name: read_cell(name, slices) for name in names}


# The draw

def pick(rng: random.Random, choices: list[tuple]) -> tuple:
    """One choice, drawn a part at a time: a layer, then a polygon of it, then a direction."""
    chosen = ()
    while True:
        matching = [choice for choice in choices if choice[:len(chosen)] == chosen]
        if len(chosen) == len(matching[0]):
            return matching[0]
        chosen += (rng.choice(list(dict.fromkeys(choice[len(chosen)] for choice in matching))),)


def draw(rng: random.Random, library: dict[str, Cell], count: int) -> list[tuple[str, str, tuple]]:
    """count distinct mutations: a cell, then a kind that it can take, then what to change."""
    remaining = {name: {kind: list(choices) for kind, choices in cell.choices.items() if choices}
                 for name, cell in library.items()}
    total = sum(len(choices) for kinds in remaining.values() for choices in kinds.values())
    if count > total:
        raise DeckError(f"count {count}: the library's cells take {total} distinct mutations")
    drawn = []
    for _ in range(count):
        name = rng.choice([name for name, kinds in remaining.items() if kinds])
        kind = rng.choice(list(remaining[name]))
        choice = pick(rng, remaining[name][kind])
        remaining[name][kind].remove(choice)
        if not remaining[name][kind]:
            del remaining[name][kind]
        drawn.append((name, kind, choice))
    return drawn


# Mutations out of the score

def twins(devices: list[Device], name: str) -> list[str]:
    """Devices of the named one's model on its gate and its pair of channel nets, either way round."""
    device = next(device for device in devices if device.name == name)
    channel = sorted((device.drain, device.source))
    # Any width: at switch level a twin of another width conducts as the pair did
    return [other.name for other in devices if other.name != name and other.kind == device.kind
            and other.gate == device.gate and sorted((other.drain, other.source)) == channel]


def template_pins(source: Source, is_slice: bool, array: bool) -> list[abut.Pin]:
    """The template's places of the pins: each placed slice's in an array, its own in a slice, none in a row cell."""
    if array:
        placed, _ = abut.placed_slices(source)
        return [pin for piece in placed for pin in piece.pins()]
    if is_slice:
        sides = declared_sides(source.name)
        return abut.Frame(abut.expected_width(sides, boundary(source)), *sides).pins
    return []


class DeckPlaces:
    """A clean cell's side edges, pins and taps, where a moved shape is for the layout decks to find."""

    def __init__(self, source: Source, is_slice: bool, array: bool):
        box = boundary(source)
        self.edges = {"left side edge": db.Box(box.left, box.bottom, box.left, box.top),
                      "right side edge": db.Box(box.right, box.bottom, box.right, box.top)}
        purposes = kit.layer_map()
        self.pins = {layer: source.region(layer, "pin", required=False) if (layer, "pin") in purposes
                     else db.Region() for layer in DRAWN}
        for pin in template_pins(source, is_slice, array):
            self.pins[pin.layer].insert(pin.box)
        labels = source.labels()
        self.labels = {layer: [label.point for label in labels if label.layer in (f"{layer}.text", f"{layer}.pin")]
                       for layer in DRAWN}
        found = taps.Taps(source).taps
        self.taps = found["ntap1"] + found["ptap1"]

    def reached(self, layer: str, boxes: list[db.Box]) -> str | None:
        """The first side edge, pin or tap that any of the boxes touches or overlaps."""
        for box in boxes:
            for name, edge in self.edges.items():
                if box.touches(edge):
                    return f"the {name}"
            shape = db.Region(box)
            if not shape.interacting(self.pins[layer]).is_empty() or any(
                    box.contains(point) for point in self.labels[layer]):
                return f"a {layer} pin"
            if not shape.interacting(self.taps).is_empty():
                return "a tap"
        return None


def clean_devices(cell: Cell) -> list[Device]:
    try:
        return read_netlist(cell.netlist, cell.name).devices
    except NetlistError as error:
        raise DeckError(f"{cell.name}: {error}") from None


def category(cell: Cell, source: Source | None, kind: str, choice: tuple) -> tuple[str | None, str | None]:
    """Whether a mutation is out of the score, and why: an equivalent deletion, or a move for DRC and LVS."""
    if kind == DEVICE_DELETED:
        (name,) = choice
        found = twins(clean_devices(cell), name)
        if found:
            return EQUIVALENT, f"its parallel twin{'s' if len(found) > 1 else ''} {' and '.join(found)}"
    if kind == SHAPE_MOVED:
        layer, index, direction = choice
        box = own_polygons(source.layout, source.cell, layer)[index].bbox()
        dx, dy = DIRECTIONS[direction]
        moved = box.moved(dx * grid_step(), dy * grid_step())
        if DeckPlaces(source, cell.is_slice, cell.array).reached(layer, [box, moved]) is None:
            return LEFT_TO_DRC_LVS, "it reaches no side edge, pin or tap"
    return None, None


# The mutations

def mutate_layout(layout: db.Layout, top: db.Cell, path: Path, kind: str, choice: tuple) -> str:
    """Change the layout in place, and say what changed."""
    step = grid_step()
    if kind == SHAPE_MOVED:
        layer, index, direction = choice
        shape = own_polygons(layout, top, layer)[index]
        box = shape.bbox()
        dx, dy = DIRECTIONS[direction]
        shape.transform(db.Trans(dx * step, dy * step))
        return f"{layer} {where(box)} moved {direction} by {step} nm"
    if kind == SLICE_MOVED:
        index, direction = choice
        instance = placed_instances(top)[index]
        left = instance.bbox().left
        dx, dy = DIRECTIONS[direction]
        instance.transform(db.Trans(dx * step, dy * step))
        return f"slice #{index} {instance.cell.name} at x = {um(left)} um moved {direction} by {step} nm"
    tap_kind, index = choice
    polygon = list(taps.Taps(Source(layout, top, path)).taps[tap_kind].each())[index]
    strips = tap_strips(layout, top, polygon)
    area = db.Region([shape.polygon for shape in strips])
    contacts = [shape for shape in own_polygons(layout, top, "Cont")
                if not db.Region(shape.polygon).inside(area).is_empty()]
    for shape in strips + contacts:
        shape.shapes().erase(shape)
    return f"{tap_kind} {where(polygon.bbox())} removed, its Activ and {len(contacts)} Cont"


def device_lines(lines: list[str]) -> dict[str, list[int]]:
    """The lines of each device, a continued line with its own."""
    units: list[list[int]] = []
    for index, line in enumerate(lines):
        if line.strip().startswith("+") and units:
            units[-1].append(index)
        else:
            units.append([index])
    found = {}
    for unit in units:
        words = lines[unit[0]].split()
        if words and words[0][0].lower() in "xm":
            found[words[0]] = unit
    return found


def mutate_netlist(cell: Cell, kind: str, choice: tuple) -> tuple[str, str]:
    """The mutated netlist's text, and what changed."""
    lines = cell.netlist.splitlines()
    (name,) = choice
    device = next(device for device in clean_devices(cell) if device.name == name)
    unit = device_lines(lines)[name]
    terminals = f"drain {device.drain}, gate {device.gate}, source {device.source}"
    if kind == DEVICE_DELETED:
        kept = [line for index, line in enumerate(lines) if index not in unit]
        return "\n".join(kept) + "\n", f"{name} {device.model} ({terminals}) deleted"
    model = re.compile(rf"(?<!\S){device.model}(?!\S)")
    index = next(index for index in unit if model.search(lines[index]))
    lines[index] = model.sub(SWAPPED[device.model], lines[index], count=1)
    return "\n".join(lines) + "\n", f"{name} ({terminals}) from {device.model} to {SWAPPED[device.model]}"


def run_mutation(cell: Cell, number: int, kind: str, choice: tuple, folder: Path) -> Outcome:
    """Make one mutation in folder, run its decks, and keep the findings that the clean cell does not have."""
    folder.mkdir(parents=True, exist_ok=True)
    if kind in NETLIST_KINDS:
        unscored, reason = category(cell, None, kind, choice)
        text, change = mutate_netlist(cell, kind, choice)
        path = folder / f"{number:02d}_{cell.name}.spice"
        path.write_text(text)
        try:
            keys = erc_keys(erc.analyse(read_netlist(text, cell.name), cell.schematic))
            errors = []
        except (erc.ErcError, NetlistError) as error:
            keys, errors = [], [f"erc: {error}"]
    else:
        source = Source.read(cell.gds, cell.name)
        unscored, reason = category(cell, source, kind, choice)
        path = folder / f"{number:02d}_{cell.name}.gds"
        change = mutate_layout(source.layout, source.cell, path, kind, choice)
        source.layout.write(str(path))
        findings, errors = run_layout_decks(cell, Source.read(path, cell.name))
        keys = [layout_key(finding) for finding in findings]
    rules = tuple(sorted({key[0] for key in keys if key not in cell.baseline}))
    return Outcome(number, kind, cell.name, change, path, rules, tuple(errors), unscored, reason)


# The score

def status_key(status: str) -> str:
    return status.replace(" ", "_").lower()


def tally(outcomes: list[Outcome]) -> dict[str, dict[str, int]]:
    by_kind = {}
    for kind in KINDS:
        made = [outcome for outcome in outcomes if outcome.kind == kind]
        if made:
            by_kind[kind] = {"made": len(made)} | {
                status_key(status): sum(outcome.status == status for outcome in made) for status in STATUSES}
    return by_kind


def summary(outcomes: list[Outcome]) -> dict[str, int | float]:
    """The counts of every status, and the score over the mutations that are not out of it."""
    counts = {status_key(status): sum(outcome.status == status for outcome in outcomes) for status in STATUSES}
    scored = len(outcomes) - sum(counts[status_key(status)] for status in UNSCORED)
    return counts | {"mutations": len(outcomes), "scored": scored,
                     "score_pct": score(counts["caught"], scored) if scored else None}


def score(caught: int, made: int) -> float:
    return round(100 * caught / made, 1)


def main(seed: int, count: int, out: Path) -> int:
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise DeckError(f"count {count!r}: make one mutation or more")
    library = read_library()
    drawn = draw(random.Random(seed), library, count)

    for name, cell in library.items():
        for kind, reason in cell.skipped.items():
            print(f"{name} takes no {kind}: {reason}")

    out = Path(out)
    folder = out / f"mutate_seed{seed}"
    if folder.is_dir():
        for stale in [*folder.glob("*.gds"), *folder.glob("*.spice")]:
            stale.unlink()
    outcomes = []
    for number, (name, kind, choice) in enumerate(drawn, start=1):
        outcome = run_mutation(library[name], number, kind, choice, folder)
        print(outcome)
        outcomes.append(outcome)

    by_kind = tally(outcomes)
    for kind, counts in by_kind.items():
        line = (f"{kind}: {counts['made']} made, {counts['caught']} caught, {counts['survived']} survived, "
                f"{counts['deck_error']} deck errors")
        if kind in CATEGORY_OF:
            line += f", {counts[status_key(CATEGORY_OF[kind])]} {CATEGORY_OF[kind]}"
        print(line)
    totals = summary(outcomes)
    report = {
        "seed": seed,
        "count": count,
        "skipped": {name: cell.skipped for name, cell in library.items() if cell.skipped},
        "mutations": [outcome.to_json() for outcome in outcomes],
        "by_kind": by_kind,
        "caught": totals["caught"],
        "deck_errors": totals["deck_error"],
        "equivalent": totals["equivalent"],
        "left_to_drc_and_lvs": totals["left_to_drc_and_lvs"],
        "scored": totals["scored"],
        "score_pct": totals["score_pct"],
    }
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"mutate_seed{seed}.json"
    path.write_text(json.dumps(report, indent=1) + "\n")
    print(f"deck_errors = {totals['deck_error']} (not counted caught)")
    print(f"equivalent = {totals['equivalent']} (out of the score)")
    print(f"left_to_drc_and_lvs = {totals['left_to_drc_and_lvs']} (out of the score)")
    print(f"report {path}")
    print(f"mutations = {totals['mutations']}")
    print(f"scored = {totals['scored']}")
    print(f"caught = {totals['caught']}")
    if totals["score_pct"] is None:
        print("score_pct = none, no mutation is scored")
    else:
        print(f"score_pct = {totals['score_pct']}")
    return 0

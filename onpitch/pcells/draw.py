"""Drawing on a klayout.db cell in um, on the template grid, with the kit's layers."""

import klayout.db as db

from onpitch import kit, spec

DBU_UM = 0.001


class DrawError(Exception):
    pass


def nm(value_um: float) -> int:
    return int(round(value_um / DBU_UM))


def um(value_nm: int) -> str:
    """A length in nm as um, to the nm and without trailing zeros, as LEF and the decks' findings write it."""
    text = f"{value_nm * DBU_UM:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def rule_nm(name: str) -> int:
    return nm(kit.rule(name))


def via1_landing() -> tuple[int, int]:
    """The Metal1 that a Via1 from the router needs, narrow side and long side, in nm."""
    cut = rule_nm("V1_a")
    return cut + 2 * rule_nm("V1_c"), cut + 2 * rule_nm("V1_c1")


def snap_nm(value_nm: float) -> int:
    """Nearest point of the template grid."""
    step = nm(spec.current().grid)
    return int(round(value_nm / step)) * step


class Painter:
    """Adds shapes to one cell. Coordinates in nm, checked against the grid."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell
        self.step = nm(spec.current().grid)

    def layer_index(self, name: str, purpose: str = "drawing") -> int:
        number, datatype = kit.layer(name, purpose)
        return self.layout.layer(number, datatype)

    def check_grid(self, *values: int) -> None:
        for value in values:
            if value % self.step:
                raise DrawError(f"{value} nm is off the {self.step} nm grid in {self.cell.name}")

    def box(self, name: str, x1: int, y1: int, x2: int, y2: int, purpose: str = "drawing") -> db.Box:
        self.check_grid(x1, y1, x2, y2)
        if x2 <= x1 or y2 <= y1:
            raise DrawError(f"empty {name} box ({x1}, {y1}; {x2}, {y2}) in {self.cell.name}")
        shape = db.Box(x1, y1, x2, y2)
        self.cell.shapes(self.layer_index(name, purpose)).insert(shape)
        return shape

    def centred(self, name: str, x: int, y: int, width: int, height: int) -> db.Box:
        return self.box(name, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def label(self, name: str, text: str, x: int, y: int) -> None:
        self.check_grid(x, y)
        self.cell.shapes(self.layer_index(name, "text")).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, name: str, text: str, x1: int, y1: int, x2: int, y2: int, label: bool = True) -> None:
        """A pin: the shape on the drawing and pin purposes, and its label on text unless it has one."""
        self.box(name, x1, y1, x2, y2)
        self.box(name, x1, y1, x2, y2, "pin")
        if label:
            self.label(name, text, snap_nm((x1 + x2) / 2), snap_nm((y1 + y2) / 2))

    def vertical(self, x: int, y1: int, y2: int, width: int | None = None) -> db.Box:
        """A Metal1 wire centred on x, of the kit's least width unless given."""
        width = width or rule_nm("M1_a")
        return self.box("Metal1", x - width // 2, y1, x + width // 2, y2)

    def track(self, track: tuple[int, int], x1: int, x2: int) -> db.Box:
        """A Metal1 wire along a horizontal track given as (bottom, top)."""
        return self.box("Metal1", x1, track[0], x2, track[1])

    def gate_pad(self, x: int, y: int) -> None:
        """A GatPoly pad with one Cont, landed by the caller."""
        pad = rule_nm("Cnt_a") + 2 * rule_nm("Cnt_d")
        self.centred("GatPoly", x, y, pad, pad)
        self.cont(x, y)

    def gate_contact(self, x: int, track: tuple[int, int]) -> None:
        """A gate pad centred on a track, landed on Metal1 along the track."""
        self.gate_pad(x, (track[0] + track[1]) // 2)
        half = rule_nm("Cnt_a") // 2 + rule_nm("M1_c1")
        self.track(track, x - half, x + half)

    def cont(self, x: int, y: int) -> None:
        size = rule_nm("Cnt_a")
        self.centred("Cont", x, y, size, size)

    def via1(self, x: int, y: int) -> None:
        """Via1 with Metal1 and Metal2 pads that keep their endcap enclosures."""
        size = rule_nm("V1_a")
        self.centred("Via1", x, y, size, size)
        pad = size + 2 * rule_nm("V1_c1")
        self.centred("Metal1", x, y, pad, pad)
        pad2 = size + 2 * rule_nm("Vn_c1")
        self.centred("Metal2", x, y, pad2, pad2)

"""What a cell generator (cells/NAME/layout.py) draws with, our PCells and a painter, and its run."""

from pathlib import Path

import klayout.db as db

from onpitch import cells, kit, spec
from onpitch.pcells import LIBRARY_NAME, register
from onpitch.pcells.draw import DBU_UM, DrawError, Painter, rule_nm
from onpitch.pcells.frame import check_row_width
from onpitch.pcells.mos import Stack, finger_ends, stack_geometry
from onpitch.pcells.slice import SliceTracks, slice_tracks
from onpitch.spec import OPEN


class CellBuilder:
    def __init__(self, name: str):
        register()
        self.layout = db.Layout()
        self.layout.dbu = DBU_UM
        self.top = self.layout.create_cell(name)
        self.paint = Painter(self.layout, self.top)
        self.kept: set[int] = set()

    def pcell(self, pcell_name: str, parameters: dict, x: int = 0, y: int = 0) -> db.Cell:
        variant = self.layout.create_cell(pcell_name, LIBRARY_NAME, parameters)
        if variant is None:
            raise DrawError(f"PCell {pcell_name} is not in the {LIBRARY_NAME} library")
        if variant.bbox().empty():
            raise DrawError(f"PCell {pcell_name} drew nothing for {parameters} (see its error above)")
        self.paint.check_grid(x, y)
        self.top.insert(db.CellInstArray(variant.cell_index(), db.Trans(x, y)))
        return variant

    def row_frame(self, width_um: float) -> None:
        check_row_width(width_um)
        self.pcell("RowFrame", {"width": width_um})
        self.width = round(width_um * 1000)

    def slice_frame(self, left: str = OPEN, right: str = OPEN, sites: int | None = None, buses: bool = True,
                    carry_through: bool = False) -> SliceTracks:
        """A slice one bit pitch wide unless given in sites, with its rail, bus and carry pins.

        The returned tracks place each bus and the carry for the generator's Via1 and Via2."""
        if sites is None:
            sites = spec.current().template["slice"]["bit_pitch_sites"]
        tracks = slice_tracks(sites, left, right, buses, carry_through)
        self.pcell("SliceFrame", {"sites": sites, "left": left, "right": right, "buses": buses,
                                  "carry_through": carry_through})
        self.width = tracks.width
        return tracks

    def built_cell(self, name: str) -> db.Cell:
        """A library cell read from its built GDS, kept as a cell of its own in the finished layout."""
        found = self.layout.cell(name)
        if found is not None:
            return found
        path = cells.gds_path(name)
        if not path.is_file():
            raise DrawError(f"{path} is missing: build {name} first")
        source = db.Layout()
        source.read(str(path))
        if source.cell(name) is None:
            raise DrawError(f"{path} holds no cell {name}")
        cell = self.layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        self.kept.add(cell.cell_index())
        return cell

    def tile(self, piece: str, count: int) -> list[int]:
        """An array of count slices at the bit pitch, the end-cap on the left and mirrored on the right.

        Returns the x of each slice's origin, in nm."""
        template = spec.current().template
        endcap = self.built_cell(template["slice"]["endcap"])
        slice_cell = self.built_cell(piece)
        boundary = self.layout.layer(*kit.layer("prBoundary", "boundary"))
        endcap_width = endcap.bbox_per_layer(boundary).width()
        pitch = template["slice"]["bit_pitch_sites"] * round(template["row"]["site_width_um"] * 1000)
        self.top.insert(db.CellInstArray(endcap.cell_index(), db.Trans(0, 0)))
        origins = [endcap_width + index * pitch for index in range(count)]
        for x in origins:
            self.top.insert(db.CellInstArray(slice_cell.cell_index(), db.Trans(x, 0)))
        self.width = 2 * endcap_width + count * pitch
        self.top.insert(db.CellInstArray(endcap.cell_index(), db.Trans(db.Trans.M90, self.width, 0)))
        self.paint.box("prBoundary", 0, 0, self.width, round(template["slice"]["height_um"] * 1000), "boundary")
        return origins

    @property
    def vss_rail_top(self) -> int:
        rails = spec.current().template["rails"]
        return round((rails["vss_y_um"] + rails["width_um"] / 2) * 1000)

    @property
    def vdd_rail_bottom(self) -> int:
        rails = spec.current().template["rails"]
        return round((rails["vdd_y_um"] - rails["width_um"] / 2) * 1000)

    def rail_pins(self) -> None:
        """VDD and VSS pins over the frame's rails."""
        rails = spec.current().template["rails"]
        half = round(rails["width_um"] * 500)
        for name, key in (("VDD", "vdd_y_um"), ("VSS", "vss_y_um")):
            y = round(rails[key] * 1000)
            self.paint.pin(rails["layer"], name, 0, y - half, self.width, y + half)

    def stack(self, x: int, y: int, device: str, w_um: float, fingers: int = 1, pattern: str = "cc",
              spans: tuple[int, ...] | None = None, gate_below: int | tuple[int, ...] = 180,
              gate_above: int | tuple[int, ...] = 180) -> Stack:
        """A MOS stack with its Activ's lower left corner at (x, y), all lengths in nm."""
        geometry = stack_geometry(x, y, device, w_um, fingers, pattern, spans)
        check_row(geometry)
        below = finger_ends(gate_below, fingers)
        above = finger_ends(gate_above, fingers)
        if min(below + above) < rule_nm("Gat_c"):
            raise DrawError(f"GatPoly must pass the Activ by at least {rule_nm('Gat_c')} nm")
        self.pcell("MosStack", {
            "device": device, "w": w_um, "fingers": fingers, "pattern": pattern,
            "spans": " ".join(f"{span / 1000:g}" for span in geometry_spans(geometry)),
            "gate_below": " ".join(f"{end / 1000:g}" for end in below),
            "gate_above": " ".join(f"{end / 1000:g}" for end in above),
        }, x, y)
        return geometry

    def finish(self) -> db.Layout:
        """Flatten the cell but for the library cells it places, and merge each layer of its own."""
        for instance in list(self.top.each_inst()):
            if instance.cell_index not in self.kept:
                instance.flatten()
        for index in self.layout.layer_indexes():
            shapes = self.top.shapes(index)
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            region = db.Region(shapes)
            region.merge()
            shapes.clear()
            shapes.insert(region)
            for text in texts:
                shapes.insert(text)
        for cell in list(self.layout.each_cell()):
            if cell.cell_index() != self.top.cell_index() and cell.cell_index() not in self.kept:
                self.layout.delete_cell(cell.cell_index())
        return self.layout


def geometry_spans(stack: Stack) -> list[int]:
    """Diffusion widths of a drawn stack, read back from its gate positions."""
    edges = [stack.x]
    for left in stack.gate_left:
        edges += [left, left + stack.length]
    edges.append(stack.right)
    return [edges[index + 1] - edges[index] for index in range(0, len(edges), 2)]


def check_row(stack: Stack) -> None:
    """A stack stays inside its device row of the template."""
    rows = spec.current().template["devices"]
    kind = "nmos" if stack.device.endswith("nmos") else "pmos"
    bottom, top = round(rows[f"{kind}_bottom_um"] * 1000), round(rows[f"{kind}_top_um"] * 1000)
    if stack.y < bottom or stack.top > top:
        raise DrawError(f"{stack.device} from {stack.y} to {stack.top} nm leaves its row, {bottom} to {top} nm")


def build_layout(name: str) -> db.Layout:
    """Run a cell's generator and return its flat layout."""
    generator = cells.load_generator(name)
    if not hasattr(generator, "draw"):
        raise cells.CellError(f"cells/{name}/layout.py has no draw()")
    builder = CellBuilder(name)
    generator.draw(builder)
    return builder.finish()


def write_gds(name: str, path: Path | None = None) -> Path:
    path = path or cells.gds_path(name)
    path.parent.mkdir(parents=True, exist_ok=True)
    build_layout(name).write(str(path))
    return path

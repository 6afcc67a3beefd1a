import klayout.db as db

from onpitch import spec
from onpitch.pcells.draw import Painter, nm
from onpitch.pcells.frame import draw_ntap1, draw_ptap1, draw_row_frame
from onpitch.pcells.mos import DEVICES, draw_stack, stack_geometry
from onpitch.pcells.slice import draw_slice_frame
from onpitch.spec import OPEN, PROFILES

LIBRARY_NAME = "onpitch"


def lengths_nm(text: str) -> tuple[int, ...]:
    return tuple(nm(float(value)) for value in text.split())


class MosStack(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("device", self.TypeString, "Device", default=DEVICES[0],
                   choices=[(name, name) for name in DEVICES])
        self.param("w", self.TypeDouble, "Finger width (um)", default=0.74)
        self.param("l", self.TypeDouble, "Gate length (um)", default=spec.current()["template"]["l_um"],
                   readonly=True)
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("pattern", self.TypeString, "Diffusions, c contacted or o open", default="cc")
        self.param("spans", self.TypeString, "Diffusion widths (um), blank for the least", default="")
        self.param("gate_below", self.TypeString, "GatPoly below Activ (um), one or one a finger",
                   default="0.18")
        self.param("gate_above", self.TypeString, "GatPoly above Activ (um), one or one a finger",
                   default="0.18")

    def display_text_impl(self):
        return f"{self.device} w={self.w} nf={self.fingers} {self.pattern}"

    def coerce_parameters_impl(self):
        self.l = spec.current()["template"]["l_um"]

    def produce_impl(self):
        spans = tuple(nm(float(value)) for value in self.spans.split()) or None
        stack = stack_geometry(0, 0, self.device, self.w, self.fingers, self.pattern, spans)
        draw_stack(Painter(self.layout, self.cell), stack, lengths_nm(self.gate_below),
                   lengths_nm(self.gate_above))


class Ntap1(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("length", self.TypeDouble, "Length (um)", default=0.96)

    def display_text_impl(self):
        return f"ntap1 {self.length} um"

    def produce_impl(self):
        painter = Painter(self.layout, self.cell)
        height = nm(spec.current().template["taps"]["activ_height_um"])
        draw_ntap1(painter, 0, nm(self.length), height // 2)


class Ptap1(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("length", self.TypeDouble, "Length (um)", default=0.96)

    def display_text_impl(self):
        return f"ptap1 {self.length} um"

    def produce_impl(self):
        painter = Painter(self.layout, self.cell)
        height = nm(spec.current().template["taps"]["activ_height_um"])
        draw_ptap1(painter, 0, nm(self.length), height // 2)


class RowFrame(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("width", self.TypeDouble, "Width (um), a multiple of the site", default=0.96)

    def display_text_impl(self):
        return f"row frame {self.width} um"

    def produce_impl(self):
        draw_row_frame(Painter(self.layout, self.cell), self.width)


class SliceFrame(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        profiles = [(name, name) for name in PROFILES]
        self.param("sites", self.TypeInt, "Width (sites)",
                   default=spec.current().template["slice"]["bit_pitch_sites"])
        self.param("left", self.TypeString, "Left side", default=OPEN, choices=profiles)
        self.param("right", self.TypeString, "Right side", default=OPEN, choices=profiles)
        self.param("buses", self.TypeBoolean, "Operand buses", default=True)
        self.param("carry_through", self.TypeBoolean, "Carry as one net from edge to edge", default=False)

    def display_text_impl(self):
        return f"slice frame {self.sites} sites {self.left}/{self.right}"

    def produce_impl(self):
        draw_slice_frame(Painter(self.layout, self.cell), self.sites, self.left, self.right, self.buses,
                         self.carry_through)


class OnpitchLibrary(db.Library):
    def __init__(self):
        self.description = "onpitch cells for IHP SG13G2"
        for name, declaration in (("MosStack", MosStack), ("Ntap1", Ntap1), ("Ptap1", Ptap1),
                                  ("RowFrame", RowFrame), ("SliceFrame", SliceFrame)):
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY_NAME)


_library = None


def register() -> db.Library:
    global _library
    if _library is None:
        _library = OnpitchLibrary()
    return _library

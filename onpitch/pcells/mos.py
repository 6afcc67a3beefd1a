"""MOS stack: fingers of one device kind on one Activ strip, sharing diffusions."""

from dataclasses import dataclass

from onpitch import spec
from onpitch.pcells.draw import DrawError, Painter, nm, rule_nm, snap_nm

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CONTACTED = "c"
OPEN = "o"


@dataclass(frozen=True)
class Stack:
    """A drawn stack, in nm from the cell origin."""

    device: str
    x: int
    y: int
    width: int
    gate_width: int
    length: int
    gate_left: tuple[int, ...]
    diffusion_centre: tuple[int, ...]
    pattern: str

    @property
    def top(self) -> int:
        return self.y + self.gate_width

    @property
    def right(self) -> int:
        return self.x + self.width

    def gate_centre(self, index: int) -> int:
        return self.gate_left[index] + self.length // 2


def check_parameters(device: str, w_um: float, fingers: int, pattern: str) -> None:
    if device not in DEVICES:
        raise DrawError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    if device not in spec.current()["template"]["devices"]:
        raise DrawError(f"device {device!r} is not allowed by spec.toml")
    if not spec.on_grid(w_um, spec.current().grid):
        raise DrawError(f"w = {w_um} um is off the {spec.current().grid} um grid")
    if fingers < 1:
        raise DrawError(f"a stack needs at least one finger, not {fingers}")
    if len(pattern) != fingers + 1 or set(pattern) - {CONTACTED, OPEN}:
        raise DrawError(f"pattern {pattern!r} must give 'c' or 'o' for each of {fingers + 1} diffusions")
    least = rule_nm("Cnt_a") + 2 * rule_nm("Cnt_c")
    if CONTACTED in pattern and nm(w_um) < least:
        raise DrawError(f"w = {w_um} um is too narrow for a contact (least {least / 1000} um)")
    if nm(w_um) < rule_nm("Act_a"):
        raise DrawError(f"w = {w_um} um is under the kit's least Activ width")


def contact_rows(gate_width: int) -> list[int]:
    """Centres of the contacts across one diffusion, from its bottom edge."""
    size = rule_nm("Cnt_a")
    pitch = size + rule_nm("Cnt_b")
    count = (gate_width - 2 * rule_nm("Cnt_c") - size) // pitch + 1
    first = snap_nm(gate_width / 2 - (count - 1) * pitch / 2)
    return [first + index * pitch for index in range(count)]


def least_spans(fingers: int, pattern: str) -> list[int]:
    """The narrowest each diffusion may be, in nm, by the kit's rules."""
    cont_size = rule_nm("Cnt_a")
    spans = []
    for index, kind in enumerate(pattern):
        if index in (0, fingers):
            spans.append(rule_nm("Cnt_f") + cont_size + rule_nm("Cnt_c") if kind == CONTACTED
                         else rule_nm("Act_c"))
        else:
            spans.append(2 * rule_nm("Cnt_f") + cont_size if kind == CONTACTED else rule_nm("Gat_b"))
    return spans


def stack_geometry(x: int, y: int, device: str, w_um: float, fingers: int, pattern: str,
                   spans: tuple[int, ...] | None = None) -> Stack:
    """Where the fingers and diffusions of a stack fall, with its Activ's lower left corner at (x, y).

    spans widens diffusions (nm). A contact sits at the outer end of an end diffusion and
    in the middle of an inner one."""
    check_parameters(device, w_um, fingers, pattern)
    least = least_spans(fingers, pattern)
    if spans is None:
        spans = tuple(least)
    if len(spans) != fingers + 1:
        raise DrawError(f"spans gives {len(spans)} widths for {fingers + 1} diffusions")
    for index, (span, minimum) in enumerate(zip(spans, least)):
        if span < minimum or span % nm(spec.current().grid):
            raise DrawError(f"diffusion {index} is {span} nm wide, under {minimum} nm or off the grid")
    length = nm(spec.current()["template"]["l_um"])
    edge = rule_nm("Cnt_c") + rule_nm("Cnt_a") // 2

    gate_left = []
    centres = []
    cursor = x
    for index, span in enumerate(spans):
        if index == 0:
            centres.append(cursor + edge)
        elif index == fingers:
            centres.append(cursor + span - edge)
        else:
            centres.append(snap_nm(cursor + span / 2))
        cursor += span
        if index < fingers:
            gate_left.append(cursor)
            cursor += length
    return Stack(device, x, y, cursor - x, nm(w_um), length, tuple(gate_left), tuple(centres), pattern)


def finger_ends(ends: int | tuple[int, ...], fingers: int) -> tuple[int, ...]:
    if isinstance(ends, int):
        return (ends,) * fingers
    if len(ends) != fingers:
        raise DrawError(f"{len(ends)} GatPoly ends given for {fingers} fingers")
    return tuple(ends)


def draw_stack(painter: Painter, stack: Stack, gate_below: int | tuple[int, ...],
               gate_above: int | tuple[int, ...]) -> None:
    """Draw a stack. gate_below and gate_above are the GatPoly ends beyond the Activ, one for
    all fingers or one for each."""
    fingers = len(stack.gate_left)
    below = finger_ends(gate_below, fingers)
    above = finger_ends(gate_above, fingers)
    endcap = rule_nm("Gat_c")
    if min(below + above) < endcap:
        raise DrawError(f"GatPoly must pass the Activ by at least {endcap} nm")
    x, y, width, gate_width = stack.x, stack.y, stack.width, stack.gate_width
    painter.box("Activ", x, y, x + width, y + gate_width)
    for left, down, up in zip(stack.gate_left, below, above):
        painter.box("GatPoly", left, y - down, left + stack.length, y + gate_width + up)

    if CONTACTED in stack.pattern:
        draw_contacts(painter, stack)

    if stack.device == "sg13_lv_pmos":
        side = rule_nm("pSD_c")
        gate = rule_nm("pSD_i")
        painter.box("pSD", x - side, y - gate, x + width + side, y + gate_width + gate)


def draw_contacts(painter: Painter, stack: Stack) -> None:
    """A column of Cont under a Metal1 strip on each contacted diffusion."""
    half = rule_nm("Cnt_a") // 2
    rows = contact_rows(stack.gate_width)
    strip_bottom = stack.y + rows[0] - half - rule_nm("M1_c1")
    strip_top = stack.y + rows[-1] + half + rule_nm("M1_c1")
    for centre, kind in zip(stack.diffusion_centre, stack.pattern):
        if kind != CONTACTED:
            continue
        for row in rows:
            painter.cont(centre, stack.y + row)
        painter.box("Metal1", centre - half, strip_bottom, centre + half, strip_top)

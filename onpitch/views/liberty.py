"""Liberty text of a characterised library, in the kit's units and thresholds."""

from dataclasses import dataclass, field

HEADER = "/* Written by onpitch char (make views) from the netlists that signoff extract wrote. */"

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
SLICE_DELAY_TEMPLATE = "slice_TIMING_DELAY_4x4"
SLICE_POWER_TEMPLATE = "slice_POWER_4x4"


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Template:
    """A delay and a power template on one grid of input transitions (ns) and loads (pF)."""

    delay: str
    power: str
    transitions: tuple[float, ...]
    loads: tuple[float, ...]


@dataclass(frozen=True)
class Table:
    """Values by input transition (rows, ns) and load (columns, pF)."""

    transitions: tuple[float, ...]
    loads: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]


@dataclass(frozen=True)
class Timing:
    related_pin: str
    sense: str
    when: str
    sdf_cond: str
    cell_rise: Table
    rise_transition: Table
    cell_fall: Table
    fall_transition: Table


@dataclass(frozen=True)
class Power:
    related_pin: str
    when: str
    rise_power: Table
    fall_power: Table


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    timings: tuple[Timing, ...] = ()
    powers: tuple[Power, ...] = ()
    # The template of the pin's tables where it is not its cell's
    template: Template | None = None


@dataclass(frozen=True)
class Cell:
    name: str
    area: float
    leakage: tuple[tuple[str, float], ...]
    pins: tuple[Pin, ...]
    template: Template
    dont_use: bool = False

    @property
    def cell_leakage_power(self) -> float:
        return sum(value for _, value in self.leakage) / len(self.leakage)


@dataclass(frozen=True)
class Library:
    """The first template gives the library's default limits."""

    name: str
    voltage: float
    temperature: float
    templates: tuple[Template, ...]
    delay_pct: float
    slew_pct: tuple[float, float]
    cells: tuple[Cell, ...] = field(default_factory=tuple)

    @property
    def transitions(self) -> tuple[float, ...]:
        return self.templates[0].transitions

    @property
    def loads(self) -> tuple[float, ...]:
        return self.templates[0].loads


def number(value: float) -> str:
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index(values) -> str:
    return '"' + ", ".join(number(value) for value in values) + '"'


class Writer:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def line(self, text: str) -> None:
        self.lines.append("  " * self.depth + text)

    def attribute(self, name: str, value) -> None:
        self.line(f"{name} : {value};")

    def quoted(self, name: str, value: str) -> None:
        self.attribute(name, f'"{value}"')

    def open(self, kind: str, name: str = "") -> None:
        self.line(f"{kind} ({name}) {{")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self.line("}")

    def table(self, kind: str, template: str, table: Table) -> None:
        self.open(kind, template)
        self.line(f"index_1 ({index(table.transitions)});")
        self.line(f"index_2 ({index(table.loads)});")
        self.line("values ( \\")
        rows = [f"  {index(row)}" for row in table.values]
        for row in rows[:-1]:
            self.line(f"{row}, \\")
        self.line(f"{rows[-1]} \\")
        self.line(");")
        self.close()


def header(writer: Writer, library: Library) -> None:
    low, high = library.slew_pct
    writer.open("library", library.name)
    writer.attribute("delay_model", "table_lookup")
    writer.line("capacitive_load_unit (1,pf);")
    for name, value in (("current_unit", "1uA"), ("leakage_power_unit", "1pW"),
                        ("pulling_resistance_unit", "1kohm"), ("time_unit", "1ns"),
                        ("voltage_unit", "1V")):
        writer.quoted(name, value)
    writer.attribute("default_cell_leakage_power", 0)
    writer.attribute("default_fanout_load", 1)
    writer.attribute("default_inout_pin_cap", 0)
    writer.attribute("default_input_pin_cap", 0)
    writer.attribute("default_output_pin_cap", 0)
    writer.attribute("default_max_transition", number(library.transitions[-1]))
    writer.attribute("default_max_capacitance", number(library.loads[-1]))
    for edge in ("fall", "rise"):
        writer.attribute(f"input_threshold_pct_{edge}", number(library.delay_pct))
        writer.attribute(f"output_threshold_pct_{edge}", number(library.delay_pct))
    writer.attribute("slew_derate_from_library", 1)
    for edge in ("fall", "rise"):
        writer.attribute(f"slew_lower_threshold_pct_{edge}", number(low))
        writer.attribute(f"slew_upper_threshold_pct_{edge}", number(high))
    writer.attribute("nom_process", 1)
    writer.attribute("nom_temperature", number(library.temperature))
    writer.attribute("nom_voltage", number(library.voltage))
    writer.open("operating_conditions", library.name)
    writer.attribute("process", 1)
    writer.attribute("temperature", number(library.temperature))
    writer.attribute("voltage", number(library.voltage))
    writer.close()
    writer.attribute("default_operating_conditions", library.name)
    for template in library.templates:
        for kind, name, transition in (("lu_table_template", template.delay, "input_net_transition"),
                                       ("power_lut_template", template.power, "input_transition_time")):
            writer.open(kind, name)
            writer.attribute("variable_1", transition)
            writer.attribute("variable_2", "total_output_net_capacitance")
            writer.line(f"index_1 ({index(template.transitions)});")
            writer.line(f"index_2 ({index(template.loads)});")
            writer.close()


def cell_text(writer: Writer, cell: Cell) -> None:
    writer.open("cell", cell.name)
    writer.attribute("area", number(cell.area))
    if cell.dont_use:
        writer.attribute("dont_use", "true")
    writer.attribute("cell_leakage_power", number(cell.cell_leakage_power))
    for when, value in cell.leakage:
        writer.open("leakage_power")
        writer.attribute("value", number(value))
        writer.quoted("when", when)
        writer.close()
    for pin in cell.pins:
        pin_text(writer, pin, pin.template or cell.template)
    writer.close()


def pin_text(writer: Writer, pin: Pin, template: Template) -> None:
    writer.open("pin", pin.name)
    writer.quoted("direction", pin.direction)
    if pin.function is not None:
        writer.quoted("function", pin.function)
    for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance"):
        value = getattr(pin, name)
        if value is not None:
            writer.attribute(name, number(value))
    for timing in pin.timings:
        writer.open("timing")
        writer.quoted("related_pin", timing.related_pin)
        writer.quoted("sdf_cond", timing.sdf_cond)
        writer.attribute("timing_sense", timing.sense)
        writer.attribute("timing_type", "combinational")
        writer.quoted("when", timing.when)
        writer.table("cell_rise", template.delay, timing.cell_rise)
        writer.table("rise_transition", template.delay, timing.rise_transition)
        writer.table("cell_fall", template.delay, timing.cell_fall)
        writer.table("fall_transition", template.delay, timing.fall_transition)
        writer.close()
    for power in pin.powers:
        writer.open("internal_power")
        writer.quoted("related_pin", power.related_pin)
        writer.quoted("when", power.when)
        writer.table("rise_power", template.power, power.rise_power)
        writer.table("fall_power", template.power, power.fall_power)
        writer.close()
    writer.close()


def check_template(template: Template) -> None:
    for name, values in (("index_1", template.transitions), ("index_2", template.loads)):
        if not values or any(low >= high for low, high in zip(values, values[1:])):
            raise ModelError(f"template {template.delay}: {name} {index(values)} does not rise point by point")


def tables(pin: Pin) -> list[Table]:
    found = []
    for timing in pin.timings:
        found += [timing.cell_rise, timing.rise_transition, timing.cell_fall, timing.fall_transition]
    for power in pin.powers:
        found += [power.rise_power, power.fall_power]
    return found


def check_cell(cell: Cell, library: Library) -> None:
    """Tables on their pin's template or else their cell's, and each output's tables ending at its max_capacitance.

    Indices and limits compare as written, so a difference that the file does not show is none."""
    for pin in cell.pins:
        template = pin.template or cell.template
        if template not in library.templates:
            raise ModelError(f"cell {cell.name}: template {template.delay} is not among the library's templates")
        grid = (index(template.transitions), index(template.loads))
        last = number(template.loads[-1])
        found = tables(pin)
        if any((index(table.transitions), index(table.loads)) != grid for table in found):
            raise ModelError(f"cell {cell.name}, pin {pin.name}: a table's indices are not those of "
                             f"template {template.delay}")
        if found and pin.max_capacitance is not None and number(pin.max_capacitance) != last:
            raise ModelError(f"cell {cell.name}, pin {pin.name}: max_capacitance {number(pin.max_capacitance)} "
                             f"is not the last load {last} of its tables")


def check(library: Library) -> None:
    if not library.templates:
        raise ModelError(f"library {library.name} has no template")
    for name in ("delay", "power"):
        names = [getattr(template, name) for template in library.templates]
        repeated = sorted({one for one in names if names.count(one) > 1})
        if repeated:
            raise ModelError(f"library {library.name}: two templates are named {', '.join(repeated)}")
    for template in library.templates:
        check_template(template)
    for cell in library.cells:
        check_cell(cell, library)


def text(library: Library) -> str:
    check(library)
    writer = Writer()
    writer.lines.append(HEADER)
    writer.lines.append("")
    header(writer, library)
    for cell in library.cells:
        cell_text(writer, cell)
    writer.close()
    return "\n".join(writer.lines) + "\n"

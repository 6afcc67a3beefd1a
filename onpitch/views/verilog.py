"""Verilog models of the library's cells, with path delays from the typical Liberty."""

from pathlib import Path

from onpitch import cells, libparse, logic
from onpitch.views.plans import middle_index

HEADER = ("// Written by onpitch verilog (make views) from the cell's declared logic and the\n"
          "// typical Liberty. Each path delay is the Liberty table's value at its middle point\n"
          "// ({transition} ns input transition, {load}).")


class VerilogError(Exception):
    pass


def condition(when: str) -> str:
    """A Liberty condition as a Verilog expression on single-bit nets."""
    return when.replace("&", " & ").replace("|", " | ")


def delays(cell: libparse.Group, output: str) -> dict[tuple[str, str], tuple[float, float, float, float]]:
    """(pin, when) to (rise, fall, transition, load) at the middle of the tables."""
    found = {}
    pin = cell.child("pin", output)
    for timing in pin.children("timing"):
        related = timing.attributes.get("related_pin")
        when = timing.attributes.get("when")
        if not related or not when:
            raise VerilogError(f"{cell.name}: a timing group of {output} has no related_pin or when")
        values = []
        for table_kind in ("cell_rise", "cell_fall"):
            try:
                first, second, grid = timing.child(table_kind).grid()
            except libparse.LibertyError as error:
                raise VerilogError(f"{cell.name}: {table_kind} of {related}: {error}") from None
            row, column = middle_index(len(first)), middle_index(len(second))
            values.append(grid[row * len(second) + column])
        found[(related, when)] = (*values, first[row], second[column])
    return found


def module_text(name: str, library: libparse.Group) -> str:
    schematic = cells.read_schematic(cells.schematic_path(name), name)
    functions = cells.functions(name)
    try:
        cell = library.child("cell", name)
    except libparse.LibertyError as error:
        raise VerilogError(str(error)) from None
    ports = schematic.inputs + schematic.outputs

    body = []
    points = {}
    for function in functions:
        table = delays(cell, function.output)
        body.append(f"  assign {function.output} = {function.verilog()};")
        paths = []
        for arc in logic.arcs(function):
            key = (arc.pin, arc.when())
            if key not in table:
                raise VerilogError(f"{name}: Liberty has no arc {arc.pin} to {arc.output} when {arc.when()}")
            rise, fall, transition, load = table[key]
            points.setdefault(function.output, set()).add((transition, load))
            polarity = "+" if arc.sense == "positive_unate" else "-"
            paths.append(f"    if ({condition(arc.when())}) ({arc.pin} {polarity}=> {arc.output}) "
                         f"= ({rise:.4f}, {fall:.4f});")
        body += ["", "  specify", *paths, "  endspecify"]
    # A pass output of a cell with driven outputs has tables of its own loads
    if any(len(found) != 1 for found in points.values()):
        raise VerilogError(f"{name}: the tables of an output do not share one index grid")
    middles = {output: found.pop() for output, found in points.items()}
    transitions = {transition for transition, _ in middles.values()}
    if len(transitions) != 1:
        raise VerilogError(f"{name}: the outputs' tables do not share one input transition index")
    loads = {output: load for output, (_, load) in middles.items()}
    if len(set(loads.values())) == 1:
        load_text = f"{loads.popitem()[1]:g} pF load"
    else:
        load_text = ", ".join(f"{load:g} pF load on {output}" for output, load in loads.items())

    lines = [HEADER.format(transition=f"{transitions.pop():g}", load=load_text),
             "`timescale 1ns/1ps", "`celldefine", f"module {name} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in schematic.inputs]
    lines += [f"  output {port};" for port in schematic.outputs]
    lines += ["", *body, "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_cell_verilog(name: str, liberty: Path, folder: Path) -> Path:
    try:
        library = libparse.read(liberty)
    except libparse.LibertyError as error:
        raise VerilogError(f"{name}: {error}") from None
    text = module_text(name, library)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.v"
    path.write_text(text)
    return path
